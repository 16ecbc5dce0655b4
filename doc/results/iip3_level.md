# IIP3 against tone level, 400 and 420 MHz (schematic)

Made by `signoff sim sweeps/sweeps.toml iip3_level --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0 --at pin_dbm=-40,-35,-30,-25,-20`, then `python3 tools/sweeptable.py`.

## iip3_level

| case | iip3_dbm | iip3_hi_dbm | iip3_lo_dbm |
|---|---|---|---|
| ff_cold_pin_dbm_-20.0 | -8.242 | -8.149 | -8.242 |
| ff_cold_pin_dbm_-25.0 | -7.661 | -7.476 | -7.661 |
| ff_cold_pin_dbm_-30.0 | -3.281 | -2.496 | -3.281 |
| ff_cold_pin_dbm_-35.0 | -0.0168 | 2.842 | -0.0168 |
| ff_cold_pin_dbm_-40.0 | 0.4785 | 3.008 | 0.4785 |
| ff_hot_pin_dbm_-20.0 | -8.098 | -8.05 | -8.098 |
| ff_hot_pin_dbm_-25.0 | -8.603 | -8.547 | -8.603 |
| ff_hot_pin_dbm_-30.0 | -7.699 | -7.627 | -7.699 |
| ff_hot_pin_dbm_-35.0 | -7.103 | -7.023 | -7.103 |
| ff_hot_pin_dbm_-40.0 | -6.863 | -6.777 | -6.863 |
| ss_cold_pin_dbm_-20.0 | -8.422 | -8.406 | -8.422 |
| ss_cold_pin_dbm_-25.0 | -5.054 | -5.054 | -4.79 |
| ss_cold_pin_dbm_-30.0 | -4.46 | -3.232 | -4.46 |
| ss_cold_pin_dbm_-35.0 | -5.832 | -4.948 | -5.832 |
| ss_cold_pin_dbm_-40.0 | -6.147 | -5.323 | -6.147 |
| ss_hot_pin_dbm_-20.0 | -8.081 | -8.04 | -8.081 |
| ss_hot_pin_dbm_-25.0 | -7.307 | -7.307 | -7.288 |
| ss_hot_pin_dbm_-30.0 | -5.211 | -5.211 | -5.138 |
| ss_hot_pin_dbm_-35.0 | -4.206 | -4.206 | -4.125 |
| ss_hot_pin_dbm_-40.0 | -3.838 | -3.838 | -3.758 |
| tt_pin_dbm_-20.0 | -8.212 | -8.142 | -8.212 |
| tt_pin_dbm_-25.0 | -7.317 | -7.242 | -7.317 |
| tt_pin_dbm_-30.0 | -3.403 | -3.3 | -3.403 |
| tt_pin_dbm_-35.0 | -0.2815 | -0.1531 | -0.2815 |
| tt_pin_dbm_-40.0 | 1.253 | 1.373 | 1.253 |
