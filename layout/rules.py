#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-line spacing of a built GDS.

    python3 layout/rules.py GDS [--cell NAME] [--check]

With --check it also exits 1 when LU.b passes 20 um or a wide-line space falls
short of its rule, which stands in for the signoff rows on these figures.
"""
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# layer numbers of the kit's layer map (drawing purposes)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

LUB_TOLERANCE_UM = 0.002
LUB_LIMIT_UM = 20.0

# name, layer, width above, run above, least space (um)
WIDE_CLASSES = [
    ("metal1_wide", METAL1, 0.3, 1.0, 0.22),
    ("metal2_wide", METAL2, 0.39, 1.0, 0.24),
    ("metal3_wide", METAL3, 0.39, 1.0, 0.24),
    ("metal4_wide", METAL4, 0.39, 1.0, 0.24),
    ("metal5_wide", METAL5, 0.39, 1.0, 0.24),
    ("metal1_10um", METAL1, 10.0, 10.0, 0.6),
    ("metal2_10um", METAL2, 10.0, 10.0, 0.6),
    ("metal3_10um", METAL3, 10.0, 10.0, 0.6),
    ("metal4_10um", METAL4, 10.0, 10.0, 0.6),
    ("metal5_10um", METAL5, 10.0, 10.0, 0.6),
    ("topmetal2_wide", TOPMETAL2, 5.0, 50.0, 5.0),
]

GDS_HEADER = b"\x00\x06\x00\x02"
GZIP_MAGIC = b"\x1f\x8b"


class RuleError(Exception):
    """A layout that cannot be read or measured."""


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    with open(path, "rb") as stream:
        start = stream.read(4)
    if not (start == GDS_HEADER or start[:2] == GZIP_MAGIC):
        raise RuleError(f"{path}: not a GDS stream (no HEADER record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable GDS ({error})") from None

    if cell_name is None:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise RuleError(f"{path}: {len(tops)} top cells ({names}), name one with --cell")
        return layout, tops[0]
    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleError(f"{path}: no cell named {cell_name}")
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, value_um):
    return int(round(value_um / layout.dbu))


# latch-up: LU.b

def substrate_regions(layout, cell):
    """N+ Activ outside NWell and its substrate ties, derived as the kit's DRC main deck does.

    pwell = extent less PWell.block, NWell and the 1 nm rim of DigiSub
    nactiv = Activ less (pSD or nSD.block), pactiv = Activ and pSD
    N+ area (nact_fet) = nactiv and pwell, tie (ptap) = pactiv and pwell
    """
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    digisub = shapes(layout, cell, DIGISUB)
    digisub_rim = digisub - digisub.sized(-to_dbu(layout, 0.001))
    pwell = (db.Region(cell.bbox()) - shapes(layout, cell, PWELL_BLOCK)
             - shapes(layout, cell, NWELL) - digisub_rim)

    nactiv = activ - (psd + shapes(layout, cell, NSD_BLOCK))
    pactiv = activ & psd
    return nactiv & pwell, pactiv & pwell


def disc(radius, dbu):
    # inscribed in the circle, with enough corners to fall short of it by
    # 1 nm at most, so that a distance found with it errs high
    sides = 2 * max(16, math.ceil(math.pi * math.sqrt(radius * dbu / 0.002) / 2))
    return [(round(radius * math.cos(2 * math.pi * k / sides)),
             round(radius * math.sin(2 * math.pi * k / sides))) for k in range(sides)]


def capsule(edge, corners):
    # the edge swept by the disc: the disc's half behind each end, in order
    step = 2 * math.pi / len(corners)
    angle = math.atan2(edge.dy(), edge.dx())
    points = []
    for centre, start in ((edge.p2, angle - math.pi / 2), (edge.p1, angle + math.pi / 2)):
        first = math.ceil(start / step - 1e-9)
        last = math.floor((start + math.pi) / step + 1e-9)
        for k in range(first, last + 1):
            x, y = corners[k % len(corners)]
            points.append(db.Point(centre.x + x, centre.y + y))
    return db.Polygon(points)


def grown(ties, radius, dbu):
    """The ties grown by a disc of the radius, in dbu (their Minkowski sum with it)."""
    corners = disc(radius, dbu)
    result = ties.dup()
    for polygon in ties.each():
        for edge in polygon.each_edge():
            result.insert(capsule(edge, corners))
    return result.merged()


def covered(area, ties, radius, dbu):
    # ties outside the area's box grown by the radius cannot reach it
    reach = db.Region(area.bbox().enlarged(radius + 1, radius + 1))
    near = ties & reach
    if radius <= 0:
        return (area - near).is_empty()
    return (area - grown(near, radius, dbu)).is_empty()


def lub_distance(layout, cell):
    """Largest distance from a point of N+ Activ outside NWell to the nearest tie, in um.

    For each N+ area, the least d for which the area less the ties grown by
    a disc of radius d is empty, by bisection. Returns (distance_um, count
    of N+ areas).
    """
    nplus, ties = substrate_regions(layout, cell)
    if nplus.is_empty():
        raise RuleError(f"{cell.name}: no N+ Activ outside NWell, LU.b has nothing to measure")
    if ties.is_empty():
        raise RuleError(f"{cell.name}: no substrate tie (pSD Activ outside NWell), LU.b cannot be measured")

    # an area whose bound is within the worst distance so far needs no
    # geometry, and taking the highest bounds first keeps that common
    dbu = layout.dbu
    step = to_dbu(layout, LUB_TOLERANCE_UM)
    corners = [[point for point in tie.each_point_hull()] for tie in ties.each()]
    areas = sorted(((bound(area.bbox(), corners), area) for area in nplus.each()),
                   key=lambda pair: -pair[0])
    worst = 0
    for limit, polygon in areas:
        area = db.Region(polygon)
        if limit <= worst or covered(area, ties, worst, dbu):
            continue
        low, high = worst, limit
        while high - low > step:
            middle = (low + high) // 2
            if covered(area, ties, middle, dbu):
                high = middle
            else:
                low = middle
        worst = high
    return worst * dbu, nplus.count()


def bound(box, corners):
    """An upper bound of the distance from any point of the box to the ties, in dbu.

    No point of the box is farther from a tie corner than the farthest box
    corner is, and the nearest hull corner of each tie is tried.
    """
    centre = box.center()
    ends = [box.p1, box.p2, db.Point(box.left, box.top), db.Point(box.right, box.bottom)]
    best = math.inf
    for tie in corners:
        anchor = min(tie, key=lambda point: point.sq_distance(centre))
        best = min(best, max(point.distance(anchor) for point in ends))
    return math.ceil(best) + 2


# wide-line spacing

def wide_space(layout, cell, layer, width_um, run_um):
    """Least space from a line wider than width_um to other metal of its layer, over a run above run_um.

    The wide part is the metal opened by half the width, as in the kit's
    M1.e, Mn.e and TM2.bR. Returns (count of wide lines, space in dbu or None).
    """
    metal = shapes(layout, cell, layer)
    half = to_dbu(layout, width_um / 2)
    wide = metal.sized(-half).sized(half).merged()
    if wide.is_empty():
        return 0, None

    # a separation check against the wide part, shielded as the kit's deck
    # runs it, misses the space between two wide lines, so this one is
    # unshielded and the nearest pair is taken
    run = to_dbu(layout, run_um)
    reach = metal.bbox()
    limit = int(math.hypot(reach.width(), reach.height())) + 1
    search = to_dbu(layout, 2.0 * max(width_um, 1.0))
    while True:
        pairs = metal.separation_check(wide, search, metrics=db.Region.Projection,
                                       min_projection=run + 1, shielded=False)
        spaces = [pair.distance() for pair in pairs.each()]
        if spaces:
            return wide.count(), min(spaces)
        if search > limit:
            return wide.count(), None
        search *= 2


def figures(path, cell_name=None):
    layout, cell = load(path, cell_name)
    dbu = layout.dbu
    result = {}

    distance, count = lub_distance(layout, cell)
    result["lub_distance_um"] = distance
    result["lub_nplus_areas"] = count

    # margins in dbu, so that a space exactly at its rule reads 0
    margins = []
    for name, layer, width, run, rule in WIDE_CLASSES:
        lines, space = wide_space(layout, cell, layer, width, run)
        result[f"{name}_wide_lines"] = lines
        if space is not None:
            result[f"{name}_space_um"] = space * dbu
            margins.append(space - to_dbu(layout, rule))
    if not any(result[f"{name}_wide_lines"] for name, *_ in WIDE_CLASSES):
        raise RuleError(f"{cell.name}: no wide line on any metal, which suggests a wrong or empty file")
    if not margins:
        raise RuleError(f"{cell.name}: no wide line has a neighbour over its run length, "
                        "so no wide-line space was measured")
    result["wide_space_margin_um"] = min(margins) * dbu
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rules.py")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--check", action="store_true")
    arguments = parser.parse_args(argv)

    try:
        result = figures(arguments.gds, arguments.cell)
    except RuleError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {round(value, 6):.10g}")
    if arguments.check:
        return check(result)
    return 0


def check(result):
    misses = []
    if result["lub_distance_um"] > LUB_LIMIT_UM:
        misses.append(f"LU.b distance {result['lub_distance_um']:.3f} um over {LUB_LIMIT_UM:g} um")
    if result["wide_space_margin_um"] < 0:
        misses.append(f"a wide-line space {-result['wide_space_margin_um']:.3f} um short of its rule")
    for miss in misses:
        print(f"rules.py: {miss}", file=sys.stderr)
    print(f"rules check: {'missed' if misses else 'met'}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
