# Drawn core

The core (kutal_core: the input stage kutal_cg and the summing stage kutal_sum with R_L) is drawn
by `layout/kutal_core.tcl`, which places the kit's Magic device generators and wires them with
rectangles and via stacks. Every size is a variable at the top of the script, taken from the
schematic. The core measures 326 x 470 um (0.153 mm^2) and holds 70,282 um^2 of MIM. `layout/
markers.py` adds the EXTBlock, pSD and (on rhigh) nSD layers that Magic's GDS lacks on the poly
resistors, and lists the resistor bodies for the wiring table.

The floorplan follows the signal. Each coupling capacitor stands directly over the device it
drives, its bottom plate running straight down onto that device's gate rail, and each input reaches
its M1 sources on the top metals over a few tens of um. The first drawn core placed every capacitor
in one block above the devices and reached the M2 gates over 400 um of 1.2 um Metal5 (37 to 39 ohm),
which cost 1.7 dB of NF once the wiring's resistance was extracted.

## Floorplan

Positions are in um from the axis (x) and from the bottom edge (y). The lower block is four
columns in ABBA order: the outer two carry the p side, the inner two the n side. Every column is
built alike, so the p and n figures of each budgeted path come out equal. The upper part is
mirrored, with the p side's input stage on the left.

| block | x | y | contents |
|---|---|---|---|
| C_g and C_w | 21 to 150 each side | 305 to 470 | three rows: C_w in the inner column, C_g in the outer one, top plates joined (the opposite input) |
| input stage | 97 to 156 each side | 271 to 305 | M1c (inner) and M1 (outer) in one n-well with ntap (well net) and ptap rings; Rw inside, Rg outside; vcas, vg and vw tracks above |
| bus channel | whole width | 239 to 271 | dn (Metal3), dp (Metal4), R_D in ABBA order on the axis, inn (TopMetal1), inp (TopMetal2) |
| column caps | whole width | 71 to 236 | per column: C2 (sub-column A, three units) and C3 (sub-column B, towards the axis) |
| links | whole width | 58 to 71 | vss band (Metal4 over Metal3), the gate links between a net's two columns, vb2 and vb3 |
| nMOS row | whole width | 49 to 58 | per column M2 under C2, M3 under C3; ptap ring |
| output channel | whole width | 32 to 49 | per column the output plate and its R_L half; outp and outn links (Metal5), lp (TopMetal2) and ln (TopMetal1) |
| Mp row | whole width | 14 to 32 | per column Mp under M2, in one n-well on vdd |
| Rp and vdd | whole width | 0 to 13 | per column an Rp half under Mp; the vdd rail (TopMetal1) |
| edges | 150 to 163 each side | 45 to 90 | R2 and R3 with the g2 and g3 protection diodes; vdd trunks (Metal2) for the diodes |

Each M2 gate rail is covered by Metal4 pads, each with Via3 and Via4 up to the C2 plate, and
between the pads Metal4 fingers carry the sources up across the rail to the vss band. The band is
12 um of Metal4 over 5 um of Metal3, and the vss pin sits at its centre, the centroid of the M2 and
M3 source currents. M3's sources take 60 % of each stripe. M1's take 75 %, because the pin to M1
path is budgeted, and a Metal4 stack carries them down to a via stack on the input bus.

The two columns of one gate net are joined by a 0.25 um Metal3 link. By symmetry it carries no
signal current, so it is thin, to load the gate little. The output links are 3.9 um of Metal5 with
their pins on the axis, because the mixer draws its current through them.

## Wiring budgets

`make wiring` extracts the core with resistance and writes [the wiring table](../results/wiring.md)
with `tools/wiring.py`: for each budgeted path and side, the effective resistance R = P/I^2 with
the current split equally over each end's terminals (each finger, unit or resistor). A run on the
core as drawn:

| path | budget | p | n |
|---|---|---|---|
| pin to M1 sources | 0.5 ohm | 0.295 ohm | 0.268 ohm |
| C2 plate to M2 gates | 2 ohm | 0.898 ohm | 0.898 ohm |
| C3 plate to M3 gates | 3 ohm | 1.69 ohm | 1.69 ohm |
| C_g plate to M1 gates | 3 ohm | 1.92 ohm | 1.92 ohm |
| C_w plate to the well ring | 5 ohm | 1.67 ohm | 1.68 ohm |
| output node to R_L | 1 ohm | 0.444 ohm | 0.444 ohm |
| R_L to lp or ln | 1 ohm | 0.618 ohm | 0.656 ohm |

Each p figure is within 10 % of its n twin. The pin to M1 path is the closest, at 9.9 %: the inp
pin reaches M1 through TopVia2 from TopMetal2, the inn pin on TopMetal1. Much of every figure is in
the devices' own contacts and vias, which Magic extracts with 17 ohm a contact and 9 ohm a Via1 to
Via4 cut. One row of cuts on a resistor's 0.2 um terminal added several ohms, so each budgeted
resistor terminal is carried out to a pad of its own and R_L is drawn 24 um wide (8.4 um long) for
enough terminal contacts.

