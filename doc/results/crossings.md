# Every bench but the model at the crossings (core extracted and start-up on the schematic)

Made by `signoff sim sweeps/sweeps.toml ac noise iip3 cmloop startup power well function opcheck headroom --corner ss_cold_fastpas,ff_hot_lowv_fastpas,ff_cold_lowv,ss_cold_highv,sf_hot_lowv,fs_hot_lowv,tt_lowv,tt_highv --samples 0`, then `python3 tools/sweeptable.py`.

## ac

| case | f3db_hi_ghz | gain_400_db | gain_min_db | s11_max_db |
|---|---|---|---|---|
| ff_cold_lowv | 1.231 | 16.28 | 14.78 | -12.8 |
| ff_cold_lowv_code_7 | 1.238 | 17.79 | 16.3 | -11.89 |
| ff_hot_lowv_fastpas | 1.267 | 17.12 | 15.69 | -12.04 |
| ff_hot_lowv_fastpas_code_7 | 1.271 | 18.43 | 17.01 | -11.08 |
| fs_hot_lowv | 1.143 | 16.84 | 15.08 | -12.51 |
| fs_hot_lowv_code_7 | 1.148 | 18.13 | 16.38 | -11.82 |
| sf_hot_lowv | 1.14 | 17.33 | 15.56 | -12.57 |
| sf_hot_lowv_code_7 | 1.146 | 18.66 | 16.9 | -11.78 |
| ss_cold_fastpas | 1.217 | 16.13 | 14.59 | -12.84 |
| ss_cold_fastpas_code_7 | 1.228 | 17.58 | 16.06 | -12.3 |
| ss_cold_highv | 1.025 | 17.45 | 15.25 | -13.12 |
| ss_cold_highv_code_7 | 1.029 | 19.04 | 16.86 | -12.37 |
| tt_highv | 1.142 | 17.73 | 15.96 | -12.47 |
| tt_highv_code_7 | 1.146 | 19.27 | 17.52 | -11.41 |
| tt_lowv | 1.131 | 16.69 | 14.9 | -12.84 |
| tt_lowv_code_7 | 1.138 | 18.12 | 16.34 | -12.19 |

## cmloop

| case | loop_gain_db | pm_deg | quad_vov_v | ugf_mhz | vcm_out | vcp_v |
|---|---|---|---|---|---|---|
| ff_cold_lowv | 67.93 | 81.23 | 0.3532 | 7.905 | 0.2746 | 0.469 |
| ff_cold_lowv_code_0 | 69.14 | 77.67 | 0.3753 | 7.381 | 0.2552 | 0.5145 |
| ff_cold_lowv_code_4 | 67.93 | 81.23 | 0.3532 | 7.905 | 0.2746 | 0.469 |
| ff_cold_lowv_code_7 | 66.77 | 84.35 | 0.3315 | 8.358 | 0.2934 | 0.4207 |
| ff_hot_lowv_fastpas | 61.18 | 82.72 | 0.3755 | 5.562 | 0.2955 | 0.4244 |
| ff_hot_lowv_fastpas_code_0 | 62.03 | 80.28 | 0.4064 | 5.195 | 0.2685 | 0.4917 |
| ff_hot_lowv_fastpas_code_4 | 61.18 | 82.72 | 0.3755 | 5.562 | 0.2955 | 0.4244 |
| ff_hot_lowv_fastpas_code_7 | 60.27 | 84.84 | 0.3448 | 5.861 | 0.322 | 0.3542 |
| fs_hot_lowv | 60.97 | 84.74 | 0.3492 | 4.438 | 0.2954 | 0.3446 |
| fs_hot_lowv_code_0 | 61.93 | 82.35 | 0.3784 | 4.161 | 0.2698 | 0.4076 |
| fs_hot_lowv_code_4 | 60.97 | 84.74 | 0.3492 | 4.438 | 0.2954 | 0.3446 |
| fs_hot_lowv_code_7 | 59.97 | 86.83 | 0.3204 | 4.661 | 0.3204 | 0.2789 |
| sf_hot_lowv | 62.23 | 83.81 | 0.2596 | 4.839 | 0.3296 | 0.4184 |
| sf_hot_lowv_code_0 | 63.13 | 81.24 | 0.2895 | 4.531 | 0.3034 | 0.4809 |
| sf_hot_lowv_code_4 | 62.23 | 83.81 | 0.2596 | 4.839 | 0.3296 | 0.4184 |
| sf_hot_lowv_code_7 | 61.32 | 86.09 | 0.2305 | 5.088 | 0.3549 | 0.3534 |
| ss_cold_fastpas | 68.93 | 75.8 | 0.1993 | 7.427 | 0.3253 | 0.3541 |
| ss_cold_fastpas_code_0 | 70.1 | 71.88 | 0.2232 | 6.88 | 0.3041 | 0.3955 |
| ss_cold_fastpas_code_4 | 68.93 | 75.8 | 0.1993 | 7.427 | 0.3253 | 0.3541 |
| ss_cold_fastpas_code_7 | 67.81 | 79.33 | 0.1772 | 7.893 | 0.3447 | 0.3105 |
| ss_cold_highv | 70.67 | 86.82 | 0.4325 | 6.674 | 0.3316 | 0.5931 |
| ss_cold_highv_code_0 | 71.92 | 82.58 | 0.4568 | 6.175 | 0.31 | 0.6388 |
| ss_cold_highv_code_4 | 70.67 | 86.82 | 0.4325 | 6.674 | 0.3316 | 0.5931 |
| ss_cold_highv_code_7 | 69.47 | 90.53 | 0.4091 | 7.117 | 0.3521 | 0.5439 |
| tt_highv | 65.95 | 86.94 | 0.5141 | 6.107 | 0.3175 | 0.6198 |
| tt_highv_code_0 | 67 | 83.91 | 0.5426 | 5.702 | 0.2926 | 0.6803 |
| tt_highv_code_4 | 65.95 | 86.94 | 0.5141 | 6.107 | 0.3175 | 0.6198 |
| tt_highv_code_7 | 64.93 | 89.61 | 0.4855 | 6.47 | 0.3423 | 0.5551 |
| tt_lowv | 64.4 | 83.81 | 0.2917 | 5.292 | 0.3021 | 0.4039 |
| tt_lowv_code_0 | 65.45 | 80.89 | 0.3171 | 4.953 | 0.2798 | 0.4564 |
| tt_lowv_code_4 | 64.4 | 83.81 | 0.2917 | 5.292 | 0.3021 | 0.4039 |
| tt_lowv_code_7 | 63.4 | 86.4 | 0.2669 | 5.579 | 0.3237 | 0.3489 |

