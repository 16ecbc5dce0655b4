# Every bench at the crossings (schematic)

Made by `signoff sim sweeps/sweeps.toml ac noise iip3 cmloop startup power well function opcheck --corner ss_cold_fastpas,ff_hot_lowv_fastpas,ff_cold_lowv,ss_cold_highv,sf_hot_lowv,fs_hot_lowv,tt_lowv,tt_highv --samples 0`, then `python3 tools/sweeptable.py`.

## ac

| case | f3db_hi_ghz | gain_400_db | gain_min_db | s11_max_db |
|---|---|---|---|---|
| ff_cold_lowv | 1.709 | 17.2 | 16.46 | -13.62 |
| ff_cold_lowv_code_7 | 1.727 | 18.59 | 17.86 | -12.98 |
| ff_hot_lowv_fastpas | 1.826 | 17.88 | 17.23 | -12.99 |
| ff_hot_lowv_fastpas_code_7 | 1.847 | 18.82 | 18.18 | -12.2 |
| fs_hot_lowv | 1.628 | 17.44 | 16.6 | -13.01 |
| fs_hot_lowv_code_7 | 1.654 | 18.35 | 17.53 | -12.44 |
| sf_hot_lowv | 1.625 | 18.11 | 17.25 | -13.27 |
| sf_hot_lowv_code_7 | 1.649 | 19.14 | 18.3 | -12.63 |
| ss_cold_fastpas | 1.708 | 16.99 | 16.22 | -13.46 |
| ss_cold_fastpas_code_7 | 1.74 | 18.31 | 17.57 | -13.26 |
| ss_cold_highv | 1.395 | 18.3 | 17.13 | -13.66 |
| ss_cold_highv_code_7 | 1.408 | 19.79 | 18.64 | -13.31 |
| tt_highv | 1.608 | 18.68 | 17.82 | -13.35 |
| tt_highv_code_7 | 1.621 | 20.1 | 19.25 | -12.49 |
| tt_lowv | 1.586 | 17.54 | 16.65 | -13.44 |
| tt_lowv_code_7 | 1.606 | 18.79 | 17.91 | -13.04 |

## cmloop

