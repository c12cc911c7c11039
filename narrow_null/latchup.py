"""Latch-up rule LU.b (SG13G2 layout rules, 7.2 Latch-up), measured on a flat copy of one GDS cell."""
import argparse
import sys
from pathlib import Path

import klayout.db as db

TIE_REACH_UM = 20.0
CIRCLE_POINTS = 64

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)


class LatchupError(Exception):
    """A layout that can't be measured."""


# layout access

def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise LatchupError(f"{path}: no such layout file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LatchupError(f"{path}: unreadable layout ({error})") from None

    if cell_name is not None:
        if not layout.has_cell(cell_name):
            raise LatchupError(f"{path}: no cell named {cell_name}")
        return layout, layout.cell(cell_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise LatchupError(f"{path}: {len(tops)} top cells ({names}), choose one with --cell")
    return layout, tops[0]


def flat_layer(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# derivations

def violations(path, cell_name=None):
    """Merged parts of N+ Activ in the p-substrate that lie beyond reach of every substrate tie, as boxes in um."""
    layout, cell = load(path, cell_name)
    activ = flat_layer(layout, cell, ACTIV)
    if activ.is_empty():
        raise LatchupError(f"{path}: cell {cell.name} holds no Activ ({ACTIV[0]}/{ACTIV[1]})")
    psd = flat_layer(layout, cell, PSD)

    # The derivations are those of the kit's deck (ihp-sg13g2.drc, common derivations):
    #   pwell    = extent - PWell block 46/21 - NWell 31/0 - 1 nm rim of DigiSub 60/0
    #   nact_fet = (Activ 1/0 - (pSD 14/0 + nSD block 7/21)) & pwell
    #   ptap     = (Activ 1/0 & pSD 14/0) & pwell
    # GatPoly is not taken out of nact_fet, as in the deck, so transistor channels count as N+.
    digisub = flat_layer(layout, cell, DIGISUB)
    rim = max(1, round(0.001 / layout.dbu))
    pwell = (db.Region(cell.bbox())
             - flat_layer(layout, cell, PWELL_BLOCK)
             - flat_layer(layout, cell, NWELL)
             - (digisub - digisub.sized(-rim)))
    nact_fet = (activ - (psd + flat_layer(layout, cell, NSD_BLOCK))) & pwell
    ptap = (activ & psd) & pwell

    # The deck grows the ties in octagon steps, which reach 21.6 um on the diagonals. We add a
    # circle with its corners on the 20 um radius instead, so the zone falls short by 0.025 um at most.
    reach = round(TIE_REACH_UM / layout.dbu)
    circle = db.Polygon.ellipse(db.Box(-reach, -reach, reach, reach), CIRCLE_POINTS)
    zone = ptap.merged().minkowski_sum(circle)

    leftover = (nact_fet - zone).merged()
    boxes = [polygon.bbox().to_dtype(layout.dbu) for polygon in leftover.each()]
    return sorted(boxes, key=lambda box: (box.left, box.bottom))


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m narrow_null.latchup",
                                     description="Rule LU.b: N+ Activ in the substrate within 20 um of a pSD tie.")
    parser.add_argument("gds", nargs="+", help="layouts in GDS, each checked on its own")
    parser.add_argument("--cell", help="cell to check, with one layout only (default: each file's single top cell)")
    args = parser.parse_args(argv)
    if args.cell and len(args.gds) > 1:
        parser.error("--cell takes one layout only")

    found = []
    for path in args.gds:
        try:
            found += [(path, box) for box in violations(path, args.cell)]
        except LatchupError as error:
            print(f"latchup: {error}", file=sys.stderr)
            return 1

    print(f"violations = {len(found)}")
    for path, box in found:
        print(f"  {path}: ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
