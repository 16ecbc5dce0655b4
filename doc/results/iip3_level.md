# IIP3 against tone level at 400 and 420 MHz (core extracted)

Made by `signoff sim sweeps/sweeps.toml iip3_level --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0 --at pin_dbm=-40,-35,-30,-25,-20`, then `python3 tools/sweeptable.py`.

## iip3_level

| case | iip3_dbm | iip3_hi_dbm | iip3_lo_dbm |
|---|---|---|---|
| ff_cold_pin_dbm_-20.0 | -7.865 | -7.728 | -7.865 |
| ff_cold_pin_dbm_-25.0 | -6.739 | -6.438 | -6.739 |
| ff_cold_pin_dbm_-30.0 | -1.839 | -0.2665 | -1.839 |
| ff_cold_pin_dbm_-35.0 | 0.4905 | 4.666 | 0.4905 |
| ff_cold_pin_dbm_-40.0 | 0.4845 | 2.021 | 0.4845 |
| ff_hot_pin_dbm_-20.0 | -7.758 | -7.684 | -7.758 |
| ff_hot_pin_dbm_-25.0 | -7.994 | -7.902 | -7.994 |
| ff_hot_pin_dbm_-30.0 | -6.997 | -6.882 | -6.997 |
| ff_hot_pin_dbm_-35.0 | -6.41 | -6.269 | -6.41 |
| ff_hot_pin_dbm_-40.0 | -6.16 | -6.038 | -6.16 |
| ss_cold_pin_dbm_-20.0 | -7.935 | -7.922 | -7.935 |
| ss_cold_pin_dbm_-25.0 | -3.351 | -3.351 | -2.867 |
| ss_cold_pin_dbm_-30.0 | -4.586 | -3.526 | -4.586 |
| ss_cold_pin_dbm_-35.0 | -5.686 | -4.865 | -5.686 |
| ss_cold_pin_dbm_-40.0 | -5.978 | -5.185 | -5.978 |
| ss_hot_pin_dbm_-20.0 | -7.659 | -7.6 | -7.659 |
| ss_hot_pin_dbm_-25.0 | -6.47 | -6.47 | -6.44 |
| ss_hot_pin_dbm_-30.0 | -4.347 | -4.347 | -4.235 |
| ss_hot_pin_dbm_-35.0 | -3.41 | -3.41 | -3.21 |
| ss_hot_pin_dbm_-40.0 | -3.187 | -3.187 | -2.832 |
| tt_pin_dbm_-20.0 | -7.801 | -7.701 | -7.801 |
| tt_pin_dbm_-25.0 | -6.35 | -6.239 | -6.35 |
| tt_pin_dbm_-30.0 | -1.982 | -1.814 | -1.982 |
| tt_pin_dbm_-35.0 | 1.555 | 1.555 | 1.791 |
| tt_pin_dbm_-40.0 | no figure: error: amplitude at 3.8e+08 Hz is zero or not finite: 9.54423e-07, not above 10 x the floor 1.8076e-07 one bin (1e+07 Hz) away |  |  |
