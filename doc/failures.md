# KUTAL design failures

Each failure met while designing: what was seen, its cause, and the fix. Figures are from ngspice on
the schematic at the corner named; runs are `signoff sim signoff/kutal.toml BENCH --corner C` unless
stated.

## Noise figure 3.16 dB at 400 MHz, typical (first cut of the core)
Cause: R_D too small (its noise reaches the output through M3 uncancelled) and M2 at too little
current, so M2's own noise dominated. Fix: R_D raised and M2 taken to 5.2 mA (gm2·Rs ≈ 1.4); NF at
400 MHz 2.33 dB.

## The source resistors read 317 K instead of 290 K
Cause: ngspice 45 takes a resistor's `temp=` for its noise as degrees above 27 C, whatever the
circuit temperature, so the `temp=16.85` of the bench definition gave 317 K and every NF came out
about 0.4 dB too good. Fix: the fixture writes `temp=-10.15`, which gives 290 K at -40, 27 and 85 C;
tests/test_source_temperature.py runs the fixture's own line and holds it there.

## IIP3 -11 dBm with R_D = 470 ohm, typical
Cause: at the two-tone peak the CG drain rose far enough to take M1c out of saturation. Fix: R_D
370 ohm and vcas 0.32 V, leaving M1c 0.2 V of VSD at the peak.

## Mp could not supply M2 and M3 (vcp at -0.05 V), typical
Cause: Mp W = 300 um with 100 ohm degeneration needed more gate drive than the common-mode amplifier
can give. Fix: Mp 480 um with 50 ohm (rppd), vcp near 0.25 V at typical.

## Start-up: M2 and M3 currents 16-44% off at ss_cold, 2 us after a 0.1 us ramp
Cause: the bias networks behind the coupling caps had R·C = 0.29 us (0.46 us at ss_cold): the
power-up kick on the gates had not decayed by ramp + 2 us. Fix: R·C cut to 0.15 us for the M1 gate,
n-well and M2 networks (12 kohm, 12.2 pF) and 0.09 us for M3 (30 kohm, 3 pF).

## IIP3 not measurable at ss_hot and ff_hot (floor too high)
Cause: the analysis window began at 100 ns, while the bias networks (0.15-0.2 us) still settled from
the tones' start; the sidebands of the 400 MHz tone one bin away stood within 10x of the 380 MHz
product, and the IIP3 script refused the run. Fix: the bench runs to 800 ns and the script takes the
window from 600 ns, where the floor is about 1e-6 of the tones.

## IIP3 -10.6 dBm at typical, -11.8 dBm at ff_hot (M3 at 0.9 mA)
Cause: M3's gate swings R_D/Rs ≈ 14 times the pin voltage, and at VGS 0.60 V its third-order term
set the IM3. A sweep of vb3 with ideal bias at typical gave -13.4 / -10.6 / -8.0 / -6.7 dBm at
0.68 / 0.60 / 0.57 / 0.56 V (gain 17.8 dB at 0.60 V, 16.6 dB at 0.57 V); a wider M3 or a capacitive
divider at its gate only traded the same gain (the divider also put a 290 MHz pole on the CG drain).
Fix: M3 at 0.64 mA (VGS 0.57 V) through the M3 replica's feed in kutal_bias: IIP3 -8.0 dBm at
typical and -10.7 dBm at the worst corner, gain 16.8 dB, NF at 400 MHz 2.47 dB.

## Bias generator (kutal_bias), first cuts
- A single 0.15/10 um start-up pull-up drew 1.06 uA at ff_cold: two in series, 0.53 uA.
- vcmref as a plain I·R was PTAT, 0.20-0.41 V over corners: a fraction of an nMOS VGS plus a small
  PTAT term, 0.286-0.330 V.
- Forward body bias reached 0.36 V at ff_hot: the vw divider retuned, 0.26-0.31 V.
- Start-up at ss_cold, 0.1 us ramp, was 1.33%: vw came from a weak follower (0.37 us) and the
  reference started only after the ramp: a flipped voltage follower (FVF) on vw, a kick capacitor
  and a stronger kick transistor; 0.41% now.
- A cascode-diode replica for vg needed 150 uA to reach 0.44% and an FVF has no room at ss_cold
  (vg 0.48 V): a two-stage loop around a 1/40 replica of M1, 64 uA, phase margin 88 deg.