## function

| case | gain_db | nref_reset | nref_written | trim_ratio | vin_rms | vout_rms |
|---|---|---|---|---|---|---|
| ff_cold_lowv | 18.11 | 0.05133 | 0.05837 | 1.137 | 0.002102 | 0.01691 |
| ff_hot_lowv_fastpas | 19.74 | 0.08163 | 0.09209 | 1.128 | 0.002017 | 0.01958 |
| fs_hot_lowv | 18.96 | 0.07653 | 0.08628 | 1.127 | 0.002153 | 0.0191 |
| sf_hot_lowv | 19.41 | 0.07745 | 0.08721 | 1.126 | 0.002124 | 0.01984 |
| ss_cold_fastpas | 17.79 | 0.04639 | 0.05268 | 1.136 | 0.002198 | 0.01705 |
| ss_cold_highv | 18.99 | 0.05105 | 0.05842 | 1.144 | 0.002184 | 0.01945 |
| tt_highv | 19.81 | 0.06998 | 0.07975 | 1.14 | 0.002059 | 0.02015 |
| tt_lowv | 18.5 | 0.06234 | 0.07049 | 1.131 | 0.002178 | 0.01833 |

## headroom

| case | headroom_v | i1_ma | m1_headroom_v | m1_vdsat_v | m1_vsd_v | m1c_headroom_v | m1c_vdsat_v | m1c_vsd_v |
|---|---|---|---|---|---|---|---|---|
| ff_cold_lowv_code_6 | 0.2066 | 1.526 | 0.2066 | 0.1646 | 0.3711 | 0.2421 | 0.152 | 0.3942 |
| ff_cold_lowv_code_7 | 0.1927 | 1.647 | 0.1927 | 0.1679 | 0.3607 | 0.225 | 0.1549 | 0.3799 |
| ff_hot_lowv_fastpas_code_6 | 0.08422 | 2.248 | 0.08495 | 0.2281 | 0.313 | 0.08422 | 0.2132 | 0.2974 |
| ff_hot_lowv_fastpas_code_7 | 0.06158 | 2.404 | 0.06752 | 0.2321 | 0.2996 | 0.06158 | 0.2169 | 0.2785 |
| fs_hot_lowv_code_6 | 0.09215 | 1.942 | 0.09215 | 0.2181 | 0.3102 | 0.1235 | 0.2015 | 0.3251 |
| fs_hot_lowv_code_7 | 0.07534 | 2.076 | 0.07534 | 0.2222 | 0.2975 | 0.1022 | 0.205 | 0.3072 |
| sf_hot_lowv_code_6 | 0.09582 | 1.929 | 0.09582 | 0.2195 | 0.3153 | 0.1186 | 0.2044 | 0.323 |
| sf_hot_lowv_code_7 | 0.07977 | 2.06 | 0.07977 | 0.2233 | 0.303 | 0.0977 | 0.2077 | 0.3054 |
| ss_cold_fastpas_code_6 | 0.1923 | 1.384 | 0.1923 | 0.1544 | 0.3467 | 0.3085 | 0.1393 | 0.4478 |
| ss_cold_fastpas_code_7 | 0.1785 | 1.49 | 0.1785 | 0.1579 | 0.3364 | 0.2942 | 0.1421 | 0.4362 |
| ss_cold_highv_code_6 | 0.3368 | 1.31 | 0.3368 | 0.1495 | 0.4862 | 0.3757 | 0.1367 | 0.5124 |
| ss_cold_highv_code_7 | 0.3227 | 1.42 | 0.3227 | 0.1529 | 0.4756 | 0.3563 | 0.1396 | 0.4959 |
| tt_highv_code_6 | 0.2588 | 1.857 | 0.2663 | 0.1935 | 0.4598 | 0.2588 | 0.1797 | 0.4385 |
| tt_highv_code_7 | 0.2349 | 2.006 | 0.2489 | 0.1975 | 0.4465 | 0.2349 | 0.1833 | 0.4182 |
| tt_lowv_code_6 | 0.1519 | 1.616 | 0.1519 | 0.1894 | 0.3413 | 0.1967 | 0.1748 | 0.3715 |
| tt_lowv_code_7 | 0.1371 | 1.734 | 0.1371 | 0.1929 | 0.33 | 0.1783 | 0.1778 | 0.3561 |

