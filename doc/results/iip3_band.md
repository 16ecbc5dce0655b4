# IIP3 across the band with tones at f1 and f1 + 20 MHz from a 500 ns transient (core extracted)

Made by `signoff sim sweeps/sweeps.toml iip3_band --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0 --at f1=60e6,200e6,400e6,600e6,860e6 --at tstop=5e-7`, then `python3 tools/sweeptable.py`.

## iip3_band

| case | iip3_dbm | iip3_hi_dbm | iip3_lo_dbm |
|---|---|---|---|
| ff_cold_f1_60000000.0_tstop_5e-07 | -3.189 | -2 | -3.189 |
| ff_cold_f1_200000000.0_tstop_5e-07 | -2.689 | -2.004 | -2.689 |
| ff_cold_f1_400000000.0_tstop_5e-07 | -1.839 | -0.2665 | -1.839 |
| ff_cold_f1_600000000.0_tstop_5e-07 | -0.5985 | 3.405 | -0.5985 |
| ff_cold_f1_860000000.0_tstop_5e-07 | 0.7538 | 6.964 | 0.7538 |
| ff_hot_f1_60000000.0_tstop_5e-07 | -7.615 | -7.536 | -7.615 |
| ff_hot_f1_200000000.0_tstop_5e-07 | -7.553 | -7.485 | -7.553 |
| ff_hot_f1_400000000.0_tstop_5e-07 | -6.998 | -6.883 | -6.998 |
| ff_hot_f1_600000000.0_tstop_5e-07 | -6.144 | -5.974 | -6.144 |
| ff_hot_f1_860000000.0_tstop_5e-07 | -4.787 | -4.561 | -4.787 |
| ss_cold_f1_60000000.0_tstop_5e-07 | -4.329 | -4.329 | -3.809 |
| ss_cold_f1_200000000.0_tstop_5e-07 | -4.307 | -3.818 | -4.307 |
| ss_cold_f1_400000000.0_tstop_5e-07 | -4.586 | -3.526 | -4.586 |
| ss_cold_f1_600000000.0_tstop_5e-07 | -4.692 | -3.264 | -4.692 |
| ss_cold_f1_860000000.0_tstop_5e-07 | -4.696 | -2.93 | -4.696 |
| ss_hot_f1_60000000.0_tstop_5e-07 | -5.337 | -5.337 | -5.282 |
| ss_hot_f1_200000000.0_tstop_5e-07 | -5.26 | -5.26 | -5.187 |
| ss_hot_f1_400000000.0_tstop_5e-07 | -4.347 | -4.347 | -4.235 |
| ss_hot_f1_600000000.0_tstop_5e-07 | -3.064 | -3.064 | -2.917 |
| ss_hot_f1_860000000.0_tstop_5e-07 | -1.223 | -1.223 | -1.121 |
| tt_f1_60000000.0_tstop_5e-07 | -3.317 | -3.187 | -3.317 |
| tt_f1_200000000.0_tstop_5e-07 | -3.145 | -3.111 | -3.145 |
| tt_f1_400000000.0_tstop_5e-07 | -1.982 | -1.814 | -1.982 |
| tt_f1_600000000.0_tstop_5e-07 | 0.0008 | 0.2904 | 0.0008 |
| tt_f1_860000000.0_tstop_5e-07 | 4.28 | 4.28 | 4.481 |
