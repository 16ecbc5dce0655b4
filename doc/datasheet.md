# KUTAL datasheet

KUTAL is a 54 to 882 MHz differential low-noise amplifier for the RF front end of a terrestrial and
cable digital-TV tuner on IHP SG13G2 (sg13_lv devices). Its input is a body-driven, capacitively
cross-coupled common-gate pMOS pair: the opposite pin drives each side's gate and its own n-well
through MIM capacitors, so the stage transconductance is gm1(1+k_g) + gmb1(1+k_w) and the 25 ohm
match costs less current. A common-source summing stage cancels the input devices' channel noise
into a centre-tapped rppd load with shunt peaking. A constant-gm bias generator with a 3-bit trim
and an output common-mode loop complete the analog part, and the serial control port kutal_ctrl
holds the trim code. The LNA drives a passive nMOS switch-quad mixer, DC-coupled.

The figures below are from ngspice with the core (kutal_core: the input and summing stages) drawn
and extracted. The bias generator, the common-mode amplifier and the kit's standard-cell buffers of
the function bench are not drawn and run on their schematics. The start-up figures build the core
from its schematic, because no net of the extracted core separates the currents of M2 and M3. Each
table and curve names the run that made it.

## Pins

| pin | block | kind | description |
|---|---|---|---|
| inp, inn | kutal_lna | RF input | 50 ohm differential; DC at vdd through off-chip 200 nH chokes; the source is AC-coupled |
| outp, outn | kutal_lna | RF output | to the passive mixer, DC-coupled; common mode held at vcmref, 0.27 to 0.33 V at code 100 over corners and crossings. It moves down by up to 30 mV at code 000 and up by as much at code 111 |
| trim2, trim1, trim0 | kutal_lna | logic input | bias trim code, driven by kutal_ctrl's trim[2:0] |
| vdd, vss | both | supply | 1.08 to 1.32 V |
| sclk | kutal_ctrl | logic input | serial clock, SPI mode 0, 50 MHz at most |
| sdi | kutal_ctrl | logic input | serial data, sampled on sclk rising |
| csb | kutal_ctrl | logic input | frame select, active low; the code is written on its rising edge |
| rst_n | kutal_ctrl | logic input | asynchronous reset, active low; sets code 100 |
| sdo | kutal_ctrl | logic output | the previous frame, changing on sclk falling |
| trim[2:0] | kutal_ctrl | logic output | to trim2..trim0 of kutal_lna |

The output common mode is from the cmloop bench at the six corners and the eight crossings with
codes 000, 100 and 111 (`signoff sim sweeps/sweeps.toml cmloop --samples 0` at those corners, core
extracted with resistance, run outside CI on 2026-12-24): 0.275 V (ff_cold_lowv) to 0.332 V
(ss_cold_highv) at code 100, 19 to 30 mV lower at code 000 and 18 to 30 mV higher at code 111.

## Register

The trim register has one 8-bit frame, sent MSB first while csb is low.

| bit | name | reset | description |
|---|---|---|---|
| 7 to 3 | reserved | 0 | write 0 |
| 2 | trim2 | 1 | trim code, MSB |
| 1 | trim1 | 0 | |
| 0 | trim0 | 0 | trim code, LSB |

The code scales every bias current. It is written on csb rising only when exactly eight sclk rising
edges came since csb fell; a frame with no edge, fewer or more keeps the old code, and so does a
frame during which rst_n was low. sdo returns the previous frame. csb must fall at least half an
sclk period before the first rising edge and rise at least half a period after the last, and
rst_n is released while csb is high. The design is described in [the control
port](notes/kutal_ctrl.md).

| code | reference current / code 100 | 400 MHz gain / code 100 (dB) |
|---|---|---|
| 000 | 0.803 | -1.69 |
| 001 | 0.845 | -1.29 |
| 010 | 0.892 | -0.88 |
| 011 | 0.943 | -0.45 |
| 100 | 1 | 0 |
| 101 | 1.064 | +0.47 |
| 110 | 1.136 | +0.97 |
| 111 | 1.217 | +1.49 |

