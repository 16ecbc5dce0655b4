# KUTAL: 54-882 MHz differential noise-cancelling LNA on IHP SG13G2

KUTAL is a wideband differential low-noise amplifier for the RF front end of a terrestrial and cable
digital-TV tuner. It covers 54 to 882 MHz from a 50 ohm differential source and drives a passive
nMOS switch-quad mixer, DC-coupled, from a 1.08 to 1.32 V supply at -40 to 85 C. Its input is a
body-driven, capacitively cross-coupled common-gate pMOS pair: the opposite pin drives each side's
gate and its own n-well, so the stage transconductance is gm1(1+k_g) + gmb1(1+k_w) and the 25 ohm
match costs less current. A common-source summing stage cancels the input devices' channel noise,
and a constant-gm bias with trim and an output common-mode loop complete it. Every block is
hand-written SPICE on the kit's sg13_lv devices, rppd, rhigh and cap_cmim.

## Block diagram

```
 vdd - 200 nH choke (off-chip)                  vdd - Rp - Mp+- (pMOS, gate vcp)
 inp o----------- S  M1+ - M1c+ (cascode) - dp - R_D to vss          |
      \ C_g, C_w  G <- inn, n-well <- inn      '- C3 -> M3+ (CS) -----+ outp - R_L -+- lp - Lpk -.
       X (cap_cmim)                                                  |                          ctr -> kutal_cmfb -> vcp
      /           '------------------- C2 -> M2+ (CS from inp) ------' outn - R_L -+- ln - Lpk -'    (against vcmref)
 inn o-- the same, mirrored                                   outp/outn -> switch-quad mixer (bench)
 kutal_bias: constant-gm, start-up, trim2..0 -> vg vw vcas vb2 vb3 ibn vcmref
 kutal_core (drawn) = kutal_cg (M1, M1c, C_g, C_w, R_D) + kutal_sum (M2, M3, Mp, R_L)
```

## Results

From one whole run of `signoff run signoff/kutal.toml` (2026-12-23) with **the core drawn and
extracted** (layout/kutal_core.tcl, Magic's extraction with the input wells' capacitance); the bias
generator and the common-mode amplifier are not drawn and run on their schematics, and the start-up
row builds its core from the schematic, as the architecture allows. signoff labels such rows "on the
schematic", because not every block is extracted. The verdict is SIGNOFF OPEN: every row that is
built is met, and what is not built yet (the model, the control logic and its flow) stands in
`signoff/pending`. `signoff run signoff/kutal_core.toml` ends SIGNOFF PASS: no DRC error, an LVS
match, nf_core met at every corner and the merged-wells fault caught. Corners: tt (1.2 V, 27 C);
ss at 1.08 V and ff at 1.32 V, each at -40 and 85 C; ff_hot_lowv (ff, 1.08 V, 85 C, slow passives).

| row | limit | typical | worst (corner) |
|---|---|---|---|
| gain, least 54-882 MHz | ≥ 12 dB | 16.6 dB | 15.2 dB (ss_cold) |
| NF, greatest 54-882 MHz (also nf_core) | ≤ 4 dB | 3.05 dB | 3.53 dB (ss_hot, at 54 MHz) |
| S11, greatest 54-882 MHz | ≤ -8 dB | -12.6 dB | -11.6 dB (ff_hot) |
| IIP3, 400/420 MHz tones of -30 dBm | ≥ -12 dBm | -2.0 dBm | -8.1 dBm (ff_hot_lowv) |
| CM loop phase margin, codes 000/100/111 | ≥ 55 deg | 89.6 deg | 81.9 deg (ss_cold, code 000) |
| start-up error, 0.1 and 10 us ramps, codes 000/100/111 (core schematic) | ≤ 2 % | 0.0005 % | 0.36 % (ss_cold, 0.1 us, code 111) |
| supply power (row at typical only) | ≤ 28 mW | 19.6 mW | |
| n-well current at 85 C | ≤ 1 uA | 0.010 uA | 0.013 uA (ff_hot) |
| whole circuit from power-up, 400 MHz gain | ≥ 12 dB | 17.8 dB | 16.8 dB (ss_cold) |
| gain and IIP3 at code 111, ss_hot and ff_hot_lowv | ≥ 12 dB, ≥ -12 dBm | | 17.0 dB, -8.9 dBm |
| gain, NF over 10 mismatch samples (tt) | ≥ 12 dB, ≤ 4 dB | | 16.0 dB, 3.15 dB |
| start-up over 10 mismatch samples (tt, 10 us) | ≤ 2 % | | 2.5e-5 % |
| stretch: upper -3 dB frequency | ≥ 1.1 GHz | 1.34 GHz | 1.18 GHz (ss_cold) |
| stretch: NF at 400 MHz, typical | ≤ 2.8 dB | 2.54 dB | |
| model gain against transistors | ≤ 0.5 dB | not built yet | |
| control logic bench, reset, flow | 0 / 0 / slack ≥ 0 | not built yet | |

