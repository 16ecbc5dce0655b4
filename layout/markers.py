"""Add the marker layers that Magic's GDS lacks on the kit's poly resistors.

Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without nSD (7/0); LVS then
misses the devices. Each resistor cell gets EXTBlock, pSD (14/0) and, on rhigh, nSD over its
body (128/0) and the poly touching it, grown by 0.18 um.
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


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args()
    layout = db.Layout()
    layout.read(args.source)
    if mark(layout) == 0:
        raise SystemExit(f"markers: no rppd or rhigh cell in {args.source}")
    layout.write(args.target)


if __name__ == "__main__":
    main()
