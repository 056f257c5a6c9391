"""Datasheet measurement and Touchstone tests"""

import math

import numpy as np
import pytest
import skrf

from lna import datasheet, measure, touchstone
from lna.measure import MeasureError
from test_measure import SWEEP, write_rf, write_table
from test_measure import assert_cli_fails as assert_measure_cli_fails

EDGES = [50e6, 100e6, 1e9, 2e9]

# ngspice's log sweep misses 100 MHz and 1 GHz, so the synthetic one does too
SPARAM_SWEEP = SWEEP[np.min(np.abs(SWEEP[:, None] / np.array(EDGES) - 1), axis=1) > 1e-6]


def assert_cli_fails(bench, folder):
    assert_measure_cli_fails(bench, folder, "lna.datasheet")


# Synthetic two-port

GM = 0.03
ROUT = 40.0
COUT = 1.0e-12
Y12 = -2e-4


def admittance(frequency):
    """A matched input and a transconductance into ROUT || COUT."""
    omega = 2 * np.pi * np.asarray(frequency)
    y = np.zeros((omega.size, 2, 2), dtype=complex)
    y[:, 0, 0] = 1 / 50 + 1j * omega * 0.2e-12
    y[:, 0, 1] = Y12
    y[:, 1, 0] = -GM
    y[:, 1, 1] = 1 / ROUT + 1j * omega * COUT
    return y


def synthetic_s(frequency, s12_db=()):
    s = skrf.network.y2s(admittance(frequency), z0=50)
    for point, value in s12_db:
        rows = np.abs(np.asarray(frequency) - point) <= 1e-6 * point
        s[rows, 0, 1] = 10 ** (value / 20) * np.exp(0.7j)
    return s


def write_sparam(folder, s12_db=(), edges=EDGES, swap=False):
    """Bench tables of the synthetic two-port, sweep first, then the exact points."""
    blocks = [SPARAM_SWEEP] + [np.array([edge]) for edge in edges]
    forward, reverse = [], []
    for points in blocks:
        s = synthetic_s(points, s12_db)
        forward.append((points, {"v(port1)": (1 + s[:, 0, 0]) / 2, "v(port2)": s[:, 1, 0] / 2}))
        reverse.append((points, {"v(port1)": s[:, 0, 1] / 2, "v(port2)": (1 + s[:, 1, 1]) / 2}))
    names = ["sparam_rev.txt", "sparam_fwd.txt"] if swap else ["sparam_fwd.txt", "sparam_rev.txt"]
    write_table(folder / names[0], "frequency", ["v(port1)", "v(port2)"], forward, True)
    write_table(folder / names[1], "frequency", ["v(port1)", "v(port2)"], reverse, True)


# sparam

def test_sparam_known_answer(tmp_path):
    print("sparam: 30 mS into 40 ohm || 1 pF, read back as R, C and the gain into 1 kohm || 0.3 pF")
    write_sparam(tmp_path)
    figures = datasheet.measure("sparam", tmp_path)
    print(f"  {figures}")
    for label, point in datasheet.ZOUT_POINTS.items():
        y = admittance([point])[0]
        output = y[1, 1] - y[0, 1] * y[1, 0] / (y[0, 0] + 1 / 50)
        assert figures[f"rout_{label}_ohm"] == pytest.approx(1 / output.real, rel=1e-5)
        assert figures[f"cout_{label}_pf"] == pytest.approx(output.imag / (2 * np.pi * point) * 1e12,
                                                            rel=1e-5)
        assert figures[f"zout_{label}_ohm"] == pytest.approx(1 / abs(output), rel=1e-5)
        assert figures[f"rout_{label}_ohm"] == pytest.approx(40.24, abs=0.01)

    # gain straight from the admittances
    omega = 2 * np.pi * 1e9
    load = 1 / 1e3 + 1j * omega * 0.3e-12
    expected = 20 * math.log10(GM / abs(1 / ROUT + 1j * omega * COUT + load))
    assert figures["load_gain_1g_db"] == pytest.approx(expected, abs=1e-3)
    s = synthetic_s([1e9])
    assert figures["s21_1g_db"] == pytest.approx(20 * math.log10(abs(s[0, 1, 0])), abs=1e-6)