| case | loop_gain_db | pm_deg | quad_vov_v | ugf_mhz | vcm_out | vcp_v |
|---|---|---|---|---|---|---|
| ff_cold_lowv | 67.5 | 84.41 | 0.3564 | 9.868 | 0.2746 | 0.4741 |
| ff_cold_lowv_code_0 | 68.7 | 80.5 | 0.3776 | 9.256 | 0.2553 | 0.5196 |
| ff_cold_lowv_code_4 | 67.5 | 84.41 | 0.3564 | 9.868 | 0.2746 | 0.4741 |
| ff_cold_lowv_code_7 | 66.34 | 87.77 | 0.3358 | 10.38 | 0.2934 | 0.4256 |
| ff_hot_lowv_fastpas | 61.05 | 86.11 | 0.3806 | 6.768 | 0.2955 | 0.4301 |
| ff_hot_lowv_fastpas_code_0 | 61.93 | 83.73 | 0.4102 | 6.377 | 0.2686 | 0.4978 |
| ff_hot_lowv_fastpas_code_4 | 61.05 | 86.11 | 0.3806 | 6.768 | 0.2955 | 0.4301 |
| ff_hot_lowv_fastpas_code_7 | 60.09 | 88.24 | 0.3515 | 7.06 | 0.322 | 0.3589 |
| fs_hot_lowv | 60.9 | 88.06 | 0.3536 | 5.423 | 0.2954 | 0.3505 |
| fs_hot_lowv_code_0 | 61.89 | 85.6 | 0.3817 | 5.13 | 0.2698 | 0.4137 |
| fs_hot_lowv_code_4 | 60.9 | 88.06 | 0.3536 | 5.423 | 0.2954 | 0.3505 |
| fs_hot_lowv_code_7 | 59.84 | 90.19 | 0.3261 | 5.633 | 0.3204 | 0.2841 |
| sf_hot_lowv | 62.17 | 87.11 | 0.264 | 5.958 | 0.3296 | 0.4243 |
| sf_hot_lowv_code_0 | 63.07 | 84.39 | 0.2927 | 5.623 | 0.3034 | 0.4871 |
| sf_hot_lowv_code_4 | 62.17 | 87.11 | 0.264 | 5.958 | 0.3296 | 0.4243 |
| sf_hot_lowv_code_7 | 61.24 | 89.49 | 0.2362 | 6.208 | 0.3549 | 0.3588 |
| ss_cold_fastpas | 68.62 | 78.72 | 0.2022 | 9.308 | 0.3253 | 0.3591 |
| ss_cold_fastpas_code_0 | 69.78 | 74.35 | 0.2254 | 8.658 | 0.3041 | 0.4003 |
| ss_cold_fastpas_code_4 | 68.62 | 78.72 | 0.2022 | 9.308 | 0.3253 | 0.3591 |
| ss_cold_fastpas_code_7 | 67.5 | 82.58 | 0.1811 | 9.842 | 0.3447 | 0.3154 |
| ss_cold_highv | 70.27 | 91.15 | 0.4354 | 8.534 | 0.3316 | 0.5979 |
| ss_cold_highv_code_0 | 71.51 | 86.61 | 0.4589 | 7.886 | 0.3101 | 0.6435 |
| ss_cold_highv_code_4 | 70.27 | 91.15 | 0.4354 | 8.534 | 0.3316 | 0.5979 |
| ss_cold_highv_code_7 | 69.09 | 95.11 | 0.413 | 9.108 | 0.3521 | 0.5485 |
| tt_highv | 65.7 | 90.82 | 0.5183 | 7.599 | 0.3175 | 0.625 |
| tt_highv_code_0 | 66.74 | 87.57 | 0.5457 | 7.135 | 0.2926 | 0.6858 |
| tt_highv_code_4 | 65.7 | 90.82 | 0.5183 | 7.599 | 0.3175 | 0.625 |
| tt_highv_code_7 | 64.68 | 93.65 | 0.4912 | 8.003 | 0.3423 | 0.5597 |
| tt_lowv | 64.22 | 87.17 | 0.2952 | 6.555 | 0.3021 | 0.4094 |
| tt_lowv_code_0 | 65.26 | 84.02 | 0.3197 | 6.176 | 0.2799 | 0.4619 |
| tt_lowv_code_4 | 64.22 | 87.17 | 0.2952 | 6.555 | 0.3021 | 0.4094 |
| tt_lowv_code_7 | 63.21 | 89.9 | 0.2716 | 6.863 | 0.3237 | 0.354 |

## function

| case | gain_db | vin_rms | vout_rms |
|---|---|---|---|
| ff_cold_lowv | 17.2 | 0.002293 | 0.01661 |
| ff_hot_lowv_fastpas | 17.87 | 0.002215 | 0.01733 |
| fs_hot_lowv | 17.44 | 0.002381 | 0.01773 |
| sf_hot_lowv | 18.1 | 0.002322 | 0.01866 |
| ss_cold_fastpas | 16.98 | 0.002405 | 0.01699 |
| ss_cold_highv | 18.3 | 0.002392 | 0.01967 |
| tt_highv | 18.68 | 0.002243 | 0.01926 |
| tt_lowv | 17.54 | 0.002372 | 0.01787 |

## iip3

