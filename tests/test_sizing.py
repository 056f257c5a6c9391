"""Sizing script tests"""

import math
import os
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from lna import sizing
from lna.sizing import Stage

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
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
    for name in ("current_ratio", "current_ratio_equal_gm_id", "current_ratio_scaled_overdrive",
                 "current_ratio_best_rf2", "best_rf2_ohm", "canceller_iip3_dbm", "rf1_ohm",
                 "rf2_ohm", "gm1_ms", "gm2_ms", "gm3_ms", "ratio", "nf_db", "tap_swing"):
        assert math.isfinite(figures[name]), name
    assert figures["current_ratio"] > 0
    assert figures["current_ratio"] < figures["current_ratio_equal_gm_id"]
    assert 0 < figures["best_rf2_ohm"] < 2 / (figures["gm1_ms"] * 1e-3)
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


def test_chosen_figures_unchanged():
    print("the built circuit follows Rf1 355.5, Rf2 14.5, gm2 49.2152 mS, ratio 3.36109")
    run = subprocess.run([sys.executable, "-m", "lna.sizing"], cwd=ROOT, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line)
    assert float(figures["rf1_ohm"]) == 355.5
    assert float(figures["rf2_ohm"]) == 14.5
    assert float(figures["gm1_ms"]) == 20
    assert float(figures["gm2_ms"]) == pytest.approx(49.2152, rel=1e-5)
    assert float(figures["gm3_ms"]) == pytest.approx(14.6426, rel=1e-5)
    assert float(figures["ratio"]) == pytest.approx(3.36109, rel=1e-5)
    assert float(figures["nf_db"]) == pytest.approx(3.27674, rel=1e-5)
    assert "equal NF and equal canceller IIP3" in run.stdout


# Signal factor

def test_signal_factor_hand_value():
    print("ratio 6, tap swing 0.6, gm1 Rf 7.4: signal factor 6 * 0.6 + 7.4 - 1 = 10")
    stage = Stage(rf1=350, rf2=20, gm1=20e-3, gm2=60e-3, gm3=10e-3)
    assert sizing.signal_factor(stage) == pytest.approx(10.0, rel=1e-12)
    assert sizing.signal_factor(replace(stage, rf2=0.0)) == pytest.approx(6 + 7.0 - 1, rel=1e-12)


def test_gm_id_moves_noise_sizing():
    print("a lower gm/Id of M2 means more Mp current and noise, so more gm2 for the same F")
    target = 10 ** (sizing.NF_HOT_BUDGET_DB / 10)
    default = sizing.gm2_for_noise(355.5, 14.5, 20e-3, target, sizing.HOT)
    explicit = sizing.gm2_for_noise(355.5, 14.5, 20e-3, target, sizing.HOT, sizing.GM_ID_M2)
    lower = sizing.gm2_for_noise(355.5, 14.5, 20e-3, target, sizing.HOT, 9.0)
    assert explicit == default
    assert lower > default * 1.01


# M2 distortion

def test_distortion_closed_form():
    print("g3/gm = 0.110 gmid (gmid - 7.88): 2.332 /V^2 at 10 /V, 8.96 /V^2 at 14 /V")
    assert sizing.m2_distortion(10) == pytest.approx(0.110 * 10 * 2.12, rel=1e-12)
    assert sizing.m2_distortion(14.0) == pytest.approx(0.110 * 14 * 6.12, rel=1e-12)
    assert sizing.m2_distortion(9) < sizing.m2_distortion(11) < sizing.m2_distortion(15)


@pytest.mark.parametrize("gm_id", [8.0, 16.5, -11.0, 0.0, float("nan"), "11", True, None])
def test_distortion_rejects_outside_fit(gm_id):
    print(f"gm/Id {gm_id!r} raises")
    with pytest.raises(ValueError):
        sizing.m2_distortion(gm_id)
    with pytest.raises(ValueError):
        sizing.device_iip3(gm_id)


@pytest.mark.parametrize("gm_id", [8.5, 9.25, 11.0, 13.7, 16.0])
def test_distortion_inverse(gm_id):
    print(f"gm/Id {gm_id} through g3/gm and back")
    assert sizing.gm_id_for_distortion(sizing.m2_distortion(gm_id)) == pytest.approx(gm_id, rel=1e-12)


@pytest.mark.parametrize("distortion", [0.0, 0.1, 20.0, -1.0, float("inf")])
def test_distortion_inverse_rejects(distortion):
    print(f"g3/gm of {distortion} /V^2 needs a gm/Id outside the fit, or is garbled")
    with pytest.raises(ValueError):
        sizing.gm_id_for_distortion(distortion)