The extraction holds 20 floating nets, which signoff ties to ground through 1e15 ohm. The table
classifies them against the resistor bodies listed by markers.py: all 20 are the bodies of the
poly resistors (R_D, R_L, Rp, Rg, Rw, R2 and R3, two halves of R_D, R_L and Rp a side), a node that
Magic gives each resistor body, and none is metal.

## Figures with and without the wiring's resistance

The rows below compare, at each corner, the core extracted with resistance (the sign-off's netlist,
from `signoff run signoff/kutal.toml` of 2026-12-23), the same GDS extracted with capacitance only
and the schematic, which carries no wire loads. The last two are `signoff sim ... noise ac` runs on
a scratch copy of the configuration; they are design figures, not a sign-off.

| corner | NF max, dB: rc (c) [schematic] | least gain, dB | S11 max, dB | upper -3 dB, GHz |
|---|---|---|---|---|
| tt | 3.33 (3.17) [3.12] | 15.46 (15.88) [17.15] | -12.69 (-12.41) [-13.38] | 1.14 (1.17) [1.52] |
| ss_hot | 3.89 (3.67) [3.55] | 15.05 (15.46) [16.88] | -12.75 (-12.53) [-13.45] | 1.04 (1.07) [1.39] |
| ss_cold | 3.19 (3.02) [2.83] | 14.11 (14.47) [15.92] | -13.02 (-12.85) [-13.78] | 1.02 (1.04) [1.34] |
| ff_hot | 3.71 (3.53) [3.47] | 16.71 (17.18) [18.29] | -11.38 (-11.06) [-11.85] | 1.28 (1.33) [1.75] |
| ff_cold | 2.87 (2.72) [2.67] | 15.87 (16.30) [17.43] | -12.23 (-11.92) [-12.80] | 1.25 (1.29) [1.69] |
| ff_hot_lowv | 3.72 (3.50) [3.39] | 15.24 (15.66) [17.00] | -12.77 (-12.50) [-13.36] | 1.06 (1.09) [1.41] |

The capacitance costs most of the bandwidth, and the resistance another 0.15 to 0.2 dB of NF and 0.4
dB of gain. At ss_hot the worst NF moves from 54 MHz to 882 MHz: the capacitance on the CG drains and
on M3's gates, which the large C3 passes on to the drains, lowers the CG drain's pole, so M3's path
falls behind M2's and the output's noise sources grow against the signal. A noise breakdown at 882
MHz, ss_hot (ngspice's `.options noisedetail` on the noise deck, run on the core before its last
trim of the dp and dn buses, NF 3.93 dB) gives, as shares of the
source's noise, M2 0.48 (0.36 on the schematic), R_D 0.27, the Rp pair 0.19, M1 0.12, M3 0.11, R_L
0.09 and the wiring's resistance 0.08, of which vss 0.018 and the C2 to M2 paths 0.028.

## Protection diodes

The gate nets of M1, M2 and M3 carry the Metal5 plates of their coupling capacitors, far beyond the
metal that rule Ant.b allows over a gate without a diode. Each gate net carries one dpantenna of
0.78 x 0.78 um, its p+ anode on the net and its n-well on vdd. The gp and gn diodes stand above
their input well's rings, on M1's gate bar; the g2 and g3 diodes at the core's edges, on the
links. Their vdd comes from Metal2 trunks up both edges from the vdd rail.

The sign-off does not run antenna rules, so the kit's antenna deck is run on the core by hand:

```
$PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
    --path=build/layout/kutal_core.gds --antenna_only --run_dir=build/antenna --topcell=kutal_core
```

It reports no violation on the core as drawn (run on 2026-12-23).

## Wells

Each input well is one NWell rectangle (567.4 um^2, perimeter 132.8 um). Its ntap ring carries the
well net, labelled wp or wn, and meets the C_w plates along its top side over M1c. A ptap ring
surrounds it, and the two wells stand 190 um apart. The other wells (Mp and the diodes) are on vdd,
an ac ground, and get no capacitor.

Magic's extraction rules for the kit hold no n-well capacitance, so `layout/wells.py` measures
the drawn wells from the GDS with KLayout, traces each NWell region through its ntap contacts to its
label, and adds one capacitor to vss for each input well, from the junction figures of the kit's
ddnwpsub diode (subcircuit ddnwpsub in `libs.tech/ngspice/models/diodes.lib`, models
doutcaparea_mod and doutcapcorner_mod at xd = 0 and 27 C) at 0.75 V reverse, the low end of the
wells' 0.75 to 1.1 V: 79.7 fF a well.

## Extraction

`make extract` runs `signoff extract` with resistance (`parasitics = "rc"` on the core in both
configurations), then writes `build/layout/kutal_core_extracted.spice`, signoff's netlist with
`Cwell_wp` and `Cwell_wn` added, which the core's `extracted` key names. Every row of
signoff/kutal.toml and the nf_core row of signoff/kutal_core.toml run on it.

## Planted fault

`tests/faults/merged_wells.patch` draws each input well from the far side of the axis, so the two
wells overlap into one and wp is shorted to wn. The fault's build is `make -f layout/layout.mk
layout`, and LVS fails on it.
