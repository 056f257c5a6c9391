"""Sizing script tests"""

import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from lna import sizing
from lna.sizing import Stage

ROOT = Path(__file__).resolve().parents[1]
UNEQUAL = Stage(rf1=330, rf2=17, gm1=23e-3, gm2=47e-3, gm3=14e-3, gmp=9e-3,
                load_conductance=1.3e-3, temperature=358)


# Cancellation ratio

@pytest.mark.parametrize("rf1", [100.0, 330.0, 350.0, 370.0])
def test_ratio_without_rf2(rf1):
    print(f"Rf2 = 0, Rf1 = {rf1}: ratio 1 + Rf1/Rs")
    assert sizing.cancel_ratio(rf1, 0) == 1 + rf1 / 50


def test_ratio_at_seed_values():
    print("Rf1 = 350, Rf2 = 20, Rs = 50: ratio exactly 6")
    assert sizing.cancel_ratio(350, 20, 50) == 6.0
    assert sizing.cancel_ratio(350, 20) == 6.0


# Noise terms

@pytest.mark.parametrize("stage", [
    UNEQUAL,
    replace(UNEQUAL, rf2=0.0),
    replace(UNEQUAL, gm2=14e-3 * 0.6, gmp=0.0, temperature=250),
], ids=["unequal", "rf2 zero", "ratio below one"])
def test_closed_form_against_nodal(stage):
    closed = sizing.noise_terms(stage)
    nodal = sizing.nodal_noise_terms(stage)
    print(f"ratio {stage.ratio:.3f}: closed {closed}")
    assert set(closed) == set(nodal)
    for name in closed:
        assert closed[name] == pytest.approx(nodal[name], rel=1e-9, abs=1e-18), name
    assert all(value >= 0 for value in closed.values())
    assert closed["m2"] / closed["m3"] == pytest.approx(stage.gm2 / stage.gm3, rel=1e-12)


def test_hand_values():
    print("Rf1 350, Rf2 20, gm1 20 mS, gm2 60 mS, gm3 10 mS at 290 K: signal factor 10")
    stage = Stage(rf1=350, rf2=20, gm1=20e-3, gm2=60e-3, gm3=10e-3, load_conductance=0, temperature=290)
    terms = sizing.noise_terms(stage)
    # (1 + gm1 Rs)^2 = 4 and 6 * 0.6 + 7.4 - 1 = 10
    assert terms["rf1"] == pytest.approx(350 / 50 * 4 / 100, rel=1e-12)
    assert terms["rf2"] == pytest.approx(20 / 50 * 25 * 4 / 100, rel=1e-12)
    assert terms["m2"] == pytest.approx(0.06 * 4 / (50 * 1e-4 * 100), rel=1e-12)
    assert terms["m3"] == pytest.approx(0.01 * 4 / (50 * 1e-4 * 100), rel=1e-12)
    assert terms["m1"] == 0
    assert sizing.nodal_noise_terms(stage)["m1"] == pytest.approx(0, abs=1e-20)


@pytest.mark.parametrize("go1", [0.0, 2e-3])
def test_m1_cancelled_at_ratio(go1):
    print(f"M1 noise nulls at gm2/gm3 = 1 + Rf1/(Rs + Rf2), go1 = {go1}")
    ratio = sizing.cancel_ratio(UNEQUAL.rf1, UNEQUAL.rf2)
    cancelled = replace(UNEQUAL, gm2=UNEQUAL.gm3 * ratio, go1=go1)
    terms = sizing.nodal_noise_terms(cancelled)
    assert terms["m1"] < 1e-20 * terms["rf1"]
    off = sizing.nodal_noise_terms(replace(cancelled, gm2=cancelled.gm2 * 0.8))
    assert off["m1"] > 1e-3


def test_rf2_noise_null_at_unity_ratio():
    print("Rf2 noise vanishes at gm2 = gm3 and grows as (ratio - 1)^2")
    unity = replace(UNEQUAL, gm2=UNEQUAL.gm3)
    assert sizing.nodal_noise_terms(unity)["rf2"] < 1e-25
    two = sizing.noise_terms(replace(UNEQUAL, gm2=2 * UNEQUAL.gm3))["rf2"]
    three = sizing.noise_terms(replace(UNEQUAL, gm2=3 * UNEQUAL.gm3))["rf2"]
    assert three > two > 0