def test_sparam_swapped_runs_differ(tmp_path):
    print("sparam: the forward and reverse tables swapped must not give the same S12")
    write_sparam(tmp_path)
    right = datasheet.measure("sparam", tmp_path)["s12_max_db"]
    write_sparam(tmp_path, swap=True)
    wrong = datasheet.measure("sparam", tmp_path)["s12_max_db"]
    print(f"  S12 {right:.2f} dB, swapped {wrong:.2f} dB")
    assert right < -20
    assert wrong > 0


S12_EDGES = {
    "low edge, worst inside": ([(50.1187234e6, -21.0), (47.3151259e6, -25.0)], -21.0),
    "low edge, worse outside": ([(50.1187234e6, -21.0), (47.3151259e6, -12.0)], -21.0),
    "exactly 2 GHz": ([(2e9, -19.0), (2.11348904e9, -12.0)], -19.0),
    "high edge, worst inside": ([(1.99526231e9, -18.0), (2.11348904e9, -24.0)], -18.0),
    "high edge, worse outside": ([(1.99526231e9, -18.0), (2.11348904e9, -10.0)], -18.0),
}


@pytest.mark.parametrize("case", sorted(S12_EDGES))
def test_sparam_s12_band_edges(tmp_path, case):
    overrides, expected = S12_EDGES[case]
    print(f"sparam S12: {case}, expecting {expected} dB")
    write_sparam(tmp_path, s12_db=overrides)
    assert datasheet.measure("sparam", tmp_path)["s12_max_db"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("missing", [50e6, 100e6, 1e9, 2e9])
def test_sparam_missing_point_fails(tmp_path, missing):
    print(f"sparam without the exact point at {missing / 1e6:g} MHz must fail")
    write_sparam(tmp_path, edges=[edge for edge in EDGES if edge != missing])
    with pytest.raises(MeasureError):
        datasheet.measure("sparam", tmp_path)
    assert_cli_fails("sparam", tmp_path)


@pytest.mark.parametrize("damage", ["missing forward", "missing reverse", "nan", "short row",
                                    "other frequencies"])
def test_sparam_damaged_fails(tmp_path, damage):
    print(f"sparam with {damage} must fail")
    write_sparam(tmp_path)
    forward = tmp_path / "sparam_fwd.txt"
    reverse = tmp_path / "sparam_rev.txt"
    if damage == "missing forward":
        forward.unlink()
    elif damage == "missing reverse":
        reverse.unlink()
    elif damage == "nan":
        lines = reverse.read_text().splitlines()
        lines[4] = " ".join(lines[4].split()[:-1] + ["nan"])
        reverse.write_text("\n".join(lines) + "\n")
    elif damage == "short row":
        lines = forward.read_text().splitlines()
        lines[9] = " ".join(lines[9].split()[:-1])
        forward.write_text("\n".join(lines) + "\n")
    else:
        lines = reverse.read_text().splitlines()
        tokens = lines[3].split()
        tokens[0] = f"{float(tokens[0]) * 1.01:.10e}"
        lines[3] = " ".join(tokens)
        reverse.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        datasheet.measure("sparam", tmp_path)
    assert_cli_fails("sparam", tmp_path)


# compression

A1 = 2.5
P1DB_DBM = {"1g": -9.0, "200m": -13.0}
FREQUENCIES = {"1g": 1e9, "200m": 200e6}
LEVELS = [-30] + list(range(-20, 1, 2))


def cubic_coefficient(p1db_dbm):
    """a3 of a1 x + a3 x^3 whose fundamental falls 1 dB at p1db_dbm of available power."""
    amplitude_squared = 8 * 50 * 1e-3 * 10 ** (p1db_dbm / 10)
    return -(1 - 10 ** (-1 / 20)) * 4 / 3 * A1 / amplitude_squared


def write_levels(folder, levels=LEVELS, order=None, linear=False, drift=2e-3,
                 samples_per_period=40, periods=25):
    """One record a level and tone of a memoryless cubic, on an uneven grid with a drifting baseline."""
    generator = np.random.default_rng(7)
    order = list(range(len(levels))) if order is None else order
    for label, frequency in FREQUENCIES.items():
        a3 = 0.0 if linear else cubic_coefficient(P1DB_DBM[label])
        for index, level in zip(order, levels):
            amplitude = math.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10))
            count = samples_per_period * periods
            time = np.cumsum(generator.uniform(0.5, 1.5, count))
            time = np.concatenate([[0.0], time * (periods / frequency / time[-1])])
            emf = amplitude * np.sin(2 * np.pi * frequency * time + 0.3)
            out = 0.5 + drift * time / time[-1] + A1 * emf + a3 * emf ** 3
            write_table(folder / f"compression_{label}_{index + 1}.txt", "time", ["v(emf)", "v(out)"],
                        [(time, {"v(emf)": emf, "v(out)": out})], False)


