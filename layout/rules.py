# Latch-up and wide-metal spacing check

import argparse
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

LAYER_FILE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/layers_def.drc"

LAYER_NAMES = {
    "activ_drw": "Activ",
    "psd_drw": "pSD",
    "nsd_block": "nSD.block",
    "nwell_drw": "NWell",
    "pwell_block": "PWell.block",
    "metal1_drw": "Metal1",
    "metal2_drw": "Metal2",
    "metal3_drw": "Metal3",
    "metal4_drw": "Metal4",
    "metal5_drw": "Metal5",
    "topmetal2_drw": "TopMetal2",
    "ind_drw": "IND",
}

LATCHUP_DISTANCE = 20.0

# Allow 2 nm over the limit before flagging LU.b, because the polygon circle
# and the 1 nm bisection can overstate a distance by up to about 1.5 nm.
LATCHUP_TOLERANCE = 0.002
CIRCLE_POINTS = 512

# rule, layer, wider than, run above, space at least (um)
SPACING_RULES = [
    ("M1.e", "metal1_drw", 0.3, 1.0, 0.22),
    ("M1.f", "metal1_drw", 10.0, 10.0, 0.6),
]
for number in range(2, 6):
    SPACING_RULES += [
        (f"M{number}.e", f"metal{number}_drw", 0.39, 1.0, 0.24),
        (f"M{number}.f", f"metal{number}_drw", 10.0, 10.0, 0.6),
    ]
SPACING_RULES.append(("TM2.bR", "topmetal2_drw", 5.0, 50.0, 5.0))

SEARCH_MARGIN = 1.0
MAXIMUM_LISTED = 20


class RuleError(Exception):
    pass


# Kit layers

def read_layers(pdk_root):
    if not pdk_root:
        raise RuleError("PDK_ROOT is not set")
    path = Path(pdk_root) / LAYER_FILE
    try:
        text = path.read_text()
    except OSError as error:
        raise RuleError(f"cannot read the kit's layer file {path}: {error.strerror}")

    found = {}
    for match in re.finditer(r"^(\w+)\s*=\s*get_polygons\((\d+),\s*(\d+)\)", text, re.MULTILINE):
        found[match.group(1)] = (int(match.group(2)), int(match.group(3)))

    missing = [name for name in LAYER_NAMES if name not in found]
    if missing:
        raise RuleError(f"layer {', '.join(missing)} not found in {path}")
    return path, {name: found[name] for name in LAYER_NAMES}


# Layout loading

def load(gds, top):
    if not Path(gds).is_file():
        raise RuleError(f"no GDS file {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise RuleError(f"cannot read {gds}: {error}")

    if top:
        cell = layout.cell(top)
        if cell is None:
            raise RuleError(f"no cell {top} in {gds}")
        return layout, cell
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise RuleError(f"{gds} has {len(tops)} top cells, give one with --top")
    return layout, layout.cell(tops[0])


def region(layout, cell, layers, name):
    index = layout.find_layer(*layers[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def place(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f})"


# LU.b

def circle(radius):
    step = 2 * math.pi / CIRCLE_POINTS
    return db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(CIRCLE_POINTS)])


# Grow the ties by radius edge by edge rather than with minkowski_sum, which
# slows down sharply with large ties and guard rings. Same result: a band
# along every edge and a circle on every vertex.
def grow(ties, radius):
    disk = circle(radius)
    grown = ties.dup()
    for edge in ties.edges().each():
        scale = radius / edge.length()
        offset = db.Vector(round(-edge.dy() * scale), round(edge.dx() * scale))
        grown.insert(db.Polygon([edge.p1 + offset, edge.p2 + offset, edge.p2 - offset, edge.p1 - offset]))
        grown.insert(disk.moved(edge.p1.x, edge.p1.y))
    return grown


# largest distance in dbu from any point of area to ties, and its place
def farthest(area, ties):
    box = area.bbox()
    where = box.center()
    if (area - ties).is_empty():
        return 0, where

    # bound the distance by the farthest box corner from a vertex of one tie, keep the ties within reach
    corners = [box.p1, db.Point(box.left, box.top), box.p2, db.Point(box.right, box.bottom)]
    vertices = [next(tie.each_point_hull()) for tie in ties.each()]
    high = min(max(corner.distance(vertex) for corner in corners) for vertex in vertices)
    high = math.ceil(high) + 1
    ties = ties.interacting(db.Region(box.enlarged(high, high)))

    # bisect on the radius that grows the ties over the whole area
    low = 0
    while high - low > 1:
        middle = (low + high) // 2
        rest = area - grow(ties, middle)
        if rest.is_empty():
            high = middle
        else:
            low, where = middle, next(rest.each()).bbox().center()
    return high, where


