# Trim codes 000 and 111 (core extracted and start-up on the schematic)

Made by `signoff sim sweeps/sweeps.toml startup ac noise --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0 --at code=0,7`, then `python3 tools/sweeptable.py`.

## ac

| case | f3db_hi_ghz | gain_400_db | gain_min_db | s11_max_db |
|---|---|---|---|---|
| ff_cold_code_0.0 | 1.445 | 16.25 | 15.18 | -13.02 |
| ff_cold_code_7.0 | 1.483 | 19.42 | 18.41 | -11.45 |
| ff_hot_code_0.0 | 1.527 | 17.17 | 16.22 | -12.52 |
| ff_hot_code_7.0 | 1.56 | 20.05 | 19.13 | -10.59 |
| ss_cold_code_0.0 | 1.167 | 15.21 | 13.52 | -11.55 |
| ss_cold_code_7.0 | 1.202 | 18.21 | 16.61 | -12.62 |
| ss_hot_code_0.0 | 1.222 | 16.11 | 14.57 | -12.14 |
| ss_hot_code_7.0 | 1.269 | 18.45 | 17.01 | -11.88 |
| tt_code_0.0 | 1.325 | 16.23 | 14.94 | -12.84 |
| tt_code_7.0 | 1.361 | 19.17 | 17.94 | -12 |

## noise

| case | nf_400_db | nf_max_db | nf_max_mhz |
|---|---|---|---|
| ff_cold_code_0.0 | 2.424 | 2.9 | 54 |
| ff_cold_code_7.0 | 1.869 | 2.367 | 54 |
| ff_hot_code_0.0 | 2.987 | 3.668 | 54 |
| ff_hot_code_7.0 | 2.418 | 3.146 | 54 |
| ss_cold_code_0.0 | 2.751 | 3.123 | 54 |
| ss_cold_code_7.0 | 2.151 | 2.546 | 54 |
| ss_hot_code_0.0 | 3.325 | 3.832 | 54 |
| ss_hot_code_7.0 | 2.766 | 3.316 | 54 |
| tt_code_0.0 | 2.877 | 3.37 | 54 |
| tt_code_7.0 | 2.287 | 2.813 | 54 |

## startup

| case | settle_err_pct |
|---|---|
| ff_cold_code_0.0_tramp_1e-05 | 1.115e-05 |
| ff_cold_code_0.0_tramp_1e-07 | 0.002456 |
| ff_cold_code_7.0_tramp_1e-05 | 1.33e-07 |
| ff_cold_code_7.0_tramp_1e-07 | 8.626e-06 |
| ff_hot_code_0.0_tramp_1e-05 | 4.148e-08 |
| ff_hot_code_0.0_tramp_1e-07 | 7.079e-06 |
| ff_hot_code_7.0_tramp_1e-05 | 1.678e-08 |
| ff_hot_code_7.0_tramp_1e-07 | 6.369e-08 |
| ss_cold_code_0.0_tramp_1e-05 | 0.0006594 |
| ss_cold_code_0.0_tramp_1e-07 | 0.2443 |
| ss_cold_code_7.0_tramp_1e-05 | 0.001209 |
| ss_cold_code_7.0_tramp_1e-07 | 0.3564 |
| ss_hot_code_0.0_tramp_1e-05 | 2.035e-05 |
| ss_hot_code_0.0_tramp_1e-07 | 0.00358 |
| ss_hot_code_7.0_tramp_1e-05 | 4.178e-05 |
| ss_hot_code_7.0_tramp_1e-07 | 0.00739 |
| tt_code_0.0_tramp_1e-05 | 1.965e-06 |
| tt_code_0.0_tramp_1e-07 | 0.0002743 |
| tt_code_7.0_tramp_1e-05 | 3.836e-06 |
| tt_code_7.0_tramp_1e-07 | 0.0006184 |
