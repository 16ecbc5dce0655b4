// hand-written for tests/test_modelbench.py: model_params_tt.svh with Q_LP garbled
`define KUTAL_LNA_TT #( \
    .GAIN_DB(17.5), \
    .F_HP_HZ(2.5e+06), \
    .F_LP_HZ(1.9e+09), \
    .Q_LP(0.4.8), \
    .NF_DB(2.5), \
    .IIP3_DBM(-2), \
    .TRIM0_DB(-1.7), \
    .TRIM1_DB(-1.3), \
    .TRIM2_DB(-0.8), \
    .TRIM3_DB(-0.4), \
    .TRIM4_DB(0), \
    .TRIM5_DB(0.4), \
    .TRIM6_DB(0.8), \
    .TRIM7_DB(1.3))