- The FVF level-shift diode took its current from the replica node, so M3 came out 7% low: the
  replica feeds include that current.
- FVF offset of 13 mV from unequal drain voltages: wider level-shift and follower devices at L = 1 um.
- Long-L (4 um) FVF sinks did not track the reference, and at ss_cold M2 fell from 3.4 to 2.2 mA:
  L = 2 um sinks and a 15 uA pull-up.
- The vb3 FVF rang at 250 MHz (about 30 deg of margin, from the M3 gates' 30 kohm feed): 0.6 pF at
  each FVF's internal node.
- The trim range was only ±16.5%: unit segment 234 ohm and R0 retuned; -19.7% / +21.7% now.
- ibn came out at 21.6 uA from the mirror's higher output voltage: output device 7.4/8 of the unit.

## Benches that a dead bias could pass
Seen in the review of the benches: the power bench printed a figure from any transient, so a bias that
never started (drawing little) would meet the 28 mW maximum; the IIP3 bench would read a high IIP3
from a circuit passing its tones nearly linearly; the start-up bench compared against an operating
point that could itself be the zero-current state. Fix: each of the three first solves the operating
point and gives no figure unless it draws at least 1 mA (the LNA draws 9-22 mA running); power also
needs its transient within 2% of that point. With the start-up kick removed (the dead_startup
fault), power and startup give no figure at ss_cold.

## Function bench measured nothing at first
Cause: `.meas tran ... rms v(outp,outn)` is not a vector in a batch .meas, so the run gave no value.
Fix: the differential voltages are `let` vectors in the control block and measured there.

## IIP3 -12.47 dBm at ff, 1.08 V, 85 C with slow passives (first cut, review finding D2)
Cause: with R_D = 370 ohm the CG drain sat at 0.65 V there, so M1 and M1c were below VDSAT before
the tones' swing. Fix: R_D 250 ohm, which holds R_D (1.2 I1 + 0.4 mA) within the stack at the hot
low-supply corners, with g kept by a wider M3 (85 um at 1.14 mA). IIP3 is now -9.3 dBm there.

## NF 3.93 dB at ss_hot after R_D fell to 220 ohm
Cause: R_D's noise reaches the output uncancelled with a share of 4 (Rs/R_D) (g/(g+h))^2, and M3's
noise grows as 1/(g R_D), so a smaller R_D cost 0.3 dB. Mp's stronger degeneration for D1 cost
another 0.2 dB. Fix: R_D 250 ohm, and h raised from 1.4 to 1.7 with M2 480 um, since every noise
current at the output is divided by (h + g)^2; C2 24.4 pF for the band's low edge. Worst NF 3.50 dB.

## vcp at 4.5 mV at ss_hot with code 111 (first cut, review finding D1)
Cause: Mp (480 um with 50 ohm) needed more gate drive than the supply leaves, so the amplifier's
output device left saturation. Doubling Mp alone gained 10 to 55 mV, since the 0.3 V across the
degeneration dominated. Fix: Mp 1920 um with 28 ohm, vcp 0.26 V or more at every corner, crossing
and code.

## S11 read through the 2 nF DC blocks (review finding D6)
Cause: the bench took S11 from the source's voltage, so the DC blocks sat inside the 50 ohm
reference and the figure was off by -0.72 to +0.45 dB. Fix: 0 V probes at the pins and S11 from
the pins' impedance, v(inp,inn) over the differential pin current.

## Band edges not evaluated (review finding D5)
Cause: `.meas from=54e6 to=882e6` on a 40-a-decade grid from 10 MHz sees only 56.2 to 841.4 MHz,
and it does not interpolate. Fix: the band rows take a 1 MHz linear sweep from 54 to 882 MHz, so
both edges are sweep points; the decade sweep remains for the curves and the -3 dB frequency.

## Common-mode loop phase margin 39 deg after Mp grew fourfold
Cause: the larger Mp gates load the amplifier's second stage, so its pole (gm6 over the capacitance
at vcp) fell to about 20 MHz, near the 10 to 17 MHz unity gain. Fix: M7 at four times ibn so gm6
about doubles, Cc 2 to 4 pF, Rz 2.1 to 2.6 kohm for a left-half-plane zero near 21 MHz. Worst
margin 74 deg over every corner, crossing and trim end.

