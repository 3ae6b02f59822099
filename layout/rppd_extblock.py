"""Add EXTBlock (111/0) over every rppd of a GDS written by Magic.

Magic draws rppd without the EXTBlock marker. The kit's KLayout LVS deck recognises an rppd
only under EXTBlock, and the DRC deck then wants it 0.18 um around the whole resistor poly
(Rppd.d), the margin of the kit's own PCell. Neither DRC deck reports a missing marker.
The marker goes in the top cell.

    $PYTHON_EXE layout/rppd_extblock.py build/layout/NAME.gds [-o OUT.gds]
"""

import argparse
import sys

import klayout.db as db

GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

MARGIN_UM = 0.18
MIN_SPACE_UM = 0.31


def add_extblock(layout, top):
    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index))

    # rppd body: PolyRes under pSD and SalBlock; rhigh also carries nSD
    body = region(POLYRES) & region(PSD) & region(SALBLOCK)
    body -= body.interacting(region(NSD))
    if body.is_empty():
        return 0

    poly = (region(GATPOLY) + region(POLYRES)).merged()
    resistors = poly.interacting(body)

    # Closing fills gaps under EXTB.b between neighbouring resistors.
    grow = round(MARGIN_UM / layout.dbu)
    close = round(MIN_SPACE_UM / 2 / layout.dbu) + 1
    marker = resistors.sized(grow, grow, 2).sized(close, close, 2).sized(-close, -close, 2)
    marker = (marker + region(EXTBLOCK)).merged()

    target = top.shapes(layout.layer(*EXTBLOCK))
    target.clear()
    target.insert(marker)
    return resistors.count()


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("-o", "--out", help="output GDS (default: rewrite the input)")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.cell(args.cell) if args.cell else layout.top_cell()
    if top is None:
        sys.exit(f"{args.gds}: no cell {args.cell or '(single top cell)'}")

    count = add_extblock(layout, top)
    layout.write(args.out or args.gds)
    print(f"{args.out or args.gds}: EXTBlock over {count} rppd")


if __name__ == "__main__":
    main()
