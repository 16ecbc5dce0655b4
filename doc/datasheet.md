# KUTAL datasheet

KUTAL is a 54 to 882 MHz differential low-noise amplifier for the RF front end of a terrestrial and
cable digital-TV tuner on IHP SG13G2 (sg13_lv devices). Its input is a body-driven, capacitively
cross-coupled common-gate pMOS pair, followed by a noise-cancelling common-source summing stage. It
drives a passive nMOS switch-quad mixer, DC-coupled, with its output common mode held by an on-chip
loop.

The figures below are from ngspice with the core (kutal_core) drawn and extracted. The bias generator
and the common-mode amplifier are not drawn and run on their schematics, and the start-up figures
build the core from its schematic, since no net of the extracted core separates the currents of M2
and M3. Each table names the run that made it.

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

From `signoff run signoff/kutal.toml` of 2026-12-23, core extracted.

| figure | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | ff_hot_lowv |
|---|---|---|---|---|---|---|---|
| gain, least 54-882 MHz (dB) | ≥ 12 | 16.56 | 15.96 | 15.17 | 17.82 | 16.89 | 16.40 |
| NF, greatest 54-882 MHz (dB) | ≤ 4 | 3.05 | 3.53 | 2.79 | 3.37 | 2.60 | 3.33 |
| S11, greatest 54-882 MHz (dB) | ≤ -8 | -12.63 | -12.22 | -12.52 | -11.55 | -12.40 | -12.55 |
| IIP3, 400 and 420 MHz tones (dBm) | ≥ -12 | -1.98 | -4.35 | -4.59 | -7.00 | -1.84 | -8.05 |
| CM loop phase margin (deg) | ≥ 55 | 89.6 | 88.8 | 86.3 | 89.0 | 89.7 | 91.8 |
| start-up error, 0.1 us ramp (%), core schematic | ≤ 2 | 0.0005 | 0.0058 | 0.307 | 2e-7 | 6e-6 | 0.0057 |
| start-up error, 10 us ramp (%), core schematic | ≤ 2 | 3e-6 | 3e-5 | 0.0009 | 2e-7 | 4e-8 | 3e-5 |
| n-well current at 85 C (uA) | ≤ 1 | 0.010 | 0.0075 | 0.0075 | 0.013 | 0.013 | 0.0071 |
| whole circuit from power-up, 400 MHz gain (dB) | ≥ 12 | 17.79 | 17.42 | 16.79 | 18.73 | 17.91 | 17.77 |
| upper -3 dB frequency (GHz), stretch | ≥ 1.1 | 1.34 | 1.24 | 1.18 | 1.54 | 1.47 | 1.27 |
| NF at 400 MHz (dB), stretch, typical | ≤ 2.8 | 2.54 | | | | | |
| supply power (mW), row at typical only | ≤ 28 | 19.6 | 17.2 | 11.0 | 31.9 | 21.1 | 18.5 |

The supply power at the corners other than tt is from `signoff sim signoff/kutal.toml power` on the
schematic before the core was drawn; the extracted core adds only capacitance, and the power at tt
is the same on both. The well row runs every corner at 85 C, so the cold corners repeat the hot
ones. The drawn core's own configuration, `signoff run signoff/kutal_core.toml`, ends SIGNOFF PASS:
no DRC error in the kit's KLayout deck, an LVS match of 56 devices and 14 ports, and the noise
figure with the core extracted (nf_core) of 3.05, 3.53, 2.79, 3.37 and 2.60 dB at tt, ss_hot,
ss_cold, ff_hot and ff_cold. The layout is described in [the drawn core](notes/layout.md).

![layout of the core](img/layout.png)

At the trim ends (codes 000 and 111) the common-mode loop keeps at least 81.9 deg of phase margin
and vcp at least 0.28 V, start-up stays within 0.36 %, and at ss_hot and ff_hot_lowv with code 111
the gain is at least 17.01 dB and IIP3 at least -8.88 dBm (same run). Over the five corners the gain
at the trim ends is at least 13.52 dB (ss_cold, code 000), S11 at most -10.59 dB (ff_hot, code 111)
and NF at most 3.83 dB (ss_hot, code 000) ([trim ends](results/trim_ends.md), `make trim-ends`, core
extracted).