## Output common mode 3.5 mV above vcmref at ff_hot
Cause: M6 ran at about 0.3 of the mirror's current density, so its VGS sat up to 65 mV below MNA's.
Fix: M6 at L = 1 um and three quarters of the mirror's density; the error is -0.5 to +1.3 mV.

## Start-up 3.7 % at ss_cold with the 0.1 us ramp (review finding D3)
Cause: the CG drain follows the M1 gate's decay (tau_g about 0.23 us at ss_cold) and kicks M3's gate
through C3, whose network had nearly the same time constant, so M3's gate error decayed slowly and
was amplified. vb3 and vg had settled by 0.5 us. Fix: a copy of each FVF shunt current into its
replica node gives vb2 and vb3 a negative output resistance of 0.4 to 0.6 of the gate resistor pair,
which shortens the common-mode time constant of the gate networks and leaves their differential
noise alone; R3 30 to 20 kohm. Worst 0.36 %.

## Negative common-mode conductance at the pins (review finding D9)
Cause: vw and vcas looked inductive near 10 MHz, and with the coupling capacitors the pins' Re(Ycm)
fell to -1.07 mS at ff_hot. A negative output resistance tried on vg made it worse (-7.3 mS at
3 to 6 MHz) and once latched vg at 0 V at the ff corners. Fix: 8.4 pF on vw and on vcas, nothing
added on vg; Re(Ycm) at least 0.98 mS at every corner and crossing.

## Bias node s1 at -3.2 V on the fast ramp (review finding D10)
Cause: the node between the two series start-up pull-ups floated. Fix: one 0.15/20 um device.

## M3's replica current off by +19 % at ss_cold with the shunt copy
Cause: the copy's standing current was the difference of an L = 1 um pMOS source and L = 2 um nMOS
sinks mirrored from an L = 1 um diode. Fix: the FVF sinks mirror their own 2 um diode; within 5 %.

## FVF sinks out of saturation and offsets up to 11.6 mV
Fix: 64 um level-shift and follower devices, 4.9 uA sinks and lower-density cascodes. Left: XML2
5 mV below VDSAT at fs_hot_lowv, the replica cascodes 5 and 8 mV below at ff_hot, offsets 1.2 to
5.6 mV.

## The M2 and M3 spread did not halve with replicas of twice the area (review finding D8)
Cause: the replicas' own threshold mismatch still dominates (4.2 mV, 5.5 % of I2), then the
reference (2.2 %) and the M2 and M3 side itself (2.3 %). Halving the replica term needs about
330 uA more for M2 alone, beyond the bias block's budget. Not mended; the spread is recorded.


## Layout: generator and script faults met while drawing the core
- The generator centres its bounding box, not the gate, so with `botc 0` the fingers sat 0.095 um
  off. Fix: both gate contacts drawn.
- Tcl integer division gave w/2 = 2 for w = 5 and put a gate-rail via across the stripes. Fix:
  floats throughout.
- A via region 0.19 um tall gets no cut. Fix: vias over the gate bar's full 0.2 um.
- A ring drawn with x1 > x2 on the mirrored side landed outside its box (NW.d, NW.e). Fix:
  coordinates normalised.
- M2 and Mp segments drawn with nf/4 fingers instead of nf/2; LVS showed W halved. Fixed.
- A CG-drain link extended toward the wrong side left dp open; LVS caught it. Fixed.
- `signoff extract` fails when the file named by `extracted` does not exist yet. Fix: the key comes
  from [vars] and the extraction runs with `-D extracted=`.
- The R_D links were 0.5 um Metal3 carrying up to 2.4 mA. Fix: 1.4 um.
- The output carried 0.93 pF, mostly the generator's drain and source stripes inside Mp. Fix: Metal2
  over half of each stripe; 0.57 pF, gain up 0.2 dB.

## Gate nets above the kit's antenna ratio
Seen by the kit's antenna deck (`run_drc.py --antenna_only`), which signoff does not run: Ant.b on
Metal5, TopMetal1 and TopMetal2 at every gate finger of M1, M2 and M3, whose nets carry the MIM
plates of the coupling capacitors (cumulative ratio 290 to 344 against 200). Fix: one minimum
diode on each of gp, gn, g2p, g2n, g3p and g3n, in the schematic and the layout. The kit's n+
dantenna came first and passed the deck, but its model stalls ngspice's transient (a 12 kohm,
12 pF node with one dantenna did not finish 2 us in a minute, and the start-up bench never
finished), so the diodes are the kit's dpantenna, p+ in an n-well at vdd.

