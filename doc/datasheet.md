# KUTAL datasheet

KUTAL is a 54 to 882 MHz differential low-noise amplifier for the RF front end of a terrestrial and
cable digital-TV tuner on IHP SG13G2 (sg13_lv devices). Its input is a body-driven, capacitively
cross-coupled common-gate pMOS pair, followed by a noise-cancelling common-source summing stage. It
drives a passive nMOS switch-quad mixer, DC-coupled, with its output common mode held by an on-chip
loop.

The figures below are from ngspice on the schematic with estimated wire loads. Each table names the
run that made it. The core's layout and its extracted figures are added by the next release of this
page.

## Pins

| pin | kind | description |
|---|---|---|
| inp, inn | RF input | 50 ohm differential; DC at vdd through off-chip 200 nH chokes; AC-coupled source |
| outp, outn | RF output | to the passive mixer, DC-coupled; common mode held at vcmref, 0.26 to 0.36 V over corners and trim codes |
| trim2, trim1, trim0 | logic input | bias trim, code = 4 trim2 + 2 trim1 + trim0; reset code 100 |
| vdd, vss | supply | 1.08 to 1.32 V |

The trim code scales every bias current. Codes 000 and 111 set the reference current 19.5 to 19.8 %
below and 21.4 to 21.8 % above code 100 at tt, ss_cold and ff_hot, monotonic in eight steps ([trim
steps](results/trim_steps.md), `make trim-steps`). Every specification row holds at code 100 without
trimming.

## Operating conditions

| quantity | range |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| source | 25 ohm a side through 2 nF, with 200 nH chokes (Q 10) to vdd |
| load | switch quad of four 40 um nMOS in one LO state, 500 ohm differential IF and 0.5 pF a side |

The corners are tt (1.2 V, 27 C), ss at 1.08 V and ff at 1.32 V, each at -40 and 85 C, with the
passives slow at ss and fast at ff, and ff_hot_lowv (ff, 1.08 V, 85 C, slow passives), where IIP3
was tightest.

## Performance

From `signoff run signoff/kutal.toml` of 2026-12-23, schematic.

| figure | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | ff_hot_lowv |
|---|---|---|---|---|---|---|---|
| gain, least 54-882 MHz (dB) | ≥ 12 | 17.28 | 16.74 | 15.97 | 18.47 | 17.57 | 17.12 |
| NF, greatest 54-882 MHz (dB) | ≤ 4 | 3.01 | 3.49 | 2.76 | 3.33 | 2.56 | 3.30 |
| S11, greatest 54-882 MHz (dB) | ≤ -8 | -13.48 | -12.88 | -12.91 | -12.35 | -13.22 | -13.29 |
| IIP3, 400 and 420 MHz tones (dBm) | ≥ -12 | -3.40 | -5.21 | -4.46 | -7.70 | -3.28 | -8.78 |
| CM loop phase margin (deg) | ≥ 55 | 89.1 | 88.4 | 85.4 | 88.7 | 88.9 | 91.4 |
| start-up error, 0.1 us ramp (%) | ≤ 2 | 0.0005 | 0.0059 | 0.311 | 2e-7 | 6e-6 | 0.0057 |
| start-up error, 10 us ramp (%) | ≤ 2 | 3e-6 | 3e-5 | 0.0009 | 2e-7 | 4e-8 | 3e-5 |
| n-well current at 85 C (uA) | ≤ 1 | 0.010 | 0.0075 | 0.0075 | 0.013 | 0.013 | 0.0071 |
| whole circuit from power-up, 400 MHz gain (dB) | ≥ 12 | 18.16 | 17.80 | 17.18 | 19.09 | 18.27 | 18.13 |
| upper -3 dB frequency (GHz), stretch | ≥ 1.1 | 1.59 | 1.47 | 1.39 | 1.85 | 1.75 | 1.49 |
| NF at 400 MHz (dB), stretch, typical | ≤ 2.8 | 2.48 | | | | | |
| supply power (mW), row at typical only | ≤ 28 | 19.6 | 17.2 | 11.0 | 31.9 | 21.1 | 18.5 |

