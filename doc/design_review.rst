KUTAL review table
==================

Every finding of the reviews of the plan (R1-R11, S1-S3, P1-P5), of the first cut (D1-D15), of the
drawn design (V1-V6) and of the modes plan (M1-M5), with its failing case, its severity, the fix or the reason for none, and the test or run that
covers it with what that run shows today. "Row" means a row of ``signoff/kutal.toml``, run whole in
CI by ``signoff run``. "Run" means a Makefile target whose tables are in ``doc/results/``. Row
figures are from the run of ``signoff run signoff/kutal.toml`` of 2026-12-23 with the core drawn
and extracted with its wiring's resistance and capacitance (the bias generator and the common-mode amplifier on their schematics, and the
start-up deck on the core's schematic). Figures of the recorded runs say which netlist they rest
on.

.. list-table::
   :header-rows: 1
   :widths: 4 18 22 7 22 18 22

   * - #
     - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - what it shows today
   * - R1
     - Output common mode starves the switch quad
     - ss_cold: with Vcm 0.4-0.55 V the quad's gate drive is below its threshold, so gain, NF and
       IIP3 are judged into an open load
     - serious
     - Centre-tapped rppd load carrying no DC, Mp sources with a common-mode loop, vcmref about
       0.3 V
     - cmloop prints vcm_out and quad_vov_v at every corner; gain, nf and iip3 rows at ss_cold
     - output common mode 0.278-0.331 V over the six corners; least quad overdrive 0.210 V at
       ss_cold and 0.177 V at ss_cold_fastpas code 111 (cmloop bench at the corners and
       crossings, core extracted with resistance, run outside CI on 2026-12-24); at ss_cold gain
       14.11 dB, NF 3.19 dB, IIP3 -5.56 dBm
   * - R2
     - Miller multiplication of C_gd1 and C_db1
     - without a cascode, caps large enough for the coupling load each pin with 4-7 pF and S11 at
       882 MHz reaches -7 to -11 dB
     - serious
     - pMOS cascode M1c; Gm = gm1(1+k_g) + gmb1(1+k_w); pin capacitance budget 3 pF
     - s11 row at ff_cold and ss_hot; k_g and k_w from the coupling bench (``make optable``)
     - S11 -12.23 dB at ff_cold, -12.75 dB at ss_hot, worst -11.38 dB at ff_hot; k_g 0.96 and
       k_w 0.93 at 400 MHz, tt (coupling bench, schematic)
   * - R3
     - Wrong headroom bound on the CG drain
     - I1 R_D held to 0.35 V cost 0.3 dB of NF through R_D
     - moderate
     - Bound replaced by the stack rule of P1
     - iip3 row at every corner; operating point (``make optable``)
     - IIP3 -6.47 dBm at worst (ff_hot_lowv), -0.69 dBm at tt; CG drain 0.32 V at tt (operating
       point, schematic)
   * - R4
     - Start-up figure blind to the input stage
     - an 8 mV error on vg moves each I1 by 10 % while the total supply moves 1.7 %
     - serious
     - The figure takes the worst of the reference, every M1, M2, M3 and Mp current and the supply
     - startup and startup_mismatch rows, both ramps
     - worst 0.51 % (ss_cold, 0.1 us ramp); over 10 samples at the 10 us ramp at most
       8.1e-4 %
   * - R5
     - Well-current row can't be judged as written
     - the current into the well is negative, and nA values trip the unit-prefix guard
     - moderate
     - Magnitude in uA, the greater of the two wells, in the bench's as_printed
     - well_current row at 85 C, every corner
     - 0.006-0.012 uA
   * - R6
     - Bias R·C can't both keep noise out and settle in 2 us
     - 300 kohm × 3 pF leaves 25 % of the step at ramp + 2 us
     - serious
     - Large C and small R, R·C within the chained budget of P2, no timed switches, 2 nF bench DC
       block
     - startup row at the 10 us ramp on ss_cold; nf row at 54 MHz
     - startup 0.0057 % at ss_cold with the 10 us ramp; the NF maximum sits at 54 MHz at tt,
       ff_hot and ff_cold and at 882 MHz at ss_hot, ss_cold and ff_hot_lowv, 3.89 dB at worst
       (ss_hot)
   * - R7
     - Swapped CM amplifier inputs can pass the phase-margin row
     - T becomes -T, so a 65 deg loop reads 245 deg
     - serious
     - tools/cmloop.py proves negative feedback at low frequency before it prints pm_deg
     - tests/test_cmloop.py; planted fault tests/faults/cm_swap.patch on cm_loop_pm
     - the tests pass; the fault is caught at every corner in the whole run
   * - R8
     - A stretch measure can void binding rows
     - a failed f3db measure voids gain and S11 at that corner
     - moderate
     - Sweep to 10 GHz, f3db_hi_ghz in may_fail, used by no other line
     - ac bench at ff_cold
     - gain 15.87 dB, S11 -12.23 dB and f3db 1.25 GHz at ff_cold
   * - R9
     - Trim and logic never simulated
     - the model's trim input comes from no run and start-up at codes 000 and 111 is never run
     - serious
     - Every bench takes the trim code as a parameter; rows at codes 000 and 111; trim-end runs
       recorded; model and logic with their own issue
     - rows cm_loop_pm_trim, cm_gate, startup_trim, gain_code111, iip3_code111; ``make
       trim-ends``
     - rows met: phase margin at least 77.7 deg, vcp at least 0.274 V, start-up at most 0.72 %;
       at the trim ends (``make trim-ends``, core extracted with resistance) gain at least
       12.39 dB, and NF at code 000 over the 4 dB limit at ss_hot (4.32 dB) and ff_hot
       (4.03 dB), which the datasheet's Trim ends section states with the codes that miss; the
       model's trim input comes from all eight codes at each corner (model bench), and the
       function bench's trim pins are driven by kutal_ctrl through d_cosim and sg13g2_buf_1
       cells (see P4)
   * - R10
     - CM loop through M2's gate RC can't be compensated
     - the RC pole at 80-220 kHz needs about 20 nF of compensation
     - serious
     - Resolved by R1: the loop drives Mp only
     - cm_loop_pm at ff_hot and ss_cold; startup row
     - 84.9 deg at ff_hot, 81.8 deg at ss_cold
   * - R11
     - NF budgeted only at 400 MHz typical
     - at 882 MHz, ss_hot, NF 3.7-3.9 dB before extraction
     - serious
     - Second budget point at 882 MHz, ss_hot
     - nf row at ss_hot; NF curves in the datasheet
     - 3.89 dB at ss_hot (its maximum, at 882 MHz)
   * - S1
     - A start-up row that passes a bias that never starts
     - a dead reference reads 0 % error
     - serious
     - startup, power and iip3 give no figure unless the operating point draws at least 1 mA, and
       startup unless every final current is within 2 % of it
     - planted fault tests/faults/dead_startup.patch on the startup row
     - caught: with the kick removed the reference stays off at ss_cold
   * - S2
     - A csb rise without a complete frame overwrites the trim code
     - zero-clock, short and long frames write garbage
     - serious
     - csb rising writes trim only after exactly eight sclk rising edges
     - ctrl_bench row: tb/kutal_ctrl_tb.sv in Icarus and Verilator, with zero-clock (also
       before a whole frame and between two short frames), 1-, 7-, 9- and 16-edge frames,
       resets inside frames and sclk with csb high
     - 0 failed checks; the bench found a first-cut fault (a zero-clock frame hid the next
       frame's start, so 3 + 5 edges wrote a code), mended in rtl/kutal_ctrl.sv
   * - S3
     - The drawn core omits the summing stage's loads
     - R_L outside the core escapes layout and extraction
     - moderate
     - R_L± in kutal_sum, so in kutal_core
     - the schematic, spice/kutal_sum.sp
     - fixed in the schematic
   * - D1
     - The output common-mode loop runs out of range at ss_hot
     - vcp 78 mV at code 100 and 4.5 mV at code 111; M6 below saturation; no pm_deg at code 111
     - serious
     - Mp 1920 um with 28 ohm of degeneration instead of 480 um with 50 ohm; the amplifier
       re-compensated for the larger gate load
     - rows cm_gate (vcp at least 0.2 V at codes 000, 100, 111), cm_loop_pm_trim, startup_trim;
       ``make crossings``
     - vcp at least 0.274 V at the corners (ss_hot code 111) and 0.279 V at the crossings
       (fs_hot_lowv code 111); phase margin at least 77.7 deg over corners and codes (ss_cold
       code 000) and 71.9 deg over the crossings (ss_cold_fastpas code 000); cmloop bench at the
       six corners and eight crossings, core extracted with resistance, run outside CI on
       2026-12-24
   * - D2
     - IIP3 misses at ff, 1.08 V, 85 C with slow passives
     - -12.47 dBm; M1 and M1c below VDSAT there
     - serious
     - R_D 370 to 250 ohm by the stack rule, g kept by a wider M3; the crossing is the corner
       ff_hot_lowv of signoff/kutal.toml
     - iip3 row at ff_hot_lowv; iip3_code111
     - -6.47 dBm at ff_hot_lowv, and at least -7.2 dBm at code 111 at ss_hot and ff_hot_lowv;
       -6.27 dBm at the crossing ff_hot_lowv_fastpas with code 111 (``make crossings``, core
       extracted with resistance)
   * - D3
     - The start-up figure leaves out M2 and M3
     - M3 2.44 % off at ramp + 2 us at ss_cold, kicked late through C3
     - serious
     - M2 and M3 in the figure (the deck builds its core from the schematics); vb2 and vb3 given
       a negative output resistance of 0.4-0.6 of their gate resistor pair; R3 20 kohm
     - startup and startup_trim rows at ss_cold, both ramps
     - 0.51 % at ss_cold code 100 and 0.72 % at code 111 (0.1 us ramp), 3.69 % before the
       bias was mended
   * - D4
     - The coupling capacitors can't be drawn
     - 90 × 90 um caps against 5625 um² a device (MIM.g)
     - serious
     - Every capacitor written as 52 × 52 um units, repeated instances
     - spice/kutal_cg.sp and spice/kutal_sum.sp; drc and lvs of ``signoff/kutal_core.toml``
     - 26 units of 2704 um², 70,300 um² in all; no DRC error (KLayout deck, MIM.g included) and an
       LVS match of 56 devices
   * - D5
     - The ac bench never evaluates the band edges
     - .meas from/to saw 56.2 to 841.4 MHz
     - moderate
     - Band rows on a 1 MHz linear sweep from 54 to 882 MHz
     - ac bench
     - the gain minimum and the S11 maximum fall on 882 MHz, a sweep point, at all six corners
       (ac bench of the clean-clone sign-off run of 2026-12-24)
   * - D6
     - S11 puts the 2 nF DC blocks into its reference
     - -0.72 dB (ss_cold) to +0.45 dB (ff_hot) off
     - moderate
     - S11 from the pins' impedance, v(inp,inn) over the differential pin current
     - ac bench
     - worst -11.38 dB (ff_hot)
   * - D7
     - NF is thin at the low band edge
     - 3.84 dB at ff, 1.08 V, 85 C with fast passives; M2's gate resistor adds 0.21 to F at
       54 MHz
     - moderate
     - C2 24.4 pF with R2 6.6 kohm (tau2 0.28 us at ss_cold); h raised to 1.7
     - nf row; ``make crossings``
     - 3.89 dB at worst over the corners (nf_core 3.89 dB at ss_hot, at 882 MHz) and 3.88 dB at
       the crossing ff_hot_lowv_fastpas (``make crossings``, core extracted with resistance)
   * - D8
     - M2's current spreads over mismatch
     - one of 30 samples at 4.2 mA against 5.15 mA
     - moderate
     - Replicas of twice the area (M2/48 in two 5 um fingers, M3/17); the spread did not halve
       because the replica's own threshold still dominates and more area needs more current than
       the bias budget holds
     - ``make mismatch30``
     - gain 14.52-16.16 dB (sigma 0.45 dB), NF 3.23-3.48 dB, S11 -12.96 to -12.13 dB, output
       common mode 0.304-0.317 V over 30 samples (core extracted with resistance); the sign-off
       run's 10 samples give gain at least 14.52 dB and NF at most 3.48 dB
   * - D9
     - The pins' common-mode input conductance is negative at 8-16 MHz at the ff corners
     - -0.75 mS; vg and vw inductive
     - moderate
     - 8.4 pF decoupling on vw and on vcas in kutal_bias
     - ``make ycm``, 1 MHz to 10 GHz, corners and crossings
     - least Re(Ycm) 1.19 mS (ss_cold_fastpas), core extracted with resistance; 0.98 mS at ff_hot
       on the schematic before the core was drawn
   * - D10
     - A bias node swings to -3.2 V on the fast ramp
     - s1 between two series pull-ups
     - moderate
     - One 0.15/20 um pull-up
     - ``make bias-nodes``
     - every bias node within -11 mV and 1.276 V (the replica gate vr at ff_cold, 1.32 V
       supply), core extracted with resistance
   * - D11
     - Reasons that don't match the operating point
     - C2's loss, g, the gate R·C at ss_cold, the corner of the lowest vcp
     - minor
     - Every reason rewritten from runs
     - ``make optable`` (operating point and coupling)
     - C2 loses 8.5 % at 400 MHz; g = 3.4 at tt; tau_g 0.24 us at ss_cold; vcp lowest at
       ss_hot code 111 over corners and crossings (0.274 V; cmloop bench, run outside CI on
       2026-12-24)
   * - D12
     - vmax warnings of the resistor model at ss_cold
     - "greater than vmax" for R_D and R_w during the .op
     - minor
     - The warnings come from Newton iterates before gmin stepping; the solution itself holds
     - row op_converged: a 10 us transient from the .op, nodes and supply compared
     - drift at most 3e-6 mV, supply 5e-7 %; in the clean-clone sign-off run of 2026-12-24 the
       warnings stand in 10 of its runs (six at ff_hot_lowv, two at ff_cold, two of one tt
       mismatch sample), on the pin-sense rhigh, the core's resistor bodies and R_z, each first
       printed after gmin stepping starts
   * - D13
     - The vcas sink has 5 mV above VDSAT at ss_hot
     - XMCS nearly in triode
     - minor
     - vcas comes from a replica finger of M1c whose main sink (XMCS) sits on its drain, 0.24 V
       above vcas, so it stays saturated; only a 2.4 uA sink is on vcas
     - headroom bench at every corner, crossing and code (schematic); row headroom
     - M1 and M1c at least 59.8 mV above VDSAT at every corner, crossing and code with no
       signal (``make headroom-codes``, core extracted with resistance); vcas falls to 0.08 V at
       ss_cold, where the small sink leaves saturation and M1 and M1c keep at least 0.24 V
       (operating point, schematic)
   * - D14
     - Supply power at ff_hot is not given
     - 29.0 mW at ff_hot
     - minor
     - Given in the datasheet
     - power bench at every corner (``make crossings`` and the corner run)
     - 19.5 mW at tt (power row, core extracted with resistance); 32.7 mW at ff_hot, 24.8 mA from
       1.32 V (operating point, schematic), in the datasheet's Operating point section
   * - D15
     - IIP3 depends on the tone level
     - -6.1 / -8.0 / -9.2 dBm from -40 / -30 / -20 dBm tones
     - minor
     - The row's -30 dBm definition stands; the dependence is recorded
     - ``make iip3-level``
     - at tt +2.35 / -0.70 / -7.03 dBm from -40 / -30 / -20 dBm tones (core extracted with
       resistance, 500 ns); at ff_cold and ss_cold the runs at -40 dBm give no figure, a product
       only 3.2 and 8.7 times above the window's floor (listed misses of the recorded run)
   * - P1
     - The CG drain has no room for the IIP3 signal or code 111
     - the stack keeps 0.14-0.23 V on each peak against 2 × 0.2 V
     - serious
     - Budget with the corner's own R_D and VDSAT: M1c 300 um (VDSAT 0.19 V at ss_hot, code 111,
       against 0.28 V at 80 um), R_D 215 ohm with M3 at 100 um keeping g = 3.4; vcas from a replica
       of M1c at the trimmed density that puts M1c's source in the middle of the stack
     - rows headroom, gain_code111 and iip3_code111 at ss_hot and ff_hot_lowv; the headroom
       bench at every corner, crossing and code
     - headroom 99 / 84 mV at ss_hot and 84 / 60 mV at ff_hot_lowv (codes 110 / 111), at least
       59.8 mV over every corner, crossing and code (``make headroom-codes``); at code 111 gain
       at least 16.4 dB and IIP3 at least -7.2 dBm (core extracted with resistance)
   * - P2
     - The per-network R·C bound does not guarantee start-up
     - M3's gate 60 mV off at 2.1 us
     - serious
     - Chained budget at ss_cold; NF at 54 MHz through capacitance
     - startup row with M2 and M3 at ss_cold, both ramps; coupling bench
     - 0.51 % and 0.0057 % (core schematic); tau_g 0.24, tau_w 0.25, tau_2 0.28, tau_3 0.14 us
       at ss_cold (coupling bench, schematic)
   * - P3
     - Device probes do not survive extraction
     - renumbered devices void the start-up and well rows
     - serious
     - Benches probe nets; the start-up deck builds its core from the schematics; the well deck
       reads the well resistor's voltage and a copy of it
     - startup, well and op_converged rows in the whole run with the core extracted
     - all three give their figures (well current at most 0.012 uA); the well deck agreed with the
       old device probe to four digits at tt and ff_hot on the schematic; op_converged first read
       the gates of M2 and M3, lost them on the extracted core and now probes the core's own nets
   * - P4
     - Trim bit order and weights are never checked on transistors
     - 000, 100 and 111 read the same reversed
     - serious
     - The model bench runs all eight codes by alterparam on the extracted core; the function
       bench writes 110 through the logic and prints the reference current's ratio to code 100
     - rows trim_step (at least 0.2 dB), trim_monotonic and function_trim (1.10 to 1.17); the
       planted fault tests/faults/trim_reversed.patch on ctrl_bench; a reversed copy of the logic
       in the function bench, run once at tt
     - smallest step 0.370 dB (ss_hot), the eight codes monotonic at every corner; ratio 1.125 to
       1.145 over the corners against 1.136 expected; the reversed bit order fails 52 checks of
       the logic's bench, and on transistors writes 011 and reads 0.943 (one function-bench run at
       tt outside CI, core extracted)
   * - P5
     - CI time on 2 cores
     - the aim of 30 minutes must be shown as the run grows
     - minor
     - ``taskset -c 0,1 bash .ci/run`` timed once and recorded in the README
     - the timed run
     - 2006 s (33.4 minutes) on two cores, green, with the model, the logic and its flow: above
       the aim, because the model fault's six runs share one core (see the design failures); the
       run before the model and the logic took 1093 s here and 441 s on the CI system; a
       clean-clone run of the redrawn core on eight cores took 2420 s on 2026-12-24, green
   * - V1
     - Wiring resistance never extracted, and the floorplan built on long thin gate routes
     - the same GDS extracted with resistance gave NF 4.73 dB at tt and 5.23 dB at ss_hot; C2 plates
       to M2 gates 37 to 39 ohm, C3 to M3 gates 19.6 / 23.3 ohm, C_w to the well ring 20.5 ohm, pin
       to M1 sources 2.9 ohm
     - serious
     - Core redrawn by signal path: four ABBA columns, each capacitor straight over the device it
       drives, inputs on the top metals; ``parasitics = "rc"`` on the core in both configurations;
       ``make wiring`` writes the budgeted paths from the netlist with resistance
     - every row of both configurations on the netlist with resistance; ``make wiring``
     - NF 2.87 to 3.89 dB over the six corners (worst ss_hot), nf_core the same; every path within
       its budget and each p figure within 10 % of its n twin: pin to M1 0.295 / 0.268 ohm, C2 to
       M2 0.898, C3 to M3 1.69, C_g to M1 1.92, C_w to the ring 1.67 / 1.68 ohm. The aims of the
       redraw are missed: least gain 14.11 dB (ss_cold, aim 15), NF 3.89 dB (ss_hot, aim 3.6),
       upper -3 dB 1.02 GHz (ss_cold, aim 1.1)
   * - V2
     - 24 ohm in series with each 100 ohm R_L
     - lp and ln on 0.5 um Metal3 about 120 um long: 24.0 / 24.4 ohm
     - moderate
     - Each R_L half at its column's output plate, 24 um wide for enough terminal contacts; lp on
       TopMetal2 and ln on TopMetal1
     - ``make wiring``; gain rows and the model row on the netlist with resistance
     - output node to R_L 0.444 ohm both sides, R_L to lp and ln 0.618 / 0.656 ohm (budget 1 ohm)
   * - V3
     - M1 in triode at a specification corner at the upper trim codes
     - ss_hot, code 111: M1 18 mV below VDSAT; 26 and 23 mV at two crossings; the CM amplifier's
       tail 9 mV short
     - serious
     - M1c 300 um and R_D 215 ohm, budgeted with the corner's own R_D and VDSAT; vcas from a
       replica of M1c at the trimmed density; ibn 15 uA
     - row headroom (ss_hot and ff_hot_lowv, codes 110 and 111) on the extracted core;
       ``make headroom-codes`` at every corner, crossing and code
     - least room 59.8 mV (ff_hot_lowv, code 111, extracted); at least 59.8 mV over every corner,
       crossing and code (``make headroom-codes``, extracted; 61.7 mV at ff_hot_lowv_fastpas); the CM amplifier's
       tail 34 mV above VDSAT at ss_hot, code 111 (schematic)
   * - V4
     - M1's current set by the off-chip choke's resistance
     - +12.5 % with an ideal choke against the Q-10 model's 6.4 ohm, tt
     - serious
     - The pins' DC level is sensed through 237 kohm of rhigh each, and the vg replica's gate is
       shifted by 1.25 times (vdd - pin)
     - ``make chokes``: every row at tt and ss_hot with the Q-10 choke and with ideal chokes of 0
       and 10 ohm
     - M1's current within -2.5 to +1.6 % of its Q-10 value at every corner and crossing
       (schematic; +13.2 % and -5.9 % at tt before); on the extracted core within 0.1 % at tt and
       +1.5 / -0.9 % at ss_hot, every binding row met with each choke there (``make chokes``)
   * - V5
     - Floating metal in the drawn core
     - 20 nets that touch no device or port, coupling to ln, outn, vb3 and the gates of M2 and M3
     - minor
     - None needed for metal: the 20 nets are the bodies of the poly resistors, which Magic
       extracts as nodes of their own (the first core's 20 were the same); ``tools/wiring.py``
       tells them apart from metal against the resistor bodies in the GDS
     - ``make wiring``
     - 20 floating nets, all on a resistor body's lower-left corner, 0 of metal
   * - V6
     - The model row never reads the committed model
     - a stale model/params file would pass; IIP3 and NF carried at code 100 only
     - moderate
     - The model bench runs the committed parameter file of its corner in Icarus; row model_params
       counts parameters off this run's fit beyond stated tolerances; IIP3 per code stated with
       the transistors' figures in the model's note; the note on the two simulators' noise
       corrected
     - rows model and model_params; tests/test_modelbench.py with a planted stale file
     - gain error 0.0004 to 0.010 dB and no stale parameter at the six corners; the stale file
       reads 0.80 dB in the test, and the old tt file read 0.18 dB with two stale parameters
   * - M1
     - The low-gain shunt as sized gives half the step
     - R_sh/2 set to the output impedance: step 2.9 dB
     - serious
     - R_sh + 2 Ron about the differential output impedance (the plan's Modes section)
     - gain-step row at every corner
     - not built yet: the modes are a later issue
   * - M2
     - The power-down clamps fight the bias sinks
     - 176 uA at tt, 183 uA at ff_hot 2 us after pd rises
     - serious
     - A series switch at the vcas sink's foot; yg, wx and the CM amplifier's x to vss
     - power-down current row at every corner
     - not built yet: the modes are a later issue
   * - M3
     - Outputs at 0 V make Mp leak past the budget
     - 12.5 uA at ff, 1.32 V, 85 C
     - moderate
     - ctr and vcp to vdd in power-down
     - power-down current row at ff_hot and the highest supply
     - not built yet: the modes are a later issue
   * - M4
     - Wake-up from power-down misses 2 us
     - M2's gates charged by 14.5 uA take 3.8 us
     - serious
     - A source for vb2 and vb3 on wake-up and a start-up kick on pd falling
     - wake-up row at ss_cold and ff_hot, codes 000 and 111
     - not built yet: the modes are a later issue
   * - M5
     - The switch budget cannot be met
     - a 100 um switch has 26 ohm at ss_cold
     - minor
     - Ron counted in the shunt
     - gain-step row; high-gain rows on the netlist with resistance
     - not built yet: the modes are a later issue
