"""Layout current-density table tests"""

import importlib.util
import os
import subprocess
import sys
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


# Current table against the built GDS

PYTHON = os.environ.get("PYTHON_EXE") or sys.executable
CHECK = ROOT / "layout" / "check_currents.py"
EDIT = ROOT / "tests" / "cases" / "edit_gds.py"
BAR = "M1n drain bar, left pair"


def run(*arguments):
    command = [PYTHON, *map(str, arguments)]
    print("$", " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=600)
    print(result.stdout + result.stderr)
    return result


@pytest.fixture(scope="module")
def core(tmp_path_factory):
    probe = subprocess.run([PYTHON, "-c", "import klayout.db"], capture_output=True, text=True)
    if probe.returncode != 0:
        pytest.fail(f"{PYTHON} cannot import klayout.db: {probe.stderr.strip()}")
    gds = tmp_path_factory.mktemp("core") / "lna_core.gds"
    print(f"building the core into {gds}")
    result = run(ROOT / "layout" / "lna_core.py", gds)
    assert result.returncode == 0, "the layout script failed"
    return gds


def test_drawing_matches_the_table(core):
    result = run(CHECK, core)
    assert result.returncode == 0
    assert f"{len(lna_core.CURRENTS)} entries, 0 failed" in result.stdout


def test_narrowed_bar_fails(core, tmp_path):
    x, y = lna_core.CURRENTS[BAR].at
    narrowed = tmp_path / "narrowed.gds"
    assert run(EDIT, core, narrowed, "narrow", *lna_core.LAYERS["m3"], x, y).returncode == 0
    result = run(CHECK, narrowed)
    assert result.returncode != 0
    assert f"FAIL {BAR}: m3 is 0.400 um wide" in result.stdout
    assert "1 failed" in result.stdout


def test_widened_bar_fails(core, tmp_path):
    x, y = lna_core.CURRENTS[BAR].at
    widened = tmp_path / "widened.gds"
    assert run(EDIT, core, widened, "widen", *lna_core.LAYERS["m3"], x, y).returncode == 0
    result = run(CHECK, widened)
    assert result.returncode != 0
    assert f"FAIL {BAR}: m3 is 0.900 um wide at {lna_core.CURRENTS[BAR].at}, the table gives 0.65 um" in result.stdout
    assert "1 failed" in result.stdout


def test_extra_cut_fails(core, tmp_path):
    x, y = lna_core.CURRENTS["stg riser"].cuts_at
    table = tmp_path / "table.py"
    source = (ROOT / "layout" / "lna_core.py").read_text()
    table.write_text(source + '\nCURRENTS["stg riser"] = CURRENTS["stg riser"]._replace(cuts=dict(via3=3, via4=4))\n')
    script = tmp_path / "check.py"
    script.write_text(CHECK.read_text().replace('ROOT / "layout" / "lna_core.py"', f'Path("{table}")'))
    result = run(script, core)
    assert result.returncode != 0
    assert f"FAIL stg riser: 4 via3 cuts at {(x, y)}, the table gives 3" in result.stdout


def test_missing_segment_fails(core, tmp_path):
    x, y = lna_core.CURRENTS[BAR].at
    removed = tmp_path / "removed.gds"
    assert run(EDIT, core, removed, "remove", *lna_core.LAYERS["m3"], x, y).returncode == 0
    result = run(CHECK, removed)
    assert result.returncode != 0
    assert f"FAIL {BAR}: no m3 at" in result.stdout


def test_missing_gds_fails(tmp_path):
    result = run(CHECK, tmp_path / "none.gds")
    assert result.returncode != 0
    assert "no GDS" in result.stdout


def test_entry_without_location_fails(core, tmp_path):
    table = tmp_path / "table.py"
    source = (ROOT / "layout" / "lna_core.py").read_text()
    table.write_text(source + '\nCURRENTS["unplaced bar"] = segment(0.1, "m3", 0.4)\n')
    script = tmp_path / "check.py"
    script.write_text((CHECK.read_text()).replace('ROOT / "layout" / "lna_core.py"', f'Path("{table}")'))
    result = run(script, core)
    assert result.returncode != 0
    assert "FAIL unplaced bar: no location in the table" in result.stdout
