#!/usr/bin/env python3
"""Substrate-tie distance (LU.b) and space beside wide metal lines, measured on a drawn cell.

Usage: python3 layout/rules.py build/flaramp.gds [--cell flaramp]
Exit status 0 when every rule passes, 1 on a violation, 2 when a check cannot run.
"""

import argparse
import math
import os
import sys

import klayout.db as db

# GDS layers, SG13G2 Layout Rules, section 2 (Layer Table)
ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
         "Metal5": (67, 0), "TopMetal2": (134, 0)}

# LU.b, section 7.2.2 (um)
TIE_DISTANCE = 20.0

# Wide-line spaces, sections 5.16, 5.17 and 5.25: rule, layer, width over, run over, space (um)
WIDE_SPACE = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for n in range(2, 6):
    WIDE_SPACE += [(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24),
                   (f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6)]
WIDE_SPACE.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

TOPMETAL1_NOTE = ("TM1: TopMetal1 has no wide-line space rule in the kit's tables (section 5.22 "
                  "gives only TM1.b, 1.64 um at any width): not checked here")

GDS_HEADER = b"\x00\x06\x00\x02"
DISK_SIDES = 256


class RuleError(Exception):
    pass


# INPUT

def load(path, cell_name):
    try:
        with open(path, "rb") as handle:
            start = handle.read(4)
    except OSError as err:
        raise RuleError(f"cannot open {path}: {err.strerror}")
    if start != GDS_HEADER:
        raise RuleError(f"{path} is not a GDSII stream (no HEADER record at its start)")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        raise RuleError(f"cannot read {path}: {err}")

    tops = sorted(cell.name for cell in layout.top_cells())
    if cell_name is None:
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells ({', '.join(tops)}): give --cell")
        cell_name = tops[0]
    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleError(f"no cell {cell_name} in {path} (top cells: {', '.join(tops) or 'none'})")
    if cell.bbox().empty():
        raise RuleError(f"cell {cell_name} has no shapes")
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def place(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f})"


def violations(count):
    return f"{count} violation" + ("" if count == 1 else "s")


# LU.b

def disk(radius):
    # The polygon's vertices lie on the circle, so the reach it gives is short by at most
    # 1 - cos(pi / 256) of the radius (1.5 nm at 20 um) and the check errs on the safe side.
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / DISK_SIDES)),
                                round(radius * math.sin(2 * math.pi * k / DISK_SIDES)))
                       for k in range(DISK_SIDES)])


def reach(tie, radius):
    # One stadium per edge, to avoid summing a polygon with holes, which is slow in KLayout
    circle = disk(radius)
    region = db.Region([circle.minkowski_sum(edge, False) for edge in tie.each_edge()])
    region.insert(tie)
    return region


def beyond(nplus, ties, radius):
    """The parts of nplus farther than radius (dbu) from every tie."""
    rest = nplus - ties
    for tie in ties.each():
        if rest.is_empty():
            break
        if rest.bbox().overlaps(tie.bbox().enlarged(radius, radius)):
            rest -= reach(tie, radius)
    return rest


def distance_to_edges(point, segments):
    best = math.inf
    for x1, y1, x2, y2 in segments:
        dx, dy = x2 - x1, y2 - y1
        t = ((point.x - x1) * dx + (point.y - y1) * dy) / (dx * dx + dy * dy)
        t = min(1.0, max(0.0, t))
        best = min(best, math.hypot(point.x - x1 - t * dx, point.y - y1 - t * dy))
    return best


