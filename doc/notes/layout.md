# Drawn core

The core (kutal_core: the input stage kutal_cg and the summing stage kutal_sum with R_L) is drawn
by `layout/kutal_core.tcl`, which places the kit's Magic device generators and wires them with
rectangles and via stacks. Every size is a variable at the top of the script, taken from the
schematic. The core measures 242 x 510 um (0.124 mm^2) and holds 26 cap_cmim units of
52 x 52 um, 70,304 um^2 of MIM. `layout/markers.py` adds the EXTBlock, pSD and (on rhigh) nSD
layers that Magic's GDS lacks on the poly resistors.

The core is mirrored about a vertical axis, the p side on the left. Each side's caps stand in two
columns beside the axis, and the transistors and resistors lie in bands below them.

## Floorplan

Positions are in um from the axis (x) and from the bottom edge (y).

| block | x | y | contents |
|---|---|---|---|
| cap block | -111 to 111 | 121 to 510 | per side, inner column C_g x3 and C2 x3, outer column C3, C_w x3 and C2 x3 |
| input buses | -118.5 to 118.5 | 96 to 116 | inp and inn on TopMetal2, the C3 top plate run on TopMetal1, edge risers of the inputs |
| input wells | 2.3 to 39.3 each side | 82 to 99 | M1 (inner) and M1c (outer) in one n-well, ntap ring on the well net, ptap ring, gp or gn diode above it |
| rhigh | 43, 47, 80, 95 each side | 81 to 103 | Rg, Rw, R2, R3 |
| bias tracks | -121 to 121 | 74 to 80 | vcas, vg, vw, vb2, vb3 on Metal3, pins at the left edge |
| R_D group | -6 to 6 | 62 to 71 | R_D halves in ABBA order, drain links above, vss rail below |
| Rp row, vdd rail | -121 to 121 | 48 to 55 | four 15 um Rp halves, TopMetal1 vdd rail over their tops |
| Mp row | -102.8 to 102.8 | 28 to 46 | Mp segments ABBA in one n-well tied to vdd, ptap ring |
| output channel | -99.5 to 99.5 | 18 to 28 | Metal4 output plates, R_L halves in ABBA order, lp and ln tracks |
| nMOS row | -71.2 to 71.2 | 9 to 19 | M3p, M2p, M2n, M3n, M3n, M2n, M2p, M3p, ptap ring |
| gate tracks | -121 to 121 | 0 to 9 | g2p, g2n, g3p, g3n on Metal5 under the Metal4 vss plane, their diodes and vdd feeder below the nMOS ring |

The C_g and C_w bottom plates reach their own well and gate directly below the caps. The C2 and C3
bottom plates run down Metal5 risers at the core's edges to the gate tracks under the nMOS row.
Because each input drives its own M1 source and C2 but the opposite side's C_g and C_w, the two
inputs cross: inp runs from its left riser along an upper TopMetal2 bus to the right side's C_g
and C_w plates, and inn the same way on a lower bus. The buses run parallel and never cross.

The segments of M2 and M3 stand in common-centroid order, Mp and both resistor groups in ABBA
order, and every cap group of one side is the mirror image of the other's.

## Wiring and current

Metal3 straps tie the drains and sources of each MOS segment, each strap taking the stripes of
one terminal through Via2. Metal4 carries the supply and output currents as plates: the vss plane
under the nMOS row, the output plates from the nMOS drains up to the Mp drains, and the source
plates from Mp up to the Rp halves. Metal5 carries the gate and bias signals through holes in the
plates, and TopMetal1 and TopMetal2 the inputs and vdd.

