# lna_core current table against the GDS

import argparse
import importlib.util
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]

# the table gives widths on the 5 nm grid, so a drawn width may differ by less than half a step
TOLERANCE = 0.0025


def load_table():
    spec = importlib.util.spec_from_file_location("lna_core", ROOT / "layout" / "lna_core.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# the shorter of the horizontal and vertical chords through a point of a merged metal shape
def drawn_width(region, x, y):
    point = db.Box(round(x * 1000) - 1, round(y * 1000) - 1, round(x * 1000) + 1, round(y * 1000) + 1)
    shapes = region.interacting(db.Region(point))
    if shapes.is_empty():
        return None
    bbox = shapes.bbox()
    chords = []
    for line in (db.Box(bbox.left, point.bottom, bbox.right, point.top), db.Box(point.left, bbox.bottom, point.right, bbox.top)):
        pieces = (shapes & db.Region(line)).merged()
        piece = next((p for p in pieces.each() if p.bbox().contains(point.center())), None)
        if piece is None:
            return None
        box = piece.bbox()
        chords.append(max(box.width(), box.height()) / 1000)
    return min(chords)


# the cuts of one array: the cut nearest the point and every cut joined to it at the array's pitch
def array_cuts(region, x, y, pitch):
    cuts = [shape.bbox().center() for shape in region.each()]
    if not cuts:
        return 0
    here = db.Point(round(x * 1000), round(y * 1000))
    start = min(cuts, key=lambda cut: cut.distance(here))
    if start.distance(here) > 1000:
        return 0
    reach = pitch * 1000 + 10

    # bucket the cuts on a grid of the reach, so that each cut's neighbours are found in nine buckets
    buckets = {}
    for cut in cuts:
        buckets.setdefault((cut.x // reach, cut.y // reach), []).append(cut)
    found, queue = {(start.x, start.y)}, [start]
    while queue:
        cut = queue.pop()
        column, row = cut.x // reach, cut.y // reach
        for dx in (-1, 0, 1):
            for dy in (-1, 0, 1):
                for other in buckets.get((column + dx, row + dy), []):
                    key = (other.x, other.y)
                    if key not in found and abs(other.x - cut.x) <= reach and abs(other.y - cut.y) <= reach:
                        found.add(key)
                        queue.append(other)
    return len(found)


def check(gds, top_name):
    table = load_table()
    if not Path(gds).is_file():
        print(f"check_currents: no GDS {gds}")
        return 1
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(top_name)
    if top is None:
        print(f"check_currents: no cell {top_name} in {gds}")
        return 1

    # flatten each layer once
    regions = {}

    def region(name):
        if name not in regions:
            index = layout.find_layer(*table.LAYERS[name])
            regions[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
            if name in table.METALS:
                regions[name].merge()
        return regions[name]

    failures = 0
    for name, entry in table.CURRENTS.items():
        problems, found = [], []
        if entry.metals and entry.at is None:
            problems.append("no location in the table")
        for metal, booked in zip(entry.metals, entry.widths) if entry.at else ():
            width = drawn_width(region(metal), *entry.at)
            if width is None:
                problems.append(f"no {metal} at {entry.at}")
            elif abs(width - booked) > TOLERANCE:
                problems.append(f"{metal} is {width:.3f} um wide at {entry.at}, the table gives {booked:g} um")
            else:
                found.append(f"{metal} {width:.3f} um")
        place = entry.cuts_at or entry.at
        for via, count in entry.cuts.items():
            if place is None:
                problems.append(f"no location for its {via} cuts")
                continue
            cut, space = table.CUTS[via][:2] if via in table.CUTS else (0.16, 0.18)
            drawn = array_cuts(region(via), *place, cut + space)
            if drawn != count:
                problems.append(f"{drawn} {via} cuts at {place}, the table gives {count}")
            else:
                found.append(f"{drawn} {via}")
        if problems:
            failures += 1
            print(f"FAIL {name}: " + "; ".join(problems))
        else:
            print(f"ok   {name}: " + ", ".join(found))
    print(f"check_currents: {len(table.CURRENTS)} entries, {failures} failed")
    return 1 if failures else 0


def main():
    parser = argparse.ArgumentParser(description="Check the drawn widths and cut counts of lna_core's current table.")
    parser.add_argument("gds")
    parser.add_argument("--top", default="lna_core")
    arguments = parser.parse_args()
    sys.exit(check(arguments.gds, arguments.top))


if __name__ == "__main__":
    main()