## Crossings

Every bench also ran at the crossings of the ranges: ss, 1.08 V, -40 C with fast passives; ff,
1.08 V, 85 C with fast passives; ff, 1.08 V, -40 C; ss, 1.32 V, -40 C; sf and fs at 1.08 V, 85 C;
tt at 1.08 and 1.32 V ([crossings](results/crossings.md), `make crossings`, core extracted). Every
row is met there. The least figures are gain 15.51 dB (ss_cold_fastpas), S11 -11.42 dB
(ff_hot_lowv_fastpas, code 111), IIP3 -8.00 dBm (ff_hot_lowv_fastpas, code 111), phase margin 75.6
deg (ss_cold_fastpas, code 000) and whole-circuit gain 16.61 dB (ss_cold_fastpas). NF is at most
3.56 dB (ff_hot_lowv_fastpas) and start-up at most 0.35 % (ss_cold_highv, code 111). The supply
power there lies between 13.9 mW (ss_cold_fastpas) and 23.4 mW (ff_hot_lowv_fastpas).

## Linearity

IIP3 across the band, from tone pairs at f1 and f1 + 20 MHz, lies between -7.62 dBm (ff_hot, 60 and
80 MHz) and +4.28 dBm (tt, 860 MHz) ([IIP3 across the band](results/iip3_band.md), `make
iip3-band`, core extracted). IIP3 depends on the tone level, because the third-order terms of the
input stage and of M3 partly cancel at small signals. At tt it is +1.56, -1.98 and -7.80 dBm from
tones of -35, -30 and -20 dBm, and at -20 dBm it is between -7.94 and -7.66 dBm at every corner
([IIP3 against tone level](results/iip3_level.md), `make iip3-level`, core extracted). The run at tt
with -40 dBm tones gives no figure: its 380 MHz product stands only five times above the spectral
floor of the 100 ns window, against the ten times the IIP3 script asks. The row is defined at
-30 dBm.

## Mismatch

Over 30 fixed-seed samples at tt ([mismatch](results/mismatch30.md), `make mismatch30`, core
extracted):

| figure | least | greatest | sigma |
|---|---|---|---|
| gain, least 54-882 MHz (dB) | 15.92 | 17.30 | 0.32 |
| NF, greatest 54-882 MHz (dB) | 2.94 | 3.18 | 0.058 |
| S11, greatest 54-882 MHz (dB) | -12.82 | -12.39 | 0.096 |
| output common mode (V) | 0.302 | 0.322 | 0.0039 |
| CM loop phase margin (deg) | 87.8 | 90.9 | 0.68 |

The spread of the gain follows the currents of M2 and M3, whose replicas' threshold mismatch
dominates (about 7 % and 8 % sigma of the currents, from runs of the bias block on the schematic).

## Curves

Made by `make plots` (`tools/plots.py`), the ac and noise benches at five corners, core extracted.

![gain and S11 at five corners](img/gain_s11.png)

![noise figure at five corners](img/nf.png)

## Operating point and bias

The core's currents, transconductances and bias voltages at the corners are in [operating
point](results/operating_point.md) (`make optable`, schematic). At tt, code 100, M1 carries 1.52 mA,
M2 5.25 mA and M3 1.14 mA a side, and the supply draws 16.4 mA. The common-mode input admittance of
the pins with the chokes removed has a real part of at least 1.19 mS from 1 MHz to 10 GHz at every
corner and crossing ([Ycm](results/ycm.md), `make ycm`, core extracted), so the board needs no common-mode
termination for stability. Through both supply ramps every internal node of the bias generator
stays between -11 mV and 1.052 V ([bias nodes](results/bias_nodes.md), `make bias-nodes`).

The gate nets of M1, M2 and M3 each carry a minimum p+ diode in an n-well at vdd against the
plasma charge of their MIM plates (antenna rule Ant.b). The kit's antenna deck, which signoff does
not run, reports no violation on the drawn core.

## Design notes

The blocks are described in [the core](notes/kutal_core.md), [its layout](notes/layout.md), [the bias
generator](notes/kutal_bias.md) and [the common-mode amplifier](notes/kutal_cmfb.md). The
measurement scripts are described in [measurement](notes/measurement.md).