## Layout: the first diodes' cathode strips notched the gate bar
Cause: the generator's gate bar carries 0.2 um finger tabs at the 0.51 um pitch, and a Metal2 strip
edge between two tabs left 5 nm notches (M2.b). Fix: each strip centred on a diffusion stripe and
0.71 um wide, flush with the tabs. The generator's `vias 1` also draws no Via1 on a 0.78 um diode,
so the script stacks its own.

## IIP3 and function benches several minutes a run on the extracted core
Cause: Magic extracts every finger as a transistor of its own (756 against 24). The IIP3 bench took
20 ps steps over 800 ns (7.7 minutes at tt), and the function bench 50 ps steps over 2.25 us (about
10 minutes). Fix: the IIP3 bench's largest step is 36 points a cycle of the upper IM3 product (63 ps
at 400 MHz, within the IIP3 script's 1/32), and its run ends at 500 ns with the window from 400 ns;
on the schematic at tt, ss_cold and ff_hot_lowv the figure moved by at most 0.05 dB. The function
bench leaves its steps to the truncation-error control up to 1 ns, which moved its gain by at most
0.03 dB at tt, ss_cold and ff_hot and took a run from 3.7 minutes to 52 s. Joining the fingers back
into one transistor with ng was tried and dropped, since it read 0.65 dB more gain at 882 MHz and
0.2 GHz more bandwidth than the finger-by-finger netlist, which stays the one signed off.

## The operating-point check lost its gate probes on the extracted core (review finding P3)
Cause: opcheck read the gates of M2 and M3, nets inside kutal_sum, which the extracted core does not
keep, so every run gave no value. Fix: only nets of the core's own level are probed (the bias
inputs, CG drains, wells and outputs).

## IIP3 against tone level: no figure at tt with -40 dBm tones
Seen in `make iip3-level` with the core extracted: the 380 MHz product (0.95 uV) stands only five
times above the spectral floor of the 100 ns window, against the ten times the IIP3 script asks,
because the small-signal IIP3 there is high. Not mended: the row is defined at -30 dBm, and the
miss stays in the recorded table.

## Well and operating-point benches could pass a bias that never started
Seen in the review before hand-over: a bias left in its zero-current state would give no well
current and no drift, so both rows' maxima would pass. Fix: both decks give no figure unless the
operating point draws at least 1 mA, as the power, IIP3 and start-up decks already did.

## The bias note's figures predated the last change of the vb3 copy
Seen in the same review: the note gave -7.3 kohm at vb3, six times the shunt and 448 uA, from runs
before XMH3C went to four times and R3 to 20 kohm. Fix: the output resistances and the bias supply
current are now recorded by `make optable` (bias_out bench and the optable deck), and the note cites
that run: -4.8 kohm at tt, 0.37 to 0.61 of the R3 pair, 434 uA.

## A zero-clock frame hid the start of the next frame (control logic, first cut)
Seen in the control-logic testbench: a whole frame right after a zero-clock frame was lost, and a
3-edge frame, a zero-clock frame and a 5-edge frame together wrote the code (3 + 5 = 8). Cause:
frame_toggle flipped on every csb fall but seen_toggle caught up only on an sclk edge, so after a
zero-clock frame the next csb fall made the two equal again and the count carried on. Fix:
frame_toggle is set to the inverse of seen_toggle on csb falling. The first cut failed 14 checks
(7 in each simulator).

## The testbench's gain check sat close to its limit
Seen in the control-logic testbench: measured over 40 cycles, the model's noise left an error of
0.034 dB in a trim step against the 0.05 dB allowed. Fix: 200 cycles, worst error 0.016 dB.

## The logic's bench deleted signoff's own log
Seen in the first `signoff sim ... ctrl`: benches/ctrl.sh cleared every *.log of its run folder,
signoff's command.log among them, and signoff stopped. Fix: the script removes only its own outputs.

## The function bench ran twice as long with the logic in it
Seen when d_cosim first drove the trim pins: 149 s at tt instead of 88 s, and the gain 0.024 dB away
from a run with the pins tied to the same code. Cause: ngspice lowers the transient's trtol from 7
to 1 once an XSPICE device is present. Fix: `set xtrtol=7` before the transient; the gain then
matches the tied run within 0.006 dB at the six corners.