def test_compression_known_answer(tmp_path):
    print(f"compression: cubics with their 1 dB points at {P1DB_DBM} dBm, levels -30 and -20 to 0 dBm")
    write_levels(tmp_path)
    figures = datasheet.measure("compression", tmp_path)
    print(f"  {figures}")
    for label, suffix in (("1g", ""), ("200m", "_200m")):
        assert figures[f"p1db{suffix}_dbm"] == pytest.approx(P1DB_DBM[label], abs=0.15)
        reference = 8 * 50 * 1e-3 * 10 ** (LEVELS[0] / 10)
        small = A1 + 0.75 * cubic_coefficient(P1DB_DBM[label]) * reference
        assert figures[f"gain_small{suffix}_db"] == pytest.approx(20 * math.log10(small), abs=0.003)
        amplitude = math.sqrt(8 * 50 * 1e-3 * 10 ** (P1DB_DBM[label] / 10))
        assert figures[f"out_p1db{suffix}_mv"] == pytest.approx(A1 * 10 ** (-1 / 20) * amplitude * 1e3,
                                                                rel=0.03)


def test_compression_files_in_any_order(tmp_path):
    print("compression: levels written in reverse file order give the same point")
    write_levels(tmp_path, order=list(range(len(LEVELS)))[::-1])
    assert datasheet.measure("compression", tmp_path)["p1db_dbm"] == pytest.approx(P1DB_DBM["1g"], abs=0.15)


@pytest.mark.parametrize("first, second", [(-12.0, -6.0), (-6.0, -12.0)])
def test_compression_first_crossing(first, second):
    print(f"compression: gain falls 1 dB at {first} and at {second} dBm, the lower one counts")
    inputs = [-30, -20, -16, -12, -8, -6, -4]
    gains = [10.0] * len(inputs)
    for index, level in enumerate(inputs):
        if level in (first, second):
            gains[index] = 8.5
        elif level > max(first, second):
            gains[index] = 7.0
    levels = [{"input_dbm": level, "gain_db": gain, "output_v": 0.1} for level, gain in zip(inputs, gains)]
    point, _ = datasheet.compression_point(levels)
    earlier = min(first, second)
    before = inputs[inputs.index(earlier) - 1]
    assert point == pytest.approx(before + (earlier - before) / 1.5, abs=1e-9)


def test_compression_expansion_first():
    print("compression: a gain that rises 0.5 dB before it falls is judged against the lowest level")
    levels = [{"input_dbm": level, "gain_db": gain, "output_v": 0.1}
              for level, gain in zip([-30, -20, -10, 0], [10.0, 10.5, 9.5, 8.0])]
    point, _ = datasheet.compression_point(levels)
    assert point == pytest.approx(-10 + 10 * 0.5 / 1.5, abs=1e-9)


def test_compression_never_compresses_fails(tmp_path):
    print("compression: a linear stage has no 1 dB point in the sweep, which must fail")
    write_levels(tmp_path, linear=True)
    with pytest.raises(MeasureError, match="never falls"):
        datasheet.measure("compression", tmp_path)
    assert_cli_fails("compression", tmp_path)


def test_compression_reference_too_high_fails(tmp_path):
    print("compression: a sweep that starts 6 dB under the 1 dB point has no small-signal reference")
    write_levels(tmp_path, levels=[-15 + 0.5 * index for index in range(12)])
    with pytest.raises(MeasureError):
        datasheet.measure("compression", tmp_path)


@pytest.mark.parametrize("damage", ["missing level", "missing tone", "strided", "short record", "garbled",
                                    "same level"])
def test_compression_damaged_fails(tmp_path, damage):
    print(f"compression with {damage} must fail")
    if damage == "strided":
        write_levels(tmp_path, samples_per_period=8)
    elif damage == "short record":
        write_levels(tmp_path, periods=8)
    elif damage == "same level":
        write_levels(tmp_path, levels=LEVELS[:-1] + [LEVELS[-2]])
    else:
        write_levels(tmp_path)
    if damage == "missing level":
        (tmp_path / "compression_1g_12.txt").unlink()
    elif damage == "missing tone":
        for path in tmp_path.glob("compression_200m_*.txt"):
            path.unlink()
    elif damage == "garbled":
        path = tmp_path / "compression_1g_5.txt"
        path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(MeasureError):
        datasheet.measure("compression", tmp_path)
    assert_cli_fails("compression", tmp_path)


