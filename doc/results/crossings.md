# Every bench at the crossings (core extracted and start-up on the schematic)

Made by `signoff sim sweeps/sweeps.toml ac noise iip3 cmloop startup power well function opcheck --corner ss_cold_fastpas,ff_hot_lowv_fastpas,ff_cold_lowv,ss_cold_highv,sf_hot_lowv,fs_hot_lowv,tt_lowv,tt_highv --samples 0`, then `python3 tools/sweeptable.py`.

## ac

| case | f3db_hi_ghz | gain_400_db | gain_min_db | s11_max_db |
|---|---|---|---|---|
| ff_cold_lowv | 1.445 | 16.87 | 15.8 | -12.78 |
| ff_cold_lowv_code_7 | 1.464 | 18.26 | 17.21 | -12.18 |
| ff_hot_lowv_fastpas | 1.534 | 17.55 | 16.6 | -12.14 |
| ff_hot_lowv_fastpas_code_7 | 1.564 | 18.5 | 17.58 | -11.42 |
| fs_hot_lowv | 1.375 | 17.11 | 15.91 | -12.25 |
| fs_hot_lowv_code_7 | 1.404 | 18.02 | 16.87 | -11.72 |
| sf_hot_lowv | 1.368 | 17.76 | 16.54 | -12.42 |
| sf_hot_lowv_code_7 | 1.395 | 18.8 | 17.62 | -11.82 |
| ss_cold_fastpas | 1.424 | 16.63 | 15.51 | -12.61 |
| ss_cold_fastpas_code_7 | 1.451 | 17.95 | 16.87 | -12.36 |
| ss_cold_highv | 1.19 | 17.94 | 16.32 | -12.91 |
| ss_cold_highv_code_7 | 1.203 | 19.43 | 17.84 | -12.51 |
| tt_highv | 1.352 | 18.33 | 17.09 | -12.48 |
| tt_highv_code_7 | 1.367 | 19.75 | 18.53 | -11.69 |
| tt_lowv | 1.34 | 17.2 | 15.93 | -12.63 |
| tt_lowv_code_7 | 1.361 | 18.45 | 17.21 | -12.23 |

## cmloop

| case | loop_gain_db | pm_deg | quad_vov_v | ugf_mhz | vcm_out | vcp_v |
|---|---|---|---|---|---|---|
| ff_cold_lowv | 67.5 | 85.52 | 0.3564 | 9.718 | 0.2746 | 0.4741 |
| ff_cold_lowv_code_0 | 68.7 | 81.68 | 0.3776 | 9.133 | 0.2553 | 0.5196 |
| ff_cold_lowv_code_4 | 67.5 | 85.52 | 0.3564 | 9.718 | 0.2746 | 0.4741 |
| ff_cold_lowv_code_7 | 66.35 | 88.84 | 0.3358 | 10.21 | 0.2934 | 0.4257 |
| ff_hot_lowv_fastpas | 61.06 | 86.63 | 0.3806 | 6.654 | 0.2955 | 0.4302 |
| ff_hot_lowv_fastpas_code_0 | 61.93 | 84.29 | 0.4102 | 6.272 | 0.2686 | 0.4979 |
| ff_hot_lowv_fastpas_code_4 | 61.06 | 86.63 | 0.3806 | 6.654 | 0.2955 | 0.4302 |
| ff_hot_lowv_fastpas_code_7 | 60.09 | 88.71 | 0.3515 | 6.938 | 0.322 | 0.3591 |
| fs_hot_lowv | 60.91 | 88.39 | 0.3536 | 5.335 | 0.2954 | 0.3506 |
| fs_hot_lowv_code_0 | 61.89 | 85.99 | 0.3817 | 5.049 | 0.2698 | 0.4138 |
| fs_hot_lowv_code_4 | 60.91 | 88.39 | 0.3536 | 5.335 | 0.2954 | 0.3506 |
| fs_hot_lowv_code_7 | 59.85 | 90.49 | 0.3261 | 5.539 | 0.3204 | 0.2842 |
| sf_hot_lowv | 62.18 | 87.67 | 0.264 | 5.852 | 0.3296 | 0.4244 |
| sf_hot_lowv_code_0 | 63.07 | 85 | 0.2927 | 5.529 | 0.3034 | 0.4871 |
| sf_hot_lowv_code_4 | 62.18 | 87.67 | 0.264 | 5.852 | 0.3296 | 0.4244 |
| sf_hot_lowv_code_7 | 61.25 | 90 | 0.2362 | 6.093 | 0.3549 | 0.3589 |
| ss_cold_fastpas | 68.62 | 79.92 | 0.2022 | 9.137 | 0.3253 | 0.3592 |
| ss_cold_fastpas_code_0 | 69.78 | 75.6 | 0.2254 | 8.518 | 0.3041 | 0.4004 |
| ss_cold_fastpas_code_4 | 68.62 | 79.92 | 0.2022 | 9.137 | 0.3253 | 0.3592 |
| ss_cold_fastpas_code_7 | 67.5 | 83.69 | 0.1811 | 9.64 | 0.3447 | 0.3155 |
| ss_cold_highv | 70.28 | 91.75 | 0.4354 | 8.357 | 0.3316 | 0.598 |
| ss_cold_highv_code_0 | 71.51 | 87.23 | 0.4589 | 7.74 | 0.3101 | 0.6435 |
| ss_cold_highv_code_4 | 70.28 | 91.75 | 0.4354 | 8.357 | 0.3316 | 0.598 |
| ss_cold_highv_code_7 | 69.09 | 95.69 | 0.413 | 8.897 | 0.3521 | 0.5486 |
| tt_highv | 65.7 | 91.24 | 0.5183 | 7.454 | 0.3175 | 0.6251 |
| tt_highv_code_0 | 66.74 | 88.02 | 0.5457 | 7.007 | 0.2926 | 0.6859 |
| tt_highv_code_4 | 65.7 | 91.24 | 0.5183 | 7.454 | 0.3175 | 0.6251 |
| tt_highv_code_7 | 64.69 | 94.04 | 0.4912 | 7.84 | 0.3423 | 0.5598 |
| tt_lowv | 64.23 | 87.81 | 0.2952 | 6.443 | 0.3021 | 0.4095 |
| tt_lowv_code_0 | 65.27 | 84.71 | 0.3197 | 6.078 | 0.2799 | 0.4619 |
| tt_lowv_code_4 | 64.23 | 87.81 | 0.2952 | 6.443 | 0.3021 | 0.4095 |
| tt_lowv_code_7 | 63.21 | 90.48 | 0.2716 | 6.739 | 0.3237 | 0.3541 |

