#!/usr/bin/env python3
"""Substrate-tie distance and wide-line spacing on a GDS"""

import argparse
import math
import os
import sys

import klayout.db as db

# layer: (GDS layer, datatype), from libs.tech/klayout/tech/sg13g2.lyp
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "nSD.block": (7, 21),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b
# N+ is Activ under neither pSD nor nSD.block, a well is NWell or PWell.block,
# and a tie is contacted P+ Activ outside the wells. The ties grow by a 256-gon
# disc, at most 2 nm short of the circle, and an N+ area with any part left
# outside counts once.
TIE_DISTANCE = 20.0  # um

# wide-line spacing
# A line is wide where it survives shrinking by half the width limit and
# growing back, so a line exactly at the limit is not wide. A space equal to
# the rule passes.
# layer: tiers of (wider than, parallel run above, min space), um, from sg13g2_tech_default.json
M1_TIERS = ((0.30, 1.0, 0.22), (10.0, 10.0, 0.60))   # M1.e, M1.f
MN_TIERS = ((0.39, 1.0, 0.24), (10.0, 10.0, 0.60))   # Mn.e, Mn.f
WIDE_RULES = {
    "Metal1": M1_TIERS,
    "Metal2": MN_TIERS,
    "Metal3": MN_TIERS,
    "Metal4": MN_TIERS,
    "Metal5": MN_TIERS,
    "TopMetal2": ((5.0, 50.0, 5.0),),                 # TM2.bR
}

SHOWN = 5  # violations listed per check


class LayoutError(Exception):
    pass


def progress(message):
    print(f"layout_rules: {message}", file=sys.stderr, flush=True)


def load(path, top_name):
    """Layout and its top cell."""
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable ({str(error).splitlines()[0]})")
    if top_name is not None:
        top = layout.cell(top_name)
        if top is None:
            raise LayoutError(f"{path}: no cell named {top_name}")
        return layout, top
    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops[:10])
        raise LayoutError(f"{path}: {len(tops)} top cells ({names}{', ...' if len(tops) > 10 else ''}), "
                          "choose one with --top")
    return layout, tops[0]


def flat_regions(layout, top):
    """Merged, flattened region of each layer that has shapes under the top cell."""
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index))
        region.merge()
        if not region.is_empty():
            regions[name] = region
    return regions


def disc(radius, points=256):
    """A polygon inside the circle of the radius (dbu), vertices on the axes."""
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / points)),
                                round(radius * math.sin(2 * math.pi * k / points)))
                       for k in range(points)])


def tie_distance(regions, dbu):
    """N+ areas outside a well with a part farther than TIE_DISTANCE from every tie."""
    def get(name):
        return regions.get(name, db.Region())

    wells = get("NWell") + get("PWell.block")
    activ = regions["Activ"]
    nplus = (activ - get("pSD") - get("nSD.block") - wells).merged()
    ties = (activ & get("pSD")) - wells
    ties = ties.overlapping(get("Cont"))
    progress(f"LU.b: {nplus.count()} N+ areas outside a well, {ties.count()} contacted substrate ties")
    reach = ties.minkowski_sum(disc(TIE_DISTANCE / dbu)).merged() if not ties.is_empty() else db.Region()
    far = nplus - reach
    failing = nplus.interacting(far)
    for polygon in list(failing.each())[:SHOWN]:
        box = polygon.bbox()
        progress(f"LU.b: N+ area {box.to_dtype(dbu)} has "
                 f"{(far & db.Region(polygon)).area() * dbu * dbu:.3f} um2 beyond {TIE_DISTANCE:g} um of a tie")
    return failing.count()


def wide_space(region, tiers, dbu, name):
    """Gaps narrower than a tier's space beside the wide part of the layer, counted once each.

    The space check runs on the whole layer, so a line between two others
    shields them from each other and notches count; of its gaps only those that
    share more than the run with the edge of a wide part are kept.
    """
    markers = db.Region()
    for width, run, space in tiers:
        half = round(width / 2 / dbu)
        wide = region.sized(-half).sized(half)
        if wide.is_empty():
            progress(f"{name}: no line wider than {width:g} um")
            continue
        run_dbu = round(run / dbu)
        pairs = region.space_check(round(space / dbu), False, db.Region.Projection, None, run_dbu + 1, None)
        gaps = pairs.polygons()
        beside = (gaps.edges() & wide.edges()).with_length(run_dbu + 1, None, False)
        failing = gaps.interacting(beside)
        progress(f"{name}: {failing.count()} gaps under {space:g} um beside lines wider than {width:g} um "
                 f"over a run above {run:g} um")
        for pair in list(pairs.interacting(beside).each())[:SHOWN]:
            progress(f"{name}: space {pair.distance() * dbu:.3f} um < {space:g} um at {pair.to_dtype(dbu)}")
        markers += failing
    return markers.merged().count()


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", help="layout (GDS or OASIS)")
    parser.add_argument("--top", help="top cell; default the single top cell")
    arguments = parser.parse_args()

    try:
        progress(f"reading {arguments.gds}")
        layout, top = load(arguments.gds, arguments.top)
        dbu = layout.dbu
        regions = flat_regions(layout, top)
        present = [name for name in LAYERS if name in regions]
        progress(f"top cell {top.name}, dbu {dbu:g} um, layers with shapes: {' '.join(present) or 'none'}")
        if "Activ" not in regions:
            raise LayoutError(f"{arguments.gds}: no Activ (1/0) under {top.name}, LU.b cannot be measured")
        metals = [name for name in WIDE_RULES if name in regions]
        if not metals:
            raise LayoutError(f"{arguments.gds}: none of {', '.join(WIDE_RULES)} under {top.name}, "
                              "wide-line spacing cannot be measured")
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2

    tie_violations = tie_distance(regions, dbu)
    per_layer = {}
    for name in metals:
        per_layer[name] = wide_space(regions[name], WIDE_RULES[name], dbu, name)
    for name in WIDE_RULES:
        if name not in regions:
            progress(f"{name}: no shapes, not checked")

    print(f"tie_distance_violations = {tie_violations}")
    for name, count in per_layer.items():
        print(f"wide_space_{name.lower()} = {count}")
    print(f"wide_space_violations = {sum(per_layer.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
