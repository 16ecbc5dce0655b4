# Common-mode input admittance of the pins with the chokes removed (core extracted)

Made by `signoff sim sweeps/sweeps.toml ycm --corner tt,ss_hot,ss_cold,ff_hot,ff_cold,ff_hot_lowv,ss_cold_fastpas,ff_hot_lowv_fastpas,ff_cold_lowv,ss_cold_highv,sf_hot_lowv,fs_hot_lowv,tt_lowv,tt_highv --samples 0`, then `python3 tools/sweeptable.py`.

## ycm

| case | ycm_re_min_mhz | ycm_re_min_ms |
|---|---|---|
| ff_cold | 15.49 | 1.345 |
| ff_cold_lowv | 12.88 | 1.291 |
| ff_hot | 13.18 | 1.251 |
| ff_hot_lowv | 9.333 | 1.351 |
| ff_hot_lowv_fastpas | 11.22 | 1.309 |
| fs_hot_lowv | 9.333 | 1.358 |
| sf_hot_lowv | 9.55 | 1.298 |
| ss_cold | 8.913 | 1.271 |
| ss_cold_fastpas | 10.96 | 1.187 |
| ss_cold_highv | 10.96 | 1.334 |
| ss_hot | 7.943 | 1.312 |
| tt | 10.96 | 1.288 |
| tt_highv | 12.02 | 1.294 |
| tt_lowv | 10 | 1.284 |