## function

| case | gain_db | vin_rms | vout_rms |
|---|---|---|---|
| ff_cold_lowv | 16.84 | 0.002271 | 0.01579 |
| ff_hot_lowv_fastpas | 17.52 | 0.002193 | 0.01648 |
| fs_hot_lowv | 17.08 | 0.002355 | 0.01683 |
| sf_hot_lowv | 17.73 | 0.002296 | 0.01769 |
| ss_cold_fastpas | 16.61 | 0.00238 | 0.0161 |
| ss_cold_highv | 17.91 | 0.002364 | 0.01858 |
| tt_highv | 18.3 | 0.002218 | 0.01824 |
| tt_lowv | 17.17 | 0.002346 | 0.01695 |

## iip3

| case | iip3_dbm | iip3_hi_dbm | iip3_lo_dbm |
|---|---|---|---|
| ff_cold_lowv | -1.077 | -0.2269 | -1.077 |
| ff_cold_lowv_code_7 | -3.731 | -3.171 | -3.731 |
| ff_hot_lowv_fastpas | -7.278 | -7.194 | -7.278 |
| ff_hot_lowv_fastpas_code_7 | -7.998 | -7.909 | -7.998 |
| fs_hot_lowv | -6.955 | -6.909 | -6.955 |
| fs_hot_lowv_code_7 | -7.795 | -7.71 | -7.795 |
| sf_hot_lowv | -4.659 | -4.627 | -4.659 |
| sf_hot_lowv_code_7 | -6.302 | -6.201 | -6.302 |
| ss_cold_fastpas | 0.8793 | 2.458 | 0.8793 |
| ss_cold_fastpas_code_7 | 2.585 | 2.585 | 3.771 |
| ss_cold_highv | -3.96 | -3.96 | -3.91 |
| ss_cold_highv_code_7 | -0.3148 | -0.3148 | -0.2512 |
| tt_highv | -2.061 | -1.691 | -2.061 |
| tt_highv_code_7 | -4.328 | -4.052 | -4.328 |
| tt_lowv | -2.32 | -2.32 | -2.252 |
| tt_lowv_code_7 | -4.67 | -4.517 | -4.67 |

## noise

| case | nf_400_db | nf_max_db | nf_max_mhz |
|---|---|---|---|
| ff_cold_lowv | 2.29 | 2.774 | 54 |
| ff_hot_lowv_fastpas | 2.858 | 3.558 | 54 |
| fs_hot_lowv | 2.943 | 3.525 | 54 |
| sf_hot_lowv | 2.9 | 3.483 | 54 |
| ss_cold_fastpas | 2.404 | 2.914 | 54 |
| ss_cold_highv | 2.176 | 2.567 | 54 |
| tt_highv | 2.447 | 2.961 | 54 |
| tt_lowv | 2.66 | 3.167 | 54 |

## opcheck

