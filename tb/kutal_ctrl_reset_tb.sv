`timescale 1ns / 1ps

module kutal_ctrl_reset_tb;

    localparam real HALF_NS = 10.0;
    localparam int  IDLE    = 0;
    localparam int  FRAMED  = 1;

    // two ports from power-up, one reset while idle and one reset inside a frame
    logic [1:0] sclk  = 2'b00;
    logic [1:0] sdi   = 2'b00;
    logic [1:0] csb   = 2'b11;
    logic [1:0] rst_n = 2'b11;
    logic [1:0] sdo;
    logic [2:0] trim [2];

    int unknowns = 0;
    int checks   = 0;

    kutal_ctrl idle_port (
        .sclk  (sclk[IDLE]),
        .sdi   (sdi[IDLE]),
        .csb   (csb[IDLE]),
        .rst_n (rst_n[IDLE]),
        .sdo   (sdo[IDLE]),
        .trim  (trim[IDLE])
    );

    kutal_ctrl framed_port (
        .sclk  (sclk[FRAMED]),
        .sdi   (sdi[FRAMED]),
        .csb   (csb[FRAMED]),
        .rst_n (rst_n[FRAMED]),
        .sdo   (sdo[FRAMED]),
        .trim  (trim[FRAMED])
    );

    // Reduction XOR is X for any X or Z bit, where $isunknown on a concatenation misreads in Icarus 13.
    task automatic check(input int port, input string when);
        string name;

        name = (port == IDLE) ? "idle_port" : "framed_port";
        checks++;
        if ((^{sdo[port], trim[port]}) === 1'bx) begin
            unknowns++;
            $display("UNKNOWN at %0.1f ns, %s %s: sdo %b, trim %b",
                     $realtime, name, when, sdo[port], trim[port]);
        end
    endtask

    task automatic half_period(input int port, input logic checked, input string when);
        if (checked) begin
            #1;
            check(port, when);
            #(HALF_NS - 1.0);
        end else begin
            #(HALF_NS);
        end
    endtask

    task automatic edge_pair(input int port, input logic bit_in, input logic checked, input string when);
        sdi[port] = bit_in;
        #(HALF_NS);
        sclk[port] = 1'b1;
        half_period(port, checked, when);
        sclk[port] = 1'b0;
        half_period(port, checked, when);
    endtask

    task automatic reset_edge(input int port, input string when);
        rst_n[port] = 1'b0;
        #1;
        check(port, $sformatf("with reset asserted %s", when));
        #(HALF_NS);
        check(port, $sformatf("with reset held %s", when));
    endtask

    task automatic release_edge(input int port, input string when);
        rst_n[port] = 1'b1;
        #1;
        check(port, $sformatf("after reset released %s", when));
        #(HALF_NS);
    endtask

    task automatic frame(input int port, input logic [15:0] bits, input int edges, input string name);
        csb[port] = 1'b0;
        #(HALF_NS);
        check(port, $sformatf("as %s starts", name));
        for (int i = 0; i < edges; i++)
            edge_pair(port, bits[edges - 1 - i], 1'b1, $sformatf("in %s", name));
        sdi[port] = 1'b0;
        #(HALF_NS);
        csb[port] = 1'b1;
        #1;
        check(port, $sformatf("after %s", name));
        #(2.0 * HALF_NS - 1.0);
    endtask

    task automatic few_frames(input int port);
        frame(port, 16'h0005, 8, "a whole frame");
        frame(port, 16'h0002, 8, "a whole frame");
        frame(port, 16'h0001, 3, "a short frame");
        frame(port, 16'h0000, 0, "a zero-clock frame");
        frame(port, 16'h0a07, 12, "a long frame");
        frame(port, 16'h0006, 8, "a whole frame");
    endtask

    // Edges before the reset are checked only from a known state: from power-up they are unknown.
    task automatic reset_in_frame(input int port, input logic known, input int after, input string where);
        csb[port] = 1'b0;
        #(HALF_NS);
        for (int i = 0; i < 3; i++)
            edge_pair(port, 1'b1, known, "in a frame before its reset");
        reset_edge(port, where);
        edge_pair(port, known, 1'b1, "in a frame with reset held");
        release_edge(port, where);
        for (int i = 0; i < after; i++)
            edge_pair(port, i[0], 1'b1, "in a frame after its reset");
        #(HALF_NS);
        csb[port] = 1'b1;
        #1;
        check(port, "after a frame cut by a reset");
        #(2.0 * HALF_NS);
    endtask

    initial begin : watchdog
        #100000;
        $fatal(1, "the reset test did not finish");
    end

    initial begin : stimulus
        // reset with the inputs idle
        #(2.0 * HALF_NS);
        reset_edge(IDLE, "with the inputs idle");
        release_edge(IDLE, "with the inputs idle");
        few_frames(IDLE);

        // reset inside a frame, from a known state
        reset_in_frame(IDLE, 1'b1, 8, "in a frame");
        few_frames(IDLE);

        // reset inside a frame, from power-up
        reset_in_frame(FRAMED, 1'b0, 6, "in a frame from power-up");
        few_frames(FRAMED);

        // reset with the inputs idle, after the framed reset
        reset_edge(FRAMED, "with the inputs idle");
        release_edge(FRAMED, "with the inputs idle");
        few_frames(FRAMED);

        $display("reset test: %0d checks", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