def check_latchup(layout, cell, layers):
    dbu = layout.dbu
    shapes = {name: region(layout, cell, layers, name) for name in
              ("activ_drw", "psd_drw", "nsd_block", "nwell_drw", "pwell_block")}

    # derive N+ and ties as the kit's deck does
    outside = shapes["nwell_drw"] + shapes["pwell_block"]
    nplus = shapes["activ_drw"] - shapes["psd_drw"] - shapes["nsd_block"] - outside
    ties = (shapes["activ_drw"] & shapes["psd_drw"]) - outside
    areas = list(nplus.each())
    print("LU.b: N+ is Activ outside pSD and nSD.block, a substrate tie is Activ inside pSD, "
          "both outside NWell and PWell.block")
    print(f"LU.b: {plural(len(areas), 'N+ area')} outside NWell checked, {plural(ties.count(), 'substrate tie')}")

    if not areas:
        print("LU.b: no N+ outside NWell, nothing to check")
        return 0
    if ties.is_empty():
        for area in areas:
            print(f"VIOLATION LU.b Activ at {place(area.bbox().center(), dbu)}: N+ with no substrate tie")
        return len(areas)

    # measure every area, report the worst
    results = [farthest(db.Region(area), ties) for area in areas]
    limit = round((LATCHUP_DISTANCE + LATCHUP_TOLERANCE) / dbu)
    distance, where = max(results, key=lambda result: result[0])
    print(f"LU.b: largest distance {distance * dbu:.3f} um at {place(where, dbu)}, limit {LATCHUP_DISTANCE:g} um")

    violations = [(distance, where) for distance, where in results if distance > limit]
    for distance, where in violations:
        print(f"VIOLATION LU.b Activ at {place(where, dbu)}: N+ {distance * dbu:.3f} um "
              f"from the nearest tie, limit {LATCHUP_DISTANCE:g} um")
    return len(violations)


# Wide-metal spacing

def check_spacing(layout, cell, layers, rule, layer, width, run, space):
    dbu = layout.dbu
    label = f"{rule} {LAYER_NAMES[layer]}"
    metal = region(layout, cell, layers, layer)

    # keep only parts wider than the threshold, as the kit's deck does
    candidates = metal
    if layer == "topmetal2_drw":
        candidates = metal - region(layout, cell, layers, "ind_drw")
    half = round(width / 2 / dbu)
    wide = candidates.sized(-half).sized(half)
    if wide.is_empty():
        print(f"{label}: no shapes wider than {width:g} um, nothing to check")
        return 0

    # search 1 um past the limit so that a clean space is still measured. Two checks: a wide part against any
    # metal, and wide parts against each other (and a notch between two), since the first check's shielding
    # drops a space whose both sides are wide: each side's own wide edge lies on its metal edge.
    limit = round(space / dbu)
    reach = round((space + SEARCH_MARGIN) / dbu)
    projection = round(run / dbu) + 1
    pairs = (list(metal.separation_check(wide, reach, False, db.Region.Euclidian, None, projection, None).each())
             + list(wide.space_check(reach, False, db.Region.Euclidian, None, projection, None).each()))
    print(f"{label}: {plural(wide.count(), 'shape')} wider than {width:g} um")
    if not pairs:
        print(f"{label}: no space under {space + SEARCH_MARGIN:g} um beside them over a run above {run:g} um")
        return 0
    nearest = min(pairs, key=lambda pair: pair.distance())
    print(f"{label}: smallest space {nearest.distance() * dbu:.3f} um at {place(nearest.bbox().center(), dbu)} "
          f"over a run above {run:g} um, limit {space:g} um")

    violations = [pair for pair in pairs if pair.distance() < limit]
    for pair in violations[:MAXIMUM_LISTED]:
        print(f"VIOLATION {label} at {place(pair.bbox().center(), dbu)}: space {pair.distance() * dbu:.3f} um, "
              f"limit {space:g} um")
    if len(violations) > MAXIMUM_LISTED:
        print(f"VIOLATION {label}: {len(violations) - MAXIMUM_LISTED} more not listed")
    return len(violations)


def main():
    parser = argparse.ArgumentParser(description="Check LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    arguments = parser.parse_args()

    try:
        layer_file, layers = read_layers(os.environ.get("PDK_ROOT"))
        layout, cell = load(arguments.gds, arguments.top)
    except RuleError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2

    print(f"rules: {arguments.gds}, top cell {cell.name}, database unit {layout.dbu:g} um")
    print(f"rules: layers from {layer_file}")
    print("rules: " + ", ".join(f"{LAYER_NAMES[name]} {number}/{datatype}"
                                for name, (number, datatype) in layers.items()))

    violations = check_latchup(layout, cell, layers)
    for rule in SPACING_RULES:
        violations += check_spacing(layout, cell, layers, *rule)

    print(f"rules: {plural(violations, 'violation')}, {'FAIL' if violations else 'PASS'}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
