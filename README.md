# KUTAL: 54-882 MHz differential noise-cancelling LNA on IHP SG13G2

KUTAL is a wideband differential low-noise amplifier for the RF front end of a terrestrial and cable
digital-TV tuner. It covers 54 to 882 MHz from a 50 ohm differential source and drives a passive
nMOS switch-quad mixer, DC-coupled, from a 1.08 to 1.32 V supply at -40 to 85 C. Its input is a
body-driven, capacitively cross-coupled common-gate pMOS pair: the opposite pin drives each side's
gate and its own n-well, so the stage transconductance is gm1(1+k_g) + gmb1(1+k_w) and the 25 ohm
match costs less current. A common-source summing stage cancels the input devices' channel noise,
and a constant-gm bias with trim and an output common-mode loop complete it. Every block is
hand-written SPICE on the kit's sg13_lv devices, rppd, rhigh and cap_cmim. A serial control port in
SystemVerilog holds the trim code, and a real-number model of the LNA serves the tuner's chip
simulations.

## Block diagram

```
 vdd - 200 nH choke (off-chip)                  vdd - Rp - Mp+- (pMOS, gate vcp)
 inp o----------- S  M1+ - M1c+ (cascode) - dp - R_D to vss          |
      \ C_g, C_w  G <- inn, n-well <- inn      '- C3 -> M3+ (CS) -----+ outp - R_L -+- lp - Lpk -.
       X (cap_cmim)                                                  |                          ctr -> kutal_cmfb -> vcp
      /           '------------------- C2 -> M2+ (CS from inp) ------' outn - R_L -+- ln - Lpk -'    (against vcmref)
 inn o-- the same, mirrored                                   outp/outn -> switch-quad mixer (bench)
 sclk sdi csb rst_n -> kutal_ctrl (serial port) -> trim2..0 -> kutal_bias: constant-gm, start-up, pin sense
                                                                  -> vg vw vcas vb2 vb3 ibn vcmref
 kutal_core (drawn) = kutal_cg (M1, M1c, C_g, C_w, R_D) + kutal_sum (M2, M3, Mp, R_L)
```

## Results

From `signoff run signoff/kutal.toml` (2026-12-23) with **the core drawn and extracted with its
wiring's resistance and capacitance** (layout/kutal_core.tcl, signoff's extraction with
`parasitics = "rc"` and the input wells' capacitance added). The bias generator and the common-mode
amplifier are not drawn and run on their schematics, and the start-up row builds its core from the
schematic, as the architecture allows; signoff labels such rows "on the schematic", because not
every block is extracted. `signoff run signoff/kutal_core.toml` ends SIGNOFF PASS: no DRC error, an
LVS match, nf_core met at every corner and the merged-wells fault caught. Corners: tt (1.2 V,
27 C); ss at 1.08 V and ff at 1.32 V, each at -40 and 85 C; ff_hot_lowv (ff, 1.08 V, 85 C, slow
passives). Every figure at each corner, the crossings, the trim ends, mismatch and the curves are
in the [datasheet](doc/datasheet.md), and the core's wiring in the [wiring table](doc/results/wiring.md).

| row | limit | typical | worst (corner) |
|---|---|---|---|
| gain, least 54-882 MHz | ≥ 12 dB | 15.5 dB | 14.1 dB (ss_cold) |
| NF, greatest 54-882 MHz (also nf_core) | ≤ 4 dB | 3.33 dB | 3.89 dB (ss_hot, at 882 MHz) |
| S11, greatest 54-882 MHz | ≤ -8 dB | -12.7 dB | -11.4 dB (ff_hot) |
| IIP3, 400/420 MHz tones of -30 dBm | ≥ -12 dBm | -0.7 dBm | -6.5 dBm (ff_hot_lowv) |
| CM loop phase margin, codes 000/100/111 | ≥ 55 deg | 85.5 deg | 77.7 deg (ss_cold, code 000) |
| start-up error, 0.1 and 10 us ramps, codes 000/100/111 (core schematic) | ≤ 2 % | 0.0006 % | 0.72 % (ss_cold, 0.1 us, code 111) |
| supply power (row at typical only) | ≤ 28 mW | 19.5 mW | |
| n-well current at 85 C | ≤ 1 uA | 0.010 uA | 0.012 uA (ff_hot) |
| whole circuit from power-up, code 110 written by the logic, 400 MHz gain | ≥ 12 dB | 19.2 dB | 17.7 dB (ss_cold) |
| reference current at code 110 over code 100, written by the logic | 1.10 to 1.17 | 1.136 | 1.125 (ss_hot), 1.145 (ff_cold) |
| gain and IIP3 at code 111, ss_hot and ff_hot_lowv | ≥ 12 dB, ≥ -12 dBm | | 16.4 dB, -7.2 dBm |
| room above VDSAT of M1 and M1c, codes 110 and 111, ss_hot and ff_hot_lowv | ≥ 50 mV | | 60 mV (ff_hot_lowv, code 111) |
| gain, NF over 10 mismatch samples (tt) | ≥ 12 dB, ≤ 4 dB | | 14.5 dB, 3.48 dB |
| start-up over 10 mismatch samples (tt, 10 us) | ≤ 2 % | | 8.1e-4 % |
| model's 400 MHz gain against the transistors (committed model) | ≤ 0.5 dB | 0.0006 dB | 0.010 dB (ss_cold) |
| committed model parameters off this run's fit | 0 | 0 | 0 at every corner |
| smallest trim step at 400 MHz; codes monotonic | ≥ 0.2 dB; 1 | 0.40 dB; 1 | 0.37 dB (ss_hot); 1 at every corner |
| control-logic testbench failures; unknowns after reset | 0; 0 | 0; 0 | |
| flow: setup slack, hold slack (slow and fast, 5 % derate); routing violations | ≥ 0 ns; ≥ 0 ns; 0 | 3.38 ns; 0.19 ns; 0 | |
| stretch: upper -3 dB frequency, 3 dB under the 400 MHz gain | ≥ 1.1 GHz | 1.14 GHz | 1.02 GHz (ss_cold), missed |
| stretch: NF at 400 MHz, typical | ≤ 2.8 dB | 2.87 dB, missed | |

