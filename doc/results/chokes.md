# Every bench with the Q-10 choke and with ideal chokes of 0 and 10 ohm (core extracted and start-up on the schematic)

Made by `signoff sim sweeps/sweeps.toml ac noise iip3 cmloop startup power well function opcheck headroom headroom_reset --corner tt,ss_hot --samples 0 --at choke_rdc=-1,0,10`, then `python3 tools/sweeptable.py`.

## ac

| case | f3db_hi_ghz | gain_400_db | gain_min_db | s11_max_db |
|---|---|---|---|---|
| ss_hot_choke_rdc_0.0 | 1.042 | 17.25 | 15.12 | -12.74 |
| ss_hot_choke_rdc_0.0_code_7 | 1.049 | 18.54 | 16.44 | -12.26 |
| ss_hot_choke_rdc_10.0 | 1.043 | 17.14 | 15.01 | -12.75 |
| ss_hot_choke_rdc_10.0_code_7 | 1.05 | 18.45 | 16.35 | -12.31 |
| ss_hot_choke_rdc_-1.0 | 1.043 | 17.18 | 15.05 | -12.75 |
| ss_hot_choke_rdc_-1.0_code_7 | 1.05 | 18.49 | 16.39 | -12.29 |
| tt_choke_rdc_0.0 | 1.135 | 17.26 | 15.48 | -12.68 |
| tt_choke_rdc_0.0_code_7 | 1.141 | 18.7 | 16.93 | -11.85 |
| tt_choke_rdc_10.0 | 1.136 | 17.23 | 15.45 | -12.7 |
| tt_choke_rdc_10.0_code_7 | 1.141 | 18.76 | 16.99 | -11.78 |
| tt_choke_rdc_-1.0 | 1.135 | 17.24 | 15.46 | -12.69 |
| tt_choke_rdc_-1.0_code_7 | 1.141 | 18.74 | 16.97 | -11.8 |

## cmloop

| case | loop_gain_db | pm_deg | quad_vov_v | ugf_mhz | vcm_out | vcp_v |
|---|---|---|---|---|---|---|
| ss_hot_choke_rdc_0.0 | 61.99 | 85.07 | 0.2342 | 3.943 | 0.3307 | 0.3344 |
| ss_hot_choke_rdc_0.0_code_0 | 62.93 | 82.44 | 0.2625 | 3.701 | 0.3057 | 0.3927 |
| ss_hot_choke_rdc_0.0_code_4 | 61.99 | 85.07 | 0.2342 | 3.943 | 0.3307 | 0.3344 |
| ss_hot_choke_rdc_0.0_code_7 | 61.05 | 87.35 | 0.2067 | 4.135 | 0.3548 | 0.274 |
| ss_hot_choke_rdc_10.0 | 61.99 | 85.04 | 0.2342 | 3.942 | 0.3307 | 0.3344 |
| ss_hot_choke_rdc_10.0_code_0 | 62.93 | 82.41 | 0.2625 | 3.7 | 0.3057 | 0.3927 |
| ss_hot_choke_rdc_10.0_code_4 | 61.99 | 85.04 | 0.2342 | 3.942 | 0.3307 | 0.3344 |
| ss_hot_choke_rdc_10.0_code_7 | 61.05 | 87.32 | 0.2067 | 4.135 | 0.3548 | 0.274 |
| ss_hot_choke_rdc_-1.0 | 61.99 | 85.05 | 0.2342 | 3.942 | 0.3307 | 0.3344 |
| ss_hot_choke_rdc_-1.0_code_0 | 62.93 | 82.42 | 0.2625 | 3.7 | 0.3057 | 0.3927 |
| ss_hot_choke_rdc_-1.0_code_4 | 61.99 | 85.05 | 0.2342 | 3.942 | 0.3307 | 0.3344 |
| ss_hot_choke_rdc_-1.0_code_7 | 61.05 | 87.33 | 0.2067 | 4.135 | 0.3548 | 0.274 |
| tt_choke_rdc_0.0 | 65.19 | 85.48 | 0.4022 | 5.721 | 0.3104 | 0.5107 |
| tt_choke_rdc_0.0_code_0 | 66.25 | 82.48 | 0.4293 | 5.346 | 0.2866 | 0.5675 |
| tt_choke_rdc_0.0_code_4 | 65.19 | 85.48 | 0.4022 | 5.721 | 0.3104 | 0.5107 |
| tt_choke_rdc_0.0_code_7 | 64.17 | 88.12 | 0.3754 | 6.051 | 0.3338 | 0.4504 |
| tt_choke_rdc_10.0 | 65.19 | 85.45 | 0.4022 | 5.719 | 0.3104 | 0.5107 |
| tt_choke_rdc_10.0_code_0 | 66.25 | 82.44 | 0.4293 | 5.344 | 0.2866 | 0.5675 |
| tt_choke_rdc_10.0_code_4 | 65.19 | 85.45 | 0.4022 | 5.719 | 0.3104 | 0.5107 |
| tt_choke_rdc_10.0_code_7 | 64.17 | 88.09 | 0.3754 | 6.048 | 0.3338 | 0.4503 |
| tt_choke_rdc_-1.0 | 65.19 | 85.46 | 0.4022 | 5.72 | 0.3104 | 0.5107 |
| tt_choke_rdc_-1.0_code_0 | 66.25 | 82.45 | 0.4293 | 5.345 | 0.2866 | 0.5675 |
| tt_choke_rdc_-1.0_code_4 | 65.19 | 85.46 | 0.4022 | 5.72 | 0.3104 | 0.5107 |
| tt_choke_rdc_-1.0_code_7 | 64.17 | 88.1 | 0.3754 | 6.049 | 0.3338 | 0.4503 |

