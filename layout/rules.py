#!/usr/bin/env python3
# LU.b and wide-metal spacing checks

import argparse
import math
import os
import sys
import time

import klayout.db as db

# Drawing layers (GDS layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "nSD": (7, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell": (46, 0),
    "PWell.block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LUB_REACH = 20.0

# Wide-metal rules: name, metal, space, width above which a line is wide, run above which it applies
WIDE_RULES = [
    ("M1.e", "Metal1", 0.22, 0.30, 1.0),
    ("M1.f", "Metal1", 0.60, 10.0, 10.0),
]
for number in (2, 3, 4, 5):
    WIDE_RULES.append((f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0))
    WIDE_RULES.append((f"M{number}.f", f"Metal{number}", 0.60, 10.0, 10.0))
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]

# Vertices of the circle that stands for the LU.b reach
CIRCLE_POINTS = 360


class RuleError(Exception):
    pass


def progress(text):
    print(f"rules: {text}", flush=True)


def read_layout(path, top_name):
    if not os.path.isfile(path):
        raise RuleError(f"no GDS file {path}")
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise RuleError(f"cannot read {path}: {error}")

    # Check the HEADER record, because KLayout would also take a text file as CIF or DXF
    if head != b"\x00\x06\x00\x02":
        raise RuleError(f"{path} is not a GDSII stream")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}")

    tops = list(layout.top_cells())
    if top_name is None:
        if len(tops) != 1:
            names = " ".join(sorted(cell.name for cell in tops)) or "none"
            raise RuleError(f"{path} has top cells {names}, name one with --top")
        top = tops[0]
    else:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"{path} has no cell {top_name}")
    return layout, top


def load_regions(layout, top):
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region()
        if index is not None:
            region = db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
        progress(f"layer {name} {number}/{datatype}: {regions[name].count()} polygons")
    if all(region.is_empty() for region in regions.values()):
        raise RuleError(f"cell {top.name} has no shape on any layer that the rules use")
    return regions


def um(value, dbu):
    return value * dbu


def place(point, dbu):
    return f"({um(point.x, dbu):.3f}, {um(point.y, dbu):.3f})"


def segment_distance(px, py, edge):
    ax, ay, bx, by = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    dx, dy = bx - ax, by - ay
    length2 = dx * dx + dy * dy
    t = 0.0 if length2 == 0 else max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / length2))
    return math.hypot(px - (ax + t * dx), py - (ay + t * dy))


def distance_to_ties(point, ties):
    best = math.inf
    for polygon in ties:
        box = polygon.bbox()

        # skip a tie whose box is already farther than the best
        gap_x = max(box.left - point.x, 0, point.x - box.right)
        gap_y = max(box.bottom - point.y, 0, point.y - box.top)
        if math.hypot(gap_x, gap_y) >= best:
            continue
        if polygon.inside(point):
            return 0.0
        for edge in polygon.each_edge():
            best = min(best, segment_distance(point.x, point.y, edge))
    return best


def circle(radius):
    points = []
    for k in range(CIRCLE_POINTS):
        angle = 2.0 * math.pi * k / CIRCLE_POINTS
        # truncate toward the centre so that the polygon stays inside the circle
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def check_lub(regions, dbu):
    activ = regions["Activ"]
    psd = regions["pSD"]

    # derive N+ Activ, substrate ties and the PWell extent
    not_pwell = (regions["NWell"] | regions["PWell.block"]) - regions["PWell"]
    nplus = (activ - (psd | regions["nSD.block"])) | (activ & regions["nSD"])
    nplus_pwell = (nplus - not_pwell).merged()
    ties = ((activ & psd) - not_pwell).merged()
    progress(f"LU.b: {nplus_pwell.count()} N+ Activ areas in PWell, {ties.count()} substrate ties")

    # grow the ties by the reach and keep the N+ left outside
    reach = round(LUB_REACH / dbu)
    covered = ties.minkowski_sum(circle(reach)).merged() if not ties.is_empty() else db.Region()
    outside = (nplus_pwell - covered).merged()
    areas = nplus_pwell.interacting(outside)

    findings = []
    tie_list = list(ties.each())
    for area in areas.each():
        pieces = outside & db.Region(area)
        worst_distance = -1.0
        worst_point = None
        for piece in pieces.each():
            candidates = list(piece.each_point_hull())
            if piece.inside(piece.bbox().center()):
                candidates.append(piece.bbox().center())
            for point in candidates:
                distance = distance_to_ties(point, tie_list)
                if distance > worst_distance:
                    worst_distance, worst_point = distance, point
        findings.append((worst_distance, worst_point))
    return findings