The reference current is from [trim steps](results/trim_steps.md) (`make trim-steps`, bias on the
schematic, tt) and the gain from the model bench at tt as written into the committed parameters
(`make model-params`, core extracted with resistance). Every specification row holds at the reset
code 100 without trimming. Codes below 100 miss the NF limit at the hot corners (see Trim ends).

## Operating conditions

| quantity | range |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| source | 25 ohm a side through 2 nF, with 200 nH chokes (Q 10) to vdd |
| load | switch quad of four 40 um nMOS in one LO state, 500 ohm differential IF and 0.5 pF a side |

The corners are tt (1.2 V, 27 C), ss at 1.08 V and ff at 1.32 V, each at -40 and 85 C, with the
passives slow at ss and fast at ff, and ff_hot_lowv (ff, 1.08 V, 85 C, slow passives), where IIP3
is tightest.

## Performance

From `signoff run signoff/kutal.toml` of 2026-12-23, with the core extracted with its wiring's
resistance and capacitance; the function rows of the same day from `signoff sim signoff/kutal.toml
function` at the six corners, since that sign-off run lacked the compiled logic. Trim code 100
unless stated.

| figure | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | ff_hot_lowv |
|---|---|---|---|---|---|---|---|
| gain, least 54-882 MHz (dB) | ≥ 12 | 15.46 | 15.05 | 14.11 | 16.71 | 15.87 | 15.24 |
| NF, greatest 54-882 MHz (dB) | ≤ 4 | 3.33 | 3.89 | 3.19 | 3.71 | 2.87 | 3.72 |
| S11, greatest 54-882 MHz (dB) | ≤ -8 | -12.69 | -12.75 | -13.02 | -11.38 | -12.23 | -12.77 |
| IIP3, 400 and 420 MHz tones of -30 dBm (dBm) | ≥ -12 | -0.69 | -1.39 | -5.56 | -5.85 | -1.06 | -6.47 |
| CM loop phase margin (deg), schematic | ≥ 55 | 85.5 | 85.0 | 81.8 | 84.9 | 85.1 | 88.0 |
| CM loop phase margin at codes 000 / 111 (deg), schematic | ≥ 55 | 82.5 / 88.1 | 82.4 / 87.3 | 77.7 / 85.4 | 82.5 / 87.1 | 81.5 / 88.3 | 85.7 / 90.1 |
| Mp gate vcp, least of codes 000, 100, 111 (V) | ≥ 0.2 | 0.450 | 0.274 | 0.333 | 0.557 | 0.635 | 0.391 |
| start-up error, 0.1 us ramp (%), core schematic | ≤ 2 | 0.0084 | 0.027 | 0.51 | 0.00072 | 0.0015 | 0.12 |
| start-up error, 10 us ramp (%), core schematic | ≤ 2 | 0.00059 | 0.0018 | 0.0057 | 1.6e-05 | 8e-05 | 0.0057 |
| start-up error at codes 000 and 111, worst of both ramps (%) | ≤ 2 | 0.015 | 0.045 | 0.72 | 0.0019 | 0.0023 | 0.2 |
| n-well current at 85 C (uA) | ≤ 1 | 0.010 | 0.007 | 0.007 | 0.012 | 0.012 | 0.006 |
| whole circuit from power-up, 400 MHz gain, code 110 written (dB) | ≥ 12 | 19.20 | 18.91 | 17.69 | 21.13 | 19.43 | 19.19 |
| reference current at code 110 over code 100, written by the logic | 1.10 to 1.17 | 1.136 | 1.125 | 1.133 | 1.136 | 1.145 | 1.128 |
| model's 400 MHz gain against the committed model (dB) | ≤ 0.5 | 0.0006 | 0.0078 | 0.0103 | 0.0004 | 0.0017 | 0.0020 |
| committed model parameters off this run's fit | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| smallest trim step at 400 MHz (dB) | ≥ 0.2 | 0.396 | 0.370 | 0.395 | 0.400 | 0.415 | 0.391 |
| trim codes monotonic (1 = yes) | ≥ 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| bias-node drift over 10 us from the operating point (mV) | ≤ 1 | 3e-06 | 4e-07 | 1e-06 | 2e-06 | 8e-07 | 2e-06 |
| room above VDSAT, M1 and M1c, codes 110 / 111 (mV) | ≥ 50 |  | 99 / 84 |  |  |  | 84 / 60 |
| upper -3 dB frequency, 3 dB under the 400 MHz gain (GHz), stretch | ≥ 1.1 | 1.14 | 1.04 | 1.02 | 1.28 | 1.25 | 1.06 |
| NF at 400 MHz (dB), stretch, typical | ≤ 2.8 | 2.87 |  |  |  |  |  |
| supply power (mW), row at typical only | ≤ 28 | 19.5 |  |  |  |  |  |