Every figure at each corner, the crossings, the trim ends, mismatch and the curves are in the
[datasheet](doc/datasheet.md), which says of each run whether the core was extracted. What each
design-review finding is shown by is in the [review table](doc/design_review.rst), and the failures
met on the way are in [failures](doc/failures.md).

## Set-up

Required: `ngspice` (45), Magic and KLayout with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3
with NumPy, `$PYTHON_EXE` naming a Python with the klayout module, and
**`signoff`**, the project's sign-off command, which runs every bench at every corner and judges it
against the specification's locked limits. Its last line is the verdict: only **SIGNOFF PASS** is
signed off. SIGNOFF OPEN means that everything that fails stands in `signoff/pending`.

    make typical    # the main job: every bench on the whole circuit at the typical corner
    make test       # the measurement scripts' tests (python3 -m pytest -q tests)

`make signoff` builds the drawn core (`make layout extract`) and runs the whole sign-off of both
configurations, as CI does in `.ci/run`. A fresh clone's `.ci/run` (CI=true, empty HOME) pinned to
two cores with `taskset -c 0,1` took 18.2 minutes (1093 s) on 2026-12-23 and ended green. `make bench-NAME` and `make
corners-NAME` run one bench. `make sweeps` remakes every recorded run in doc/results/ (crossings,
trim ends, IIP3 across the band and against tone level, 30-sample mismatch, the pins' common-mode
admittance, the bias nodes' extremes, the operating point), and `make plots` redraws the curves.

## Files

| path | what |
|---|---|
| spice/kutal_cg.sp | the body-driven cross-coupled CG pMOS input stage |
| spice/kutal_sum.sp | the noise-cancelling summing stage with its sources Mp and loads R_L |
| spice/kutal_core.sp | kutal_cg + kutal_sum, the core that is drawn |
| layout/ | the core's Magic script, marker layers, well capacitance, layout plot and make rules |
| spice/kutal_bias.sp | constant-gm bias, start-up, trim and replicas |
| spice/kutal_cmfb.sp | output common-mode amplifier and its compensation |
| spice/coil_q10.sp | lumped coil of Q 10 at both band edges (the kit has no inductor model) |
| spice/kutal_lna.sp | the whole LNA: core, peaking coils, bias and common-mode loop |
| benches/ | one plain ngspice deck a measurement; fixture.sp and load.sp are the source, chokes, quad load and trim pins |
| tools/ | raw-file reader, NF, IIP3 and loop-gain scripts (product code), result tables and plots |
| tests/ | pytest tests of the scripts; tests/faults/ holds the planted faults |
| signoff/ | the two sign-off configurations (whole LNA, drawn core), the locked limits and the pending list |
| sweeps/ | the crossings' corners and the benches of the recorded runs, outside CI |
| doc/ | datasheet, review table, design failures, design notes and recorded results |
