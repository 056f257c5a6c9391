"""Crossings run tests"""

import json
import tomllib

from lna import crossings

MET = "rf slow_hot: out_dc_v=0.3676, gain_min_db=12.85\n" \
      "row gain, met on the schematic: 12.85 dB (at least 12) at slow_hot\n" \
      "Not a sign-off. Schematic of lna_bias, lna_decap; runs in build/crossings/rf.slow_hot/spec\n"
MISSED = "rf slow_hot: out_dc_v=0.3676, gain_min_db=11.9\n" \
         "row gain, missed: 11.9 dB (at least 12) at slow_hot\n" \
         "Not a sign-off. Schematic of lna_bias, lna_decap; runs in build/crossings/rf.slow_hot/spec\n"
CRASHED = "iip3 sf_low_cold: ngspice: doAnalyses: TRAN:  Timestep too small; see run.log\n" \
          "row iip3, not measured: 1 of 1 runs gave no value: at sf_low_cold, ngspice: see run.log\n" \
          "Not a sign-off. Schematic of lna_bias, lna_decap; runs in build/crossings/iip3.sf_low_cold/spec\n"
EXTRACTED = "* The cells of bench rf\n* lna_core, extracted by Magic\n.subckt lna_core rfin fb out\n"


# Configuration

def test_config_keeps_benches_and_adds_crossings(tmp_path):
    print("crossings: the written configuration has the base's benches and cells and every crossing")
    path = tmp_path / "crossings.toml"
    base = crossings.write_config(crossings.BASE, path)
    written = tomllib.loads(path.read_text())
    assert written["include"] == base["include"]
    assert written["bench"] == base["bench"]
    assert written["cell"] == base["cell"]
    assert "fault" not in written
    names = [corner["name"] for corner in written["corner"]]
    assert sorted(names) == sorted(set(names))
    for name, process, vdd, temp, passives in crossings.CROSSINGS:
        corner = next(corner for corner in written["corner"] if corner["name"] == name)
        assert (corner["process"], corner["vdd"], corner["temp"]) == (process, vdd, temp)
        assert corner.get("res") == passives and corner.get("cap") == passives


# Parsing

def test_parse_met_run():
    print("crossings: a met row with an extracted core")
    result = crossings.parse_run("rf", "slow_hot", MET, 0, cells=EXTRACTED)
    print(f"  {result}")
    assert result["figures"] == {"out_dc_v": 0.3676, "gain_min_db": 12.85}
    assert result["verdicts"] == {"gain": "met on the schematic"}
    assert result["view"] == "Schematic of lna_bias, lna_decap; lna_core extracted by Magic"
    assert not result["failed"]


def test_parse_missed_run_is_no_failure():
    print("crossings: a missed row exits 1, keeps its figures and is no failed run")
    result = crossings.parse_run("rf", "slow_hot", MISSED, 1)
    assert result["figures"]["gain_min_db"] == 11.9
    assert result["verdicts"] == {"gain": "missed"}
    assert not result["failed"]


def test_parse_crashed_run():
    print("crossings: a run that stopped has no figures and is failed, with signoff's message")
    result = crossings.parse_run("iip3", "sf_low_cold", CRASHED, 1)
    assert result["figures"] == {}
    assert result["failed"]
    assert "Timestep too small" in result["message"]


def test_parse_no_output():
    print("crossings: a run that printed nothing is failed, with its last error line")
    result = crossings.parse_run("devices", "slow_hot", "", 2, stderr="SIGNOFF ERROR: there is no bench devices\n")
    assert result["failed"]
    assert result["message"] == "SIGNOFF ERROR: there is no bench devices"


def test_parse_garbled_summary():
    print("crossings: a summary with a value that is no number keeps no figure")
    result = crossings.parse_run("rf", "slow_hot", MET.replace("out_dc_v=0.3676", "out_dc_v=nan", 1), 0)
    assert result["figures"] == {}
    assert result["failed"]


# Document

def test_doc_lists_every_miss_and_failure(tmp_path):
    print("crossings: the page marks a miss and a failed run and lists both")
    results = []
    for bench in crossings.BENCHES:
        for corner, *_ in crossings.CROSSINGS:
            stdout = MET.replace("rf slow_hot", f"{bench} {corner}").replace("at slow_hot", f"at {corner}")
            if bench != "rf":
                stdout = f"{bench} {corner}: value_x=1.5\n"
            if (bench, corner) == ("rf", "fast_cold"):
                stdout = MISSED.replace("slow_hot", "fast_cold")
            if (bench, corner) == ("iip3", "sf_low_cold"):
                stdout = CRASHED
            results.append(crossings.parse_run(bench, corner, stdout, 0, cells=EXTRACTED))
    rows = {"gain": {"figure": "rf.gain_min_db", "min": 12, "max": None, "unit": "dB"}}
    run = {"command": "python3 -m lna.crossings", "commit": "abc1234", "minutes": 19.0, "results": results}
    path = tmp_path / "crossings.rst"
    misses, failures = crossings.write_doc(run, rows, path)
    text = path.read_text()
    print(text)
    assert text.startswith(".. Written by make crossings")
    assert "commit abc1234" in text
    assert "11.9 *miss*" in text
    assert "*failed*" in text
    assert misses == ["gain (rf.gain_min_db) at fast_cold: 11.9 dB, missed against at least 12 dB"]
    assert len(failures) == 1 and failures[0].startswith("iip3 at sf_low_cold: the run failed")
    assert f"- {misses[0]}" in text and f"- {failures[0]}" in text


# Exit status

def results_run(failed_bench=None):
    results = []
    for bench in crossings.BENCHES:
        for corner, *_ in crossings.CROSSINGS:
            stdout = f"{bench} {corner}: value_x=1.5\n"
            if (bench, corner) == (failed_bench, "fast_hot_wcs"):
                stdout = CRASHED.replace("iip3 sf_low_cold", f"{bench} fast_hot_wcs")
            results.append(crossings.parse_run(bench, corner, stdout, 0, cells=EXTRACTED))
    return {"command": "python3 -m lna.crossings", "commit": "abc1234", "minutes": 19.0, "results": results}


def test_exit_status_follows_failed_runs(tmp_path, monkeypatch):
    print("crossings: a failed run is written to the page and then exits 1; a clean run exits 0")
    monkeypatch.setattr(crossings, "RESULTS", str(tmp_path / "results.json"))
    page = tmp_path / "crossings.rst"
    for failed, status in ((None, 0), ("function", 1)):
        (tmp_path / "results.json").write_text(json.dumps(results_run(failed)))
        page.unlink(missing_ok=True)
        assert crossings.main(["--from-results", "--doc", str(page)]) == status
        text = page.read_text()
        print(f"  failed bench {failed}: exit {status}")
        if failed:
            assert "- function at fast_hot_wcs: the run failed" in text
        else:
            assert "every run printed its figures" in text


def test_make_crossings_needs_the_model():
    print("crossings: make crossings builds the compiled model first")
    makefile = (crossings.ROOT / "Makefile").read_text()
    rule = next(line for line in makefile.splitlines() if line.startswith("crossings:"))
    assert "model" in rule.split(":", 1)[1].split()
