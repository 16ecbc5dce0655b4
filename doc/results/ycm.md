# Common-mode input admittance of the pins with the chokes removed (core extracted)

Made by `signoff sim sweeps/sweeps.toml ycm --corner tt,ss_hot,ss_cold,ff_hot,ff_cold,ff_hot_lowv,ss_cold_fastpas,ff_hot_lowv_fastpas,ff_cold_lowv,ss_cold_highv,sf_hot_lowv,fs_hot_lowv,tt_lowv,tt_highv --samples 0`, then `python3 tools/sweeptable.py`.

## ycm

| case | ycm_re_min_mhz | ycm_re_min_ms |
|---|---|---|
| ff_cold | 10.47 | 1.587 |
| ff_cold_lowv | 7.943 | 1.394 |
| ff_hot | 8.318 | 1.255 |
| ff_hot_lowv | 5.623 | 2.057 |
| ff_hot_lowv_fastpas | 7.413 | 1.864 |
| fs_hot_lowv | 6.166 | 2.272 |
| sf_hot_lowv | 6.166 | 1.976 |
| ss_cold | 5.37 | 1.529 |
| ss_cold_fastpas | 7.244 | 1.192 |
| ss_cold_highv | 8.511 | 1.648 |
| ss_hot | 5.129 | 2.163 |
| tt | 6.761 | 1.569 |
| tt_highv | 7.244 | 1.578 |
| tt_lowv | 6.31 | 1.663 |