def two_tone_intercept(transfer, amplitude):
    """Input amplitude at which the extrapolated IM3 of a two-tone run meets the fundamental."""
    samples = 4096
    time = np.arange(samples) / samples
    drive = amplitude * (np.cos(2 * np.pi * 100 * time) + np.cos(2 * np.pi * 110 * time))
    spectrum = np.abs(np.fft.rfft(transfer(drive))) * 2 / samples
    return amplitude * math.sqrt(spectrum[100] / spectrum[90])


@pytest.mark.parametrize("gm_id", [9.0, 11.0, 15.0])
def test_device_iip3_against_two_tones(gm_id):
    print(f"gm/Id {gm_id}: i = gm v + g3 v^3 with two tones meets IM3 at device_iip3")
    distortion = sizing.m2_distortion(gm_id)
    intercept = two_tone_intercept(lambda v: v + distortion * v ** 3, 1e-3)
    assert sizing.device_iip3(gm_id) == pytest.approx(intercept, rel=1e-4)


@pytest.mark.parametrize("rf2", [0.0, 14.5, 20.0, 75.0])
def test_canceller_iip3_against_two_tones(rf2):
    print(f"Rf2 {rf2}: M2's cubic current against the whole stage's fundamental at out")
    stage = Stage(rf1=370 - rf2, rf2=rf2, gm1=20e-3, gm2=49e-3, gm3=14.6e-3)
    swing = sizing.tap_swing(stage.gm1, rf2)
    stg = 1 - stage.gm1 * (stage.rf1 + stage.rf2)
    g3 = stage.gm2 * sizing.m2_distortion(11.0)

    def out_current(v):
        tap = swing * v
        return stage.gm3 * stg * v - (stage.gm2 * tap + g3 * tap ** 3)

    intercept = two_tone_intercept(out_current, 1e-3)
    assert sizing.canceller_iip3(stage, 11.0) == pytest.approx(intercept, rel=1e-4)


def test_canceller_iip3_hand_value():
    print("ratio 6, tap swing 0.6, signal factor 10: device IIP3 times sqrt(10 / (6 * 0.216))")
    stage = Stage(rf1=350, rf2=20, gm1=20e-3, gm2=60e-3, gm3=10e-3)
    expected = sizing.device_iip3(11.0) * math.sqrt(10 / (6 * 0.6 ** 3))
    assert sizing.canceller_iip3(stage, 11.0) == pytest.approx(expected, rel=1e-12)
    assert sizing.canceller_iip3(replace(stage, rf2=50.0)) == math.inf
    with pytest.raises(ValueError):
        sizing.canceller_iip3(stage, 20.0)


def test_iip3_dbm_hand_value():
    print("1 V at a matched rfin is 2 V of source, 10 mW into 50 ohm: 10 dBm")
    assert sizing.iip3_dbm(1.0, 20e-3) == pytest.approx(10.0, abs=1e-12)
    assert sizing.iip3_dbm(0.5, 20e-3) == pytest.approx(10.0 - 20 * math.log10(2), abs=1e-12)
    for arguments in [(-1.0, 20e-3), (1.0, 0.0), (math.inf, 20e-3), (1.0, 20e-3, 0)]:
        with pytest.raises(ValueError):
            sizing.iip3_dbm(*arguments)


def write_spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    assert (kit / "osdi" / "psp103.osdi").is_file(), f"no PSP model under {kit}"
    (folder / ".spiceinit").write_text(
        f"setcs sourcepath = ( $sourcepath {kit / 'models'} )\n"
        f"osdi '{kit / 'osdi' / 'psp103.osdi'}'\n")