The redrawn core's wiring costs 0.15 to 0.35 dB of NF and 1.1 to 1.8 dB of least gain against the
schematic (tables in the [layout note](doc/notes/layout.md)); the margins aimed at for it, NF ≤ 3.6
dB, gain ≥ 15 dB and upper -3 dB ≥ 1.1 GHz at every corner, are missed at ss_hot (3.89 dB) and
ss_cold (14.1 dB, 1.02 GHz), though every row holds. M1's current moves less than 2.6 % between the
Q-10 choke and an ideal 200 nH choke with 0 or 10 ohm of DC resistance (schematic; the recorded run
on the extracted core is in the datasheet).

In the same run's fault check the four planted faults are caught: the common-mode amplifier's
inputs swapped (cm_loop_pm), the peaking coils written as 30 nH (the model row, 1.63 to 2.36 dB over
the corners), the trim bits reversed (the logic's testbench, 52 failed checks), and the two input
wells drawn as one (LVS of kutal_core.toml); a fifth, a start-up circuit that never kicks, fails
the start-up row. `signoff/pending` is empty.

What each design-review finding is shown by is in the [review table](doc/design_review.rst), and
the failures met on the way are in [failures](doc/failures.md).

## Set-up

Required: **`signoff`**, the project's sign-off command, which runs every bench at every corner and
judges it against the specification's locked limits. Its last line is the verdict: only **SIGNOFF
PASS** is signed off, and SIGNOFF OPEN means that everything that fails stands in
`signoff/pending`. Also required: ngspice 45, Magic and KLayout with the IHP SG13G2 kit under
`$PDK_ROOT`, `$PYTHON_EXE` naming a Python with the klayout module, Icarus Verilog 13 and
Verilator 5, OpenROAD-flow-scripts with the ihp-sg13g2 platform under `$FLOW_HOME`, and Python 3
with NumPy, SciPy, pytest and matplotlib.

    make typical    # the main job: every bench on the whole circuit at the typical corner
    make test       # the measurement and fitting scripts' tests (python3 -m pytest -q tests)

`make signoff` builds the drawn core and the logic for d_cosim (`make layout extract rtl`) and runs
the whole sign-off of both configurations, as CI does in `.ci/run`. `make bench-NAME` and
`make corners-NAME` run one bench; `make model`, `make ctrl` and `make flow` run the model's bench at
tt, the logic's testbench and its flow, and `make model-params` writes the model's parameters of the
six corners into model/params/ (the model row judges these committed files, so they are remade
whenever the core changes). `make wiring` writes the drawn core's wiring table. `make sweeps`
remakes every recorded run in doc/results/ (crossings, the headroom at every code, trim ends, IIP3
across the band and against tone level, 30-sample mismatch, chokes of 0 and 10 ohm, the pins'
common-mode admittance, the bias nodes' extremes, the operating point), and `make plots` redraws the
curves.

## Files

| path | what |
|---|---|
| spice/kutal_cg.sp | the body-driven cross-coupled CG pMOS input stage |
| spice/kutal_sum.sp | the noise-cancelling summing stage with its sources Mp and loads R_L |
| spice/kutal_core.sp | kutal_cg + kutal_sum, the core that is drawn |
| layout/ | the core's Magic script, marker layers and resistor bodies, well capacitance, layout plot and make rules |
| spice/kutal_bias.sp | constant-gm bias, start-up, trim and replicas |
| spice/kutal_cmfb.sp | output common-mode amplifier and its compensation |
| spice/coil_q10.sp | lumped coil of Q 10 at both band edges (the kit has no inductor model) |
| spice/kutal_lna.sp | the whole LNA's top level: core, peaking coils, bias and common-mode loop |
| rtl/kutal_ctrl.sv | the serial control port that holds the trim code; rtl/rtl.mk compiles it for d_cosim |
| flow/ | the control port through the stock OpenROAD flow, one script |
| model/ | the real-number model and its parameters at each corner (generated by tools/modelbench.py) |
| tb/ | the control port's testbench and reset test, and the model's tone bench |
| benches/ | one plain ngspice deck a measurement (fixture.sp and load.sp are the source, chokes, quad load and trim pins), the model bench's decks, and the logic's bench script |
| tools/ | raw-file reader, NF, IIP3 and loop-gain scripts, the model's fit and bench (product code), the wiring table, result tables and plots |
| tests/ | pytest tests of the scripts; tests/faults/ holds the planted faults |
| signoff/ | the two sign-off configurations (whole LNA, drawn core), the locked limits and the pending list |
| sweeps/ | the crossings' corners and the benches of the recorded runs, outside CI |
| doc/ | datasheet, review table, design failures, design notes and recorded results |
