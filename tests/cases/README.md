# tests/cases: inputs the project writes itself

Decks (run by the tests with `ngspice -b` in a temporary folder, one thread):

| file | what it is | used by |
| --- | --- | --- |
| `pad_10db.cir` | 10 dB 50-ohm pi pad, source resistor at 290 K, noiseless load: NF = loss | `test_nf.py` |
| `pad_10db_noisy_load.cir` | the same pad into a noisy 50-ohm load: NF = loss + 3.01 dB (Friis) | `test_nf.py` |
| `pad_series_c.cir` | 6 dB pi pad with a series 30 pF: worst NF at 54 MHz | `test_nf.py` |
| `pad_shunt_c.cir` | 6 dB pi pad with a shunt 2.87 pF at its input: worst NF at 882 MHz | `test_nf.py` |
| `cubic_bsource.cir` | B-source cubic y = 5x - 40x^3, two 20 mV tones at 400/420 MHz | `test_iip3.py` |
| `kit_res_noise.cir` | one IHP SG13G2 rppd and one rhigh (w=1u l=10u b=0), .op and .noise at 27 C | `test_kit_res_noise.py` |
| `tiny_res.cir` | 50/50-ohm divider with 1 pF load: noise, AC and transient runs | `make_bad_raw.py`, `test_rawfile.py` |

Model parameter files, written by hand in the form that tools/modelbench.py writes, and a
testbench of the model's noise:

| file | what it is | used by |
| --- | --- | --- |
| `model_params_tt.svh` | the known answer of tests/modelhelp.py as the tt macro: gain 17.5 dB, IIP3 -2 dBm, NF 2.5 dB | `test_modelbench.py` |
| `model_params_tt_stale.svh` | the same with GAIN_DB 0.8 dB high | `test_modelbench.py` |
| `model_params_tt_garbled.svh` | the same with Q_LP written `0.4.8` | `test_modelbench.py` |
| `model_params_tt_short.svh` | the same without IIP3_DBM, which Icarus would take from the model's default | `test_modelbench.py` |
| `model_noise_tb.sv` | the model's output with no input, 64 steps, seed 7 | `test_modelfit.py` (Icarus against Verilator) |

Extracted netlists and resistor bodies for the wiring table, written by hand in the form that
signoff extract and layout/markers.py write:

| file | what it is | used by |
| --- | --- | --- |
| `wiring_core.sp` | a small core with every budgeted path on both sides, hand-solved, with floating nets, a swapped drain and source and a zero-ohm resistor | `test_wiring.py` |
| `wiring_missing.sp` | M3p without a C3p unit, and R_L's far end without a bare lp piece | `test_wiring.py` |
| `wiring_unconnected.sp` | a C2 unit whose plate no wiring reaches | `test_wiring.py` |
| `wiring_garbled_value.sp` | a resistor value that is not a number | `test_wiring.py` |
| `wiring_garbled_device.sp` | a MOS line with three terminals | `test_wiring.py` |
| `wiring_garbled_element.sp` | an element letter the script does not know | `test_wiring.py` |
| `wiring_bodies.txt` | one resistor body under one of the two floating nets of `wiring_core.sp` | `test_wiring.py` |
| `wiring_bodies_garbled.txt` | a body line of three numbers | `test_wiring.py` |

Raw files are not committed: `make_bad_raw.py` writes them once a test session into a temporary
folder (`raw_cases()` in tests/measurehelp.py), or into a folder of your choice with
`python3 tests/cases/make_bad_raw.py --out DIR` (needs ngspice):

| file | what it is |
| --- | --- |
| `tiny_res.raw` | binary raw of `tiny_res.cir` as ngspice 45 writes it: noise1, noise2, AC (complex), transient |
| `tiny_res_ascii.raw` | the same four plots written with `set filetype=ascii` |
| `tiny_truncated.raw` | `tiny_res.raw`, Title rewritten, last 100 bytes cut: the transient plot ends in a partial point |
| `tiny_garbled.raw` | `tiny_res_ascii.raw`, Title rewritten, one noise value replaced by `1.2.3e-09` |

The Title line of each derived file says it was derived and names the generator.