def test_distortion_fit_against_kit(tmp_path):
    print("ngspice: one M2 finger at tt, g3/gm against the fit from 8.5 to 16 /V")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    write_spiceinit(tmp_path)
    shutil.copy(CASES / "sizing_m2_finger.spice", tmp_path)
    run = subprocess.run([ngspice, "-b", "sizing_m2_finger.spice"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    table = np.loadtxt(tmp_path / "sizing_m2_finger.txt")
    assert table.shape == (481, 2)
    gate, current = table[:, 0], table[:, 1]

    # fit a quintic over 60 mV around each point for gm and g3
    points = []
    for index in range(12, len(gate) - 12):
        window = slice(index - 12, index + 13)
        coefficients = np.polyfit(gate[window] - gate[index], current[window], 5)
        if coefficients[-1] > 1e-6:
            points.append((coefficients[-2] / coefficients[-1], coefficients[-4] / coefficients[-2]))
    checked = 0
    worst = 0.0
    for gm_id, distortion in points:
        if sizing.DISTORTION_RANGE[0] <= gm_id <= sizing.DISTORTION_RANGE[1]:
            error = sizing.m2_distortion(gm_id) / distortion - 1
            worst = max(worst, abs(error))
            checked += 1
    sweet = min(points, key=lambda point: abs(point[1]))[0]
    print(f"  {checked} points, worst error {worst:.3f}, sweet spot at {sweet:.2f} /V")
    assert checked >= 40
    assert worst < 0.12
    assert sweet == pytest.approx(sizing.SWEET_GM_ID, abs=0.3)


# Equal-linearity reference

def test_linear_reference_of_a_reference_is_itself(chosen):
    print("an Rf2 = 0 design compared with itself: same gm/Id, same gm2, ratio 1")
    reference = sizing.reference_for(chosen)
    again, gm_id = sizing.linear_reference_for(reference)
    assert gm_id == pytest.approx(sizing.GM_ID_M2, rel=1e-6)
    assert again.gm2 == pytest.approx(reference.gm2, rel=1e-6)
    ratio, _, _ = sizing.linear_current_ratio(reference)
    assert ratio == pytest.approx(1.0, rel=1e-6)


def test_linear_reference_matches_nf_and_iip3(chosen):
    reference, gm_id = sizing.linear_reference_for(chosen)
    print(f"reference gm/Id {gm_id:.3f}, gm2 {reference.gm2 * 1e3:.2f} mS")
    assert reference.rf2 == 0
    assert sizing.noise_factor(reference) == pytest.approx(sizing.noise_factor(chosen), rel=1e-6)
    assert sizing.canceller_iip3(reference, gm_id) == pytest.approx(sizing.canceller_iip3(chosen), rel=1e-6)

    # the reference's M2 may distort by the cube of the tap swing as much
    swing = sizing.tap_swing(chosen.gm1, chosen.rf2)
    needed = (sizing.m2_distortion(sizing.GM_ID_M2) * swing ** 3
              * (sizing.signal_factor(reference) / reference.ratio)
              / (sizing.signal_factor(chosen) / chosen.ratio))
    assert sizing.m2_distortion(gm_id) == pytest.approx(needed, rel=1e-6)
    assert sizing.DISTORTION_RANGE[0] < gm_id < sizing.GM_ID_M2
    assert reference.gm2 > sizing.reference_for(chosen).gm2


def test_linear_current_ratio_of_chosen(chosen):
    ratio, reference, gm_id = sizing.linear_current_ratio(chosen)
    own = chosen.gm2 / sizing.GM_ID_M2 + sizing.LOAD_CURRENT
    other = reference.gm2 / gm_id + sizing.LOAD_CURRENT
    print(f"{own * 1e3:.3f} mA over {other * 1e3:.3f} mA: {ratio:.4f}")
    assert ratio == pytest.approx(own / other, rel=1e-9)
    assert 1.0 < ratio < 1.3


def test_linear_reference_rejects_gm_id_outside_fit(chosen):
    with pytest.raises(ValueError):
        sizing.linear_reference_for(chosen, 20.0)


# Rf2 study

@pytest.fixture(scope="module")
def study():
    return sizing.rf2_study()


def test_study_reproduces_chosen_point(study, chosen):
    rows, unreachable = study
    row = next(row for row in rows if row["rf2"] == chosen.rf2)
    print(f"gm1*Rf2 {row['product']:.2f}: ratio {row['ratio']:.4f}, {unreachable} out of the NF budget")
    assert row["exact"]
    assert row["gm2"] == pytest.approx(chosen.gm2, rel=1e-9)
    assert row["ratio"] == pytest.approx(sizing.linear_current_ratio(chosen)[0], rel=1e-9)
    assert len(rows) + unreachable == 199


def test_study_least_ratio_at_smallest_rf2(study):
    rows, _ = study
    exact = [row for row in rows if row["exact"]]
    print(f"{len(exact)} exact points, ratio {exact[0]['ratio']:.4f} to {exact[-1]['ratio']:.4f}")
    assert all(0 < row["product"] < 2 for row in rows)
    assert exact[0]["product"] == pytest.approx(sizing.STUDY_STEP)
    assert exact[0]["ratio"] == pytest.approx(1.0, abs=0.01)
    assert all(later["ratio"] > earlier["ratio"] for earlier, later in zip(exact, exact[1:]))
    assert all(row["ratio"] > exact[0]["ratio"] for row in rows if not row["exact"])


@pytest.mark.parametrize("arguments", [
    dict(step=0.0), dict(step=1.5), dict(gm1=-20e-3), dict(feedback=90.0), dict(step="0.01"),
])
def test_study_rejects_garbled(arguments):
    print(f"rf2_study({arguments}) raises")
    with pytest.raises(ValueError):
        sizing.rf2_study(**arguments)
