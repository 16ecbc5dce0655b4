# IIP3 across the band with tones at f1 and f1 + 20 MHz from a 500 ns transient (core extracted)

Made by `signoff sim sweeps/sweeps.toml iip3_band --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0 --at f1=60e6,200e6,400e6,600e6,860e6 --at tstop=5e-7`, then `python3 tools/sweeptable.py`.

## iip3_band

| case | iip3_dbm | iip3_hi_dbm | iip3_lo_dbm |
|---|---|---|---|
| ff_cold_f1_60000000.0_tstop_5e-07 | -2.661 | -2.407 | -2.661 |
| ff_cold_f1_200000000.0_tstop_5e-07 | -2.406 | -2.219 | -2.406 |
| ff_cold_f1_400000000.0_tstop_5e-07 | -1.064 | -0.6573 | -1.064 |
| ff_cold_f1_600000000.0_tstop_5e-07 | 1.301 | 2.243 | 1.301 |
| ff_cold_f1_860000000.0_tstop_5e-07 | 7.494 | 7.687 | 7.494 |
| ff_hot_f1_60000000.0_tstop_5e-07 | -6.67 | -6.637 | -6.67 |
| ff_hot_f1_200000000.0_tstop_5e-07 | -6.597 | -6.529 | -6.597 |
| ff_hot_f1_400000000.0_tstop_5e-07 | -5.844 | -5.754 | -5.844 |
| ff_hot_f1_600000000.0_tstop_5e-07 | -4.738 | -4.634 | -4.738 |
| ff_hot_f1_860000000.0_tstop_5e-07 | -3.037 | -2.956 | -3.037 |
| ss_cold_f1_60000000.0_tstop_5e-07 | -5.304 | -5.304 | -5.128 |
| ss_cold_f1_200000000.0_tstop_5e-07 | -5.53 | -4.899 | -5.53 |
| ss_cold_f1_400000000.0_tstop_5e-07 | -5.563 | -4.316 | -5.563 |
| ss_cold_f1_600000000.0_tstop_5e-07 | -5.455 | -3.705 | -5.455 |
| ss_cold_f1_860000000.0_tstop_5e-07 | -5.323 | -2.981 | -5.323 |
| ss_hot_f1_60000000.0_tstop_5e-07 | -2.937 | -2.937 | -2.352 |
| ss_hot_f1_200000000.0_tstop_5e-07 | -2.739 | -2.739 | -2.448 |
| ss_hot_f1_400000000.0_tstop_5e-07 | -1.404 | -1.404 | -1.114 |
| ss_hot_f1_600000000.0_tstop_5e-07 | 0.0966 | 0.4386 | 0.0966 |
| ss_hot_f1_860000000.0_tstop_5e-07 | 0.1477 | 3.572 | 0.1477 |
| tt_f1_60000000.0_tstop_5e-07 | -2.308 | -2.308 | -1.909 |
| tt_f1_200000000.0_tstop_5e-07 | -2.119 | -2.119 | -1.919 |
| tt_f1_400000000.0_tstop_5e-07 | -0.7019 | -0.7019 | -0.2608 |
| tt_f1_600000000.0_tstop_5e-07 | 1.292 | 1.292 | 2.435 |
| tt_f1_860000000.0_tstop_5e-07 | 3.633 | 3.633 | 3.647 |