| case | idd_drift_pct | op_drift_mv |
|---|---|---|
| ff_cold_lowv | 4.191e-07 | 1.156e-06 |
| ff_hot_lowv_fastpas | 6.737e-08 | 8.596e-07 |
| fs_hot_lowv | 1.891e-07 | 1.053e-06 |
| sf_hot_lowv | 5.021e-08 | 2.547e-06 |
| ss_cold_fastpas | 1.335e-07 | 3.395e-06 |
| ss_cold_highv | 4.884e-08 | 5.951e-06 |
| tt_highv | 9.556e-08 | 4.38e-06 |
| tt_lowv | 1.804e-07 | 1.78e-06 |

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
| ff_cold_lowv_code_0_tramp_1e-05 | 3.379e-08 |
| ff_cold_lowv_code_0_tramp_1e-07 | 2.924e-06 |
| ff_cold_lowv_code_7_tramp_1e-05 | 3.707e-08 |
| ff_cold_lowv_code_7_tramp_1e-07 | 8.072e-06 |
| ff_cold_lowv_tramp_1e-05 | 4.154e-08 |
| ff_cold_lowv_tramp_1e-07 | 5.032e-06 |
| ff_hot_lowv_fastpas_code_0_tramp_1e-05 | 1.505e-07 |
| ff_hot_lowv_fastpas_code_0_tramp_1e-07 | 6.002e-05 |
| ff_hot_lowv_fastpas_code_7_tramp_1e-05 | 2.032e-08 |
| ff_hot_lowv_fastpas_code_7_tramp_1e-07 | 2.489e-08 |
| ff_hot_lowv_fastpas_tramp_1e-05 | 6.779e-08 |
| ff_hot_lowv_fastpas_tramp_1e-07 | 6.152e-08 |
| fs_hot_lowv_code_0_tramp_1e-05 | 1.702e-07 |
| fs_hot_lowv_code_0_tramp_1e-07 | 8.924e-05 |
| fs_hot_lowv_code_7_tramp_1e-05 | 2.912e-07 |
| fs_hot_lowv_code_7_tramp_1e-07 | 4.609e-05 |
| fs_hot_lowv_tramp_1e-05 | 2.173e-07 |
| fs_hot_lowv_tramp_1e-07 | 2.918e-05 |
| sf_hot_lowv_code_0_tramp_1e-05 | 1.533e-07 |
| sf_hot_lowv_code_0_tramp_1e-07 | 2.451e-05 |
| sf_hot_lowv_code_7_tramp_1e-05 | 4.415e-07 |
| sf_hot_lowv_code_7_tramp_1e-07 | 3.85e-05 |
| sf_hot_lowv_tramp_1e-05 | 2.335e-07 |
| sf_hot_lowv_tramp_1e-07 | 2.4e-05 |
| ss_cold_fastpas_code_0_tramp_1e-05 | 3.903e-08 |
| ss_cold_fastpas_code_0_tramp_1e-07 | 0.0001294 |
| ss_cold_fastpas_code_7_tramp_1e-05 | 5.947e-08 |
| ss_cold_fastpas_code_7_tramp_1e-07 | 1.074e-05 |
| ss_cold_fastpas_tramp_1e-05 | 7.645e-08 |
| ss_cold_fastpas_tramp_1e-07 | 6.417e-06 |
| ss_cold_highv_code_0_tramp_1e-05 | 0.0008897 |
| ss_cold_highv_code_0_tramp_1e-07 | 0.241 |
| ss_cold_highv_code_7_tramp_1e-05 | 0.001453 |
| ss_cold_highv_code_7_tramp_1e-07 | 0.3518 |
| ss_cold_highv_tramp_1e-05 | 0.001166 |
| ss_cold_highv_tramp_1e-07 | 0.303 |
| tt_highv_code_0_tramp_1e-05 | 2.222e-06 |
| tt_highv_code_0_tramp_1e-07 | 0.000293 |
| tt_highv_code_7_tramp_1e-05 | 3.849e-06 |
| tt_highv_code_7_tramp_1e-07 | 0.0006363 |
| tt_highv_tramp_1e-05 | 3.136e-06 |
| tt_highv_tramp_1e-07 | 0.0004821 |
| tt_lowv_code_0_tramp_1e-05 | 1.601e-06 |
| tt_lowv_code_0_tramp_1e-07 | 0.0002406 |
| tt_lowv_code_7_tramp_1e-05 | 3.323e-06 |
| tt_lowv_code_7_tramp_1e-07 | 0.0005859 |
| tt_lowv_tramp_1e-05 | 2.331e-06 |
| tt_lowv_tramp_1e-07 | 0.0004238 |

## well

| case | rwell | well_current_ua |
|---|---|---|
| ff_cold_lowv_temp_85 | 8276 | 0.007734 |
| ff_hot_lowv_fastpas_temp_85 | 8276 | 0.007734 |
| fs_hot_lowv_temp_85 | 1.099e+04 | 0.008633 |
| sf_hot_lowv_temp_85 | 1.099e+04 | 0.006765 |
| ss_cold_fastpas_temp_85 | 8276 | 0.008072 |
| ss_cold_highv_temp_85 | 1.37e+04 | 0.01362 |
| tt_highv_temp_85 | 1.099e+04 | 0.01358 |
| tt_lowv_temp_85 | 1.099e+04 | 0.007681 |