def farthest(rest, ties, lo, hi):
    """The N+ point farthest from every tie, and its distance in dbu.

    rest holds what lies beyond lo, and nothing lies beyond hi. The radius is bisected to 4 dbu,
    and the exact distance is then taken at the vertices of what stays beyond, which contain the
    farthest point wherever it is an N+ corner.
    """
    while hi - lo > 4:
        middle = (lo + hi) // 2
        left = beyond(rest, ties, middle)
        if left.is_empty():
            hi = middle
        else:
            lo, rest = middle, left

    segments = [(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in ties.edges().each()]
    best = None
    for polygon in rest.each():
        points = list(polygon.each_point_hull())
        for h in range(polygon.holes()):
            points += list(polygon.each_point_hole(h))
        for point in points:
            candidate = (distance_to_edges(point, segments), -point.x, -point.y)
            if best is None or candidate > best:
                best = candidate
    return best[0], db.Point(-best[1], -best[2])


def check_latchup(layout, cell):
    dbu = layout.dbu
    head = "LU.b: N+ Activ in PWell to the nearest substrate tie:"
    limit = f"limit {TIE_DISTANCE:g} um"

    # Derived layers, SG13G2 Layout Rules, section 4.2: PWell = NOT (NWell OR PWell:block) OR
    # PWell:drawing, nSD = NOT (pSD OR nSD:block) OR nSD:drawing, N+Activ = Activ AND nSD,
    # substrate tie = (Activ AND pSD) inside PWell
    extent = db.Region(cell.bbox())
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    pwell = (extent - shapes(layout, cell, NWELL) - shapes(layout, cell, PWELL_BLOCK)
             + shapes(layout, cell, PWELL))
    nsd = extent - psd - shapes(layout, cell, NSD_BLOCK) + shapes(layout, cell, NSD)
    nplus = (activ & nsd & pwell).merged()
    ties = (activ & psd & pwell).merged()

    if nplus.is_empty():
        why = "Activ is empty" if activ.is_empty() else "all Activ is P+ or in NWell"
        return f"{head} 0 violations, no N+ Activ in PWell ({why}), {limit}", True
    if ties.is_empty():
        return f"{head} {violations(nplus.count())}, no substrate tie in PWell, {limit}", False

    radius = round(TIE_DISTANCE / dbu)
    outside = beyond(nplus, ties, radius)
    if outside.is_empty():
        return f"{head} 0 violations, {limit}", True

    count = nplus.overlapping(outside).count()
    box = (nplus + ties).bbox()
    diagonal = int(math.hypot(box.width(), box.height()) * 1.001) + 8
    distance, point = farthest(outside, ties, radius, diagonal)
    return (f"{head} {violations(count)}, worst {distance * dbu:.3f} um at "
            f"{place(point, dbu)}, {limit}"), False


# WIDE-LINE SPACE

def wide_space_pairs(metal, width, run, space, dbu):
    """Edge pairs closer than space beside a part wider than width, over a run above run.

    The wide parts are what survives shrinking by half the width and growing back. Wide parts
    are checked against each other (space and notch) and against the narrow rest, not against
    the whole layer, because an edge of the whole layer that lies on a wide part's edge would
    shield that part from its neighbour.
    """
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal
    narrow = metal - wide
    options = (round(space / dbu), False, db.Region.Euclidian, None, round(run / dbu) + 1, None)
    return list(wide.space_check(*options).each()) + \
        list(wide.separation_check(narrow, *options).each())


def check_wide_space(layout, cell, rule, layer, width, run, space):
    dbu = layout.dbu
    head = f"{rule}: {layer} space beside lines wider than {width:g} um, run above {run:g} um:"
    limit = f"limit {space:g} um"
    metal = shapes(layout, cell, METAL[layer])
    if metal.is_empty():
        return f"{head} 0 violations, no {layer} shapes, {limit}", True

    pairs = wide_space_pairs(metal, width, run, space, dbu)
    if not pairs:
        return f"{head} 0 violations, {limit}", True
    count = db.Region([pair.polygon(1) for pair in pairs]).merged().count()
    worst = min(pairs, key=lambda p: (p.distance(), p.bbox().center().x, p.bbox().center().y))
    return (f"{head} {violations(count)}, worst {worst.distance() * dbu:.3f} um at "
            f"{place(worst.bbox().center(), dbu)}, {limit}"), False


# MAIN

def main(argv):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal space on a GDS cell")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.gds, args.cell)
        if all(shapes(layout, cell, layer).is_empty() for layer in METAL.values()):
            raise RuleError(f"cell {cell.name} has no shapes on Metal1 to Metal5 or TopMetal2")
        results = [check_latchup(layout, cell)]
        results += [check_wide_space(layout, cell, *rule) for rule in WIDE_SPACE]
    except RuleError as err:
        print(f"rules: cannot run: {err}", file=sys.stderr)
        print("rules: FAIL")
        return 2

    print(f"cell {cell.name} of {os.path.basename(args.gds)}")
    for line, _ in results:
        print(line)
    print(TOPMETAL1_NOTE)
    passed = all(ok for _, ok in results)
    print(f"rules: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