| case | iip3_dbm | iip3_hi_dbm | iip3_lo_dbm |
|---|---|---|---|
| ff_cold_lowv | -2.753 | -2.321 | -2.753 |
| ff_cold_lowv_code_7 | -4.886 | -4.557 | -4.886 |
| ff_hot_lowv_fastpas | -7.91 | -7.857 | -7.91 |
| ff_hot_lowv_fastpas_code_7 | -8.566 | -8.511 | -8.566 |
| fs_hot_lowv | -7.62 | -7.585 | -7.62 |
| fs_hot_lowv_code_7 | -8.379 | -8.325 | -8.379 |
| sf_hot_lowv | -5.51 | -5.488 | -5.51 |
| sf_hot_lowv_code_7 | -6.991 | -6.926 | -6.991 |
| ss_cold_fastpas | 1.334 | 5.173 | 1.334 |
| ss_cold_fastpas_code_7 | 0.6529 | 0.6529 | 1.031 |
| ss_cold_highv | -3.503 | -3.503 | -3.412 |
| ss_cold_highv_code_7 | 1.39 | 1.845 | 1.39 |
| tt_highv | -3.503 | -3.287 | -3.503 |
| tt_highv_code_7 | -5.39 | -5.208 | -5.39 |
| tt_lowv | -3.581 | -3.581 | -3.573 |
| tt_lowv_code_7 | -5.602 | -5.502 | -5.602 |

## noise

| case | nf_400_db | nf_max_db | nf_max_mhz |
|---|---|---|---|
| ff_cold_lowv | 2.232 | 2.733 | 54 |
| ff_hot_lowv_fastpas | 2.794 | 3.513 | 54 |
| fs_hot_lowv | 2.88 | 3.486 | 54 |
| sf_hot_lowv | 2.836 | 3.442 | 54 |
| ss_cold_fastpas | 2.342 | 2.87 | 54 |
| ss_cold_highv | 2.125 | 2.536 | 54 |
| tt_highv | 2.391 | 2.925 | 54 |
| tt_lowv | 2.599 | 3.127 | 54 |

## opcheck

| case | idd_drift_pct | op_drift_mv |
|---|---|---|
| ff_cold_lowv | 1.171e-07 | 7.071e-07 |
| ff_hot_lowv_fastpas | 1.378e-07 | 5.247e-07 |
| fs_hot_lowv | 2.835e-07 | 1.15e-06 |
| sf_hot_lowv | 1.067e-07 | 6.199e-07 |
| ss_cold_fastpas | 1.14e-07 | 4.45e-07 |
| ss_cold_highv | 6.833e-07 | 2.498e-06 |
| tt_highv | 3.339e-07 | 1.57e-06 |
| tt_lowv | 8.597e-09 | 1.097e-07 |

## power

| case | idd_avg | power_mw |
|---|---|---|
| ff_cold_lowv | -0.01408 | 15.2 |
| ff_hot_lowv_fastpas | -0.02165 | 23.38 |
| fs_hot_lowv | -0.01861 | 20.1 |
| sf_hot_lowv | -0.01842 | 19.89 |
| ss_cold_fastpas | -0.01283 | 13.85 |
| ss_cold_highv | -0.01188 | 15.69 |
| tt_highv | -0.01733 | 22.88 |
| tt_lowv | -0.01525 | 16.47 |

## startup

