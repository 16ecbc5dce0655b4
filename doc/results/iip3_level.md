# IIP3 against tone level at 400 and 420 MHz from a 500 ns transient (core extracted)

Made by `signoff sim sweeps/sweeps.toml iip3_level --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0 --at pin_dbm=-40,-35,-30,-25,-20 --at tstop=5e-7`, then `python3 tools/sweeptable.py`.

## iip3_level

| case | iip3_dbm | iip3_hi_dbm | iip3_lo_dbm |
|---|---|---|---|
| ff_cold_pin_dbm_-20.0_tstop_5e-07 | -7.865 | -7.728 | -7.865 |
| ff_cold_pin_dbm_-25.0_tstop_5e-07 | -6.739 | -6.438 | -6.739 |
| ff_cold_pin_dbm_-30.0_tstop_5e-07 | -1.839 | -0.2665 | -1.839 |
| ff_cold_pin_dbm_-35.0_tstop_5e-07 | 0.4905 | 4.666 | 0.4905 |
| ff_cold_pin_dbm_-40.0_tstop_5e-07 | 0.4845 | 2.021 | 0.4845 |
| ff_hot_pin_dbm_-20.0_tstop_5e-07 | -7.758 | -7.684 | -7.758 |
| ff_hot_pin_dbm_-25.0_tstop_5e-07 | -7.994 | -7.902 | -7.994 |
| ff_hot_pin_dbm_-30.0_tstop_5e-07 | -6.998 | -6.883 | -6.998 |
| ff_hot_pin_dbm_-35.0_tstop_5e-07 | -6.399 | -6.267 | -6.399 |
| ff_hot_pin_dbm_-40.0_tstop_5e-07 | -6.16 | -6.038 | -6.16 |
| ss_cold_pin_dbm_-20.0_tstop_5e-07 | -7.935 | -7.922 | -7.935 |
| ss_cold_pin_dbm_-25.0_tstop_5e-07 | -3.351 | -3.351 | -2.867 |
| ss_cold_pin_dbm_-30.0_tstop_5e-07 | -4.586 | -3.526 | -4.586 |
| ss_cold_pin_dbm_-35.0_tstop_5e-07 | -5.682 | -4.854 | -5.682 |
| ss_cold_pin_dbm_-40.0_tstop_5e-07 | -5.978 | -5.185 | -5.978 |
| ss_hot_pin_dbm_-20.0_tstop_5e-07 | -7.659 | -7.6 | -7.659 |
| ss_hot_pin_dbm_-25.0_tstop_5e-07 | -6.47 | -6.47 | -6.44 |
| ss_hot_pin_dbm_-30.0_tstop_5e-07 | -4.347 | -4.347 | -4.235 |
| ss_hot_pin_dbm_-35.0_tstop_5e-07 | -3.41 | -3.41 | -3.21 |
| ss_hot_pin_dbm_-40.0_tstop_5e-07 | -3.187 | -3.187 | -2.832 |
| tt_pin_dbm_-20.0_tstop_5e-07 | -7.801 | -7.704 | -7.801 |
| tt_pin_dbm_-25.0_tstop_5e-07 | -6.352 | -6.239 | -6.352 |
| tt_pin_dbm_-30.0_tstop_5e-07 | -1.982 | -1.814 | -1.982 |
| tt_pin_dbm_-35.0_tstop_5e-07 | 1.719 | 1.719 | 1.745 |
| tt_pin_dbm_-40.0_tstop_5e-07 | no figure: error: amplitude at 3.8e+08 Hz is zero or not finite: 1.07306e-06, not above 10 x the floor 2.11931e-07 one bin (1e+07 Hz) away |  |  |