## The model's high-pass edge fitted to a degenerate pole pair
Seen in the first fits over 1 MHz to 3 GHz: a second-order high-pass drove its Q to the lower bound
(0.1, then 0.03 with a wider bound), two real poles three decades apart, one of them far below any
sweep point. Fix: a first-order high-pass; the band error stayed 0.005 dB at tt and the worst error
over 1 MHz to 3 GHz is 0.07 dB.

## .noise failed in the model bench after switching to KLU
Seen when the model deck selected KLU for its transient (80 s instead of 94 s at tt): `option sparse`
and `reset` in the control section do not change the solver that the netlist's `.options klu` set,
and .noise refuses KLU. Fix: the noise run is a second ngspice process (benches/model_noise.sp) with
the sparse solver; the eight trim codes still run in the first.

## CI took 36.4 minutes on two cores with the model, the logic and the flow
Seen in the first clean-clone `.ci/run` pinned to two cores after they landed (2183 s, green). Cause:
signoff gives each planted fault an equal share of -j, so with two cores and four faults the model
fault ran its six corners one at a time (12.8 minutes); the plain Newton solve of every operating
point failed before gmin stepping found it, up to 20 s a run at ss_cold; and the IIP3 bench ran
350 ns. Fix: noopiter in the configuration's options (same figures at tt, ss_cold and ff_hot).
Tried and dropped: `signoff run -j 8` on the two cores, so that the model fault would run two
corners at a time, made the sign-off stage 1827 s instead of 1315 s and the faults no faster; a
300 ns IIP3 bench with the window from 200 ns gave no figure at code 111 at ss_cold and at the
crossing ss_cold_highv; KLU for the function, opcheck and cmloop decks and ten points a decade for
the loop gain saved no time. Not mended: the last run took 2006 s (1248 s of rows, 706 s of
faults), above the aim, and the model fault's six runs still share one core.

## The datasheet's curves named the wrong netlist
Seen when the curves were redrawn: the gain and NF plots said "schematic" with the core extracted.
Cause: the title came from the netlist column of signoff's values.csv, which says schematic whenever
any block of a row has no layout (the bias and the common-mode amplifier never do). Fix: the plot
script reads each case's netlist file and names the core's own view.

## The IIP3 sweeps lost points when the IIP3 bench was shortened
Seen in `make iip3-level` after the row's bench went to 350 ns: ff_cold at -35 and -40 dBm gave no
figure, beside tt at -40 dBm, because small tones leave the product close to the floor of an
unsettled window. Fix: the run length is a deck parameter (tstop); the sweeps run 500 ns with the
window from 400 ns as before, and only tt at -40 dBm stays a listed miss.

## NF 4.73 dB at tt once the first drawn core's wiring resistance was extracted
Seen when the same GDS was extracted with resistance (design review of the drawn design, V1 and V2):
NF 4.73 dB at tt and 5.23 dB at ss_hot against 3.05 and 3.53 dB with capacitance only. Cause: the
sign-off extracted capacitance only, and the floorplan put every capacitor in one block above the
devices, so the C2 plates reached M2's gates over 1.2 um Metal5 risers about 400 um long (37 to 39
ohm), M3's gates over 20 to 23 ohm and each R_L over 24 ohm of 0.5 um Metal3. Fix: the core redrawn
by signal path, each capacitor over the device it drives, within the architecture's wiring
budgets; `parasitics = "rc"` in both configurations; `make wiring` writes the budgeted paths.

## A resistor terminal's one row of cuts cost ohms on budgeted paths
Seen in the first wiring table of the redrawn core: R_L to lp or ln 0.9 to 1.1 ohm against 1 ohm.
Cause: Magic extracts 17 ohm a contact and 9 ohm a Via1 to Via4 cut, and a via stack on a rppd's
0.2 um terminal holds one row; an 8 um wide R_L has about 2 ohm in its terminal contacts alone.
Fix: each budgeted terminal is carried out to a pad of its own, and R_L is drawn 24 um wide and
8.4 um long (same 100 ohm) in two 12 um halves. A first try stacked Via1 over the terminal itself
and broke V1.a and V1.b, since the generator's own cuts in the subcell do not line up with the top
cell's: the pads stand 0.3 um off the terminal, joined on Metal1 and Metal2.

