"""Add each input well's n-well-to-substrate capacitance to the extracted core.

Magic's extraction rules for the kit hold no n-well capacitance, so the drawn wells are measured
here: every NWell region of the GDS is traced through its ntap contacts up to Metal5 and named by
the label on its net. Each input well gets one capacitor to the substrate net from its drawn area
and perimeter with the junction figures of the kit's ddnwpsub diode.

Junction figures: libs.tech/ngspice/models/diodes.lib, subcircuit ddnwpsub, models
doutcaparea_mod (cj, mj, vj; cjsw, mjsw, php at xd = 0) and doutcapcorner_mod (cjsw, mjsw, php
at xd = 0, on a fixed 14.4 um corner perimeter), at 27 C.
"""

import argparse
import re

import klayout.db as db

CJ_AREA = 70.13e-18      # F/um^2
MJ_AREA = 0.3874
VJ_AREA = 0.3357
CJ_SIDE = 471.3008e-18   # F/um
MJ_SIDE = 0.2842892
VJ_SIDE = 0.6372219
CJ_CORNER = 389.8354e-18 * 14.4  # F for the whole device
MJ_CORNER = 0.3029153
VJ_CORNER = 0.51

NWELL = (31, 0)
ACTIV = (1, 0)
PSD = (14, 0)
CONT = (6, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0)]
TEXT_DATATYPE = 25


def junction(cj, mj, vj, reverse):
    return cj / (1.0 + reverse / vj) ** mj


def well_capacitance(area_um2, perimeter_um, reverse):
    return (junction(CJ_AREA, MJ_AREA, VJ_AREA, reverse) * area_um2
            + junction(CJ_SIDE, MJ_SIDE, VJ_SIDE, reverse) * perimeter_um
            + junction(CJ_CORNER, MJ_CORNER, VJ_CORNER, reverse))


def wells(gds):
    """Return (net names, area um^2, perimeter um) for every NWell region of the top cell."""
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    nwell = l2n.make_layer(layout.layer(*NWELL), "nwell")
    activ = l2n.make_layer(layout.layer(*ACTIV), "activ")
    psd = l2n.make_layer(layout.layer(*PSD), "psd")
    ntap = (activ & nwell) - psd
    l2n.register(ntap, "ntap")
    cont = l2n.make_layer(layout.layer(*CONT), "cont")
    metals = [l2n.make_layer(layout.layer(*m), f"metal{k + 1}") for k, m in enumerate(METALS)]
    vias = [l2n.make_layer(layout.layer(*v), f"via{k + 1}") for k, v in enumerate(VIAS)]
    for layer in [nwell, ntap, cont] + metals + vias:
        l2n.connect(layer)
    l2n.connect(nwell, ntap)
    l2n.connect(ntap, cont)
    l2n.connect(cont, metals[0])
    for k, via in enumerate(vias):
        l2n.connect(metals[k], via)
        l2n.connect(via, metals[k + 1])
    for k, m in enumerate(METALS):
        text = l2n.make_text_layer(layout.layer(m[0], TEXT_DATATYPE), f"text{k + 1}")
        l2n.connect(metals[k], text)
    l2n.extract_netlist()

    dbu = layout.dbu
    found = []
    for polygon in db.Region(top.begin_shapes_rec(layout.layer(*NWELL))).merged().each():
        inside = db.Region(polygon)
        tap = (ntap & inside).flatten()
        names = set()
        for shape in tap.each():
            point = shape.bbox().center()
            net = l2n.probe_net(ntap, db.DPoint(point.x * dbu, point.y * dbu))
            if net is not None and net.name:
                names.update(re.split(r"[,\s]+", net.name))
        area = polygon.area() * dbu * dbu
        perimeter = polygon.perimeter() * dbu
        found.append((sorted(n for n in names if n), area, perimeter))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", required=True)
    parser.add_argument("--netlist", required=True, help="signoff extract's netlist of the core")
    parser.add_argument("--out", required=True)
    parser.add_argument("--wells", default="wp,wn", help="input well nets, one well each")
    parser.add_argument("--substrate", default="vss")
    parser.add_argument("--reverse", type=float, default=0.75,
                        help="well-to-substrate reverse bias in V")
    args = parser.parse_args()
    expected = args.wells.split(",")

    found = wells(args.gds)
    inputs = [w for w in found if set(w[0]) & set(expected)]
    for names, area, perimeter in inputs:
        if len(names) != 1:
            raise SystemExit(f"wells: one well holds the nets {', '.join(names)}")
    nets = [w[0][0] for w in inputs]
    if sorted(nets) != sorted(expected):
        raise SystemExit(f"wells: found input wells on {nets or 'no net'}, the core has {expected}")

    text = open(args.netlist).read()
    lines = []
    for names, area, perimeter in sorted(inputs):
        cap = well_capacitance(area, perimeter, args.reverse)
        lines.append(f"Cwell_{names[0]} {names[0]} {args.substrate} {cap:.4e}")
        print(f"wells: {names[0]} area {area:.1f} um^2, perimeter {perimeter:.1f} um, "
              f"{cap * 1e15:.2f} fF at {args.reverse} V reverse")
    ends = [m.start() for m in re.finditer(r"(?im)^\.ends\b", text)]
    if not ends:
        raise SystemExit(f"wells: no .ends in {args.netlist}")
    cut = ends[-1]
    added = "* n-well to substrate, ddnwpsub junction figures\n" + "\n".join(lines) + "\n"
    with open(args.out, "w") as out:
        out.write(text[:cut] + added + text[cut:])


if __name__ == "__main__":
    main()