The well row runs every corner at 85 C, so its cold corners repeat the hot ones. The headroom row
runs at ss_hot and ff_hot_lowv only; the other corners are in [headroom at every code](results/headroom_codes.md).
Over the ten mismatch samples of the same run the gain is at least 14.52 dB, NF at most 3.48 dB and
the start-up error at most 8.1e-4 % (10 us ramp). The logic's testbench and reset test report 0
failed checks and 0 unknown outputs, and its flow leaves setup slack 3.38 ns, hold slack 0.19 ns and
no routing violation (see Control logic).

The worst NF at ss_hot, ss_cold and ff_hot_lowv lies at 882 MHz, where the capacitance on the CG
drains lowers their pole (see [the drawn core](notes/layout.md)); at tt, ff_hot and ff_cold it lies
at 54 MHz (noise bench of the sign-off run).

The drawn core's own configuration, `signoff run signoff/kutal_core.toml`, ends SIGNOFF PASS on the
same day: no DRC error in the kit's KLayout deck, an LVS match, and the noise figure with the core
extracted (nf_core) at the five corners as in the nf row. The layout is described in [the drawn
core](notes/layout.md).

## Input choke

M1's current follows the pins' DC level, which the bias generator senses through 237 kohm of rhigh
from each pin, so the off-chip choke's DC resistance moves it little. Between the Q-10 choke of the
bench and an ideal 200 nH choke with 0 to 10 ohm of DC resistance, M1's current stays within
-2.5 to +1.6 % of its value with the Q-10 choke at every corner and crossing (optable bench on the
schematic at choke_rdc -1, 0 and 10). On the core extracted with resistance M1's current moves by
less than 0.1 % at tt and by +1.5 and -0.9 % at ss_hot, and every binding row holds with each of
the three chokes at tt and ss_hot, with least gain 15.01 dB and greatest NF 3.89 dB, both at
ss_hot ([chokes](results/chokes.md), `make chokes`, run outside CI on 2026-12-24).

## Trim ends

At the trim ends (codes 000 and 111) the common-mode loop keeps at least 77.7 deg of phase margin
(ss_cold, code 000) and vcp at least 0.274 V (ss_hot), start-up stays within 0.72 % (ss_cold,
code 111), and at ss_hot and ff_hot_lowv with code 111 the gain is at least 16.4 dB and IIP3 at
least -7.2 dBm (the sign-off run above). Over the five corners ([trim ends](results/trim_ends.md),
`make trim-ends`, core extracted with resistance) the gain at the trim ends is at least 12.39 dB
(ss_cold, code 000) and S11 at most -10.18 dB (ff_hot, code 111). NF at code 000 is 4.32 dB at
ss_hot (at 882 MHz) and 4.03 dB at ff_hot (at 54 MHz), over the 4 dB limit, because the lower
codes scale every bias current down, which lowers both the matching transconductance and the
cancelling gain.

