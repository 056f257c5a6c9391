"""Antenna report reader tests"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("antenna", ROOT / "layout" / "antenna.py")
antenna = importlib.util.module_from_spec(spec)
spec.loader.exec_module(antenna)

CATEGORIES = """ <categories>
  <category><name>Ant.a</name></category>
  <category><name>Ant.b_Metal5</name></category>
 </categories>
"""


def report(folder, items, categories=CATEGORIES, name="lna_core_antenna.lyrdb"):
    entries = "".join(f"  <item><category>'{rule}'</category><cell>lna_core</cell></item>\n" for rule in items)
    text = ('<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n' + categories
            + f" <items>\n{entries} </items>\n</report-database>\n")
    path = Path(folder) / name
    path.write_text(text)
    return path


def test_clean_report(tmp_path):
    print("antenna: a report with the rules and no items is clean")
    report(tmp_path, [])
    assert antenna.violations(tmp_path) == []


def test_violations_listed(tmp_path):
    print("antenna: every item is returned with its rule")
    report(tmp_path, ["Ant.b_Metal5", "Ant.b_Metal5", "Ant.a"])
    assert sorted(antenna.violations(tmp_path)) == ["Ant.a", "Ant.b_Metal5", "Ant.b_Metal5"]


@pytest.mark.parametrize("case", ["missing", "two reports", "garbled", "no items", "no antenna rule"])
def test_unreadable_report_fails(tmp_path, case):
    print(f"antenna: a report that is {case} fails")
    if case == "two reports":
        report(tmp_path, [])
        report(tmp_path, [], name="other.lyrdb")
    elif case == "garbled":
        (tmp_path / "lna_core_antenna.lyrdb").write_text("<report-database><items>")
    elif case == "no items":
        (tmp_path / "lna_core_antenna.lyrdb").write_text("<report-database>" + CATEGORIES + "</report-database>")
    elif case == "no antenna rule":
        report(tmp_path, [], categories=" <categories><category><name>M1.a</name></category></categories>\n")
    with pytest.raises(antenna.AntennaError):
        antenna.violations(tmp_path)


def test_missing_layout_fails(tmp_path, capsys):
    print("antenna: a missing layout fails before the deck runs")
    assert antenna.main([str(tmp_path / "none.gds"), "--top", "lna_core", "--out", str(tmp_path / "run")]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_missing_kit_fails(tmp_path, monkeypatch, capsys):
    print("antenna: no PDK_ROOT fails")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    gds = tmp_path / "cell.gds"
    gds.write_bytes(b"")
    assert antenna.main([str(gds), "--top", "lna_core", "--out", str(tmp_path / "run")]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().out