## function

| case | gain_db | nref_reset | nref_written | trim_ratio | vin_rms | vout_rms |
|---|---|---|---|---|---|---|
| ss_hot_choke_rdc_0.0 | 18.96 | 0.07234 | 0.08141 | 1.125 | 0.002233 | 0.01981 |
| ss_hot_choke_rdc_10.0 | 18.87 | 0.07234 | 0.08141 | 1.125 | 0.00225 | 0.01977 |
| ss_hot_choke_rdc_-1.0 | 18.91 | 0.07234 | 0.08141 | 1.125 | 0.002241 | 0.01977 |
| tt_choke_rdc_0.0 | 19.18 | 0.0664 | 0.07543 | 1.136 | 0.002118 | 0.01927 |
| tt_choke_rdc_10.0 | 19.21 | 0.06639 | 0.07543 | 1.136 | 0.002112 | 0.01929 |
| tt_choke_rdc_-1.0 | 19.2 | 0.06639 | 0.07543 | 1.136 | 0.002112 | 0.01927 |

## headroom

| case | headroom_v | i1_ma | m1_headroom_v | m1_vdsat_v | m1_vsd_v | m1c_headroom_v | m1c_vdsat_v | m1c_vsd_v |
|---|---|---|---|---|---|---|---|---|
| ss_hot_choke_rdc_0.0_code_6 | 0.1097 | 1.701 | 0.1097 | 0.2095 | 0.3191 | 0.1549 | 0.1933 | 0.3482 |
| ss_hot_choke_rdc_0.0_code_7 | 0.09545 | 1.809 | 0.09545 | 0.2129 | 0.3084 | 0.1366 | 0.1963 | 0.3328 |
| ss_hot_choke_rdc_10.0_code_6 | 0.09359 | 1.677 | 0.09359 | 0.2094 | 0.3029 | 0.1607 | 0.1926 | 0.3533 |
| ss_hot_choke_rdc_10.0_code_7 | 0.07705 | 1.796 | 0.07705 | 0.2133 | 0.2903 | 0.1403 | 0.1959 | 0.3362 |
| ss_hot_choke_rdc_-1.0_code_6 | 0.09932 | 1.686 | 0.09932 | 0.2094 | 0.3087 | 0.1585 | 0.1929 | 0.3514 |
| ss_hot_choke_rdc_-1.0_code_7 | 0.08362 | 1.801 | 0.08362 | 0.2132 | 0.2968 | 0.1389 | 0.196 | 0.3349 |
| tt_choke_rdc_0.0_code_6 | 0.2219 | 1.722 | 0.2219 | 0.1907 | 0.4126 | 0.2302 | 0.1769 | 0.4071 |
| tt_choke_rdc_0.0_code_7 | 0.2078 | 1.841 | 0.2078 | 0.1941 | 0.4019 | 0.2119 | 0.1799 | 0.3917 |
| tt_choke_rdc_10.0_code_6 | 0.2003 | 1.755 | 0.2003 | 0.1921 | 0.3924 | 0.2249 | 0.1777 | 0.4027 |
| tt_choke_rdc_10.0_code_7 | 0.1827 | 1.898 | 0.1827 | 0.1962 | 0.379 | 0.2019 | 0.1813 | 0.3832 |
| tt_choke_rdc_-1.0_code_6 | 0.2081 | 1.743 | 0.2081 | 0.1916 | 0.3998 | 0.2268 | 0.1774 | 0.4042 |
| tt_choke_rdc_-1.0_code_7 | 0.1919 | 1.877 | 0.1919 | 0.1954 | 0.3874 | 0.2055 | 0.1808 | 0.3863 |

