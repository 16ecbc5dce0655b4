`timescale 1ns / 1ps

// kutal_lna_model: real-number model of the KUTAL LNA, pin voltage in, mixer voltage out
module kutal_lna_model #(
    // defaults: the typical corner, as in params/kutal_lna_tt.svh
    parameter real STEP_NS  = 0.01,
    parameter real GAIN_DB  = 17.7806,
    parameter real F_HP_HZ  = 1.72937e+06,
    parameter real F_LP_HZ  = 1.64363e+09,
    parameter real Q_LP     = 0.490348,
    parameter real NF_DB    = 2.87035,
    parameter real IIP3_DBM = -0.702332,
    parameter real TRIM0_DB = -1.6873,
    parameter real TRIM1_DB = -1.29153,
    parameter real TRIM2_DB = -0.878909,
    parameter real TRIM3_DB = -0.446737,
    parameter real TRIM4_DB = 0.0,
    parameter real TRIM5_DB = 0.474136,
    parameter real TRIM6_DB = 0.970614,
    parameter real TRIM7_DB = 1.49332,
    parameter bit  NOISE    = 1'b1,
    parameter int  SEED     = 1
) (
    input  real        vin,
    input  logic [2:0] trim,
    output real        vout
);

    localparam real PI       = 3.14159265358979;
    localparam real BOLTZ    = 1.380649e-23;
    localparam real T0       = 290.0;
    localparam real R_SOURCE = 50.0;
    localparam real T_STEP   = STEP_NS * 1.0e-9;

    // input-referred noise at the pins, matched source: e^2 = (F - 1) k T0 Rs
    localparam real NOISE_PSD = (10.0 ** (NF_DB / 10.0) - 1.0) * BOLTZ * T0 * R_SOURCE;
    localparam real NOISE_RMS = NOISE ? $sqrt(NOISE_PSD / (2.0 * T_STEP)) : 0.0;

    // cubic from the intercept: pin amplitude A3 = sqrt(2 Rs P), k3 = 4 / (3 A3^2)
    localparam real A_IIP3 = $sqrt(2.0 * R_SOURCE * 1.0e-3 * 10.0 ** (IIP3_DBM / 10.0));
    localparam real K3     = 4.0 / (3.0 * A_IIP3 * A_IIP3);
    localparam real X_PEAK = 1.0 / $sqrt(3.0 * K3);

    // bilinear transform, s = K (1 - 1/z) / (1 + 1/z)
    localparam real K       = 2.0 / T_STEP;
    localparam real W_HP    = 2.0 * PI * F_HP_HZ;
    localparam real W_LP    = 2.0 * PI * F_LP_HZ;
    localparam real HP_B0   = K / (K + W_HP);
    localparam real HP_A1   = (W_HP - K) / (K + W_HP);
    localparam real LP_NORM = K * K + K * W_LP / Q_LP + W_LP * W_LP;
    localparam real LP_B0   = W_LP * W_LP / LP_NORM;
    localparam real LP_B1   = 2.0 * W_LP * W_LP / LP_NORM;
    localparam real LP_B2   = W_LP * W_LP / LP_NORM;
    localparam real LP_A1   = 2.0 * (W_LP * W_LP - K * K) / LP_NORM;
    localparam real LP_A2   = (K * K - K * W_LP / Q_LP + W_LP * W_LP) / LP_NORM;

    logic [31:0] state;
    real hp_x1, hp_y1;
    real lp_x1, lp_x2, lp_y1, lp_y2;
    real x, u, c, y, gain;

    function automatic real trim_db(input logic [2:0] code);
        case (code)
            3'd0:    return TRIM0_DB;
            3'd1:    return TRIM1_DB;
            3'd2:    return TRIM2_DB;
            3'd3:    return TRIM3_DB;
            3'd4:    return TRIM4_DB;
            3'd5:    return TRIM5_DB;
            3'd6:    return TRIM6_DB;
            3'd7:    return TRIM7_DB;
            default: return TRIM4_DB;
        endcase
    endfunction

    // uniform in (0, 1) from xorshift32
    function automatic real uniform();
        state = state ^ (state << 13);
        state = state ^ (state >> 17);
        state = state ^ (state << 5);
        return (real'(state) + 0.5) / 4294967296.0;
    endfunction

    // Box-Muller
    function automatic real gaussian();
        real u1, u2;
        u1 = uniform();
        u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    endfunction

    initial begin
        state = (SEED == 0) ? 32'd1 : SEED[31:0];
        hp_x1 = 0.0;
        hp_y1 = 0.0;
        lp_x1 = 0.0;
        lp_x2 = 0.0;
        lp_y1 = 0.0;
        lp_y2 = 0.0;
        vout  = 0.0;
    end

    always #(STEP_NS) begin
        x = vin + NOISE_RMS * gaussian();

        // high-pass band edge
        u = HP_B0 * (x - hp_x1) - HP_A1 * hp_y1;
        hp_x1 = x;
        hp_y1 = u;

        // cubic, held at its peak beyond it
        if (u > X_PEAK)       c = 2.0 / 3.0 * X_PEAK;
        else if (u < -X_PEAK) c = -2.0 / 3.0 * X_PEAK;
        else                  c = u - K3 * u * u * u;

        // low-pass band edge
        y = LP_B0 * c + LP_B1 * lp_x1 + LP_B2 * lp_x2 - LP_A1 * lp_y1 - LP_A2 * lp_y2;
        lp_x2 = lp_x1;
        lp_x1 = c;
        lp_y2 = lp_y1;
        lp_y1 = y;

        gain = 10.0 ** ((GAIN_DB + trim_db(trim)) / 20.0);
        vout = gain * y;
    end

endmodule
