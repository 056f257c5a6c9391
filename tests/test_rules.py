"""Layout rule script tests"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
GENERATOR = ROOT / "tests" / "cases" / "make_rules_cases.py"
LAYER_FILE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/layers_def.drc"

sys.path.insert(0, str(ROOT / "tests" / "cases"))
from make_rules_cases import CASES  # noqa: E402

# run the script through $PYTHON_EXE, which carries the klayout module
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable


def run(*arguments, environment=None):
    command = [PYTHON, str(SCRIPT), *map(str, arguments)]
    print("$", " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True, env=environment, timeout=600)
    print(result.stdout + result.stderr)
    return result


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    probe = subprocess.run([PYTHON, "-c", "import klayout.db"], capture_output=True, text=True)
    if probe.returncode != 0:
        pytest.fail(f"{PYTHON} cannot import klayout.db: {probe.stderr.strip()}")

    # regenerate the cases, since the project commits no GDS
    folder = tmp_path_factory.mktemp("rules")
    print(f"writing the rule cases in {folder}")
    result = subprocess.run([PYTHON, str(GENERATOR), str(folder)], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0, "case generator failed"
    return folder


# Output parsing

def measured(output):
    values = {}
    for match in re.finditer(r"^(LU\.b): largest distance ([\d.]+) um", output, re.MULTILINE):
        values[match.group(1)] = float(match.group(2))
    for match in re.finditer(r"^(\S+ \S+): smallest space ([\d.]+) um", output, re.MULTILINE):
        values[match.group(1)] = float(match.group(2))
    return values


def violated(output):
    return sorted(set(re.findall(r"^VIOLATION (\S+ \S+) at", output, re.MULTILINE)))


# Rule cases

@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_case(cases, case):
    print(f"{case['name']}: must {case['verdict']}")
    result = run(cases / f"{case['name']}.gds", "--top", case["name"])
    assert result.returncode == (0 if case["verdict"] == "pass" else 1)
    assert violated(result.stdout) == case["violations"]

    values = measured(result.stdout)
    for label, value in case["values"].items():
        assert label in values, f"no measurement printed for {label}"
        assert values[label] == pytest.approx(value, abs=0.002), label


def test_counts_and_tie_identification(cases):
    print("two N+ areas and one tie are counted, the far area alone is flagged")
    output = run(cases / "lub_two_areas.gds").stdout
    assert "LU.b: 2 N+ areas outside NWell checked, 1 substrate tie" in output
    assert "a substrate tie is Activ inside pSD" in output
    assert len(re.findall(r"^VIOLATION", output, re.MULTILINE)) == 1
    assert re.search(r"^VIOLATION LU\.b Activ at \(24\.\d+, 0\.\d+\): N\+ 24\.000 um", output, re.MULTILINE)


@pytest.mark.parametrize("name", ["m1e_both_wide_0p180", "m1e_notch_0p200", "m4f_both_wide_0p595"])
def test_space_between_wide_lines_counted_once(cases, name):
    print(f"{name}: the two spacing checks report one space between two wide parts once")
    output = run(cases / f"{name}.gds").stdout
    assert len(re.findall(r"^VIOLATION", output, re.MULTILINE)) == 1


def test_tie_inside_nwell_is_no_tie(cases):
    print("p+ Activ inside NWell is no substrate tie")
    output = run(cases / "lub_tie_in_nwell.gds").stdout
    assert "1 N+ area outside NWell checked, 0 substrate ties" in output
    assert "N+ with no substrate tie" in output


@pytest.mark.parametrize("name, phrase", [
    ("lub_nplus_in_nwell", "LU.b: no N+ outside NWell, nothing to check"),
    ("lub_nsd_block", "LU.b: no N+ outside NWell, nothing to check"),
    ("m1e_width_0p300", "M1.e Metal1: no shapes wider than 0.3 um, nothing to check"),
    ("tm2_inductor", "TM2.bR TopMetal2: no shapes wider than 5 um, nothing to check"),
    ("narrow_metal", "M5.f Metal5: no shapes wider than 10 um, nothing to check"),
])
def test_nothing_to_check(cases, name, phrase):
    print(f"{name}: says plainly that there is nothing to check")
    result = run(cases / f"{name}.gds")
    assert result.returncode == 0
    assert phrase in result.stdout


# Unusable inputs

@pytest.mark.parametrize("name, arguments, message", [
    ("missing GDS", ["missing.gds"], "no GDS file"),
    ("garbled GDS", ["garbled.gds"], "cannot read"),
    ("truncated GDS", ["truncated.gds"], "cannot read"),
    ("missing top cell", ["lub_no_tie.gds", "--top", "lna_core"], "no cell lna_core"),
    ("two top cells", ["two_tops.gds"], "2 top cells"),
])
def test_unusable_input(cases, name, arguments, message):
    print(f"{name}: must fail")
    result = run(cases / arguments[0], *arguments[1:])
    assert result.returncode == 2
    assert message in result.stderr
    assert "PASS" not in result.stdout


def test_missing_kit(cases, tmp_path):
    print("a kit that is not there: must fail")
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = run(cases / "lub_strip_19p900.gds", environment=environment)
    assert result.returncode == 2
    assert "cannot read the kit's layer file" in result.stderr


def test_layer_missing_from_kit(cases, tmp_path):
    print("a kit layer file without Metal3: must fail")
    source = Path(os.environ["PDK_ROOT"]) / LAYER_FILE
    copy = tmp_path / LAYER_FILE
    copy.parent.mkdir(parents=True)
    shutil.copy(source, copy)
    text = copy.read_text()
    copy.write_text(re.sub(r"^metal3_drw\s*=.*$", "", text, flags=re.MULTILINE))

    environment = dict(os.environ, PDK_ROOT=str(tmp_path))
    result = run(cases / "lub_strip_19p900.gds", environment=environment)
    assert result.returncode == 2
    assert "layer metal3_drw not found" in result.stderr