def longest_overlap(edge, wide_edges):
    overlap = (db.Edges([edge]) & wide_edges).merged()
    return max((piece.length() for piece in overlap.each()), default=0)


def check_wide(metal, space, width, run, regions, dbu):
    region = regions[metal]
    if region.is_empty():
        return []

    # keep the parts of the metal wider than the width
    half = round(width / dbu / 2.0)
    wide = (region.sized(-half).sized(half) & region).merged()
    if wide.is_empty():
        return []
    wide_edges = wide.edges()

    # flag spaces below the rule where a wide edge faces the other line over the run
    space_dbu = round(space / dbu)
    run_dbu = round(run / dbu)
    pairs = region.space_check(space_dbu, False, db.Region.Projection)
    findings = []
    for pair in pairs.each():
        facing = max(longest_overlap(pair.first, wide_edges), longest_overlap(pair.second, wide_edges))
        if facing > run_dbu:
            findings.append((pair.distance(), pair.bbox().center()))
    return findings


def plural(count):
    return "violation" if count == 1 else "violations"


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing checks on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, needed when the GDS has more than one")
    parser.add_argument("--report", help="file that lists every violation")
    arguments = parser.parse_args()
    start = time.time()

    try:
        progress(f"reading {arguments.gds}")
        layout, top = read_layout(arguments.gds, arguments.top)
        dbu = layout.dbu
        progress(f"top cell {top.name}, database unit {dbu} um")
        regions = load_regions(layout, top)

        report = []
        lub = check_lub(regions, dbu)
        label = f"LU.b N+ Activ in PWell farther than {LUB_REACH} um from a substrate tie"
        if lub:
            worst_distance, worst_point = max(lub, key=lambda finding: finding[0])
            if math.isinf(worst_distance):
                worst = f"no substrate tie, N+ at {place(worst_point, dbu)}"
            else:
                worst = f"worst {um(worst_distance, dbu):.3f} um at {place(worst_point, dbu)}"
            progress(f"{label}: {len(lub)} {plural(len(lub))}, {worst}")
        else:
            progress(f"{label}: 0 violations")
        for distance, point in lub:
            text = "no tie" if math.isinf(distance) else f"{um(distance, dbu):.3f} um"
            report.append(f"LU.b {text} at {place(point, dbu)}")

        per_metal = {metal: 0 for metal in METALS}
        for rule, metal, space, width, run in WIDE_RULES:
            findings = check_wide(metal, space, width, run, regions, dbu)
            per_metal[metal] += len(findings)
            label = f"{rule} {metal} space {space} um beside a line wider than {width} um over a run above {run} um"
            if findings:
                distance, point = min(findings, key=lambda finding: finding[0])
                progress(f"{label}: {len(findings)} {plural(len(findings))}, worst {um(distance, dbu):.3f} um at {place(point, dbu)}")
            else:
                progress(f"{label}: 0 violations")
            for distance, point in findings:
                report.append(f"{rule} {um(distance, dbu):.3f} um at {place(point, dbu)}")
    except RuleError as error:
        print(f"rules: error: {error}", file=sys.stderr, flush=True)
        return 2

    figures = [f"wide_space_violations_{metal.lower()} = {per_metal[metal]}" for metal in METALS]
    figures.append(f"lub_violations = {len(lub)}")
    figures.append(f"wide_space_violations = {sum(per_metal.values())}")

    if arguments.report:
        with open(arguments.report, "w") as stream:
            stream.write(f"# {arguments.gds} top cell {top.name}\n")
            for line in report + figures:
                stream.write(line + "\n")
        progress(f"wrote {arguments.report}")
    progress(f"took {time.time() - start:.2f} s")
    for line in figures:
        print(line)

    violations = len(lub) + sum(per_metal.values())
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
