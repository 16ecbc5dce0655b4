`timescale 1ns / 1ps
`include "model_params.svh"

module kutal_lna_tone_tb;

    localparam real PI        = 3.14159265358979;
    localparam real F_TONE    = 400.0e6;
    localparam real AMPLITUDE = 1.0e-3;
    localparam real STEP_NS   = 0.01;
    localparam int  SETTLE    = 10000;
    localparam int  MEASURE   = 10000;

    real        vin;
    real        vout;
    real        t;
    real        in_phase;
    real        quadrature;
    logic [2:0] trim;

    kutal_lna_model `KUTAL_LNA_PARAMS dut (.vin(vin), .trim(trim), .vout(vout));

    initial begin
        trim       = 3'b100;
        vin        = 0.0;
        in_phase   = 0.0;
        quadrature = 0.0;

        // Drive vin half a step off the model's own step. On the same step, which of the two
        // processes runs first is up to the simulator, and Icarus and Verilator differ.
        #(STEP_NS / 2.0);

        // whole cycles of the tone after the band edges settle
        for (int i = 0; i < SETTLE + MEASURE; i++) begin
            t   = i * STEP_NS * 1.0e-9;
            vin = AMPLITUDE * $sin(2.0 * PI * F_TONE * t);
            #(STEP_NS);
            if (i >= SETTLE) begin
                in_phase   += vout * $sin(2.0 * PI * F_TONE * t);
                quadrature += vout * $cos(2.0 * PI * F_TONE * t);
            end
        end

        $display("model gain at 400 MHz: %.6f dB",
                 20.0 * $log10(2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature)
                               / MEASURE / AMPLITUDE));
        $finish;
    end

endmodule