| case | settle_err_pct |
|---|---|
| ff_cold_lowv_code_0_tramp_1e-05 | 6.581e-08 |
| ff_cold_lowv_code_0_tramp_1e-07 | 3.329e-06 |
| ff_cold_lowv_code_7_tramp_1e-05 | 5.931e-08 |
| ff_cold_lowv_code_7_tramp_1e-07 | 8.361e-06 |
| ff_cold_lowv_tramp_1e-05 | 1.468e-07 |
| ff_cold_lowv_tramp_1e-07 | 5.289e-06 |
| ff_hot_lowv_fastpas_code_0_tramp_1e-05 | 1.55e-07 |
| ff_hot_lowv_fastpas_code_0_tramp_1e-07 | 6.029e-05 |
| ff_hot_lowv_fastpas_code_7_tramp_1e-05 | 5.234e-08 |
| ff_hot_lowv_fastpas_code_7_tramp_1e-07 | 3.257e-08 |
| ff_hot_lowv_fastpas_tramp_1e-05 | 1.364e-08 |
| ff_hot_lowv_fastpas_tramp_1e-07 | 4.017e-08 |
| fs_hot_lowv_code_0_tramp_1e-05 | 1.83e-07 |
| fs_hot_lowv_code_0_tramp_1e-07 | 8.995e-05 |
| fs_hot_lowv_code_7_tramp_1e-05 | 4.632e-07 |
| fs_hot_lowv_code_7_tramp_1e-07 | 4.742e-05 |
| fs_hot_lowv_tramp_1e-05 | 3.054e-07 |
| fs_hot_lowv_tramp_1e-07 | 2.964e-05 |
| sf_hot_lowv_code_0_tramp_1e-05 | 1.652e-07 |
| sf_hot_lowv_code_0_tramp_1e-07 | 2.476e-05 |
| sf_hot_lowv_code_7_tramp_1e-05 | 2.962e-07 |
| sf_hot_lowv_code_7_tramp_1e-07 | 3.982e-05 |
| sf_hot_lowv_tramp_1e-05 | 2.35e-07 |
| sf_hot_lowv_tramp_1e-07 | 2.458e-05 |
| ss_cold_fastpas_code_0_tramp_1e-05 | 7.954e-08 |
| ss_cold_fastpas_code_0_tramp_1e-07 | 0.0001325 |
| ss_cold_fastpas_code_7_tramp_1e-05 | 3.049e-08 |
| ss_cold_fastpas_code_7_tramp_1e-07 | 1.127e-05 |
| ss_cold_fastpas_tramp_1e-05 | 4.039e-08 |
| ss_cold_fastpas_tramp_1e-07 | 6.505e-06 |
| ss_cold_highv_code_0_tramp_1e-05 | 0.0008845 |
| ss_cold_highv_code_0_tramp_1e-07 | 0.2437 |
| ss_cold_highv_code_7_tramp_1e-05 | 0.001448 |
| ss_cold_highv_code_7_tramp_1e-07 | 0.3558 |
| ss_cold_highv_tramp_1e-05 | 0.001162 |
| ss_cold_highv_tramp_1e-07 | 0.3064 |
| tt_highv_code_0_tramp_1e-05 | 2.107e-06 |
| tt_highv_code_0_tramp_1e-07 | 0.0003003 |
| tt_highv_code_7_tramp_1e-05 | 4.235e-06 |
| tt_highv_code_7_tramp_1e-07 | 0.0006509 |
| tt_highv_tramp_1e-05 | 3.313e-06 |
| tt_highv_tramp_1e-07 | 0.0004934 |
| tt_lowv_code_0_tramp_1e-05 | 1.456e-06 |
| tt_lowv_code_0_tramp_1e-07 | 0.0002464 |
| tt_lowv_code_7_tramp_1e-05 | 3.36e-06 |
| tt_lowv_code_7_tramp_1e-07 | 0.0005992 |
| tt_lowv_tramp_1e-05 | 2.415e-06 |
| tt_lowv_tramp_1e-07 | 0.0004336 |

## well

| case | rwell | well_current_ua |
|---|---|---|
| ff_cold_lowv_temp_85 | 8276 | 0.007739 |
| ff_hot_lowv_fastpas_temp_85 | 8276 | 0.007739 |
| fs_hot_lowv_temp_85 | 1.099e+04 | 0.008639 |
| sf_hot_lowv_temp_85 | 1.099e+04 | 0.006768 |
| ss_cold_fastpas_temp_85 | 8276 | 0.008077 |
| ss_cold_highv_temp_85 | 1.37e+04 | 0.01363 |
| tt_highv_temp_85 | 1.099e+04 | 0.01359 |
| tt_lowv_temp_85 | 1.099e+04 | 0.007686 |