Every specification row holds at code 100. Below it NF rises, and it misses the 4 dB limit at
ss_hot with codes 000 to 010, at ff_hot_lowv with codes 000 and 001, and at ff_hot with code 000.
The noise bench at codes 000 to 011 (`signoff sim sweeps/sweeps.toml noise --corner
ss_hot,ff_hot_lowv,ff_hot --samples 0 --at code=0,1,2,3`, core extracted with resistance, run
outside CI on 2026-12-24) gives 4.32, 4.21, 4.10 and 3.99 dB at ss_hot, 4.17, 4.06, 3.95 and
3.83 dB at ff_hot_lowv, and 4.03, 3.95, 3.87 and 3.79 dB at ff_hot.

## Crossings

Every bench but the model's also ran at the crossings of the ranges: ss, 1.08 V, -40 C with fast
passives; ff, 1.08 V, 85 C with fast passives; ff, 1.08 V, -40 C; ss, 1.32 V, -40 C; sf and fs at
1.08 V, 85 C; tt at 1.08 and 1.32 V ([crossings](results/crossings.md), `make crossings`, core
extracted with resistance, run outside CI on 2026-12-24). The model bench judges the committed
parameter file of its corner, and the crossings have none.

Every row that gave a figure is met there. The least figures are gain 14.59 dB (ss_cold_fastpas),
S11 -12.04 dB (ff_hot_lowv_fastpas), IIP3 -5.66 dBm and -6.27 dBm at code 111 (both
ff_hot_lowv_fastpas), phase margin 75.8 deg (ss_cold_fastpas) and 71.9 deg at code 000
(ss_cold_fastpas), vcp 0.279 V (fs_hot_lowv, code 111), room above VDSAT 62 mV
(ff_hot_lowv_fastpas, code 111) and whole-circuit gain 17.79 dB (ss_cold_fastpas). NF is at most
3.88 dB (ff_hot_lowv_fastpas), start-up at most 0.96 % (ss_cold_highv, code 111, 0.1 us ramp)
and the n-well current at most 0.013 uA. The reference current written through the logic stands at
1.126 to 1.144 of code 100, and the supply power lies between 13.9 mW (ss_cold_fastpas) and
23.1 mW (ff_hot_lowv_fastpas).

The IIP3 bench gives no figure at ss_cold_highv with code 111: its 380 MHz product stands 8.5 times
above the spectral floor of the window from 250 to 350 ns, against the ten times the IIP3 script
asks. The same case from a 500 ns transient, window from 400 ns, gives +1.73 dBm (`signoff sim
sweeps/sweeps.toml iip3_level --corner ss_cold_highv --samples 0 --at code=7 --at pin_dbm=-30
--at tstop=5e-7`, run outside CI on 2026-12-24); the specification binds the code-111 IIP3 row at
ss_hot and ff_hot_lowv only. Of the stretch rows, the upper -3 dB frequency is 1.02 GHz at
ss_cold_highv, and NF at 400 MHz, defined at tt, exceeds 2.8 dB at four crossings (3.27 dB at
fs_hot_lowv).

## Linearity

IIP3 depends on the tone level, because the third-order terms of the input stage and of M3 partly
cancel at small signals. At tt it is +2.35, +1.33, -0.70, -4.77 and -7.03 dBm from tones of -40,
-35, -30, -25 and -20 dBm, and at -20 dBm it lies between -7.38 dBm (ff_cold) and -6.68 dBm
(ss_hot) at every corner ([IIP3 against tone level](results/iip3_level.md), `make iip3-level`,
core extracted with resistance, 500 ns transients, run outside CI on 2026-12-24). With -40 dBm
tones the runs at ff_cold and ss_cold give no figure: a third-order product stands only 3.2 and
8.7 times above the spectral floor of the 100 ns window, against the ten times the IIP3 script
asks. The row is defined at -30 dBm.

![IIP3 against tone level](img/iip3_level.png)