## headroom_reset

| figure | ss_hot_choke_rdc_0.0 | ss_hot_choke_rdc_10.0 | ss_hot_choke_rdc_-1.0 | tt_choke_rdc_0.0 | tt_choke_rdc_10.0 | tt_choke_rdc_-1.0 |
|---|---|---|---|---|---|---|
| headroom_v | 0.1346 | 0.1221 | 0.1265 | 0.2461 | 0.2298 | 0.2357 |
| i1_ma | 1.517 | 1.481 | 1.494 | 1.523 | 1.524 | 1.524 |
| m1_headroom_v | 0.1346 | 0.1221 | 0.1265 | 0.2461 | 0.2298 | 0.2357 |
| m1_vdsat_v | 0.2034 | 0.2027 | 0.203 | 0.1849 | 0.1853 | 0.1852 |
| m1_vsd_v | 0.338 | 0.3248 | 0.3295 | 0.4311 | 0.4151 | 0.4209 |
| m1c_headroom_v | 0.1854 | 0.1937 | 0.1908 | 0.2604 | 0.2612 | 0.2609 |
| m1c_vdsat_v | 0.1883 | 0.1872 | 0.1876 | 0.1719 | 0.1719 | 0.1719 |
| m1c_vsd_v | 0.3736 | 0.3809 | 0.3783 | 0.4323 | 0.4331 | 0.4328 |


## iip3

| case | iip3_dbm | iip3_hi_dbm | iip3_lo_dbm |
|---|---|---|---|
| ss_hot_choke_rdc_0.0 | -1.547 | -1.547 | -1.301 |
| ss_hot_choke_rdc_0.0_code_7 | -2.884 | -2.884 | -2.8 |
| ss_hot_choke_rdc_10.0 | -1.301 | -1.301 | -1.032 |
| ss_hot_choke_rdc_10.0_code_7 | -2.917 | -2.917 | -2.789 |
| ss_hot_choke_rdc_-1.0 | -1.388 | -1.388 | -1.097 |
| ss_hot_choke_rdc_-1.0_code_7 | -2.89 | -2.89 | -2.762 |
| tt_choke_rdc_0.0 | -0.7844 | -0.7844 | -0.3891 |
| tt_choke_rdc_0.0_code_7 | -2.646 | -2.624 | -2.646 |
| tt_choke_rdc_10.0 | -0.6647 | -0.6647 | -0.2465 |
| tt_choke_rdc_10.0_code_7 | -2.893 | -2.848 | -2.893 |
| tt_choke_rdc_-1.0 | -0.6877 | -0.6877 | -0.2738 |
| tt_choke_rdc_-1.0_code_7 | -2.779 | -2.777 | -2.779 |

## noise

| case | nf_400_db | nf_max_db | nf_max_mhz |
|---|---|---|---|
| ss_hot_choke_rdc_0.0 | 3.284 | 3.866 | 882 |
| ss_hot_choke_rdc_10.0 | 3.306 | 3.885 | 882 |
| ss_hot_choke_rdc_-1.0 | 3.309 | 3.889 | 882 |
| tt_choke_rdc_0.0 | 2.855 | 3.295 | 882 |
| tt_choke_rdc_10.0 | 2.863 | 3.403 | 54 |
| tt_choke_rdc_-1.0 | 2.87 | 3.325 | 54 |

## opcheck

| case | idd_drift_pct | op_drift_mv |
|---|---|---|
| ss_hot_choke_rdc_0.0 | 2.453e-06 | 5.465e-07 |
| ss_hot_choke_rdc_10.0 | 2.744e-07 | 9.302e-07 |
| ss_hot_choke_rdc_-1.0 | 1.069e-07 | 4.803e-07 |
| tt_choke_rdc_0.0 | 4.07e-07 | 1.04e-06 |
| tt_choke_rdc_10.0 | 3.601e-07 | 1.664e-06 |
| tt_choke_rdc_-1.0 | 4.323e-07 | 1.774e-06 |

## power

