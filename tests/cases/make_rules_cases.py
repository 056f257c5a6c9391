# Writes the layout rule cases in tests/cases/rules

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = Path(__file__).resolve().parent / "rules"


# LU.b shapes

def nplus(x1, y1, x2, y2):
    return [("activ_drw", x1, y1, x2, y2)]


def tie(x1, y1, x2, y2):
    return [("activ_drw", x1, y1, x2, y2), ("psd_drw", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]


# N+ strip whose far end lies far_end from the tie on its left
def strip(far_end):
    return tie(-2, 0, -1, 1) + nplus(0, 0, far_end - 1, 1)


# N+ square whose far corner lies corner in x and in y from the tie's corner
def diagonal(corner):
    return tie(-corner, -corner, 1 - corner, 1 - corner) + nplus(0, 0, 1, 1)


# Spacing shapes

# wide line with a narrow neighbour above it over run
def beside(layer, width, space, run, neighbour=0.2, margin=2.0):
    length = run + 2 * margin
    return [(layer, 0, 0, length, width),
            (layer, margin, width + space, margin + run, width + space + neighbour)]


# U of two wide arms over run, a notch of space between them, joined at the left end
def notch(layer, width, space, run, margin=2.0):
    length = run + margin
    return [(layer, 0, 0, length, width), (layer, 0, width + space, length, 2 * width + space),
            (layer, 0, 0, margin, 2 * width + space)]


def case(name, verdict, shapes, values=None, violations=()):
    return {"name": name, "verdict": verdict, "shapes": shapes,
            "values": values or {}, "violations": sorted(violations)}


# Cases with expected verdict, measured values and violated rules
CASES = [
    # LU.b distance along a strip and across a diagonal
    case("lub_strip_19p900", "pass", strip(19.9), {"LU.b": 19.9}),
    case("lub_strip_20p000", "pass", strip(20.0), {"LU.b": 20.0}),
    case("lub_strip_20p005", "fail", strip(20.005), {"LU.b": 20.005}, ["LU.b Activ"]),
    case("lub_strip_20p100", "fail", strip(20.1), {"LU.b": 20.1}, ["LU.b Activ"]),
    case("lub_diagonal_19p997", "pass", diagonal(14.14), {"LU.b": 19.997}),
    case("lub_diagonal_20p011", "fail", diagonal(14.15), {"LU.b": 20.011}, ["LU.b Activ"]),
    case("lub_two_areas", "fail", tie(0, 0, 1, 1) + nplus(3, 0, 4, 1) + nplus(24, 0, 25, 1),
         {"LU.b": 24.0}, ["LU.b Activ"]),

    # LU.b tie and N+ identification
    case("lub_no_tie", "fail", nplus(0, 0, 1, 1), violations=["LU.b Activ"]),
    case("lub_tie_in_nwell", "fail", nplus(0, 0, 1, 1) + tie(3, 0, 4, 1) + [("nwell_drw", 2, -1, 5, 2)],
         violations=["LU.b Activ"]),
    case("lub_nplus_in_nwell", "pass", nplus(0, 0, 1, 1) + [("nwell_drw", -1, -1, 2, 2)]),
    case("lub_nsd_block", "pass", nplus(0, 0, 1, 1) + [("nsd_block", -0.5, -0.5, 1.5, 1.5)]),

    # Metal1 beside a line wider than 0.3 um
    case("m1e_space_0p215", "fail", beside("metal1_drw", 0.5, 0.215, 2), {"M1.e Metal1": 0.215}, ["M1.e Metal1"]),
    case("m1e_space_0p220", "pass", beside("metal1_drw", 0.5, 0.22, 2), {"M1.e Metal1": 0.22}),
    case("m1e_space_0p225", "pass", beside("metal1_drw", 0.5, 0.225, 2), {"M1.e Metal1": 0.225}),
    case("m1e_width_0p295", "pass", beside("metal1_drw", 0.295, 0.2, 2)),
    case("m1e_width_0p300", "pass", beside("metal1_drw", 0.3, 0.2, 2)),
    case("m1e_width_0p305", "fail", beside("metal1_drw", 0.305, 0.2, 2), {"M1.e Metal1": 0.2}, ["M1.e Metal1"]),
    case("m1e_run_1p000", "pass", beside("metal1_drw", 0.5, 0.2, 1.0)),
    case("m1e_run_1p005", "fail", beside("metal1_drw", 0.5, 0.2, 1.005), {"M1.e Metal1": 0.2}, ["M1.e Metal1"]),

    # Metal1 lines both wider than 0.3 um: a ring's tie (0.94 um) beside a bus (0.65 um), and a notch
    case("m1e_both_wide_0p180", "fail", beside("metal1_drw", 0.94, 0.18, 15, 0.65), {"M1.e Metal1": 0.18},
         ["M1.e Metal1"]),
    case("m1e_both_wide_0p215", "fail", beside("metal1_drw", 0.5, 0.215, 2, 0.5), {"M1.e Metal1": 0.215},
         ["M1.e Metal1"]),
    case("m1e_both_wide_0p220", "pass", beside("metal1_drw", 0.94, 0.22, 15, 0.65), {"M1.e Metal1": 0.22}),
    case("m1e_both_wide_run_1p000", "pass", beside("metal1_drw", 0.5, 0.2, 1.0, 0.5)),
    case("m1e_notch_0p200", "fail", notch("metal1_drw", 0.5, 0.2, 4), {"M1.e Metal1": 0.2}, ["M1.e Metal1"]),
    case("m1e_notch_0p225", "pass", notch("metal1_drw", 0.5, 0.225, 4), {"M1.e Metal1": 0.225}),

    # Metal1 beside a line wider than 10 um
    case("m1f_space_0p595", "fail", beside("metal1_drw", 12, 0.595, 12),
         {"M1.e Metal1": 0.595, "M1.f Metal1": 0.595}, ["M1.f Metal1"]),
    case("m1f_space_0p605", "pass", beside("metal1_drw", 12, 0.605, 12), {"M1.f Metal1": 0.605}),
    case("m1f_width_10p000", "pass", beside("metal1_drw", 10, 0.5, 12), {"M1.e Metal1": 0.5}),
    case("m1f_width_10p005", "fail", beside("metal1_drw", 10.005, 0.5, 12), {"M1.f Metal1": 0.5}, ["M1.f Metal1"]),
    case("m1f_run_10p000", "pass", beside("metal1_drw", 12, 0.5, 10), {"M1.e Metal1": 0.5}),
    case("m1f_run_10p005", "fail", beside("metal1_drw", 12, 0.5, 10.005), {"M1.f Metal1": 0.5}, ["M1.f Metal1"]),

    # Metal2 to Metal5 beside a line wider than 0.39 um
    case("m2e_space_0p235", "fail", beside("metal2_drw", 0.5, 0.235, 2), {"M2.e Metal2": 0.235}, ["M2.e Metal2"]),
    case("m2e_space_0p245", "pass", beside("metal2_drw", 0.5, 0.245, 2), {"M2.e Metal2": 0.245}),
    case("m3e_width_0p385", "pass", beside("metal3_drw", 0.385, 0.22, 2)),
    case("m3e_width_0p395", "fail", beside("metal3_drw", 0.395, 0.22, 2), {"M3.e Metal3": 0.22}, ["M3.e Metal3"]),
    case("m4e_run_0p995", "pass", beside("metal4_drw", 0.5, 0.22, 0.995)),
    case("m4e_run_1p005", "fail", beside("metal4_drw", 0.5, 0.22, 1.005), {"M4.e Metal4": 0.22}, ["M4.e Metal4"]),

    # Metal2 to Metal5 lines both wider than 0.39 um
    case("m2e_both_wide_0p235", "fail", beside("metal2_drw", 0.5, 0.235, 2, 0.5), {"M2.e Metal2": 0.235},
         ["M2.e Metal2"]),
    case("m2e_both_wide_0p245", "pass", beside("metal2_drw", 0.5, 0.245, 2, 0.5), {"M2.e Metal2": 0.245}),
    case("m5e_both_wide_0p235", "fail", beside("metal5_drw", 0.8, 0.235, 2, 0.8), {"M5.e Metal5": 0.235},
         ["M5.e Metal5"]),

    # Metal2 to Metal5 beside a line wider than 10 um
    case("m5f_space_0p595", "fail", beside("metal5_drw", 12, 0.595, 12), {"M5.f Metal5": 0.595}, ["M5.f Metal5"]),
    case("m5f_space_0p605", "pass", beside("metal5_drw", 12, 0.605, 12), {"M5.f Metal5": 0.605}),
    case("m2f_width_9p995", "pass", beside("metal2_drw", 9.995, 0.5, 12), {"M2.e Metal2": 0.5}),
    case("m2f_width_10p005", "fail", beside("metal2_drw", 10.005, 0.5, 12), {"M2.f Metal2": 0.5}, ["M2.f Metal2"]),
    case("m3f_run_9p995", "pass", beside("metal3_drw", 12, 0.5, 9.995), {"M3.e Metal3": 0.5}),
    case("m3f_run_10p005", "fail", beside("metal3_drw", 12, 0.5, 10.005), {"M3.f Metal3": 0.5}, ["M3.f Metal3"]),
    case("m4f_both_wide_0p595", "fail", beside("metal4_drw", 12, 0.595, 12, 12), {"M4.f Metal4": 0.595},
         ["M4.f Metal4"]),
    case("m4f_both_wide_0p605", "pass", beside("metal4_drw", 12, 0.605, 12, 12), {"M4.f Metal4": 0.605}),

    # TopMetal2 beside a line wider than 5 um
    case("tm2_space_4p995", "fail", beside("topmetal2_drw", 6, 4.995, 52, 2),
         {"TM2.bR TopMetal2": 4.995}, ["TM2.bR TopMetal2"]),
    case("tm2_space_5p005", "pass", beside("topmetal2_drw", 6, 5.005, 52, 2), {"TM2.bR TopMetal2": 5.005}),
    case("tm2_width_4p995", "pass", beside("topmetal2_drw", 4.995, 4, 52, 2)),
    case("tm2_width_5p005", "fail", beside("topmetal2_drw", 5.005, 4, 52, 2),
         {"TM2.bR TopMetal2": 4.0}, ["TM2.bR TopMetal2"]),
    case("tm2_run_50p000", "pass", beside("topmetal2_drw", 6, 4, 50, 2)),
    case("tm2_run_50p005", "fail", beside("topmetal2_drw", 6, 4, 50.005, 2),
         {"TM2.bR TopMetal2": 4.0}, ["TM2.bR TopMetal2"]),
    case("tm2_both_wide_4p995", "fail", beside("topmetal2_drw", 6, 4.995, 52, 6),
         {"TM2.bR TopMetal2": 4.995}, ["TM2.bR TopMetal2"]),
    case("tm2_inductor", "pass", beside("topmetal2_drw", 6, 4, 52, 2) + [("ind_drw", -1, -1, 57, 13)]),

    # Narrow metal on every layer
    case("narrow_metal", "pass", [(layer, 0, 0, 20, 0.25) for layer in
                                  ("metal1_drw", "metal2_drw", "metal3_drw", "metal4_drw", "metal5_drw")]
         + [("topmetal2_drw", 0, 0, 60, 4)]),
]


def write_cells(layers, path, cells):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    for name, shapes in cells.items():
        cell = layout.create_cell(name)
        for layer, x1, y1, x2, y2 in shapes:
            cell.shapes(layout.layer(*layers[layer])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))


def main():
    parser = argparse.ArgumentParser(description="Write the layout rule cases.")
    parser.add_argument("output", nargs="?", default=str(OUTPUT))
    output = Path(parser.parse_args().output)
    output.mkdir(parents=True, exist_ok=True)

    # read the layer numbers from the kit
    sys.path.insert(0, str(ROOT / "layout"))
    import rules
    _, layers = rules.read_layers(os.environ.get("PDK_ROOT"))

    for entry in CASES:
        write_cells(layers, output / f"{entry['name']}.gds", {entry["name"]: entry["shapes"]})

    # write the unreadable and ambiguous inputs
    (output / "garbled.gds").write_bytes(b"this is not a GDS stream\n" * 8)
    whole = (output / f"{CASES[0]['name']}.gds").read_bytes()
    (output / "truncated.gds").write_bytes(whole[: len(whole) // 2])
    write_cells(layers, output / "two_tops.gds", {"first": CASES[0]["shapes"], "second": CASES[0]["shapes"]})

    print(f"make_rules_cases: wrote {len(CASES) + 3} GDS files in {output}")


if __name__ == "__main__":
    main()
