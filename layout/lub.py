"""Largest distance from N+ Activ in PWell to the nearest pSD-PWell tie (rule LU.b)."""

import argparse
import math
import os
import sys

import klayout.db as db

# Layers as the kit reads them in rule_decks/layers_def.drc
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)


class MeasureError(Exception):
    pass


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def derive(layout, cell):
    """N+ Activ in PWell and the pSD-PWell ties, derived as in the kit's ihp-sg13g2.drc."""
    activ = flat_region(layout, cell, ACTIV)
    psd = flat_region(layout, cell, PSD)
    nsd_block = flat_region(layout, cell, NSD_BLOCK)
    nwell = flat_region(layout, cell, NWELL)
    pwell_block = flat_region(layout, cell, PWELL_BLOCK)
    digisub = flat_region(layout, cell, DIGISUB)

    # PWell
    chip = db.Region(cell.bbox())
    nanometre = max(1, round(0.001 / layout.dbu))
    digisub_gap = digisub - digisub.sized(-nanometre)
    pwell = chip - pwell_block - nwell - digisub_gap

    # As in the kit, N+ is Activ outside pSD and the nSD block, channels under gates
    # included; nSD drawing and ThickGateOx play no part.
    nplus = (activ - (psd + nsd_block)) & pwell
    ties = (activ & psd) & pwell
    return nplus.merged(), ties.merged()


def covered(nplus, ties, radius):
    # Enough circle points to keep the overshoot between them under half a database unit;
    # a multiple of 8 keeps the polygon symmetric about the axes and diagonals.
    points = max(16, 8 * math.ceil(math.pi * math.sqrt(radius) / 8))
    grown = ties.drc_hull(db.Metrics.Euclidian, radius, points)
    return (nplus - grown).is_empty()


def distance_between(nplus, ties, dbu, cap):
    """Largest distance from any point of nplus to the nearest tie, in um; inf beyond cap."""
    if nplus.is_empty():
        raise MeasureError("no N+ Activ inside PWell")
    if ties.is_empty():
        raise MeasureError("no pSD-PWell tie")

    # Bisection on the Euclidean growth of the ties, to one database unit: the answer is
    # the smallest growth that leaves no N+ uncovered. The growth is the DRC hull of a
    # Euclidean space check, round at convex corners; Region.sized would be octagonal.
    high = round(cap / dbu)
    if not covered(nplus, ties, high):
        return math.inf
    low = 0
    while high - low > 1:
        middle = (low + high) // 2
        if covered(nplus, ties, middle):
            high = middle
        else:
            low = middle
    return high * dbu


def largest_distance(layout, cell, limit=20.0):
    nplus, ties = derive(layout, cell)
    return distance_between(nplus, ties, layout.dbu, 10 * limit)


def load(path, cell_name):
    if not os.path.isfile(path):
        raise MeasureError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise MeasureError(f"no cell {cell_name} in {path}")
        return layout, cell

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise MeasureError(f"{path} needs --cell: top cells are {names}")
    return layout, tops[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--limit", type=float, default=20.0, help="rule value in um")
    parser.add_argument("--require", action="store_true", help="exit 3 when the distance exceeds the limit")
    arguments = parser.parse_args()
    if not arguments.limit > 0:
        parser.error("--limit must be positive")

    try:
        layout, cell = load(arguments.gds, arguments.cell)
        nplus, ties = derive(layout, cell)
        cap = 10 * arguments.limit
        distance = distance_between(nplus, ties, layout.dbu, cap)
    except MeasureError as error:
        print(f"lub: {error}", file=sys.stderr)
        return 1

    if math.isinf(distance):
        print(f"lub: some N+ Activ lies farther than {cap:.3f} um from any tie; "
              f"the figure is the search cap", file=sys.stderr)
        distance = cap
    print(f"lub_max_um = {distance:.3f}")
    print(f"lub_area_count = {nplus.count()}")
    if arguments.require and distance > arguments.limit:
        print(f"lub: LU.b missed, {distance:.3f} um against {arguments.limit:g} um", file=sys.stderr)
        return 3
    return 0


if __name__ == "__main__":
    sys.exit(main())