Widths follow the kit's current densities (SG13G2 process specification, section 2.15):
1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5, 15 mA/um on TopMetal1, 0.4 mA for each Via1 to
Via4 cut and 1.4 mA for each TopVia1. Each side of Mp and Rp carries up to 12 mA at ff_hot and
code 111, split between two segments and two Rp halves of 6 mA each. Each Rp half meets its
plate through 36 Via2 and 36 Via3 cuts and the vdd rail through 17 TopVia1 cuts, and the
vdd rail is 3 um of TopMetal1. The output and source plates are 30 to 98 um wide. Each M1
source takes its input (up to 2 mA) through a 4 um Metal4 drop with five TopVia1 cuts. The links
from the CG drains to R_D are 1.4 um of Metal3, for up to 2.4 mA.

## Protection diodes

The gates of M1, M2 and M3 reach the Metal5 bottom plates of C_g, C2 and C3. Their cumulative
metal-to-gate area ratios are 344 on gp and gn, 301 on g2p and g2n and about 290 on g3p and g3n,
against 200 without a protection diode (Ant.b) and 20,000 with one (Ant.e). Each of the six gate
nets therefore carries one dpantenna of 0.78 x 0.78 um, the size of the kit's antenna cell, with
its p+ anode on the gate net and its n-well on vdd. The kit's dantenna (n+ in the substrate) is
not used because its model stalls ngspice's transient.

The diodes come from the kit's Magic generator, each in an n-well of its own closed by the
generator's ntap frame. Every diode well stands 0.3 um outside a ptap ring (NW.f asks 0.24 um).
The gp and gn diodes lie above the outer ring of their input well, under the gate drop, with
1.9 um of substrate to the input well (NW.b1 asks 1.8 um between wells of different nets). The
g2 and g3 diodes lie below the ring of the nMOS row, each under a segment of its own gate in its
own half. The anode runs on Metal2 to the gate bar of the segment, so the diode is on the gate net
from Metal2 up. Each strip is centred on a drain or source stripe and ends flush with the bar's
finger tabs on both sides, because an edge between two tabs leaves a Metal2 notch (M2.b). Metal1
is padded 0.05 um past the frame's contacts (M1.c1).

The frames reach vdd through Metal2 feeders on the far side of the diodes from the rings. The
feeder of the gp and gn diodes runs to the axis and down it, between the two input wells and past
the R_D group, to the TopMetal1 vdd rail at y = 52 um. The feeder of the g2 and g3 diodes runs
under the four diodes and up both sides, 75 um from the axis, to the bottom of the Mp ntap ring.

The sign-off does not run antenna rules, so the kit's antenna deck is run on the core by hand:

```
$PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
    --path=build/layout/kutal_core.gds --antenna_only --run_dir=build/antenna --topcell=kutal_core
```

It reports no violation. With the six diode cells taken out of the GDS it reports Ant.b on
Metal5, TopMetal1 and TopMetal2 at all 340 gate fingers of M1, M2 and M3. Each diode adds about
0.5 fF of junction to vdd and its strip about 1 fF of wiring to the gate net.

## Wells

Each input well is one NWell rectangle of 33.9 x 10.1 um (341.3 um^2, perimeter 87.9 um). Its
ntap ring carries the well net, labelled wp or wn, and meets the C_w plates and Rw. A ptap ring
surrounds it, and 7.7 um of substrate separate the two wells. The other wells (Mp and the six
diodes) are on vdd, an ac ground, and get no capacitor.

Magic's extraction rules for the kit hold no n-well capacitance, so `layout/wells.py` measures
the drawn wells from the GDS with KLayout. It traces each NWell region through its ntap contacts
up to Metal5, names the region by the label on its net, and adds one capacitor to vss for each
input well. It stops if it finds fewer input wells than wp and wn, or one well on both.

The junction figures are those of the kit's ddnwpsub diode, the subcircuit ddnwpsub in
`libs.tech/ngspice/models/diodes.lib` with its models doutcaparea_mod (area and perimeter) and
doutcapcorner_mod (corner term), both at xd = 0 and 27 C. They are taken at 0.75 V reverse bias,
the low end of the 0.75 to 1.1 V at which the input wells sit, so the capacitance is the largest
of that range.

