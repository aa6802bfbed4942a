#!/usr/bin/env python3
# ==============================================================================
# substrate_ties.py    distance from N+ Activ to the nearest substrate tie
# ==============================================================================
# LU.b of the kit's design rules (section 7.2, latch-up) allows at most 20 um
# from any part of N+ Activ in PWell to a pSD tie in PWell. The kit's KLayout
# deck passes an N+ Activ shape as soon as any part of it lies within reach of
# a tie, so a deep device whose middle is too far passes there. This check
# measures every part: what is left of the N+ Activ once each tie is grown by
# a disc of the reach is out of reach.
#
# Layers as the kit's deck derives them: N+ Activ is Activ outside pSD and
# nSD:block, a tie is Activ under pSD, and PWell is all that is outside NWell
# and PWell:block. A block with DigiSub drawn is refused, because its PWell
# gap is not derived here.

import argparse
import math
import sys
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools.area import AreaError, top_cell    # noqa: E402

REACH = 20.0           # LU.b, um
SIDES = 64             # the disc is a polygon inscribed in the circle
STEP = 0.01            # resolution of the worst distance, um
LAYERS = {"activ": (1, 0), "psd": (14, 0), "nsd_block": (7, 21),
          "nwell": (31, 0), "pwell_block": (46, 21), "digisub": (60, 0)}


class TieError(Exception):
    pass


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

def regions(path, cell=None):
    """N+ Activ in PWell and the ties in PWell of a GDS file's cell (top_cell)."""
    try:
        layout, top = top_cell(path, cell)
    except AreaError as error:
        raise TieError(str(error)) from None

    def region(key):
        index = layout.find_layer(*LAYERS[key])
        found = kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index))
        found.merge()
        return found

    if not region("digisub").is_empty():
        raise TieError(f"{path}: DigiSub is drawn, and its PWell gap is not derived here")
    activ = region("activ")
    if activ.is_empty():
        raise TieError(f"{path}: cell {top.name} has no Activ")
    box = top.bbox().enlarged(kdb.Vector(1000000, 1000000))
    pwell = kdb.Region(box) - region("nwell") - region("pwell_block")
    n_activ = (activ - (region("psd") + region("nsd_block"))) & pwell
    ties = activ & region("psd") & pwell
    if n_activ.is_empty():
        raise TieError(f"{path}: cell {top.name} has no N+ Activ in PWell")
    return n_activ, ties, layout.dbu


def reached(ties, distance, dbu):
    """Everything within distance (um) of a tie."""
    radius = distance / dbu
    disc = kdb.Polygon([kdb.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                                  round(radius * math.sin(2 * math.pi * k / SIDES)))
                        for k in range(SIDES)])
    grown = ties.minkowski_sum(disc)
    grown.merge()
    return grown


def far_parts(n_activ, ties, dbu, reach=REACH):
    """Boxes (um) of the parts of N+ Activ farther than reach from every tie.

    The disc falls short of the circle by at most 0.12 %, so a part that far
    inside the reach may be reported too, never the other way.
    """
    left = n_activ - reached(ties, reach, dbu)
    return sorted((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)
                  for box in (polygon.bbox() for polygon in left.each()))


def worst_distance(n_activ, ties, dbu):
    """Largest distance (um) from any part of N+ Activ to its nearest tie.

    None where there is no tie at all. The disc's polygon reaches at least
    cos(pi/64) of its radius and the search stops within STEP, so the figure
    is at most 0.12 % and 0.01 um high, never low.
    """
    if ties.is_empty():
        return None
    low, high = 0.0, REACH
    while not (n_activ - reached(ties, high, dbu)).is_empty():
        low, high = high, 2 * high
    while high - low > STEP:
        middle = (low + high) / 2
        if (n_activ - reached(ties, middle, dbu)).is_empty():
            high = middle
        else:
            low = middle
    return high


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def check(path, reach=REACH):
    """One line for the file, the far parts, and whether it holds."""
    n_activ, ties, dbu = regions(path)
    worst = worst_distance(n_activ, ties, dbu)
    far = far_parts(n_activ, ties, dbu, reach)
    name = Path(path).stem
    if worst is None:
        return f"{name}: no substrate tie in PWell, LU.b fails", [], False
    held = not far
    line = (f"{name}: every part of N+ Activ within {worst:.2f} um of a substrate tie "
            f"(LU.b: at most {reach:g} um), {len(far)} parts farther")
    return line, far, held


def main(argv=None):
    parser = argparse.ArgumentParser(description="distance from N+ Activ to the nearest substrate tie (LU.b)")
    parser.add_argument("gds", nargs="+", help="GDS files, each with the cell named after the file")
    parser.add_argument("--reach", type=float, default=REACH, help="LU.b's distance, um")
    options = parser.parse_args(argv)
    status = 0
    for path in options.gds:
        try:
            line, far, held = check(path, options.reach)
        except TieError as error:
            print(f"substrate_ties: {error}", file=sys.stderr)
            status = 1
            continue
        print(line)
        for x0, y0, x1, y1 in far:
            print(f"  farther than {options.reach:g} um: ({x0:.2f}, {y0:.2f}) to ({x1:.2f}, {y1:.2f})")
        if not held:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
