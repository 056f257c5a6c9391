"""Bench measurement tests"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from lna import measure
from lna.measure import BOLTZMANN, RS, T0, MeasureError

ROOT = Path(__file__).resolve().parents[1]
SWEEP = 1e7 * 10 ** (np.arange(101) / 40)


# Table writers

def write_table(path, scale, names, blocks, complex_values):
    header = [scale] + [name for name in names for _ in range(2 if complex_values else 1)]
    with open(path, "w") as handle:
        for points, columns in blocks:
            handle.write(" " + " ".join(f"{name:<15s}" for name in header) + "\n")
            for index, point in enumerate(points):
                values = [point]
                for name in names:
                    value = columns[name][index]
                    values += [value.real, value.imag] if complex_values else [value]
                handle.write(" " + " ".join(f"{value: .8e}" for value in values) + " \n")


def profile(points, default, overrides=()):
    values = np.full(len(points), float(default))
    for frequency, value in overrides:
        values[np.abs(np.asarray(points) - frequency) <= 1e-6 * frequency] = value
    return values


def write_rf(folder, s11_db=(), gain_db=(), nf_db=(), ac_edges=(50e6, 200e6, 1e9, 2e9),
             noise_edges=(200e6, 1e9, 2e9), noise_points=None):
    def ac_columns(points):
        points = np.asarray(points)
        reflection = -(10 ** (profile(points, -20, s11_db) / 20)) * np.exp(0.4j)
        rfin = 0.45 * np.exp(-0.2j) * np.ones(len(points))
        out = 10 ** (profile(points, 15, gain_db) / 20) * np.exp(2.5j) * rfin
        return {"v(port)": (1 + reflection) / 2, "v(rfin)": rfin, "v(out)": out}

    def noise_columns(points):
        points = np.asarray(points)
        factor = 10 ** (profile(points, 2.0, nf_db) / 10)
        return {"inoise_spectrum": np.sqrt((factor - 1) * 4 * BOLTZMANN * T0 * RS)}

    ac_blocks = [(SWEEP, ac_columns(SWEEP))] + [([edge], ac_columns([edge])) for edge in ac_edges]
    sweep = SWEEP if noise_points is None else noise_points
    noise_blocks = [(sweep, noise_columns(sweep))]
    noise_blocks += [([edge], noise_columns([edge])) for edge in noise_edges]
    write_table(folder / "rf_ac.txt", "frequency", ["v(port)", "v(rfin)", "v(out)"], ac_blocks, True)
    write_table(folder / "rf_noise.txt", "frequency", ["inoise_spectrum"], noise_blocks, False)


def run_cli(bench, folder, module="lna.measure"):
    return subprocess.run([sys.executable, "-m", module, bench, str(folder)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def assert_cli_fails(bench, folder, module="lna.measure"):
    result = run_cli(bench, folder, module)
    print(f"  {bench} CLI exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert result.stderr.strip()


# Table reader

def test_reader_sorts_and_joins_blocks(tmp_path):
    print("reading two blocks out of order")
    path = tmp_path / "table.txt"
    write_table(path, "frequency", ["v(a)"],
                [([3.0, 5.0], {"v(a)": [3 + 1j, 5 - 2j]}), ([1.0], {"v(a)": [1 + 4j]})], True)
    table = measure.read_table(path, "frequency", ["v(a)"], True)
    assert list(table["frequency"]) == [1.0, 3.0, 5.0]
    assert list(table["v(a)"]) == [1 + 4j, 3 + 1j, 5 - 2j]


GARBLED = {
    "empty": "",
    "header only": " frequency v(a)\n",
    "wrong header": " frequency v(b)\n 1.0 2.0\n",
    "data before header": " 1.0 2.0\n frequency v(a)\n 1.0 2.0\n",
    "short row": " frequency v(a)\n 1.0 2.0\n 2.0\n",
    "long row": " frequency v(a)\n 1.0 2.0 3.0\n",
    "not a number": " frequency v(a)\n 1.0 2.0x\n",
    "nan": " frequency v(a)\n 1.0 nan\n",
    "inf": " frequency v(a)\n 1.0 -inf\n",
    "unequal blocks": " frequency v(a)\n 1.0 2.0\n frequency v(a) v(b)\n 2.0 3.0 4.0\n",
    "empty block": " frequency v(a)\n frequency v(a)\n 1.0 2.0\n",
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_reader_rejects_garbled(tmp_path, case):
    print(f"garbled table: {case}")
    path = tmp_path / "table.txt"
    path.write_text(GARBLED[case])
    with pytest.raises(MeasureError):
        measure.read_table(path, "frequency", ["v(a)"], False)


def test_reader_rejects_missing(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.read_table(tmp_path / "absent.txt", "frequency", ["v(a)"], False)


# rf

def test_rf_known_answer(tmp_path):
    print("rf: S11 -11.3 dB at 1.995 GHz, gain 12.7 dB at 211 MHz, NF 2.6 dB at 1 GHz and 3.3 dB at 2 GHz")
    write_rf(tmp_path,
             s11_db=[(1.99526231e9, -11.3), (2.11348904e9, -3.0), (44.6683592e6, -2.0)],
             gain_db=[(211.348904e6, 12.7), (3e9, 4.0), (10e6, 6.0)],
             nf_db=[(1e9, 2.6), (2e9, 3.3), (2.11348904e9, 9.0), (199.526231e6, 8.0)])
    figures = measure.measure("rf", tmp_path)
    print(f"  {figures}")
    assert figures["s11_max_db"] == pytest.approx(-11.3, abs=1e-6)
    assert figures["gain_min_db"] == pytest.approx(12.7, abs=1e-6)
    assert figures["gain_1g_db"] == pytest.approx(15.0, abs=1e-6)
    assert figures["nf_max_db"] == pytest.approx(3.3, abs=1e-6)
    assert figures["nf_1g_db"] == pytest.approx(2.6, abs=1e-6)


# Each case: the inside point is worse than the outside one, then the reverse.
EDGES = {
    "low edge, worst inside": ([(50.1187234e6, 12.2), (47.3151259e6, 13.0)], 12.2),
    "low edge, worse outside": ([(50.1187234e6, 12.2), (47.3151259e6, 9.0)], 12.2),
    "exactly 50 MHz": ([(50e6, 12.4), (47.3151259e6, 9.0)], 12.4),
    "high edge, worst inside": ([(1.99526231e9, 12.6), (2.11348904e9, 13.5)], 12.6),
    "high edge, worse outside": ([(1.99526231e9, 12.6), (2.11348904e9, 8.0)], 12.6),
    "exactly 2 GHz": ([(2e9, 12.9), (2.11348904e9, 8.0)], 12.9),
}


@pytest.mark.parametrize("case", sorted(EDGES))
def test_rf_gain_band_edges(tmp_path, case):
    overrides, expected = EDGES[case]
    print(f"rf gain: {case}, expecting {expected} dB")
    write_rf(tmp_path, gain_db=overrides)
    assert measure.measure("rf", tmp_path)["gain_min_db"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("inside, outside, expected", [
    ((211.348904e6, 3.1), (199.526231e6, 6.0), 3.1),
    ((211.348904e6, 3.1), (199.526231e6, 2.5), 3.1),
    ((1.99526231e9, 3.4), (2.11348904e9, 7.0), 3.4),
    ((1.99526231e9, 3.4), (2.11348904e9, 2.2), 3.4),
])
def test_rf_noise_band_edges(tmp_path, inside, outside, expected):
    print(f"rf NF: inside {inside}, outside {outside}")
    write_rf(tmp_path, nf_db=[inside, outside])
    assert measure.measure("rf", tmp_path)["nf_max_db"] == pytest.approx(expected, abs=1e-6)


def test_rf_s11_sign_and_scale(tmp_path):
    print("rf: S11 of +0.3 and -0.3 at one point reads -10.46 dB either way, not from 1 - 2 v")
    write_rf(tmp_path, s11_db=[(1e9, 20 * math.log10(0.3))])
    assert measure.measure("rf", tmp_path)["s11_max_db"] == pytest.approx(-10.4576, abs=1e-4)


@pytest.mark.parametrize("missing", ["ac 50 MHz", "ac 2 GHz", "noise 200 MHz", "noise 1 GHz"])
def test_rf_missing_edge_fails(tmp_path, missing):
    print(f"rf without the {missing} point must fail")
    ac_edges = [edge for edge in (50e6, 200e6, 1e9, 2e9)]
    noise_edges = [edge for edge in (200e6, 1e9, 2e9)]
    sweep = SWEEP[(np.abs(SWEEP - 1e9) > 1) & (np.abs(SWEEP - 2e8) > 1)]
    if missing.startswith("ac"):
        ac_edges.remove({"ac 50 MHz": 50e6, "ac 2 GHz": 2e9}[missing])
    else:
        noise_edges.remove({"noise 200 MHz": 200e6, "noise 1 GHz": 1e9}[missing])
    write_rf(tmp_path, ac_edges=ac_edges, noise_edges=noise_edges, noise_points=sweep)
    with pytest.raises(MeasureError):
        measure.measure("rf", tmp_path)
    assert_cli_fails("rf", tmp_path)


def test_rf_noise_on_its_own_grid(tmp_path):
    print("rf: a noise sweep 1e-7 away from every ac row still gives NF 3.1 dB at 1.5 GHz")
    write_rf(tmp_path, nf_db=[(1.4962357e9 * (1 + 1e-7), 3.1)], noise_points=SWEEP * (1 + 1e-7))
    figures = measure.measure("rf", tmp_path)
    print(f"  {figures}")
    assert figures["nf_max_db"] == pytest.approx(3.1, abs=1e-6)
    assert figures["nf_1g_db"] == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("damage", ["missing ac", "missing noise", "nan", "short row", "empty"])
def test_rf_damaged_files_fail(tmp_path, damage):
    print(f"rf with {damage} must fail, and the CLI must exit non-zero")
    write_rf(tmp_path)
    ac = tmp_path / "rf_ac.txt"
    noise = tmp_path / "rf_noise.txt"
    if damage == "missing ac":
        ac.unlink()
    elif damage == "missing noise":
        noise.unlink()
    elif damage == "nan":
        lines = noise.read_text().splitlines()
        lines[5] = lines[5].split()[0] + "  nan"
        noise.write_text("\n".join(lines) + "\n")
    elif damage == "short row":
        lines = ac.read_text().splitlines()
        lines[7] = " ".join(lines[7].split()[:-1])
        ac.write_text("\n".join(lines) + "\n")
    else:
        ac.write_text("")
    with pytest.raises(MeasureError):
        measure.measure("rf", tmp_path)
    assert_cli_fails("rf", tmp_path)


def test_rf_cli_prints_figures(tmp_path):
    print("rf CLI: six figures, read from SIGNOFF_DIR")
    write_rf(tmp_path, gain_db=[(1e9, 14.0)])
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "lna.measure", "rf"], cwd=ROOT,
                            capture_output=True, text=True, env=environment, timeout=120)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert set(figures) == {"s11_max_db", "gain_min_db", "gain_1g_db", "nf_max_db", "nf_1g_db",
                            "nf_low_max_db"}
    assert float(figures["gain_1g_db"]) == pytest.approx(14.0, abs=1e-4)


def test_cli_unknown_bench(tmp_path):
    assert_cli_fails("nobench", tmp_path)


# iip3

def floor_bins(periods):
    """The empty bins beside 820 and 880 MHz of a window of whole 50 ns periods."""
    return [product + sign * 20e6 / periods for product in (820e6, 880e6) for sign in (-1, 1)]


def two_tone(path, amplitude, fundamentals, products, start=37e-9, periods=2, step=9e-12, seed=1,
             short=0.0, offset=0.25, drift=0.0, floor=()):
    rng = np.random.default_rng(seed)
    duration = periods * 50e-9 - short
    count = int(round(duration / step))
    time = np.arange(count + 1) * (duration / count)
    time[1:-1] += rng.uniform(-0.3, 0.3, count - 1) * (duration / count)
    phase = 2 * np.pi * time
    emf = amplitude * (np.cos(phase * 840e6 + 0.3) + np.cos(phase * 860e6 - 1.1))
    out = (fundamentals[0] * np.cos(phase * 840e6 + 2.0) + fundamentals[1] * np.cos(phase * 860e6 + 0.7)
           + products[0] * np.sin(phase * 820e6 - 0.5) + products[1] * np.cos(phase * 880e6 + 1.9)
           + offset + drift * (time / time[-1]) ** 2)
    for index, (frequency, level) in enumerate(zip(floor_bins(periods), floor)):
        out = out + level * np.cos(phase * frequency + 0.8 * index)
    write_table(path, "time", ["v(emf)", "v(out)"],
                [(time + start, {"v(emf)": emf, "v(out)": out})], False)


def expected_iip3(amplitude, fundamentals, products):
    input_dbm = 10 * math.log10(amplitude ** 2 / (8 * RS) / 1e-3)
    return input_dbm + (20 * math.log10(min(fundamentals)) - 20 * math.log10(max(products))) / 2


@pytest.mark.parametrize("order", ["as given", "swapped"])
def test_iip3_known_answer(tmp_path, order):
    amplitude = math.sqrt(8 * RS * 1e-6)
    fundamentals = [0.12, 0.10]
    products = [2.0e-4, 5.0e-4]
    if order == "swapped":
        fundamentals.reverse()
        products.reverse()
    print(f"iip3: -30 dBm tones, fundamentals {fundamentals}, IM3 {products} ({order})")
    two_tone(tmp_path / "iip3_hi.txt", amplitude, fundamentals, products)
    low = amplitude / math.sqrt(10)
    two_tone(tmp_path / "iip3_lo.txt", low, [f / math.sqrt(10) for f in fundamentals],
             [p / 10 ** 1.5 for p in products], periods=3, seed=2)
    figures = measure.measure("iip3", tmp_path)
    print(f"  {figures}")
    expected = expected_iip3(amplitude, fundamentals, products)
    assert expected == pytest.approx(-30 + (20 * math.log10(0.10 / 5e-4)) / 2)
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.02)
    assert figures["iip3_lo_dbm"] == pytest.approx(expected, abs=0.02)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.005)


def two_levels(folder, fundamentals, products, seed, **options):
    """Write -30 and -40 dBm records of a pure third-order stage; return the expected IIP3."""
    amplitude = math.sqrt(8 * RS * 1e-6)
    low = 1 / math.sqrt(10)
    two_tone(folder / "iip3_hi.txt", amplitude, fundamentals, products, **options)
    two_tone(folder / "iip3_lo.txt", amplitude * low, [f * low for f in fundamentals],
             [p * low ** 3 for p in products], seed=seed, **options)
    return expected_iip3(amplitude, fundamentals, products)


def test_iip3_short_window_with_dc(tmp_path):
    print("iip3: a window 0.6 ps short of 100 ns with 0.6 V of DC keeps its IM3 at -70 dBc")
    expected = two_levels(tmp_path, [0.06, 0.055], [3.0e-5, 3.4e-5], seed=4, short=0.6e-12, offset=0.6)
    figures = measure.measure("iip3", tmp_path)
    print(f"  {figures}")
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.05)
    # the 0.6 ps the record lacks leaks the fundamentals by about 0.1 dB at the low level
    assert figures["iip3_lo_dbm"] == pytest.approx(expected, abs=0.15)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.03)


def test_iip3_settling_drift(tmp_path):
    print("iip3: 5 mV of slow drift across the window leaves a -46 dBc IM3 product intact at both levels")
    expected = two_levels(tmp_path, [0.06, 0.06], [3.0e-4, 2.0e-4], seed=5, drift=5e-3)
    figures = measure.measure("iip3", tmp_path)
    print(f"  {figures}")
    assert figures["iip3_lo_dbm"] == pytest.approx(expected, abs=0.05)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.01)


def test_iip3_wrong_slope_fails(tmp_path):
    print("iip3: IM3 falls 20 dB for 10 dB of input, so the slope check must fail")
    amplitude = math.sqrt(8 * RS * 1e-6)
    two_tone(tmp_path / "iip3_hi.txt", amplitude, [0.1, 0.1], [3e-4, 3e-4])
    two_tone(tmp_path / "iip3_lo.txt", amplitude / math.sqrt(10), [0.1 / math.sqrt(10)] * 2, [3e-5, 3e-5])
    with pytest.raises(MeasureError, match="slope 2"):
        measure.measure("iip3", tmp_path)
    assert_cli_fails("iip3", tmp_path)


def test_iip3_longer_record(tmp_path):
    print("iip3: records of 130 ns are read over their last two 50 ns periods")
    expected = two_levels(tmp_path, [0.06, 0.055], [3.0e-5, 3.4e-5], seed=9, short=-30e-9)
    figures = measure.measure("iip3", tmp_path)
    print(f"  {figures}")
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.02)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.01)


def test_iip3_known_floor(tmp_path):
    print("iip3: residuals of 0.1 to 0.4 uV in the empty bins give a floor of -127.96 dB, 27.5 dB under the low IM3")
    floor = [2e-7, 4e-7, 1e-7, 3e-7]
    expected = two_levels(tmp_path, [0.06, 0.06], [3.0e-4, 3.0e-4], seed=6, step=3e-12, floor=floor)
    figures = measure.measure("iip3", tmp_path)
    print(f"  {figures}")
    # the jittered 3 ps record adds about 10 nV of its own to each bin
    low_im3_db = 20 * math.log10(3.0e-4 / 10 ** 1.5)
    assert figures["im3_floor_db"] == pytest.approx(20 * math.log10(4e-7), abs=0.25)
    assert figures["im3_floor_margin_db"] == pytest.approx(low_im3_db - 20 * math.log10(4e-7), abs=0.25)
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.02)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.01)


def test_iip3_high_floor_fails(tmp_path):
    print("iip3: a floor 16 dB under the low IM3 means the figure is no measurement, so it must fail")
    two_levels(tmp_path, [0.06, 0.06], [3.0e-4, 3.0e-4], seed=7, step=3e-12, floor=[1.5e-6] * 4)
    with pytest.raises(MeasureError, match="over the floor"):
        measure.measure("iip3", tmp_path)
    assert_cli_fails("iip3", tmp_path)


def test_iip3_one_period_fails(tmp_path):
    print("iip3: a window of one 50 ns period has no empty bin, so the floor can't be shown and it must fail")
    two_levels(tmp_path, [0.06, 0.06], [3.0e-4, 3.0e-4], seed=8, periods=1)
    with pytest.raises(MeasureError, match="empty bin"):
        measure.measure("iip3", tmp_path)
    assert_cli_fails("iip3", tmp_path)


@pytest.mark.parametrize("damage", ["window", "missing", "header"])
def test_iip3_damaged_fails(tmp_path, damage):
    print(f"iip3 with a bad {damage} must fail")
    amplitude = math.sqrt(8 * RS * 1e-6)
    two_tone(tmp_path / "iip3_hi.txt", amplitude, [0.1, 0.1], [3e-4, 3e-4])
    two_tone(tmp_path / "iip3_lo.txt", amplitude / math.sqrt(10), [0.1 / math.sqrt(10)] * 2, [3e-4 / 10 ** 1.5] * 2)
    path = tmp_path / "iip3_lo.txt"
    if damage == "window":
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:-3]) + "\n")
    elif damage == "missing":
        path.unlink()
    else:
        path.write_text(path.read_text().replace("v(out)", "v(rfin)", 1))
    with pytest.raises(MeasureError):
        measure.measure("iip3", tmp_path)
    assert_cli_fails("iip3", tmp_path)


# supply

def write_supply(folder, signal_db=(), supply_db=(), vdd_points=None):
    points = np.concatenate([SWEEP, [10e6, 2e9]])
    rfin = 0.5 * np.exp(-0.1j) * np.ones(points.size)
    signal = {"v(rfin)": rfin, "v(out)": 10 ** (profile(points, 16, signal_db) / 20) * np.exp(3j) * rfin}
    vdd_points = points if vdd_points is None else vdd_points
    vddx = np.ones(vdd_points.size) * (1 + 0.2j)
    supply = {"v(vddx)": vddx, "v(out)": 10 ** (profile(vdd_points, -2, supply_db) / 20) * np.exp(1j) * vddx}
    write_table(folder / "supply_signal.txt", "frequency", ["v(rfin)", "v(out)"],
                [(points[:-2], {k: v[:-2] for k, v in signal.items()}),
                 (points[-2:-1], {k: v[-2:-1] for k, v in signal.items()}),
                 (points[-1:], {k: v[-1:] for k, v in signal.items()})], True)
    write_table(folder / "supply_vdd.txt", "frequency", ["v(vddx)", "v(out)"],
                [(vdd_points, supply)], True)


@pytest.mark.parametrize("signal_db, supply_db, margin, worst_supply", [
    ([(10e6, 12.0)], [(1e9, 1.0)], 14.0, 1.0),
    ([(1e9, 12.0)], [(10e6, 3.0)], 13.0, 3.0),
    ([(1.99526231e9, 14.0), (2.11348904e9, 2.0)], [(8e9, 9.0)], 16.0, -2.0),
    ([(2e9, 14.5)], [(2.11348904e9, 10.0), (3e9, 12.0)], 16.5, -2.0),
])
def test_supply_known_answer(tmp_path, signal_db, supply_db, margin, worst_supply):
    print(f"supply: signal {signal_db}, supply {supply_db}, margin {margin} dB")
    write_supply(tmp_path, signal_db, supply_db)
    figures = measure.measure("supply", tmp_path)
    assert figures["margin_db"] == pytest.approx(margin, abs=1e-6)
    assert figures["supply_gain_max_db"] == pytest.approx(worst_supply, abs=1e-6)


def test_supply_unequal_frequencies_fail(tmp_path):
    print("supply: tables on different frequencies must fail")
    write_supply(tmp_path, vdd_points=np.concatenate([SWEEP * 1.001, [10e6, 2e9]]))
    with pytest.raises(MeasureError):
        measure.measure("supply", tmp_path)
    assert_cli_fails("supply", tmp_path)


def test_supply_missing_fails(tmp_path):
    write_supply(tmp_path)
    (tmp_path / "supply_vdd.txt").unlink()
    assert_cli_fails("supply", tmp_path)


# function

FUNCTION_NAMES = ["v(vddx)", "i(vddx)", "v(emf)", "v(rfin)", "tap", "stg", "v(out)"]


def write_function(path, tone_start=1.6e-6, end=1.68e-6, stg_wobble=1e-3, seed=3, tone_points=4000):
    rng = np.random.default_rng(seed)
    quiet_start = tone_start - 500e-9
    ramp = np.linspace(0, 1e-6, 200)
    settle = np.linspace(1e-6, quiet_start, 50, endpoint=False)
    # dense early in the quiet window, so an unweighted mean would read low
    quiet = np.concatenate([np.linspace(quiet_start, quiet_start + 250e-9, 400, endpoint=False),
                            np.linspace(quiet_start + 250e-9, tone_start, 20, endpoint=False)])
    tone = np.sort(rng.uniform(tone_start, end, tone_points))
    time = np.concatenate([ramp, settle, quiet, tone, [end]])
    vddx = np.clip(time / 1e-6, 0, 1) * 1.2
    fraction = np.clip((time - quiet_start) / 500e-9, 0, 1)
    current = -(5e-3 + 2e-3 * fraction)
    current[time < quiet_start] = -20e-3
    on = time >= tone_start
    phase = 2 * np.pi * 1e9 * (time - tone_start)
    emf = np.where(on, 0.02 * np.sin(phase), 0.0)
    rfin = 0.6 + np.where(on, 0.01 * np.sin(phase + 0.2), 0.0)
    tap = 0.6 + np.where(on, 0.007 * np.sin(phase + 0.2), 0.0)
    wobble = np.where((time >= quiet_start) & ~on, stg_wobble * np.sin(2 * np.pi * time / 100e-9), 0.0)
    stg = 0.6 + wobble + np.where(on, -0.065 * np.sin(phase + 0.2), 0.0)
    # a large early swing at out must not enter the fit
    early = (time >= tone_start) & (time < tone_start + 20e-9)
    out = 0.4 + np.where(on, 0.07 * np.cos(phase - 0.4), 0.0) + np.where(early, 0.2, 0.0)
    rfin = rfin.copy()
    rfin[time < 1e-6] = 0.0
    columns = dict(zip(FUNCTION_NAMES, [vddx, current, emf, rfin, tap, stg, out]))
    write_table(path, "time", FUNCTION_NAMES, [(time, columns)], False)


def test_function_known_answer(tmp_path):
    print("function: gain 7x (16.90 dB), 1.2 V at a current ramping 5 to 7 mA (7.2 mW)")
    write_function(tmp_path / "function_tran.txt")
    figures = measure.measure("function", tmp_path)
    print(f"  {figures}")
    assert figures["gain_db"] == pytest.approx(20 * math.log10(7), abs=1e-3)
    assert figures["power_mw"] == pytest.approx(7.2, abs=0.01)
    assert figures["settle_mv"] == pytest.approx(2.0, abs=0.05)


@pytest.mark.parametrize("case", ["not settled", "tone too early", "too few periods", "strided", "missing"])
def test_function_failures(tmp_path, case):
    print(f"function: {case} must fail")
    path = tmp_path / "function_tran.txt"
    if case == "not settled":
        write_function(path, stg_wobble=3e-3)
    elif case == "tone too early":
        write_function(path, tone_start=1.4e-6, end=1.5e-6)
    elif case == "too few periods":
        write_function(path, end=1.6295e-6)
    elif case == "strided":
        write_function(path, tone_points=600)
    if case != "missing":
        with pytest.raises(MeasureError):
            measure.measure("function", tmp_path)
    assert_cli_fails("function", tmp_path)


# stability

STABILITY_NAMES = ["v(rfin)", "v(x)", "i(vmeas)"]


def probe_runs(loop, a_impedance, b_impedance):
    """Node values of the two probe runs for a loop with a Thevenin a side."""
    # voltage run: v(rfin) - v(x) = 1, current from x into the a side returns through b
    rfin = 1 / (1 + loop + a_impedance / b_impedance)
    x = rfin - 1
    voltage = {"v(rfin)": rfin, "v(x)": x, "i(vmeas)": (x + loop * rfin) / a_impedance}
    # current run: 1 A into x, split between the two sides
    x_current = 1 / ((1 + loop) / a_impedance + 1 / b_impedance)
    current = {"v(rfin)": x_current, "v(x)": x_current, "i(vmeas)": (1 + loop) * x_current / a_impedance}
    return voltage, current


def write_stability(folder, case, frequency, loop, a_impedance, b_impedance):
    voltage, current = probe_runs(loop, a_impedance, b_impedance)
    write_table(folder / f"stability_{case}_v.txt", "frequency", STABILITY_NAMES,
                [(frequency, voltage)], True)
    write_table(folder / f"stability_{case}_i.txt", "frequency", STABILITY_NAMES,
                [(frequency, current)], True)


def write_loop(folder, case, frequency, target):
    # with Za = Zb the loop gain is L/2
    ones = np.ones(frequency.size)
    write_stability(folder, case, frequency, 2 * target, ones, ones)


def stability_sweep(points_per_decade=200):
    return 1e6 * 10 ** (np.arange(int(round(4.4771 * points_per_decade)) + 1) / points_per_decade)


def exact_margins(function):
    margins = []
    grid = np.logspace(6, math.log10(3e10), 20001)
    magnitude = np.abs(function(grid)) - 1
    for index in np.flatnonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:])):
        root = brentq(lambda f: abs(function(f)) - 1, grid[index], grid[index + 1], xtol=1e-3)
        margins.append(180 - abs(math.degrees(np.angle(function(root)))))
    return margins


def two_crossings(frequency):
    s = 1j * frequency
    return 4 * (s / 1e8) / ((1 + s / 1e8) * (1 + s / 2e9) ** 2)


def one_crossing(frequency):
    s = 1j * frequency
    return 3 / ((1 + s / 5e8) * (1 + s / 4e9))


def test_double_injection_formula():
    print("stability: Tv = L + Za/Zb, Ti = (1 + L) Zb/Za, T = L Zb/(Za + Zb) at complex values")
    frequency = stability_sweep(20)
    s = 1j * frequency
    loop = 5 * np.exp(-0.7j) / (1 + s / 3e8)
    a_impedance = 80 + 2j * np.pi * frequency * 2e-9
    b_impedance = 1 / (1 / 300 + s * 2 * np.pi * 0.5e-12)
    voltage, current = probe_runs(loop, a_impedance, b_impedance)
    voltage_gain = -voltage["v(x)"] / voltage["v(rfin)"]
    current_gain = current["i(vmeas)"] / (1 - current["i(vmeas)"])
    np.testing.assert_allclose(voltage_gain, loop + a_impedance / b_impedance, rtol=1e-12)
    np.testing.assert_allclose(current_gain, (1 + loop) * b_impedance / a_impedance, rtol=1e-12)
    np.testing.assert_allclose(measure.loop_gain(voltage, current),
                               loop * b_impedance / (a_impedance + b_impedance), rtol=1e-12)


def test_stability_never_crosses(tmp_path):
    print("stability: |T| of 0.95 falling, both cases, margin 180")
    frequency = stability_sweep()
    target = 0.95 / (1 + 1j * frequency / 1e9)
    write_loop(tmp_path, "source", frequency, target)
    write_loop(tmp_path, "open", frequency, target * 0.5)
    figures = measure.measure("stability", tmp_path)
    assert figures["phase_margin_deg"] == 180.0
    assert figures["loop_gain_source_db"] == pytest.approx(20 * math.log10(0.95), abs=1e-5)
    assert figures["loop_gain_open_db"] == pytest.approx(20 * math.log10(0.475), abs=1e-5)


@pytest.mark.parametrize("order", ["twice in source", "twice in open"])
def test_stability_worst_of_all_crossings(tmp_path, order):
    frequency = stability_sweep()
    twice = exact_margins(two_crossings)
    once = exact_margins(one_crossing)
    print(f"stability: margins {twice} (two crossings) and {once} (one), {order}")
    assert len(twice) == 2 and len(once) == 1
    assert twice[1] < once[0] < twice[0]
    first, second = (two_crossings, one_crossing) if order == "twice in source" else (one_crossing, two_crossings)
    write_loop(tmp_path, "source", frequency, first(frequency))
    write_loop(tmp_path, "open", frequency, second(frequency))
    figures = measure.measure("stability", tmp_path)
    print(f"  {figures}")
    assert figures["phase_margin_deg"] == pytest.approx(twice[1], abs=0.05)


@pytest.mark.parametrize("order", ["worse in source", "worse in open"])
def test_stability_unequal_cases(tmp_path, order):
    frequency = stability_sweep()
    good = lambda f: 3 / ((1 + 1j * f / 5e8) * (1 + 1j * f / 4e9))
    poor = lambda f: 3 / ((1 + 1j * f / 5e8) * (1 + 1j * f / 1e9))
    good_margin, poor_margin = exact_margins(good)[0], exact_margins(poor)[0]
    print(f"stability: margins {good_margin:.2f} and {poor_margin:.2f}, {order}")
    assert poor_margin < good_margin - 10
    first, second = (poor, good) if order == "worse in source" else (good, poor)
    write_loop(tmp_path, "source", frequency, first(frequency))
    write_loop(tmp_path, "open", frequency, second(frequency))
    assert measure.measure("stability", tmp_path)["phase_margin_deg"] == pytest.approx(poor_margin, abs=0.05)


def test_stability_phase_sign(tmp_path):
    print("stability: a crossing at +135 degrees and one at -135 both give 45")
    frequency = stability_sweep()
    for phase in (135, -135):
        loop = (2e9 / frequency) * np.exp(1j * math.radians(phase))
        write_loop(tmp_path, "source", frequency, loop)
        write_loop(tmp_path, "open", frequency, loop * 0.1)
        assert measure.measure("stability", tmp_path)["phase_margin_deg"] == pytest.approx(45, abs=1e-6)


@pytest.mark.parametrize("case", ["always above unity", "missing open_i", "garbled"])
def test_stability_failures(tmp_path, case):
    print(f"stability: {case} must fail")
    frequency = stability_sweep()
    write_loop(tmp_path, "source", frequency, one_crossing(frequency))
    write_loop(tmp_path, "open", frequency, one_crossing(frequency))
    if case == "always above unity":
        write_loop(tmp_path, "open", frequency, 1.5 * np.exp(-0.5j) * np.ones(frequency.size))
    elif case == "missing open_i":
        (tmp_path / "stability_open_i.txt").unlink()
    else:
        path = tmp_path / "stability_source_v.txt"
        path.write_text(path.read_text().replace("e+08", "e+O8", 1))
    with pytest.raises(MeasureError):
        measure.measure("stability", tmp_path)
    assert_cli_fails("stability", tmp_path)


STABILITY_DECK = """stability probe round trip
* a side: two buffered RC poles, so L = 100/(1 + s tau)^2 and Za = 1k/(1 + s tau)
Ea n0 0 rfin 0 -100
R1 n0 n1 1k
C1 n1 0 1p
Eb n2 0 n1 0 1
R2 n2 fb 1k
C2 fb 0 1p
* b side
Rb rfin 0 1k
Vinj rfin x dc 0 ac {vac}
Vmeas x fb dc 0
Iinj 0 x dc 0 ac {iac}
.param vac=1 iac=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 200 1meg 30g
wrdata stability_source_v.txt v(rfin) v(x) i(vmeas)
alterparam vac=0
alterparam iac=1
reset
ac dec 200 1meg 30g
wrdata stability_source_i.txt v(rfin) v(x) i(vmeas)
.endc
.end
"""


def test_stability_ngspice_round_trip(tmp_path):
    print("stability: ngspice probe runs of a known loop against L Zb/(Za + Zb)")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    (tmp_path / "loop.sp").write_text(STABILITY_DECK)
    run = subprocess.run([ngspice, "-b", "loop.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    for suffix in ("v", "i"):
        shutil.copy(tmp_path / f"stability_source_{suffix}.txt", tmp_path / f"stability_open_{suffix}.txt")

    def analytic(frequency):
        pole = 1 + 2j * np.pi * frequency * 1e3 * 1e-12
        loop = 100 / pole ** 2
        a_impedance = 1e3 / pole
        return loop * 1e3 / (a_impedance + 1e3)

    names = STABILITY_NAMES
    voltage = measure.read_table(tmp_path / "stability_source_v.txt", "frequency", names, True)
    current = measure.read_table(tmp_path / "stability_source_i.txt", "frequency", names, True)
    np.testing.assert_allclose(measure.loop_gain(voltage, current),
                               analytic(voltage["frequency"]), rtol=1e-5)
    expected = exact_margins(analytic)
    figures = measure.measure("stability", tmp_path)
    print(f"  expected {expected}, measured {figures}")
    assert len(expected) == 1
    assert figures["phase_margin_deg"] == pytest.approx(expected[0], abs=0.05)


# startup

STARTUP_NAMES = ["v(vdd)", "v(out)", "i(vp1)", "i(vp2)", "i(vp3)", "i(vddx)"]


def write_startup(folder, finals, skip=None, outs=None, supplies=None, names=STARTUP_NAMES):
    # dense early in the last microsecond, so an unweighted mean would read low
    time = np.concatenate([np.linspace(0, 39e-6, 40, endpoint=False),
                           np.linspace(39e-6, 39.5e-6, 200, endpoint=False),
                           np.linspace(39.5e-6, 40e-6, 11)])
    for event, values in finals.items():
        if event == skip:
            continue
        out = (outs or STARTUP_OUT)[event]
        supply = (supplies or STARTUP_SUPPLY)[event]
        # the settled level is the mean of a ramp across the window, after a 1 V step
        ramp = (time - 39.5e-6) / 1e-6
        columns = {"v(vdd)": np.clip(time / 10e-6, 0, 1) * 1.2,
                   "v(out)": out + 0.02 * ramp + 1.0 * (time < 38.5e-6),
                   "i(vddx)": -(supply + 0.5e-3 * ramp) - 20e-3 * (time < 38.5e-6)}
        for probe, value in zip(("i(vp1)", "i(vp2)", "i(vp3)"), values):
            columns[probe] = value * np.clip(time / 20e-6, 0, 1) + 5e-6 * (time < 39e-6)
        write_table(folder / f"startup_{event}.txt", "time", names,
                    [(time, {name: columns[name] for name in names})], False)


STARTUP = {
    "slow": (50e-6, 48e-6, 60e-6),
    "fast": (51e-6, 47e-6, 61e-6),
    "brownout": (52e-6, 49e-6, 30e-6),
    "pause": (50e-6, 49e-6, 62e-6),
}

STARTUP_OUT = {"slow": 0.50, "fast": 0.49, "brownout": 0.51, "pause": 0.50}
STARTUP_SUPPLY = {"slow": 9.0e-3, "fast": 9.2e-3, "brownout": 8.9e-3, "pause": 9.1e-3}


@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_startup_known_answer(tmp_path, order):
    finals = STARTUP if order == "as given" else {event: values[::-1] for event, values in STARTUP.items()}
    print(f"startup: smallest final current 30 uA in brownout, out 0.49 to 0.51 V, supply 8.9 to 9.2 mA ({order})")
    write_startup(tmp_path, finals)
    figures = measure.measure("startup", tmp_path)
    print(f"  {figures}")
    assert figures["bias_ua"] == pytest.approx(30.0, abs=1e-6)
    assert figures["bias_slow_ua"] == pytest.approx(48.0, abs=1e-6)
    assert figures["bias_fast_ua"] == pytest.approx(47.0, abs=1e-6)
    assert figures["bias_pause_ua"] == pytest.approx(49.0, abs=1e-6)
    assert figures["out_min_v"] == pytest.approx(0.49, abs=1e-6)
    assert figures["out_max_v"] == pytest.approx(0.51, abs=1e-6)
    assert figures["out_pause_v"] == pytest.approx(0.50, abs=1e-6)
    assert figures["supply_min_ma"] == pytest.approx(8.9, abs=1e-6)
    assert figures["supply_max_ma"] == pytest.approx(9.2, abs=1e-6)
    assert figures["supply_slow_ma"] == pytest.approx(9.0, abs=1e-6)


def test_startup_second_state(tmp_path):
    print("startup: out at 1.15 V and 3 mA after the fast ramp, while the bias currents are normal")
    write_startup(tmp_path, STARTUP, outs=dict(STARTUP_OUT, fast=1.15), supplies=dict(STARTUP_SUPPLY, fast=3e-3))
    figures = measure.measure("startup", tmp_path)
    print(f"  {figures}")
    assert figures["bias_ua"] == pytest.approx(30.0, abs=1e-6)
    assert figures["out_max_v"] == pytest.approx(1.15, abs=1e-6)
    assert figures["supply_min_ma"] == pytest.approx(3.0, abs=1e-6)


def test_startup_negative_current_reads_negative(tmp_path):
    print("startup: a reversed probe current stays negative")
    write_startup(tmp_path, dict(STARTUP, fast=(51e-6, -2e-6, 61e-6)))
    assert measure.measure("startup", tmp_path)["bias_ua"] == pytest.approx(-2.0, abs=1e-6)


def test_startup_missing_event_fails(tmp_path):
    print("startup: without the pause run it must fail")
    write_startup(tmp_path, STARTUP, skip="pause")
    with pytest.raises(MeasureError):
        measure.measure("startup", tmp_path)
    assert_cli_fails("startup", tmp_path)


def test_startup_missing_columns_fail(tmp_path):
    print("startup: a table without out and the supply current must fail")
    write_startup(tmp_path, STARTUP, names=["v(vdd)", "i(vp1)", "i(vp2)", "i(vp3)"])
    with pytest.raises(MeasureError, match="header"):
        measure.measure("startup", tmp_path)
    assert_cli_fails("startup", tmp_path)


def test_startup_sparse_window_fails(tmp_path):
    print("startup: a run whose last microsecond holds too few samples must fail")
    write_startup(tmp_path, STARTUP)
    path = tmp_path / "startup_brownout.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:42] + lines[-3:]) + "\n")
    with pytest.raises(MeasureError, match="fewer than 10"):
        measure.measure("startup", tmp_path)
    assert_cli_fails("startup", tmp_path)


# powerdown

POWERDOWN_NAMES = ["v(en)", "i(vddx)", "v(emf)", "v(rfin)", "stg", "v(out)", "i(vp1)", "i(vp2)", "i(vp3)"]
POWERDOWN_EDGES = (4e-6, 34e-6, 54e-6)
POWERDOWN_TONE = 84e-6
POWERDOWN_FINAL = {"v(rfin)": 0.56, "stg": 0.57, "v(out)": 0.49}
POWERDOWN_SLEEP = {"v(rfin)": 1.10, "stg": 1.11, "v(out)": 0.0}
EDGE = 2e-9
SLOW_START = 4e-6
SLOW_EDGE = 10e-6
SLOW_END = 40e-6
RUN_LOG = "Circuit: * run at tt\n\nInitial Transient Solution\n--------------------------\n\nrfin  0.507436\n"
TRANSIENT_LOG = ("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
                 "Note: Transient op started\nNote: Transient op finished successfully\n\n"
                 "Initial Transient Solution\n--------------------------\n\nrfin  0.2\n")


def ramp_to_final(time, start, settle, asleep, final):
    """A straight line from the sleep level to final that enters the 5 mV band at settle after start."""
    span = settle * abs(asleep - final) / (abs(asleep - final) - 5e-3)
    progress = np.clip((time - start) / span, 0, 1)
    return np.where(time >= start, asleep + (final - asleep) * progress, asleep)


def write_slow(path, settle, bias, edge=SLOW_EDGE, second_rise=False):
    """Table of the slow-edge run: en ramps from 0 to 1.2 V over edge, crossing half its level at
    SLOW_START + edge / 2, and each node settles a known time after that crossing."""
    time = np.unique(np.round(np.concatenate([np.arange(0, SLOW_END, 10e-9), [SLOW_START + edge, SLOW_END]]), 13))
    en = 1.2 * np.clip((time - SLOW_START) / edge, 0, 1)
    if second_rise:
        en = np.where((time > 20e-6) & (time < 22e-6), 0.0, en)
    half = SLOW_START + edge / 2
    supply = np.where(en > 0.6, 9e-3, 0.5e-6)
    columns = {"v(en)": en, "i(vddx)": -supply, "v(emf)": np.zeros(time.size)}
    for index, node in enumerate(("v(rfin)", "stg", "v(out)")):
        columns[node] = ramp_to_final(time, half, settle[index], POWERDOWN_SLEEP[node], POWERDOWN_FINAL[node])
    for index, probe in enumerate(("i(vp1)", "i(vp2)", "i(vp3)")):
        columns[probe] = np.where(time > half + 1e-6, bias[index], 0.0)
    write_table(path, "time", POWERDOWN_NAMES, [(time, columns)], False)


def write_powerdown(path, settle_long, settle_short, bias_long, bias_short, sleep_current=0.5e-6,
                    gain=6.0, tone_end=84.05e-6, rfin_drift=0.0, first_rise=POWERDOWN_EDGES[0],
                    tone_points=40, settle_slow=(2e-6, 3e-6, 1e-6), bias_slow=(170e-6, 180e-6, 190e-6),
                    log=RUN_LOG):
    """Tables of the powerdown bench and its log. Each node moves from its sleep level to its final
    level along a straight line, so it enters the 5 mV band at a known time."""
    rise_long, fall, rise_short = first_rise, POWERDOWN_EDGES[1], POWERDOWN_EDGES[2]

    # coarse grid, dense early in the sleep window so an unweighted mean would read wrong
    time = np.concatenate([np.arange(0, 1.9e-6, 50e-9),
                           np.linspace(1.9e-6, 2.4e-6, 400, endpoint=False),
                           np.arange(2.4e-6, POWERDOWN_TONE, 10e-9),
                           np.arange(POWERDOWN_TONE, tone_end, 1e-9 / tone_points),
                           [tone_end]])
    for edge in (rise_long, fall, rise_short):
        time = np.concatenate([time, [edge, edge + EDGE]])
    time = np.unique(np.round(time, 13))

    # en with 2 ns edges, crossing half its level 1 ns into each edge
    high = np.interp(time, [0, rise_long, rise_long + EDGE, fall, fall + EDGE, rise_short, rise_short + EDGE],
                     [0, 0, 1, 1, 0, 0, 1], right=1.0)
    en = 1.2 * high

    # supply current: higher before the sleep window, then the sleep current, then awake
    supply = np.full(time.size, sleep_current)
    supply[time < 1.5e-6] = 50e-6
    supply[high > 0] = 9e-3
    supply[(time > fall + EDGE) & (time < rise_short)] = 30e-6

    columns = {"v(en)": en, "i(vddx)": -supply}
    for index, node in enumerate(("v(rfin)", "stg", "v(out)")):
        final, asleep = POWERDOWN_FINAL[node], POWERDOWN_SLEEP[node]
        values = np.full(time.size, asleep)
        if node == "v(rfin)":
            values = values + rfin_drift * time / POWERDOWN_EDGES[0]
        for start, end, settle in ((rise_long + EDGE / 2, fall, settle_long[index]),
                                   (rise_short + EDGE / 2, time[-1] + 1, settle_short[index])):
            awake = (time >= start) & (time < end)
            values[awake] = ramp_to_final(time[awake], start, settle, asleep, final)
        columns[node] = values
    for index, probe in enumerate(("i(vp1)", "i(vp2)", "i(vp3)")):
        current = np.zeros(time.size)
        current[(time > rise_long + 1e-6) & (time < fall)] = bias_long[index]
        current[time > rise_short + 1e-6] = bias_short[index]
        columns[probe] = current

    # tone after the second wake-up
    on = time >= POWERDOWN_TONE
    phase = 2 * np.pi * 1e9 * (time - POWERDOWN_TONE)
    columns["v(emf)"] = np.where(on, 0.02 * np.sin(phase), 0.0)
    columns["v(rfin)"] = columns["v(rfin)"] + np.where(on, 0.01 * np.sin(phase + 0.2), 0.0)
    columns["v(out)"] = columns["v(out)"] + np.where(on, gain * 0.01 * np.cos(phase - 0.4), 0.0)
    write_table(path, "time", POWERDOWN_NAMES, [(time, columns)], False)
    write_slow(path.parent / "powerdown_slow.txt", settle_slow, bias_slow)
    if log is not None:
        (path.parent / "run.log").write_text(log)
    return time, columns


POWERDOWN_SETTLE = {"long": (6e-6, 8e-6, 3e-6), "short": (2e-6, 4e-6, 7e-6)}
POWERDOWN_BIAS = {"long": (150e-6, 40e-6, 120e-6), "short": (160e-6, 130e-6, 90e-6)}


def write_default(folder, **options):
    write_powerdown(folder / "powerdown_tran.txt", POWERDOWN_SETTLE["long"], POWERDOWN_SETTLE["short"],
                    POWERDOWN_BIAS["long"], POWERDOWN_BIAS["short"], **options)


@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_powerdown_known_answer(tmp_path, order):
    if order == "as given":
        settle_long, settle_short = POWERDOWN_SETTLE["long"], POWERDOWN_SETTLE["short"]
        bias_long, bias_short = POWERDOWN_BIAS["long"], POWERDOWN_BIAS["short"]
    else:
        settle_long, settle_short = POWERDOWN_SETTLE["short"][::-1], POWERDOWN_SETTLE["long"][::-1]
        bias_long, bias_short = POWERDOWN_BIAS["short"][::-1], POWERDOWN_BIAS["long"][::-1]
    print(f"powerdown: sleep 0.5 uA, wakes {max(settle_long) * 1e6:g}, {max(settle_short) * 1e6:g} and 3 us, "
          f"bias 40 uA least, gain 6x ({order})")
    write_powerdown(tmp_path / "powerdown_tran.txt", settle_long, settle_short, bias_long, bias_short)
    figures = measure.measure("powerdown", tmp_path)
    print(f"  {figures}")
    assert figures["sleep_ua"] == pytest.approx(0.5, abs=1e-6)
    assert figures["wake_long_us"] == pytest.approx(max(settle_long) * 1e6, abs=1e-3)
    assert figures["wake_short_us"] == pytest.approx(max(settle_short) * 1e6, abs=1e-3)
    assert figures["wake_slow_us"] == pytest.approx(3.0, abs=1e-3)
    assert figures["wake_us"] == pytest.approx(8.0, abs=1e-3)
    assert figures["slow_edge_us"] == pytest.approx(8.0, abs=1e-3)
    assert figures["bias_ua"] == pytest.approx(40.0, abs=1e-6)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(6), abs=1e-3)
    assert figures["rfin_sleep_v"] == pytest.approx(1.10, abs=1e-9)


@pytest.mark.parametrize("slowest", ["v(rfin)", "stg", "v(out)"])
def test_powerdown_each_node_counts(tmp_path, slowest):
    print(f"powerdown: {slowest} alone settles late, at 9 us after the long sleep")
    settle = tuple(9e-6 if node == slowest else 1e-6 for node in ("v(rfin)", "stg", "v(out)"))
    write_powerdown(tmp_path / "powerdown_tran.txt", settle, (1e-6, 1e-6, 1e-6),
                    POWERDOWN_BIAS["long"], POWERDOWN_BIAS["short"])
    figures = measure.measure("powerdown", tmp_path)
    print(f"  {figures}")
    assert figures["wake_us"] == pytest.approx(9.0, abs=1e-3)
    assert figures["wake_short_us"] == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("slow, worst", [((9.5e-6, 1e-6, 2e-6), 9.5), ((1e-6, 2e-6, 7.5e-6), 8.0)])
def test_powerdown_slow_edge_counts(tmp_path, slow, worst):
    print(f"powerdown: the slow-edge wake settles {max(slow) * 1e6:g} us after en's half level, "
          f"so the worst wake is {worst:g} us")
    write_default(tmp_path, settle_slow=slow, bias_slow=(25e-6, 300e-6, 200e-6))
    figures = measure.measure("powerdown", tmp_path)
    print(f"  {figures}")
    assert figures["wake_slow_us"] == pytest.approx(max(slow) * 1e6, abs=1e-3)
    assert figures["wake_us"] == pytest.approx(worst, abs=1e-3)
    assert figures["bias_ua"] == pytest.approx(25.0, abs=1e-6)


def test_powerdown_slow_edge_from_half_level(tmp_path):
    print("powerdown: a 20 us en ramp crosses half its level at 14 us; the wake counts from there")
    write_default(tmp_path)
    write_slow(tmp_path / "powerdown_slow.txt", (4e-6, 1e-6, 1e-6), (170e-6, 180e-6, 190e-6), edge=20e-6)
    figures = measure.measure("powerdown", tmp_path)
    print(f"  {figures}")
    assert figures["slow_edge_us"] == pytest.approx(16.0, abs=1e-3)
    assert figures["wake_slow_us"] == pytest.approx(4.0, abs=1e-3)


def test_powerdown_sign_and_scale(tmp_path):
    print("powerdown: 7 uA delivered reads +7 uA; a gain of 1/4 reads -12.04 dB")
    write_default(tmp_path, sleep_current=7e-6, gain=0.25)
    figures = measure.measure("powerdown", tmp_path)
    print(f"  {figures}")
    assert figures["sleep_ua"] == pytest.approx(7.0, abs=1e-6)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.25), abs=1e-3)


def test_powerdown_small_drift_passes(tmp_path):
    print("powerdown: rfin drifting 2 uV over the sleep window (10 nA into 10 nF) is read")
    write_default(tmp_path, rfin_drift=4e-6)
    figures = measure.measure("powerdown", tmp_path)
    print(f"  {figures}")
    assert figures["sleep_ua"] == pytest.approx(0.5, abs=1e-6)


def test_powerdown_cli_prints_figures(tmp_path):
    print("powerdown: the CLI prints every figure")
    write_default(tmp_path)
    result = run_cli("powerdown", tmp_path)
    print(result.stdout)
    assert result.returncode == 0
    assert "wake_us = 8" in result.stdout
    assert "wake_slow_us = 3" in result.stdout
    assert "sleep_ua = 0.5" in result.stdout


POWERDOWN_FAILURES = ["missing", "garbled", "short", "never settles", "charging", "slow charging", "no sleep",
                      "strided", "two analyses", "reversed supply", "no log", "transient op", "log without op",
                      "no slow run", "fast edge in the slow run", "two rises in the slow run",
                      "slow run never settles"]


@pytest.mark.parametrize("case", POWERDOWN_FAILURES)
def test_powerdown_failures(tmp_path, case):
    print(f"powerdown: {case} must fail")
    path = tmp_path / "powerdown_tran.txt"
    slow_path = tmp_path / "powerdown_slow.txt"
    settle_long, settle_short = POWERDOWN_SETTLE["long"], POWERDOWN_SETTLE["short"]
    options = {}
    if case == "never settles":
        settle_long = (6e-6, 29e-6, 3e-6)
    elif case == "charging":
        options["rfin_drift"] = 2e-3
    elif case == "slow charging":
        # 10 uV over the 2 us window, 50 nA into the board capacitor
        options["rfin_drift"] = 20e-6
    elif case == "no sleep":
        options["first_rise"] = 0.0
    elif case == "strided":
        options["tone_points"] = 8
    elif case == "reversed supply":
        options["sleep_current"] = -0.5e-6
    elif case == "no log":
        options["log"] = None
    elif case == "transient op":
        options["log"] = TRANSIENT_LOG
    elif case == "log without op":
        options["log"] = "Error: no such vector time\n"
    if case != "missing":
        write_powerdown(path, settle_long, settle_short, POWERDOWN_BIAS["long"], POWERDOWN_BIAS["short"],
                        **options)
    if case == "garbled":
        lines = path.read_text().splitlines()
        lines[3000] = lines[3000].replace("e-", "x-", 1)
        path.write_text("\n".join(lines) + "\n")
    elif case == "short":
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:6000]) + "\n")
    elif case == "two analyses":
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines + lines) + "\n")
    elif case == "no slow run":
        slow_path.unlink()
    elif case == "fast edge in the slow run":
        write_slow(slow_path, (2e-6, 3e-6, 1e-6), (170e-6, 180e-6, 190e-6), edge=2e-9)
    elif case == "two rises in the slow run":
        write_slow(slow_path, (2e-6, 3e-6, 1e-6), (170e-6, 180e-6, 190e-6), second_rise=True)
    elif case == "slow run never settles":
        write_slow(slow_path, (2e-6, 30e-6, 1e-6), (170e-6, 180e-6, 190e-6))
    with pytest.raises(MeasureError):
        measure.measure("powerdown", tmp_path)
    assert_cli_fails("powerdown", tmp_path)