def test_source_stays_at_290_kelvin():
    print("device noise scales with T, the source does not")
    cool = sizing.noise_factor(replace(UNEQUAL, temperature=290)) - 1
    hot = sizing.noise_factor(replace(UNEQUAL, temperature=580)) - 1
    assert hot == pytest.approx(2 * cool, rel=1e-12)
    nodal_hot = sum(sizing.nodal_noise_terms(replace(UNEQUAL, temperature=580)).values())
    assert nodal_hot == pytest.approx(hot, rel=1e-9)


def test_closed_form_refuses_output_conductance():
    with pytest.raises(ValueError):
        sizing.noise_terms(replace(UNEQUAL, go1=1e-3))


# Signal suppression

@pytest.mark.parametrize("rf2, swing", [(0.0, 1.0), (50.0, 0.0), (100.0, -1.0), (15.0, 0.7)])
def test_tap_swing(rf2, swing):
    print(f"gm1 20 mS, Rf2 {rf2}: tap swing {swing}")
    assert sizing.tap_swing(20e-3, rf2) == pytest.approx(swing, abs=1e-12)


@pytest.mark.parametrize("rf2, expected", [
    (0.0, False), (1e-6, True), (15.0, True), (50.0, True), (99.99, True), (100.0, False), (150.0, False),
])
def test_suppression_condition(rf2, expected):
    print(f"gm1 20 mS, Rf2 {rf2}: gm1*Rf2 = {20e-3 * rf2:g}, suppresses {expected}")
    assert sizing.suppresses(20e-3, rf2) is expected


@pytest.mark.parametrize("gm1, rf2", [(20e-3, -5.0), (-20e-3, 15.0), (-20e-3, -15.0)])
def test_suppression_rejects_negative(gm1, rf2):
    print(f"gm1 {gm1}, Rf2 {rf2} raises")
    with pytest.raises(ValueError):
        sizing.suppresses(gm1, rf2)
    with pytest.raises(ValueError):
        sizing.tap_swing(gm1, rf2)


# Garbled input

@pytest.mark.parametrize("field, value", [
    ("rf1", "350"), ("rf1", -350.0), ("rf1", 0.0), ("rf2", -1.0), ("rf2", float("nan")),
    ("gm1", float("inf")), ("gm2", None), ("gm3", True), ("temperature", -10.0), ("gmp", -1e-3),
])
def test_stage_rejects_garbled(field, value):
    print(f"{field} = {value!r} raises")
    values = dict(rf1=330, rf2=17, gm1=23e-3, gm2=47e-3, gm3=14e-3)
    values[field] = value
    with pytest.raises(ValueError):
        Stage(**values)


@pytest.mark.parametrize("arguments", [("abc", 20), (float("nan"), 20), (-350, 20), (350, -20), (350, 20, 0)])
def test_ratio_rejects_garbled(arguments):
    print(f"cancel_ratio{arguments} raises")
    with pytest.raises(ValueError):
        sizing.cancel_ratio(*arguments)


# Chosen design

@pytest.fixture(scope="module")
def chosen():
    return sizing.choose()


def test_chosen_design_in_budget(chosen):
    product = chosen.gm1 * chosen.rf2
    print(f"Rf1 {chosen.rf1}, Rf2 {chosen.rf2}, gm1*Rf2 {product:.3f}, ratio {chosen.ratio:.3f}")
    assert 350 <= chosen.rf1 + chosen.rf2 <= 400
    assert 0.2 - 1e-9 <= product <= 0.5 + 1e-9
    assert sizing.suppresses(chosen.gm1, chosen.rf2)
    assert 1 < chosen.ratio < sizing.cancel_ratio(chosen.rf1, chosen.rf2)
    assert chosen.gm2 <= sizing.GM2_CEILING
    hot = replace(chosen, temperature=sizing.HOT)
    assert sizing.noise_figure_db(hot) <= sizing.NF_HOT_BUDGET_DB + 1e-6


