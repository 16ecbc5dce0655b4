# Common-mode input admittance of the pins, chokes removed (schematic)

Made by `signoff sim sweeps/sweeps.toml ycm --corner tt,ss_hot,ss_cold,ff_hot,ff_cold,ff_hot_lowv,ss_cold_fastpas,ff_hot_lowv_fastpas,ff_cold_lowv,ss_cold_highv,sf_hot_lowv,fs_hot_lowv,tt_lowv,tt_highv --samples 0`, then `python3 tools/sweeptable.py`.

## ycm

| case | ycm_re_min_mhz | ycm_re_min_ms |
|---|---|---|
| ff_cold | 10.47 | 1.356 |
| ff_cold_lowv | 7.943 | 1.184 |
| ff_hot | 8.318 | 0.9787 |
| ff_hot_lowv | 5.495 | 1.895 |
| ff_hot_lowv_fastpas | 7.413 | 1.634 |
| fs_hot_lowv | 6.166 | 2.104 |
| sf_hot_lowv | 6.166 | 1.798 |
| ss_cold | 5.248 | 1.402 |
| ss_cold_fastpas | 7.244 | 1.007 |
| ss_cold_highv | 8.511 | 1.508 |
| ss_hot | 5.129 | 2.03 |
| tt | 6.761 | 1.383 |
| tt_highv | 7.244 | 1.382 |
| tt_lowv | 6.31 | 1.492 |
