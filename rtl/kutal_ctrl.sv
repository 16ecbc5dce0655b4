`timescale 1ns / 1ps

// kutal_ctrl: serial control port of the KUTAL LNA
module kutal_ctrl (
    input  logic       sclk,
    input  logic       sdi,
    input  logic       csb,
    input  logic       rst_n,
    output logic       sdo,
    output logic [2:0] trim
);

    localparam logic [2:0] RESET_CODE = 3'b100;
    localparam logic [3:0] FRAME_BITS = 4'd8;
    localparam logic [3:0] TOO_MANY   = 4'd9;

    logic [7:0] shift;
    logic [3:0] count;
    logic       frame_toggle;
    logic       seen_toggle;
    logic       new_frame;

    // frame start, marked as csb falls
    // Set from seen_toggle rather than from its own state, because a frame without sclk edges
    // leaves the two unequal and a plain toggle would then hide the start of the next frame.
    always_ff @(negedge csb or negedge rst_n)
        if (!rst_n) frame_toggle <= 1'b0;
        else        frame_toggle <= ~seen_toggle;

    assign new_frame = seen_toggle != frame_toggle;

    // shift and count on sclk, only while csb is low
    // A reset leaves the count at TOO_MANY, so a frame cut by a reset never writes.
    always_ff @(posedge sclk or negedge rst_n)
        if (!rst_n) begin
            shift       <= 8'h00;
            count       <= TOO_MANY;
            seen_toggle <= 1'b0;
        end else if (!csb) begin
            shift       <= {shift[6:0], sdi};
            seen_toggle <= frame_toggle;
            if (new_frame)              count <= 4'd1;
            else if (count != TOO_MANY) count <= count + 4'd1;
        end

    // write on csb rising, after exactly eight edges of this frame
    always_ff @(posedge csb or negedge rst_n)
        if (!rst_n)                                trim <= RESET_CODE;
        else if (!new_frame && count == FRAME_BITS) trim <= shift[2:0];

    // previous frame out, changing on sclk falling
    always_ff @(negedge sclk or negedge rst_n)
        if (!rst_n) sdo <= 1'b0;
        else        sdo <= shift[7];

endmodule