Supply power at the other corners is from `signoff sim signoff/kutal.toml power` at those corners.
The well row runs every corner at 85 C, so the cold corners repeat the hot ones.

At the trim ends (codes 000 and 111) the common-mode loop keeps at least 81.0 deg of phase margin
and vcp at least 0.28 V, start-up stays within 0.36 %, and at ss_hot and ff_hot_lowv with code 111
the gain is at least 17.76 dB and IIP3 at least -9.53 dBm (same run). Over the five corners the gain
at the trim ends is at least 14.34 dB (ss_cold, code 000) and NF at most 3.79 dB (ss_hot, code 000)
([trim ends](results/trim_ends.md), `make trim-ends`).

## Crossings

Every bench also ran at the crossings of the ranges: ss, 1.08 V, -40 C with fast passives; ff,
1.08 V, 85 C with fast passives; ff, 1.08 V, -40 C; ss, 1.32 V, -40 C; sf and fs at 1.08 V, 85 C;
tt at 1.08 and 1.32 V ([crossings](results/crossings.md), `make crossings`). Every row is met there.
The least figures are gain 16.22 dB (ss_cold_fastpas), S11 -12.20 dB (ff_hot_lowv_fastpas, code
111), IIP3 -7.91 dBm (ff_hot_lowv_fastpas) and -8.57 dBm there at code 111, and phase margin 74.4
deg (ss_cold_fastpas, code 000). NF is at most 3.51 dB (ff_hot_lowv_fastpas) and start-up at most
0.36 % (ss_cold_highv, code 111).

## Linearity

IIP3 across the band, from tone pairs at f1 and f1 + 20 MHz, lies between -8.07 dBm (ff_hot, 60 and
200 MHz) and +0.18 dBm (tt, 860 MHz) ([IIP3 across the band](results/iip3_band.md), `make
iip3-band`). IIP3 depends on the tone level, because the third-order terms of the input stage and
of M3 partly cancel at small signals. At tt it is 1.25, -3.40 and -8.21 dBm from tones of -40, -30
and -20 dBm, and at -20 dBm it is between -8.42 and -8.10 dBm at every corner ([IIP3 against tone
level](results/iip3_level.md), `make iip3-level`). The row is defined at -30 dBm.

## Mismatch

Over 30 fixed-seed samples at tt ([mismatch](results/mismatch30.md), `make mismatch30`):

| figure | least | greatest | sigma |
|---|---|---|---|
| gain, least 54-882 MHz (dB) | 16.65 | 18.08 | 0.37 |
| NF, greatest 54-882 MHz (dB) | 2.93 | 3.14 | 0.056 |
| S11, greatest 54-882 MHz (dB) | -13.64 | -13.20 | 0.11 |
| output common mode (V) | 0.304 | 0.317 | 0.0037 |
| CM loop phase margin (deg) | 87.6 | 90.1 | 0.60 |

The spread of the gain follows the currents of M2 and M3, whose replicas' threshold mismatch
dominates (about 7 % and 8 % sigma of the currents).

## Curves

Made by `make plots` (`tools/plots.py`), the ac and noise benches at five corners, schematic.

![gain and S11 at five corners](img/gain_s11.png)

![noise figure at five corners](img/nf.png)

## Operating point and bias

The core's currents, transconductances and bias voltages at the corners are in [operating
point](results/operating_point.md) (`make optable`, schematic). At tt, code 100, M1 carries 1.52 mA,
M2 5.25 mA and M3 1.14 mA a side, and the supply draws 16.4 mA. The common-mode input admittance of
the pins with the chokes removed has a real part of at least 0.98 mS from 1 MHz to 10 GHz at every
corner and crossing ([Ycm](results/ycm.md), `make ycm`), so the board needs no common-mode
termination for stability. Through both supply ramps every internal node of the bias generator
stays between -11 mV and 1.052 V ([bias nodes](results/bias_nodes.md), `make bias-nodes`).

## Design notes

The blocks are described in [the core](notes/kutal_core.md), [the bias
generator](notes/kutal_bias.md) and [the common-mode amplifier](notes/kutal_cmfb.md). The
measurement scripts are described in [measurement](notes/measurement.md).
