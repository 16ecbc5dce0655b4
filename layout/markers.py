"""Add the marker layers that Magic's GDS lacks on the kit's poly resistors.

Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without nSD (7/0); LVS then
misses the devices. Each resistor cell gets EXTBlock, pSD (14/0) and, on rhigh, nSD over its
body (128/0) and the poly touching it, grown by 0.18 um. With --bodies, the resistor bodies of the
top cell are listed as boxes in um, one per line, for the wiring table's floating nets.
"""

import argparse

import klayout.db as db

GROW_UM = 0.18
RES_BODY = (128, 0)
POLY = (5, 0)
EXTBLOCK = (111, 0)
PSD = (14, 0)
NSD = (7, 0)


def mark(layout):
    grow = int(round(GROW_UM / layout.dbu))
    body = layout.layer(*RES_BODY)
    poly = layout.layer(*POLY)
    marked = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh"):
            continue
        bodies = db.Region(cell.shapes(body))
        if bodies.is_empty():
            continue
        heads = db.Region(cell.shapes(poly)).interacting(bodies)
        area = (bodies + heads).merged().sized(grow)
        layers = [EXTBLOCK, PSD] + ([NSD] if kind == "rhigh" else [])
        for layer in layers:
            cell.shapes(layout.layer(*layer)).insert(area)
        marked += 1
    return marked


def bodies(layout):
    """Boxes (x1, y1, x2, y2) in um of every resistor body in the top cell."""
    top = layout.top_cell()
    region = db.Region(top.begin_shapes_rec(layout.layer(*RES_BODY))).merged()
    return [(b.left * layout.dbu, b.bottom * layout.dbu, b.right * layout.dbu, b.top * layout.dbu)
            for b in (polygon.bbox() for polygon in region.each())]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--bodies", help="file to list the resistor bodies in")
    args = parser.parse_args()
    layout = db.Layout()
    layout.read(args.source)
    if mark(layout) == 0:
        raise SystemExit(f"markers: no rppd or rhigh cell in {args.source}")
    layout.write(args.target)
    if args.bodies:
        boxes = bodies(layout)
        with open(args.bodies, "w") as out:
            out.write("# resistor bodies (128/0) of the top cell, um: x1 y1 x2 y2\n")
            out.writelines(f"{x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}\n" for x1, y1, x2, y2 in boxes)


if __name__ == "__main__":
    main()
