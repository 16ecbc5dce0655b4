# Trim codes 000 and 111 (schematic)

Made by `signoff sim sweeps/sweeps.toml startup ac noise --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0 --at code=0,7`, then `python3 tools/sweeptable.py`.

## ac

| case | f3db_hi_ghz | gain_400_db | gain_min_db | s11_max_db |
|---|---|---|---|---|
| ff_cold_code_0.0 | 1.729 | 16.58 | 15.86 | -13.88 |
| ff_cold_code_7.0 | 1.761 | 19.77 | 19.07 | -12.18 |
| ff_hot_code_0.0 | 1.842 | 17.51 | 16.88 | -13.44 |
| ff_hot_code_7.0 | 1.861 | 20.39 | 19.77 | -11.28 |
| ss_cold_code_0.0 | 1.368 | 15.56 | 14.34 | -11.5 |
| ss_cold_code_7.0 | 1.407 | 18.57 | 17.4 | -13.31 |
| ss_hot_code_0.0 | 1.443 | 16.46 | 15.36 | -12.51 |
| ss_hot_code_7.0 | 1.493 | 18.79 | 17.76 | -12.54 |
| tt_code_0.0 | 1.575 | 16.57 | 15.67 | -13.64 |
| tt_code_7.0 | 1.608 | 19.51 | 18.65 | -12.82 |

## noise

| case | nf_400_db | nf_max_db | nf_max_mhz |
|---|---|---|---|
| ff_cold_code_0.0 | 2.361 | 2.856 | 54 |
| ff_cold_code_7.0 | 1.825 | 2.335 | 54 |
| ff_hot_code_0.0 | 2.916 | 3.62 | 54 |
| ff_hot_code_7.0 | 2.365 | 3.109 | 54 |
| ss_cold_code_0.0 | 2.683 | 3.083 | 54 |
| ss_cold_code_7.0 | 2.102 | 2.517 | 54 |
| ss_hot_code_0.0 | 3.252 | 3.79 | 54 |
| ss_hot_code_7.0 | 2.712 | 3.284 | 54 |
| tt_code_0.0 | 2.809 | 3.326 | 54 |
| tt_code_7.0 | 2.237 | 2.781 | 54 |

## startup

| case | settle_err_pct |
|---|---|
| ff_cold_code_0.0_tramp_1e-05 | 1.07e-05 |
| ff_cold_code_0.0_tramp_1e-07 | 0.002497 |
| ff_cold_code_7.0_tramp_1e-05 | 1.749e-07 |
| ff_cold_code_7.0_tramp_1e-07 | 8.749e-06 |
| ff_hot_code_0.0_tramp_1e-05 | 8.92e-08 |
| ff_hot_code_0.0_tramp_1e-07 | 7.106e-06 |
| ff_hot_code_7.0_tramp_1e-05 | 3.338e-08 |
| ff_hot_code_7.0_tramp_1e-07 | 3.599e-08 |
| ss_cold_code_0.0_tramp_1e-05 | 0.0006565 |
| ss_cold_code_0.0_tramp_1e-07 | 0.2471 |
| ss_cold_code_7.0_tramp_1e-05 | 0.001207 |
| ss_cold_code_7.0_tramp_1e-07 | 0.3605 |
| ss_hot_code_0.0_tramp_1e-05 | 2.016e-05 |
| ss_hot_code_0.0_tramp_1e-07 | 0.003651 |
| ss_hot_code_7.0_tramp_1e-05 | 4.192e-05 |
| ss_hot_code_7.0_tramp_1e-07 | 0.007522 |
| tt_code_0.0_tramp_1e-05 | 1.899e-06 |
| tt_code_0.0_tramp_1e-07 | 0.0002809 |
| tt_code_7.0_tramp_1e-05 | 3.79e-06 |
| tt_code_7.0_tramp_1e-07 | 0.0006324 |