def test_chosen_ratio_is_minimum(chosen):
    print("F rises when the ratio moves 2% either way at the chosen gm2")
    hot = sizing.noise_factor(sizing.stage_for(chosen.rf1, chosen.rf2, chosen.gm1, chosen.gm2,
                                               chosen.ratio, sizing.HOT))
    for scale in (0.98, 1.02):
        moved = sizing.stage_for(chosen.rf1, chosen.rf2, chosen.gm1, chosen.gm2,
                                 chosen.ratio * scale, sizing.HOT)
        assert sizing.noise_factor(moved) > hot


def test_reference_has_equal_nf(chosen):
    reference = sizing.reference_for(chosen)
    print(f"reference gm2 {reference.gm2 * 1e3:.2f} mS, ratio {reference.ratio:.3f}")
    assert reference.rf2 == 0
    assert reference.rf1 == pytest.approx(chosen.rf1 + chosen.rf2)
    assert sizing.noise_factor(reference) == pytest.approx(sizing.noise_factor(chosen), rel=1e-6)


def test_ratio_reachable_at_low_supply(chosen):
    currents = sizing.canceller_currents(chosen.gm2, chosen.gm3)
    headroom = sizing.out_headroom(chosen.gm2, chosen.gm3, currents["m3"], 1.08)
    print(f"M3 at {currents['m3'] * 1e3:.3f} mA: Vgs3 {headroom['vgs3']:.3f} V, "
          f"out {headroom['out']:.3f} V, needs {headroom['minimum']:.3f} V")
    assert headroom["out"] >= headroom["minimum"]


def test_ratio_unreachable_without_pmos_source(chosen):
    print("M3 carrying all of M2's current and the load's leaves M2 without headroom")
    currents = sizing.canceller_currents(chosen.gm2, chosen.gm3)
    stacked = currents["m2"] + sizing.LOAD_CURRENT
    headroom = sizing.out_headroom(chosen.gm2, chosen.gm3, stacked, 1.08)
    assert headroom["out"] < headroom["minimum"]


# Command

def test_command_prints_figures():
    print("python3 -m lna.sizing: figures, twice, identical")
    runs = [subprocess.run([sys.executable, "-m", "lna.sizing"], cwd=ROOT, capture_output=True,
                           text=True, timeout=120) for _ in range(2)]
    for run in runs:
        assert run.returncode == 0, run.stderr
    assert runs[0].stdout == runs[1].stdout
    figures = {}
    for line in runs[0].stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    print(f"  {figures}")
    for name in ("current_ratio", "rf1_ohm", "rf2_ohm", "gm1_ms", "gm2_ms", "gm3_ms",
                 "ratio", "nf_db", "tap_swing"):
        assert math.isfinite(figures[name]), name
    assert figures["current_ratio"] > 0
    assert figures["tap_swing"] == pytest.approx(1 - figures["gm1_ms"] * 1e-3 * figures["rf2_ohm"], abs=1e-5)
    assert figures["ratio"] == pytest.approx(figures["gm2_ms"] / figures["gm3_ms"], rel=1e-4)


def test_headroom_hand_values():
    print("gm2 50 mS, gm3 15 mS, M3 at 1.25 mA, 1.08 V: out 0.3633 V, needs 0.3318 V")
    headroom = sizing.out_headroom(50e-3, 15e-3, 1.25e-3, 1.08)
    assert headroom["vgs3"] == pytest.approx(sizing.VTH_M3 + 2 * 1.25e-3 / 15e-3, rel=1e-12)
    assert headroom["out"] == pytest.approx(1.08 - sizing.VTH_M3 - 1 / 6, rel=1e-12)
    assert headroom["minimum"] == pytest.approx(2 / sizing.GM_ID_M2 + 0.15, rel=1e-12)
    with pytest.raises(ValueError):
        sizing.out_headroom(50e-3, 15e-3, float("nan"), 1.08)