## The vss band's drop moved the bias of the far columns
Seen on the redrawn core: removing the vss wiring's resistance raised the least gain by 0.6 dB and
took 0.22 dB off NF at tt. Cause: the vss pin sat at one end of a 6 um Metal4 band that carries
every M2 and M3 source current, so the far columns' sources rose by several mV against vb2 and vb3,
which kutal_bias refers to the pin, and M2's sources met their band through single cuts. Fix: the
pin at the band's centre, the centroid of the source currents, the band 12 um of Metal4 over 5 um
of Metal3, wider source fingers with three columns of Via3; NF at tt 3.41 to 3.28 dB.

## The output links put 13 ohm in series with the mixer
Seen in a noise breakdown at 882 MHz, ss_hot, with `.options noisedetail`: the outp wiring made 1.4 %
of the excess noise factor. Cause: the outputs' pins sat at the core's edges on 2 um Metal5 links
about 250 um long, and the mixer's current crosses them. Fix: 3.9 um links with the pins on the
axis, halfway between each side's two columns; NF at ss_hot 4.01 to 3.93 dB.

## The redrawn core's first cut read 4.17 dB at ss_hot
Seen in its first noise run with resistance. Cause: the capacitance on the CG drains and M3's gates
lowers the CG drain's pole, so M3's path falls behind M2's at 882 MHz and every output noise source
grows against the signal (M2's share of the excess noise factor went from 0.36 to 0.48 at ss_hot).
The gate links ran 0.8 um of Metal3 under the vss band, and the plates' descent spread over it.
Fix: links of 0.25 um, plates descending only over their own segment, the band cut away under
the C3 plates, shorter dp and dn buses, and the vss and output fixes above.

## Two shorts and an open found by LVS on the redrawn core
Seen in its first LVS runs. Causes: a ptap-ring tie's Metal3 pad touched the g3p link (C3p's plate
on vss); the link spans stopped short of their stacks, so each gate net fell into two; and a
Via-stack on the 0.6 um ntap ring of Mp had no room for a TopVia1, so Mp's well floated. Fix: the
ring ties moved to the ring's sides below the links, the spans carried past the stacks, and the
ring's vdd stacks given 1.4 um.

## The cascode stack had no room at a crossing
Seen in the headroom bench: with M1c at 80 um and R_D at 250 ohm, M1 and M1c together were 18 mV
short of their two VDSATs at ff_hot_lowv_fastpas with code 111. Cause: M1c's VDSAT (0.31 V) and
I1·R_D at fast passives. Fix: M1c 300 um, R_D 215 ohm, M3 100 um to keep g = 3.4.

## The pin-shift pair ran in triode
Seen in the first pin-referred vg: with the divider ratio at 0.75 the pair's drains had 0.09 to
0.14 V, giving a -15 to +11 mV shift offset with no choke drop. Fix: ratio 0.56 and the pair at
L = 2 um; the pMOS mirror at L = 1 um, since at 2 um its diode drain sat 0.14 V from vr and the shift
read -15 mV with no drop.

## The vcas replica sink fell into triode
Seen at ss_hot and ss_cold: the sink on vcas lost saturation, so the M1c replica ran off-density.
Fix: the main sink on the replica's drain, with 2.4 uA through 101 kohm holding that drain 0.24 V
above vcas; the injection device XMTI (19 fingers) tuned so that M1 and M1c keep equal room at
ff_hot_lowv_fastpas, code 111 (a first 17 fingers left M1c 35 mV).

## The headroom probes vanished on the extracted core
Seen in the headroom bench's first run on an extracted core: probes under Xlna
(xlna.xloop.xcore.xcg.gp) gave "no such vector", because signoff maps inner nets only for a core
instance at the deck's top level. Fix: the deck instances the core and its support itself.

## The model row could not see a stale model
Cause: the bench compared a fresh fit with the transistors of the same run, so the committed
model/params file was never simulated, and only the 400 MHz gain was compared. Fix: the bench runs
the committed file of its corner in Icarus for gain_err_db, refuses a missing or unreadable file,
and counts parameters that differ from the fresh fit beyond stated tolerances (params_stale, a row
of its own). Before the refit on the redrawn core, the old tt file passed at 400 MHz (0.18 dB on
the schematic) with its band 0.73 dB and IIP3 1.21 dB off.
