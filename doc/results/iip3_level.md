# IIP3 against tone level at 400 and 420 MHz from a 500 ns transient (core extracted)

Made by `signoff sim sweeps/sweeps.toml iip3_level --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0 --at pin_dbm=-40,-35,-30,-25,-20 --at tstop=5e-7`, then `python3 tools/sweeptable.py`.

## iip3_level

| case | iip3_dbm | iip3_hi_dbm | iip3_lo_dbm |
|---|---|---|---|
| ff_cold_pin_dbm_-20.0_tstop_5e-07 | -7.383 | -7.255 | -7.383 |
| ff_cold_pin_dbm_-25.0_tstop_5e-07 | -5.69 | -5.498 | -5.69 |
| ff_cold_pin_dbm_-30.0_tstop_5e-07 | -1.064 | -0.6573 | -1.064 |
| ff_cold_pin_dbm_-35.0_tstop_5e-07 | 2.545 | 4.331 | 2.545 |
| ff_cold_pin_dbm_-40.0_tstop_5e-07 | no figure: error: amplitude at 3.8e+08 Hz is zero or not finite: 1.0992e-06, not above 10 x the floor 3.45693e-07 one bin (1e+07 Hz) away |  |  |
| ff_hot_pin_dbm_-20.0_tstop_5e-07 | -7.043 | -6.96 | -7.043 |
| ff_hot_pin_dbm_-25.0_tstop_5e-07 | -6.885 | -6.805 | -6.885 |
| ff_hot_pin_dbm_-30.0_tstop_5e-07 | -5.844 | -5.754 | -5.844 |
| ff_hot_pin_dbm_-35.0_tstop_5e-07 | -5.303 | -5.212 | -5.303 |
| ff_hot_pin_dbm_-40.0_tstop_5e-07 | -5.257 | -5.017 | -5.257 |
| ss_cold_pin_dbm_-20.0_tstop_5e-07 | -7.048 | -7.048 | -6.922 |
| ss_cold_pin_dbm_-25.0_tstop_5e-07 | -3.245 | -2.81 | -3.245 |
| ss_cold_pin_dbm_-30.0_tstop_5e-07 | -5.563 | -4.316 | -5.563 |
| ss_cold_pin_dbm_-35.0_tstop_5e-07 | -6.084 | -4.945 | -6.084 |
| ss_cold_pin_dbm_-40.0_tstop_5e-07 | no figure: error: amplitude at 4.4e+08 Hz is zero or not finite: 7.15949e-06, not above 10 x the floor 8.23199e-07 one bin (1e+07 Hz) away |  |  |
| ss_hot_pin_dbm_-20.0_tstop_5e-07 | -6.676 | -6.676 | -6.675 |
| ss_hot_pin_dbm_-25.0_tstop_5e-07 | -4.384 | -4.384 | -4.131 |
| ss_hot_pin_dbm_-30.0_tstop_5e-07 | -1.404 | -1.404 | -1.114 |
| ss_hot_pin_dbm_-35.0_tstop_5e-07 | -0.2302 | -0.1538 | -0.2302 |
| ss_hot_pin_dbm_-40.0_tstop_5e-07 | -0.4824 | -0.4824 | 1.398 |
| tt_pin_dbm_-20.0_tstop_5e-07 | -7.027 | -6.955 | -7.027 |
| tt_pin_dbm_-25.0_tstop_5e-07 | -4.769 | -4.769 | -4.721 |
| tt_pin_dbm_-30.0_tstop_5e-07 | -0.7019 | -0.7019 | -0.2608 |
| tt_pin_dbm_-35.0_tstop_5e-07 | 1.325 | 1.325 | 2.017 |
| tt_pin_dbm_-40.0_tstop_5e-07 | 2.347 | 2.347 | 3.011 |