IIP3 across the band, from tone pairs at f1 and f1 + 20 MHz, lies between -6.67 dBm (ff_hot, 60 and
80 MHz) and +7.49 dBm (ff_cold, 860 and 880 MHz), and at tt between -2.31 dBm (60 MHz) and
+3.63 dBm (860 MHz) ([IIP3 across the band](results/iip3_band.md), `make iip3-band`, core
extracted with resistance, 500 ns transients, run outside CI on 2026-12-24).

## Mismatch

Over the 10 fixed-seed samples of the sign-off run at tt the gain is at least 14.52 dB, NF at most
3.48 dB and the start-up error at most 8.1e-4 % (10 us ramp).

The spread of the gain follows the currents of M2 and M3, whose replicas' threshold mismatch
dominates (about 7 % and 8 % sigma of the currents, from runs of the bias block on the schematic).

## Curves

Each curve is drawn by `make plots` (tools/plots.py) from the run named below it.

![gain and S11 at five corners](img/gain_s11.png)

![noise figure at five corners](img/nf.png)

Gain, S11 and NF: `signoff sim signoff/kutal.toml ac noise --corner tt,ss_hot,ss_cold,ff_hot,ff_cold
--samples 0`, core extracted with resistance. NF is greatest at the lower band edge at tt, ff_hot
and ff_cold and at the upper edge at ss_hot and ss_cold; at 400 MHz it is 2.41 dB (ff_cold) to
3.31 dB (ss_hot).

![bias start-up](img/startup.png)

Start-up after a 0.1 us supply ramp: `signoff sim signoff/kutal.toml startup --corner
tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0 --at tramp=1e-7`, core on the schematic. The
reference settles within the ramp; the supply current follows as the coupled gate and well networks
settle, last at ss_cold.

![model against transistors](img/model.png)

The real-number model against the transistors: the model bench of `make model-params` at the six
corners, core extracted with resistance.

![layout of the core](img/layout.png)

The drawn core (`make layout-plot`): 326 x 470 um. Below, four columns in ABBA order (p outer, n
inner), each with its C2 and C3 over M2 and M3, the output plate, Mp and Rp; above, the bus channel,
the two input wells and the C_g and C_w caps, mirrored about the axis.

## Real-number model

model/kutal_lna_model.sv models the whole LNA for chip simulations in Icarus or Verilator, at a fixed
10 ps step: the differential pin voltage in (a real), the trim code, and the differential output
into the mixer. It carries the gain with a first-order high-pass and a second-order low-pass edge,
noise added at the pins from the NF, a cubic from the IIP3 and the gain of each trim code. Its
equations, what it leaves out, and how it is fitted are in [the model](notes/model.md).

The parameters of each corner are generated by the model bench (`make model-params`, core
extracted) into model/params/kutal_lna_CORNER.svh, each a macro of parameter overrides. The model's
defaults are those of tt.

```systemverilog
`include "model/params/kutal_lna_ss_hot.svh"

real vin, vout;
kutal_lna_model `KUTAL_LNA_SS_HOT u_lna (.vin(vin), .trim(trim), .vout(vout));
```

Set NOISE to 0 for a noiseless run, and SEED to draw another noise sequence; the noise assumes a
matched 50 ohm source and is white up to 50 GHz, so it must be band-limited by what follows.

The parameters, rounded (model/params/ holds them to six digits):

