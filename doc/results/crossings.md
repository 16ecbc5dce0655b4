# Every bench at the crossings (core extracted and start-up on the schematic)

Made by `signoff sim sweeps/sweeps.toml ac noise iip3 cmloop startup power well function opcheck model --corner ss_cold_fastpas,ff_hot_lowv_fastpas,ff_cold_lowv,ss_cold_highv,sf_hot_lowv,fs_hot_lowv,tt_lowv,tt_highv --samples 0`, then `python3 tools/sweeptable.py`.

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

| case | gain_db | nref_reset | nref_written | trim_ratio | vin_rms | vout_rms |
|---|---|---|---|---|---|---|
| ff_cold_lowv | 17.75 | 0.05133 | 0.05837 | 1.137 | 0.002198 | 0.01696 |
| ff_hot_lowv_fastpas | 18.18 | 0.08163 | 0.09209 | 1.128 | 0.002159 | 0.01751 |
| fs_hot_lowv | 17.72 | 0.07653 | 0.08628 | 1.127 | 0.002327 | 0.01789 |
| sf_hot_lowv | 18.44 | 0.07745 | 0.08721 | 1.126 | 0.002254 | 0.01883 |
| ss_cold_fastpas | 17.47 | 0.04638 | 0.05268 | 1.136 | 0.002315 | 0.0173 |
| ss_cold_highv | 18.89 | 0.05104 | 0.05842 | 1.144 | 0.002285 | 0.0201 |
| tt_highv | 19.23 | 0.06998 | 0.07975 | 1.14 | 0.002144 | 0.01961 |
| tt_lowv | 18 | 0.06234 | 0.07049 | 1.131 | 0.002286 | 0.01815 |

## iip3

| case | iip3_dbm | iip3_hi_dbm | iip3_lo_dbm |
|---|---|---|---|
| ff_cold_lowv | -1.065 | -0.2273 | -1.065 |
| ff_cold_lowv_code_7 | -3.732 | -3.171 | -3.732 |
| ff_hot_lowv_fastpas | -7.28 | -7.189 | -7.28 |
| ff_hot_lowv_fastpas_code_7 | -7.999 | -7.908 | -7.999 |
| fs_hot_lowv | -6.96 | -6.905 | -6.96 |
| fs_hot_lowv_code_7 | -7.788 | -7.711 | -7.788 |
| sf_hot_lowv | -4.659 | -4.633 | -4.659 |
| sf_hot_lowv_code_7 | -6.304 | -6.206 | -6.304 |
| ss_cold_fastpas | 0.8734 | 2.485 | 0.8734 |
| ss_cold_fastpas_code_7 | 2.59 | 2.59 | 3.78 |
| ss_cold_highv | -3.957 | -3.957 | -3.911 |
| ss_cold_highv_code_7 | -0.3732 | -0.2941 | -0.3732 |
| tt_highv | -2.02 | -1.726 | -2.02 |
| tt_highv_code_7 | -4.317 | -4.059 | -4.317 |
| tt_lowv | -2.331 | -2.331 | -2.248 |
| tt_lowv_code_7 | -4.663 | -4.525 | -4.663 |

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
| ff_cold_lowv | 1.962e-07 | 1.001e-06 |
| ff_hot_lowv_fastpas | 2.845e-07 | 1.167e-06 |
| fs_hot_lowv | 2.01e-07 | 1.929e-06 |
| sf_hot_lowv | 2.064e-07 | 2.716e-06 |
| ss_cold_fastpas | 8.586e-07 | 4.728e-06 |
| ss_cold_highv | 8.808e-07 | 4.906e-06 |
| tt_highv | 2.14e-07 | 4.584e-06 |
| tt_lowv | 4.724e-07 | 2.649e-06 |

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
