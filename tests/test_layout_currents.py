"""Layout current-density table tests"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# load the layout script as a module; it imports KLayout only when it draws
spec = importlib.util.spec_from_file_location("lna_core", ROOT / "layout" / "lna_core.py")
lna_core = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lna_core)
segment = lna_core.segment


def test_core_table_passes():
    found = lna_core.shortfalls(lna_core.CURRENTS)
    print(f"{len(lna_core.CURRENTS)} segments checked, {len(found)} short")
    assert found == []


def test_small_case_passes():
    table = {
        "drain bar": segment(1.0, "m3", 0.5),
        "riser": segment(1.4, "m4 m5", 0.4, via3=4, via4=4),
        "strap": segment(20.0, "tm1", 1.64, topvia1=15),
    }
    assert lna_core.shortfalls(table) == []


def test_short_width_and_cuts_name_the_segment():
    table = {
        "out bar": segment(4.5, "m3", 0.3),
        "M3 drain": segment(4.5, "m3 m4", 1.2, via1=1, via3=12),
    }
    found = lna_core.shortfalls(table)
    print("\n".join(found))
    assert len(found) == 2
    assert found[0].startswith("out bar: 0.3 um of m3 carries 0.60 mA")
    assert found[1].startswith("M3 drain: 1 via1 cuts carry 0.40 mA")


def test_check_stops_the_build(capsys):
    with pytest.raises(SystemExit) as stop:
        lna_core.check_currents({"stg riser": segment(1.43, "m4", 0.5, via3=3)})
    printed = capsys.readouterr().out
    print(printed)
    assert "stg riser" in printed
    assert "current-density" in str(stop.value)


@pytest.mark.parametrize("metal, width, current, short", [
    ("m1", 0.16, 0.36, False),
    ("m1", 0.36, 0.36, False),
    ("m1", 0.36, 0.37, True),
    ("m1", 0.37, 0.37, False),
    ("m1", 0.15, 0.01, True),
    ("m3", 0.2, 0.6, False),
    ("m3", 0.3, 0.61, True),
    ("m3", 0.31, 0.62, False),
    ("m3", 0.19, 0.01, True),
])
def test_narrow_line_edge(metal, width, current, short):
    found = lna_core.shortfalls({"line": segment(current, metal, width)})
    print(f"{width} um of {metal} at {current} mA: {found or 'within the limit'}")
    assert bool(found) == short


def test_switch_path_is_in_the_table():
    names = ["M1p source strip", "M1p vp bus", "switch drain strip", "switch source strip", "switch bus",
             "vp riser", "vp riser neck", "switch vdd bar", "switch vdd riser"]
    print(f"{len(names)} segments of the supply switch's path checked")
    table = {name: lna_core.CURRENTS[name] for name in names}
    assert lna_core.shortfalls(table) == []