## iip3

| case | iip3_dbm | iip3_hi_dbm | iip3_lo_dbm |
|---|---|---|---|
| ff_cold_lowv | 0.2132 | 0.2132 | 0.3095 |
| ff_cold_lowv_code_7 | -2.569 | -2.332 | -2.569 |
| ff_hot_lowv_fastpas | -5.661 | -5.614 | -5.661 |
| ff_hot_lowv_fastpas_code_7 | -6.265 | -6.149 | -6.265 |
| fs_hot_lowv | -5.059 | -5.059 | -5.011 |
| fs_hot_lowv_code_7 | -5.797 | -5.795 | -5.797 |
| sf_hot_lowv | -2.055 | -2.055 | -1.851 |
| sf_hot_lowv_code_7 | -3.447 | -3.447 | -3.444 |
| ss_cold_fastpas | -2.418 | -0.2677 | -2.418 |
| ss_cold_fastpas_code_7 | 0.1654 | 6.331 | 0.1654 |
| ss_cold_highv | -3.226 | -2.955 | -3.226 |
| ss_cold_highv_code_7 | no figure: error: amplitude at 3.8e+08 Hz is zero or not finite: 4.94538e-05, not above 10 x the floor 5.80545e-06 one bin (1e+07 Hz) away |  |  |
| tt_highv | -0.9867 | -0.9867 | -0.8605 |
| tt_highv_code_7 | -3.224 | -3.09 | -3.224 |
| tt_lowv | -0.4699 | -0.4699 | -0.0904 |
| tt_lowv_code_7 | -2.325 | -2.325 | -2.226 |

## noise

| case | nf_400_db | nf_max_db | nf_max_mhz |
|---|---|---|---|
| ff_cold_lowv | 2.602 | 3.048 | 54 |
| ff_hot_lowv_fastpas | 3.227 | 3.877 | 54 |
| fs_hot_lowv | 3.275 | 3.787 | 54 |
| sf_hot_lowv | 3.245 | 3.761 | 54 |
| ss_cold_fastpas | 2.709 | 3.174 | 54 |
| ss_cold_highv | 2.444 | 2.888 | 882 |
| tt_highv | 2.776 | 3.239 | 54 |
| tt_lowv | 2.988 | 3.451 | 882 |

## opcheck

| case | idd_drift_pct | op_drift_mv |
|---|---|---|
| ff_cold_lowv | 4.832e-07 | 1.434e-06 |
| ff_hot_lowv_fastpas | 2.465e-07 | 9.381e-07 |
| fs_hot_lowv | 8.003e-07 | 3.465e-06 |
| sf_hot_lowv | 2.698e-08 | 2.111e-07 |
| ss_cold_fastpas | 7.475e-07 | 2.21e-06 |
| ss_cold_highv | 6.734e-07 | 2.25e-06 |
| tt_highv | 3.024e-07 | 1.214e-06 |
| tt_lowv | 6.45e-07 | 2.124e-06 |

## power

| case | idd_avg | power_mw |
|---|---|---|
| ff_cold_lowv | -0.01407 | 15.2 |
| ff_hot_lowv_fastpas | -0.02136 | 23.06 |
| fs_hot_lowv | -0.01845 | 19.93 |
| sf_hot_lowv | -0.01823 | 19.69 |
| ss_cold_fastpas | -0.01285 | 13.88 |
| ss_cold_highv | -0.01195 | 15.78 |
| tt_highv | -0.01724 | 22.75 |
| tt_lowv | -0.01517 | 16.39 |