| figure | 0.75 V | 1.1 V |
|---|---|---|
| area | 44.5 aF/um^2 | 39.9 aF/um^2 |
| perimeter | 378 aF/um | 354 aF/um |
| corner, per well | 4.27 fF | 3.96 fF |
| one input well | 52.7 fF | 48.7 fF |

An ngspice ac run of ddnwpsub at 1 MHz with the same area and perimeter gave 52.67 fF at 0.75 V
and 48.75 fF at 1.1 V, the same as the script's figures.

## Extraction

`make extract` runs `signoff extract` (capacitance only) without a project netlist, then writes
`build/layout/kutal_core_extracted.spice`: signoff's netlist with `Cwell_wp` and `Cwell_wn`
added. The core's `extracted` key names that file. Magic gives 3.47 pF of wiring capacitance in
all, and gives each resistor body a floating node of its own, so the body-to-substrate
capacitance of the resistors (about 1 to 5 fF each) is not on their terminals. Wire resistance
is not extracted.

| net | wiring, total | to vss |
|---|---|---|
| inp, inn | 288 fF | 65 fF |
| gp, gn | 139 fF | 73 fF |
| wp, wn | 135 fF, and 52.7 fF of well | 77 fF |
| dp, dn | 52 fF | 15 fF |
| outp, outn | 564 fF | 125 fF |

Most of the input's total is in parallel with the caps it drives (73 fF to g2p) or within M1
(37 fF to xp), and 37 fF lies between inp and inn where the buses cross the plates. Most of the
output's is between the drain and source stripes of Mp (339 fF to sp), which the kit's generator
draws side by side on Metal1. Each stripe carries Metal2 only over the half where its strap lies,
which took 360 fF off the output (280 fF of it to sp).

## Results

The runs below were made from the project's root on the layout built from these sources.

| run | result |
|---|---|
| `signoff run signoff/kutal_core.toml` | SIGNOFF PASS in 28 s: DRC no violation, LVS 56 devices and 14 ports match, fault merged_wells caught by LVS |
| nf_core, extracted (same run) | 3.05 (tt), 3.53 (ss_hot), 2.79 (ss_cold), 3.37 (ff_hot), 2.60 dB (ff_cold) |
| kit antenna deck (above) | no violation |

The figures below came from `signoff sim` with the ac and noise benches, on a scratch copy of
`signoff/kutal_core.toml` that also lists the ac bench, each corner once extracted and once with
`--schematic` (the schematic carries no wire loads). They are design figures, not a
sign-off.

| corner | NF max, dB, extracted (schematic) | gain min, dB | S11 max, dB | upper -3 dB, GHz |
|---|---|---|---|---|
| tt | 3.05 (3.01) | 16.6 (17.5) | -12.6 (-13.6) | 1.34 (1.72) |
| ss_hot | 3.53 (3.49) | 16.0 (17.0) | -12.2 (-12.9) | 1.24 (1.59) |
| ss_cold | 2.79 (2.75) | 15.2 (16.2) | -12.5 (-12.9) | 1.18 (1.50) |
| ff_hot | 3.37 (3.32) | 17.8 (18.6) | -11.5 (-12.4) | 1.54 (1.99) |
| ff_cold | 2.60 (2.55) | 16.9 (17.7) | -12.4 (-13.3) | 1.47 (1.87) |

The extracted core costs about 0.04 dB of NF, 0.9 dB of gain at the band edge and a fifth to a
quarter of the bandwidth, mostly through the output capacitance above. The iip3 bench on the
extracted core gave -2.0 dBm at tt and -4.4 dBm at ss_hot (limit -12 dBm); the other corners
were not run.

## Planted fault

`tests/faults/merged_wells.patch` draws each input well from the far side of the axis, so the two
wells overlap into one and wp is shorted to wn. The fault's build is `make -f layout/layout.mk
layout`, and LVS fails on it.
