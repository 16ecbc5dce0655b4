`timescale 1ns / 1ps

module kutal_ctrl_tb;

    localparam real        HALF_NS      = 10.0;
    localparam real        STEP_NS      = 0.01;
    localparam real        TONE_HZ      = 400.0e6;
    localparam real        TONE_V       = 1.0e-3;
    localparam int         CYCLES       = 200;
    localparam real        SETTLE_NS    = 500.0;
    localparam real        TOLERANCE_DB = 0.05;
    localparam real        TIMEOUT_NS   = 200000.0;
    localparam real        PI           = 3.14159265358979;
    localparam logic [2:0] RESET_CODE   = 3'b100;
    localparam int         NO_RESET     = -1;

    logic       sclk  = 1'b0;
    logic       sdi   = 1'b0;
    logic       csb   = 1'b1;
    logic       rst_n = 1'b1;
    logic       sdo;
    logic [2:0] trim;
    real        vin   = 0.0;
    real        vout;

    kutal_ctrl dut_ctrl (
        .sclk  (sclk),
        .sdi   (sdi),
        .csb   (csb),
        .rst_n (rst_n),
        .sdo   (sdo),
        .trim  (trim)
    );

    kutal_lna_model #(
        .STEP_NS (STEP_NS)
    ) dut_model (
        .vin  (vin),
        .trim (trim),
        .vout (vout)
    );

    int         failures      = 0;
    logic [2:0] expected_trim = RESET_CODE;
    logic [2:0] shadow_shift  = 3'b000;
    logic [7:0] expected_sdo  = 8'h00;
    logic       sdo_known     = 1'b0;

    int         samples_per_cycle = 0;
    int         samples_wanted    = 0;
    int         samples_taken     = 0;
    real        sum_sin           = 0.0;
    real        sum_cos           = 0.0;

    real        reference_v;
    real        gain_db [8];
    logic [2:0] write_order [8] = '{3'd5, 3'd2, 3'd7, 3'd0, 3'd3, 3'd6, 3'd1, 3'd4};

    function automatic void fail(input string reason);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, reason);
    endfunction

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    function automatic void check_trim(input string when);
        if (trim !== expected_trim)
            fail($sformatf("trim %b %s, expected %b", trim, when, expected_trim));
    endfunction

    // gain step from code 100, from the model's own parameters
    function automatic real trim_step_db(input logic [2:0] code);
        real step_db;
        case (code)
            3'd0:    step_db = dut_model.TRIM0_DB;
            3'd1:    step_db = dut_model.TRIM1_DB;
            3'd2:    step_db = dut_model.TRIM2_DB;
            3'd3:    step_db = dut_model.TRIM3_DB;
            3'd4:    step_db = dut_model.TRIM4_DB;
            3'd5:    step_db = dut_model.TRIM5_DB;
            3'd6:    step_db = dut_model.TRIM6_DB;
            default: step_db = dut_model.TRIM7_DB;
        endcase
        return step_db - dut_model.TRIM4_DB;
    endfunction

    // tone and correlator
    // Samples fall half a model step after each model update, so the bench never races the model.
    initial begin : tone
        real phase;

        samples_per_cycle = int'(1.0e9 / (TONE_HZ * STEP_NS));
        if (magnitude(samples_per_cycle * STEP_NS * TONE_HZ * 1.0e-9 - 1.0) > 1.0e-9)
            $fatal(1, "the tone period is not a whole number of model steps");

        #(STEP_NS / 2.0);
        forever begin
            phase = 2.0 * PI * TONE_HZ * $realtime * 1.0e-9;
            vin = TONE_V * $sin(phase);
            if (samples_taken < samples_wanted) begin
                sum_sin += vout * $sin(phase);
                sum_cos += vout * $cos(phase);
                samples_taken++;
            end
            #(STEP_NS);
        end
    end

    task automatic measure_amplitude(output real amplitude);
        sum_sin = 0.0;
        sum_cos = 0.0;
        samples_taken = 0;
        samples_wanted = CYCLES * samples_per_cycle;
        wait (samples_taken == samples_wanted);
        samples_wanted = 0;
        amplitude = 2.0 / real'(CYCLES * samples_per_cycle) * $sqrt(sum_sin * sum_sin + sum_cos * sum_cos);
    endtask

    task automatic reset_pulse();
        rst_n = 1'b0;
        expected_trim = RESET_CODE;
        #1;
        check_trim("1 ns into a reset");
        #4;
        rst_n = 1'b1;
        shadow_shift = 3'b000;
        expected_sdo = 8'h00;
        sdo_known = 1'b1;
        #1;
        check_trim("after a reset");
        if (sdo !== 1'b0)
            fail($sformatf("sdo %b after a reset, expected 0", sdo));
    endtask

    // one frame of the given number of sclk rising edges, last bit of bits sent last
    // A reset pulse, when asked for, falls in the low half before edge reset_before.
    task automatic send_frame(input logic [15:0] bits, input int edges, input int reset_before, input string name);
        logic [7:0] returned;
        logic       sdo_known_at_start;
        logic       cut;
        int         compared;

        returned = 8'h00;
        sdo_known_at_start = sdo_known;
        cut = reset_before >= 0 && reset_before < edges;
        compared = (edges < 8) ? edges : 8;
        if (cut && reset_before < compared)
            compared = reset_before;

        csb = 1'b0;
        for (int i = 0; i < edges; i++) begin
            if (i == reset_before) begin
                #(HALF_NS / 4.0);
                reset_pulse();
            end
            sdi = bits[edges - 1 - i];
            #(HALF_NS);
            if (i < 8)
                returned[7 - i] = sdo;
            sclk = 1'b1;
            shadow_shift = {shadow_shift[1:0], sdi};
            #(HALF_NS);
            sclk = 1'b0;
        end
        sdi = 1'b0;
        #(HALF_NS);

        // a frame that must not write has to hold another code, or it proves nothing
        if (edges == 8 && !cut)
            expected_trim = bits[2:0];
        else if (edges > 0 && shadow_shift == expected_trim)
            $fatal(1, "%s: the frame leaves the current code in the shift register", name);

        csb = 1'b1;
        #1;
        check_trim($sformatf("after %s", name));

        if (sdo_known_at_start)
            for (int i = 0; i < compared; i++)
                if (returned[7 - i] !== expected_sdo[7 - i])
                    fail($sformatf("sdo bit %0d of the previous frame read %b in %s, expected %b",
                                   7 - i, returned[7 - i], name, expected_sdo[7 - i]));

        if (edges == 8 && !cut) begin
            expected_sdo = bits[7:0];
            sdo_known = 1'b1;
        end else if (edges > 0) begin
            sdo_known = 1'b0;
        end

        #(2.0 * HALF_NS - 1.0);
    endtask

    task automatic write_code(input logic [2:0] code);
        send_frame({13'h0000, code}, 8, NO_RESET, $sformatf("the frame writing %b", code));
    endtask

    // sclk edges while csb is high, which the port must ignore
    task automatic toggle_idle(input logic [15:0] bits, input int edges);
        for (int i = 0; i < edges; i++) begin
            sdi = bits[edges - 1 - i];
            #(HALF_NS);
            sclk = 1'b1;
            #(HALF_NS);
            sclk = 1'b0;
        end
        sdi = 1'b0;
        #(HALF_NS);
        check_trim("after sclk edges with csb high");
    endtask

    initial begin : watchdog
        #(TIMEOUT_NS);
        $fatal(1, "the bench did not finish in %0.0f ns", TIMEOUT_NS);
    end

    initial begin : stimulus
        real amplitude;
        real expected_db;

        // reset from idle
        #(2.0 * HALF_NS);
        reset_pulse();

        // reference gain at the reset code
        #(SETTLE_NS);
        measure_amplitude(reference_v);
        if (!(reference_v > 0.0))
            $fatal(1, "no output from the model");

        // every code, with its gain step
        foreach (write_order[k]) begin
            write_code(write_order[k]);
            measure_amplitude(amplitude);
            gain_db[write_order[k]] = 20.0 * $log10(amplitude / reference_v);
            expected_db = trim_step_db(write_order[k]);
            $display("gain step at code %b: %0.4f dB, expected %0.4f dB",
                     write_order[k], gain_db[write_order[k]], expected_db);
            if (magnitude(gain_db[write_order[k]] - expected_db) > TOLERANCE_DB)
                fail($sformatf("gain step %0.3f dB after writing %b, expected %0.3f dB",
                               gain_db[write_order[k]], write_order[k], expected_db));
        end

        for (int code = 1; code < 8; code++)
            if (!(gain_db[code] > gain_db[code - 1]))
                fail($sformatf("gain %0.3f dB at code %0d is not above %0.3f dB at code %0d",
                               gain_db[code], code, gain_db[code - 1], code - 1));

        // zero-clock frames
        send_frame(16'h0000, 0, NO_RESET, "a zero-clock frame");
        write_code(3'd6);
        send_frame(16'h0000, 0, NO_RESET, "a zero-clock frame");
        write_code(3'd1);
        send_frame(16'h0003, 3, NO_RESET, "a 3-edge frame");
        send_frame(16'h0000, 0, NO_RESET, "a zero-clock frame");
        send_frame(16'h0002, 5, NO_RESET, "a 5-edge frame after a zero-clock frame");

        // short frames
        write_code(3'd2);
        send_frame(16'h0001, 1, NO_RESET, "a 1-edge frame");
        send_frame(16'h0007, 7, NO_RESET, "a 7-edge frame");
        write_code(3'd7);
        send_frame(16'h0005, 7, NO_RESET, "a 7-edge frame");

        // long frames
        write_code(3'd3);
        send_frame(16'h0005, 9, NO_RESET, "a 9-edge frame");
        send_frame(16'h0006, 16, NO_RESET, "a 16-edge frame");
        send_frame(16'h00f1, 16, NO_RESET, "a 16-edge frame");

        // sclk with csb high
        write_code(3'd0);
        toggle_idle(16'h00ff, 8);
        write_code(3'd5);
        toggle_idle(16'h5a5a, 16);
        send_frame(16'h0000, 0, NO_RESET, "a zero-clock frame after sclk edges with csb high");
        write_code(3'd3);

        // resets inside frames
        write_code(3'd6);
        send_frame(16'h0001, 8, 4, "an 8-edge frame cut by a reset after 4 edges");
        write_code(3'd2);
        send_frame(16'h0007, 8, 0, "an 8-edge frame cut by a reset before its first edge");
        write_code(3'd7);
        send_frame(16'h0ff1, 12, 4, "a 12-edge frame cut by a reset after 4 edges");
        write_code(3'd1);
        reset_pulse();
        write_code(3'd6);
        write_code(3'd0);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
