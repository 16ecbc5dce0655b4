`timescale 1ns / 1ps

module model_noise_tb;

    real        vin;
    real        vout;
    logic [2:0] trim;

    kutal_lna_model #(.GAIN_DB(0.0), .F_HP_HZ(1.0), .F_LP_HZ(1.0e12), .SEED(7)) dut (
        .vin(vin), .trim(trim), .vout(vout));

    // read half a step after each of the model's steps
    initial begin
        vin  = 0.0;
        trim = 3'b100;
        #0.005;
        for (int i = 0; i < 64; i++) begin
            #0.01;
            $display("%0d %.12e", i, vout);
        end
        $finish;
    end

endmodule