def test_cli_unknown_bench(tmp_path):
    assert_cli_fails("nobench", tmp_path)


# noise figure below 200 MHz

@pytest.mark.parametrize("inside, outside, expected", [
    ((199.526231e6, 3.6), (211.348904e6, 2.1), 3.6),
    ((199.526231e6, 3.6), (211.348904e6, 7.0), 3.6),
    ((50.1187234e6, 3.9), (44.6683592e6, 9.0), 3.9),
    ((50.1187234e6, 3.9), (44.6683592e6, 1.0), 3.9),
])
def test_rf_low_band_noise(tmp_path, inside, outside, expected):
    print(f"rf low-band NF: inside {inside}, outside {outside}, expecting {expected} dB")
    write_rf(tmp_path, nf_db=[inside, outside])
    figures = measure.measure("rf", tmp_path)
    print(f"  {figures['nf_low_max_db']:.4f} dB")
    assert figures["nf_low_max_db"] == pytest.approx(expected, abs=1e-6)

    # the upper band keeps its own worst
    upper = [value for point, value in (inside, outside) if 200e6 <= point <= 2e9]
    assert figures["nf_max_db"] == pytest.approx(max([2.0] + upper), abs=1e-6)


def test_rf_low_band_edge_interpolated_both_ways(tmp_path):
    print("rf low-band NF: a worse point just below 50 MHz raises the edge, one above it counts whole")
    write_rf(tmp_path, nf_db=[(47.3151259e6, 5.0)])
    below = measure.measure("rf", tmp_path)["nf_low_max_db"]
    write_rf(tmp_path, nf_db=[(50.1187234e6, 5.0)])
    above = measure.measure("rf", tmp_path)["nf_low_max_db"]
    print(f"  below {below:.4f} dB, above {above:.4f} dB")
    assert 2.0 < below < 5.0
    assert above == pytest.approx(5.0, abs=1e-6)


# Touchstone writer

def test_touchstone_round_trip(tmp_path):
    print("touchstone: a synthetic two-port written from bench tables reads back the same")
    write_sparam(tmp_path)
    path = tmp_path / "out" / "lna_tt.s2p"
    touchstone.write_touchstone(tmp_path, path, "synthetic two-port\ncorner tt")
    text = path.read_text()
    assert text.startswith("!synthetic two-port\n!corner tt\n")
    assert "# Hz S RI R 50" in text
    read = skrf.Network(str(path))
    frequency = np.unique(np.concatenate([SPARAM_SWEEP, EDGES]))
    assert read.f == pytest.approx(frequency, rel=1e-7)
    assert np.allclose(read.s, synthetic_s(frequency), atol=1e-7)
    assert np.allclose(read.z0, 50)

    # S21 and S12 must not trade places
    row = int(np.argmin(np.abs(read.f - 1e9)))
    assert abs(read.s[row, 1, 0]) > 10 * abs(read.s[row, 0, 1])


def test_touchstone_rejects_bad_network():
    print("touchstone: falling frequencies, a wrong shape and a nan are refused")
    s = np.zeros((3, 2, 2), dtype=complex)
    with pytest.raises(MeasureError):
        touchstone.network([1e9, 2e9, 1.5e9], s, "falling")
    with pytest.raises(MeasureError):
        touchstone.network([1e9, 2e9], s, "shape")
    s[1, 0, 0] = np.nan
    with pytest.raises(MeasureError):
        touchstone.network([1e9, 2e9, 3e9], s, "nan")


def test_touchstone_missing_tables_fail(tmp_path):
    print("touchstone: no bench tables, no file")
    with pytest.raises(MeasureError):
        touchstone.write_touchstone(tmp_path, tmp_path / "lna_tt.s2p")
    assert not (tmp_path / "lna_tt.s2p").exists()


def test_touchstone_corners_of_configuration():
    print("touchstone: the corners come from the configuration and the file that it includes")
    corners = touchstone.config_corners("signoff/lna.toml")
    print(f"  {corners}")
    assert corners[0] == "tt"
    assert {"tt", "slow_cold", "fast_hot"} <= set(corners)
    assert len(corners) == len(set(corners))
