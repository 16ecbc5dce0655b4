# Trim codes 000 and 111 (core extracted and start-up on the schematic)

Made by `signoff sim sweeps/sweeps.toml startup ac noise --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0 --at code=0,7`, then `python3 tools/sweeptable.py`.

## ac

| case | f3db_hi_ghz | gain_400_db | gain_min_db | s11_max_db |
|---|---|---|---|---|
| ff_cold_code_0.0 | 1.239 | 15.54 | 14.07 | -13.12 |
| ff_cold_code_7.0 | 1.251 | 18.96 | 17.5 | -10.98 |
| ff_hot_code_0.0 | 1.276 | 16.4 | 15 | -12.54 |
| ff_hot_code_7.0 | 1.282 | 19.6 | 18.2 | -10.18 |
| ss_cold_code_0.0 | 1.011 | 14.65 | 12.39 | -12.3 |
| ss_cold_code_7.0 | 1.026 | 17.84 | 15.64 | -12.9 |
| ss_hot_code_0.0 | 1.034 | 15.63 | 13.47 | -12.69 |
| ss_hot_code_7.0 | 1.05 | 18.49 | 16.39 | -12.29 |
| tt_code_0.0 | 1.128 | 15.56 | 13.75 | -13.06 |
| tt_code_7.0 | 1.141 | 18.74 | 16.97 | -11.8 |

## noise

| case | nf_400_db | nf_max_db | nf_max_mhz |
|---|---|---|---|
| ff_cold_code_0.0 | 2.752 | 3.19 | 54 |
| ff_cold_code_7.0 | 2.153 | 2.628 | 54 |
| ff_hot_code_0.0 | 3.392 | 4.028 | 54 |
| ff_hot_code_7.0 | 2.775 | 3.475 | 54 |
| ss_cold_code_0.0 | 3.052 | 3.625 | 882 |
| ss_cold_code_7.0 | 2.406 | 2.853 | 882 |
| ss_hot_code_0.0 | 3.673 | 4.316 | 882 |
| ss_hot_code_7.0 | 3.037 | 3.568 | 882 |
| tt_code_0.0 | 3.233 | 3.728 | 882 |
| tt_code_7.0 | 2.594 | 3.07 | 54 |

## startup

| case | settle_err_pct |
|---|---|
| ff_cold_code_0.0_tramp_1e-05 | 6.649e-05 |
| ff_cold_code_0.0_tramp_1e-07 | 0.001184 |
| ff_cold_code_7.0_tramp_1e-05 | 0.0001029 |
| ff_cold_code_7.0_tramp_1e-07 | 0.0023 |
| ff_hot_code_0.0_tramp_1e-05 | 9.745e-06 |
| ff_hot_code_0.0_tramp_1e-07 | 0.0003947 |
| ff_hot_code_7.0_tramp_1e-05 | 3.902e-05 |
| ff_hot_code_7.0_tramp_1e-07 | 0.001883 |
| ss_cold_code_0.0_tramp_1e-05 | 0.004676 |
| ss_cold_code_0.0_tramp_1e-07 | 0.3477 |
| ss_cold_code_7.0_tramp_1e-05 | 0.008107 |
| ss_cold_code_7.0_tramp_1e-07 | 0.7192 |
| ss_hot_code_0.0_tramp_1e-05 | 0.001583 |
| ss_hot_code_0.0_tramp_1e-07 | 0.01806 |
| ss_hot_code_7.0_tramp_1e-05 | 0.002316 |
| ss_hot_code_7.0_tramp_1e-07 | 0.04504 |
| tt_code_0.0_tramp_1e-05 | 0.0005139 |
| tt_code_0.0_tramp_1e-07 | 0.006609 |
| tt_code_7.0_tramp_1e-05 | 0.0007288 |
| tt_code_7.0_tramp_1e-07 | 0.01473 |