| case | idd_avg | power_mw |
|---|---|---|
| ss_hot_choke_rdc_0.0 | -0.01589 | 17.16 |
| ss_hot_choke_rdc_10.0 | -0.01582 | 17.08 |
| ss_hot_choke_rdc_-1.0 | -0.01584 | 17.11 |
| tt_choke_rdc_0.0 | -0.01626 | 19.52 |
| tt_choke_rdc_10.0 | -0.01627 | 19.52 |
| tt_choke_rdc_-1.0 | -0.01627 | 19.52 |

## startup

| case | settle_err_pct |
|---|---|
| ss_hot_choke_rdc_0.0_code_0_tramp_1e-05 | 0.00153 |
| ss_hot_choke_rdc_0.0_code_0_tramp_1e-07 | 0.01344 |
| ss_hot_choke_rdc_0.0_code_7_tramp_1e-05 | 0.002176 |
| ss_hot_choke_rdc_0.0_code_7_tramp_1e-07 | 0.02597 |
| ss_hot_choke_rdc_0.0_tramp_1e-05 | 0.001718 |
| ss_hot_choke_rdc_0.0_tramp_1e-07 | 0.01782 |
| ss_hot_choke_rdc_10.0_code_0_tramp_1e-05 | 0.001601 |
| ss_hot_choke_rdc_10.0_code_0_tramp_1e-07 | 0.02083 |
| ss_hot_choke_rdc_10.0_code_7_tramp_1e-05 | 0.002337 |
| ss_hot_choke_rdc_10.0_code_7_tramp_1e-07 | 0.05721 |
| ss_hot_choke_rdc_10.0_tramp_1e-05 | 0.001892 |
| ss_hot_choke_rdc_10.0_tramp_1e-07 | 0.03207 |
| ss_hot_choke_rdc_-1.0_code_0_tramp_1e-05 | 0.001583 |
| ss_hot_choke_rdc_-1.0_code_0_tramp_1e-07 | 0.01806 |
| ss_hot_choke_rdc_-1.0_code_7_tramp_1e-05 | 0.002316 |
| ss_hot_choke_rdc_-1.0_code_7_tramp_1e-07 | 0.04504 |
| ss_hot_choke_rdc_-1.0_tramp_1e-05 | 0.001843 |
| ss_hot_choke_rdc_-1.0_tramp_1e-07 | 0.02687 |
| tt_choke_rdc_0.0_code_0_tramp_1e-05 | 0.0004733 |
| tt_choke_rdc_0.0_code_0_tramp_1e-07 | 0.005174 |
| tt_choke_rdc_0.0_code_7_tramp_1e-05 | 0.0005863 |
| tt_choke_rdc_0.0_code_7_tramp_1e-07 | 0.008123 |
| tt_choke_rdc_0.0_tramp_1e-05 | 0.0005079 |
| tt_choke_rdc_0.0_tramp_1e-07 | 0.005717 |
| tt_choke_rdc_10.0_code_0_tramp_1e-05 | 0.0005335 |
| tt_choke_rdc_10.0_code_0_tramp_1e-07 | 0.007627 |
| tt_choke_rdc_10.0_code_7_tramp_1e-05 | 0.0007927 |
| tt_choke_rdc_10.0_code_7_tramp_1e-07 | 0.02057 |
| tt_choke_rdc_10.0_tramp_1e-05 | 0.0006263 |
| tt_choke_rdc_10.0_tramp_1e-07 | 0.01073 |
| tt_choke_rdc_-1.0_code_0_tramp_1e-05 | 0.0005139 |
| tt_choke_rdc_-1.0_code_0_tramp_1e-07 | 0.006609 |
| tt_choke_rdc_-1.0_code_7_tramp_1e-05 | 0.0007288 |
| tt_choke_rdc_-1.0_code_7_tramp_1e-07 | 0.01473 |
| tt_choke_rdc_-1.0_tramp_1e-05 | 0.0005887 |
| tt_choke_rdc_-1.0_tramp_1e-07 | 0.008414 |

## well

| case | rwell | well_current_ua |
|---|---|---|
| ss_hot_choke_rdc_0.0_temp_85 | 1.37e+04 | 0.008306 |
| ss_hot_choke_rdc_10.0_temp_85 | 1.37e+04 | 0.006279 |
| ss_hot_choke_rdc_-1.0_temp_85 | 1.37e+04 | 0.006942 |
| tt_choke_rdc_0.0_temp_85 | 1.099e+04 | 0.01184 |
| tt_choke_rdc_10.0_temp_85 | 1.099e+04 | 0.008418 |
| tt_choke_rdc_-1.0_temp_85 | 1.099e+04 | 0.009527 |