| parameter | tt | ss_hot | ss_cold | ff_hot | ff_cold | ff_hot_lowv |
|---|---|---|---|---|---|---|
| GAIN_DB | 17.78 | 17.85 | 17.05 | 18.50 | 17.75 | 17.91 |
| F_HP_HZ (MHz) | 1.73 | 1.45 | 1.09 | 2.90 | 2.16 | 1.47 |
| F_LP_HZ (GHz) | 1.64 | 1.53 | 1.49 | 1.85 | 1.78 | 1.55 |
| Q_LP | 0.49 | 0.48 | 0.48 | 0.50 | 0.50 | 0.48 |
| NF_DB | 2.87 | 3.31 | 2.69 | 3.04 | 2.41 | 3.18 |
| IIP3_DBM | -0.70 | -1.36 | -5.53 | -5.85 | -1.07 | -6.45 |
| TRIM0_DB | -1.69 | -1.55 | -1.68 | -1.71 | -1.79 | -1.65 |
| TRIM1_DB | -1.29 | -1.18 | -1.29 | -1.31 | -1.38 | -1.26 |
| TRIM2_DB | -0.88 | -0.80 | -0.88 | -0.89 | -0.94 | -0.86 |
| TRIM3_DB | -0.45 | -0.40 | -0.45 | -0.45 | -0.48 | -0.43 |
| TRIM4_DB | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| TRIM5_DB | 0.47 | 0.42 | 0.47 | 0.48 | 0.51 | 0.46 |
| TRIM6_DB | 0.97 | 0.86 | 0.97 | 0.97 | 1.05 | 0.93 |
| TRIM7_DB | 1.49 | 1.31 | 1.50 | 1.49 | 1.63 | 1.42 |

At 400 MHz the committed model's gain is within 0.011 dB of the transistors' at every corner, and
its fitted form within 0.019 dB of them from 54 to 882 MHz (model row of the sign-off run, and
`fit_band_error_db` of `make model-params`, both core extracted with resistance). Out of the band
it was within 0.07 dB from 1 MHz to 3 GHz at tt on the first drawn core; that comparison was not
rerun on the redrawn core.

## Control logic

kutal_ctrl goes through the kit's stock OpenROAD flow (`flow/run.sh`, ihp-sg13g2, sclk at 50 MHz,
slow and fast corners with a 5 % derate): in the CI run the worst setup slack is 3.38 ns, the
worst hold slack 0.19 ns, and no violation is left after detailed routing. Its testbench
around the model (Icarus and Verilator) and its reset test (Icarus) report no failed check and no
unknown output. In the whole-circuit function bench the logic, compiled for d_cosim, writes code 110
through the kit's sg13g2_buf_1 cells after rst_n is released at 0.5 us; the reference current then
stands at 1.125 to 1.145 times its value at code 100 over the corners, against 1.136 expected.
With the bit order reversed in a copy of the logic it reads 0.943, the ratio of code 011 (one run
of the function bench at tt, core extracted, outside CI).

## Operating point and bias

The core's currents, transconductances and bias voltages at the corners are in [operating
point](results/operating_point.md) (`make optable`, schematic). At tt, code 100, M1 carries 1.53 mA,
M2 5.25 mA and M3 1.34 mA a side, and the supply draws 16.8 mA. Over the six corners the supply
draws 10.5 mA at ss_cold (11.3 mW from 1.08 V) to 24.8 mA at ff_hot (32.7 mW from 1.32 V); the
specification's power row binds at tt only, where the power bench on the extracted core gives
19.5 mW. The common-mode input admittance of
the pins with the chokes removed has a real part of at least 1.19 mS from 1 MHz to 10 GHz at every
corner and crossing ([Ycm](results/ycm.md), `make ycm`, core extracted with resistance), so the board needs no
common-mode termination for stability. Through both supply ramps every internal node of the bias
generator stays between -11 mV and 1.276 V, the highest being the M1 replica's gate vr at ff_cold
with its 1.32 V supply ([bias nodes](results/bias_nodes.md), `make bias-nodes`, core extracted
with resistance).

The gate nets of M1, M2 and M3 each carry a minimum p+ diode in an n-well at vdd against the
plasma charge of their MIM plates (antenna rule Ant.b). The kit's antenna deck, which signoff does
not run, reports no violation on the drawn core.

## Design notes

The blocks are described in [the core](notes/kutal_core.md), [its layout](notes/layout.md), [the bias
generator](notes/kutal_bias.md), [the common-mode amplifier](notes/kutal_cmfb.md), [the control
port](notes/kutal_ctrl.md) and [the model](notes/model.md). The measurement scripts are described in
[measurement](notes/measurement.md).