## startup

| case | settle_err_pct |
|---|---|
| ff_cold_lowv_code_0_tramp_1e-05 | 6.247e-05 |
| ff_cold_lowv_code_0_tramp_1e-07 | 0.0004979 |
| ff_cold_lowv_code_7_tramp_1e-05 | 8.314e-05 |
| ff_cold_lowv_code_7_tramp_1e-07 | 0.000685 |
| ff_cold_lowv_tramp_1e-05 | 7.007e-05 |
| ff_cold_lowv_tramp_1e-07 | 0.0005499 |
| ff_hot_lowv_fastpas_code_0_tramp_1e-05 | 9.352e-06 |
| ff_hot_lowv_fastpas_code_0_tramp_1e-07 | 0.0002324 |
| ff_hot_lowv_fastpas_code_7_tramp_1e-05 | 1.955e-05 |
| ff_hot_lowv_fastpas_code_7_tramp_1e-07 | 0.0005808 |
| ff_hot_lowv_fastpas_tramp_1e-05 | 1.196e-05 |
| ff_hot_lowv_fastpas_tramp_1e-07 | 0.0003287 |
| fs_hot_lowv_code_0_tramp_1e-05 | 0.0001808 |
| fs_hot_lowv_code_0_tramp_1e-07 | 0.001688 |
| fs_hot_lowv_code_7_tramp_1e-05 | 0.0002641 |
| fs_hot_lowv_code_7_tramp_1e-07 | 0.002555 |
| fs_hot_lowv_tramp_1e-05 | 0.0002115 |
| fs_hot_lowv_tramp_1e-07 | 0.00195 |
| sf_hot_lowv_code_0_tramp_1e-05 | 0.0002399 |
| sf_hot_lowv_code_0_tramp_1e-07 | 0.004336 |
| sf_hot_lowv_code_7_tramp_1e-05 | 0.0004967 |
| sf_hot_lowv_code_7_tramp_1e-07 | 0.01084 |
| sf_hot_lowv_tramp_1e-05 | 0.0003119 |
| sf_hot_lowv_tramp_1e-07 | 0.006179 |
| ss_cold_fastpas_code_0_tramp_1e-05 | 1.733e-05 |
| ss_cold_fastpas_code_0_tramp_1e-07 | 0.0004545 |
| ss_cold_fastpas_code_7_tramp_1e-05 | 3.546e-05 |
| ss_cold_fastpas_code_7_tramp_1e-07 | 0.0004295 |
| ss_cold_fastpas_tramp_1e-05 | 2.438e-05 |
| ss_cold_fastpas_tramp_1e-07 | 0.0003982 |
| ss_cold_highv_code_0_tramp_1e-05 | 0.01011 |
| ss_cold_highv_code_0_tramp_1e-07 | 0.4251 |
| ss_cold_highv_code_7_tramp_1e-05 | 0.01367 |
| ss_cold_highv_code_7_tramp_1e-07 | 0.9578 |
| ss_cold_highv_tramp_1e-05 | 0.01071 |
| ss_cold_highv_tramp_1e-07 | 0.6494 |
| tt_highv_code_0_tramp_1e-05 | 0.0005317 |
| tt_highv_code_0_tramp_1e-07 | 0.009105 |
| tt_highv_code_7_tramp_1e-05 | 0.0008461 |
| tt_highv_code_7_tramp_1e-07 | 0.02371 |
| tt_highv_tramp_1e-05 | 0.0006247 |
| tt_highv_tramp_1e-07 | 0.01237 |
| tt_lowv_code_0_tramp_1e-05 | 0.0004733 |
| tt_lowv_code_0_tramp_1e-07 | 0.004176 |
| tt_lowv_code_7_tramp_1e-05 | 0.0006342 |
| tt_lowv_code_7_tramp_1e-07 | 0.008359 |
| tt_lowv_tramp_1e-05 | 0.0005354 |
| tt_lowv_tramp_1e-07 | 0.005098 |

## well

| case | rwell | well_current_ua |
|---|---|---|
| ff_cold_lowv_temp_85 | 8276 | 0.007064 |
| ff_hot_lowv_fastpas_temp_85 | 8276 | 0.007064 |
| fs_hot_lowv_temp_85 | 1.099e+04 | 0.008116 |
| sf_hot_lowv_temp_85 | 1.099e+04 | 0.006046 |
| ss_cold_fastpas_temp_85 | 8276 | 0.007627 |
| ss_cold_highv_temp_85 | 1.37e+04 | 0.01267 |
| tt_highv_temp_85 | 1.099e+04 | 0.0125 |
| tt_lowv_temp_85 | 1.099e+04 | 0.007072 |
