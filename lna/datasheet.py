"""Datasheet figures from ngspice tables"""

import math
import sys
from pathlib import Path

import numpy as np

from lna import measure as common
from lna.measure import (GHZ, MHZ, NS, RS, MeasureError, band_rows, db20, exact_rows,
                         read_table, same_frequencies)

# Run views

def cell_views(path):
    """The view of each cell, from the title lines of the cells that signoff wrote."""
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    views = []
    lines = path.read_text().splitlines()
    for line, following in zip(lines, lines[1:]):
        words = following.split()
        if not line.startswith("* ") or len(words) < 2 or words[0].lower() != ".subckt":
            continue
        title = line[2:].strip()
        if title.split(",")[0] == words[1]:
            views.append(title if "," in title else f"{title}, schematic")
    if not views:
        raise MeasureError(f"{path}: no cell titles")
    return "; ".join(views)


def core_view(folder):
    """'extracted' or 'schematic', for lna_core in one bench run."""
    views = cell_views(Path(folder) / "cells.spice")
    if "lna_core, extracted" in views:
        return "extracted"
    if "lna_core, schematic" in views:
        return "schematic"
    raise MeasureError(f"{folder}: no lna_core in the cells")


# sparam bench

SPARAM_FILES = ("sparam_fwd.txt", "sparam_rev.txt")
SPARAM_NAMES = ["v(port1)", "v(port2)"]
ZOUT_POINTS = {"100m": 100 * MHZ, "1g": 1 * GHZ, "2g": 2 * GHZ}
LOAD_RESISTANCE = 1e3
LOAD_CAPACITANCE = 0.3e-12


def read_sparam(folder):
    """Frequencies and S-parameters (n x 2 x 2) from the two driven runs."""
    folder = Path(folder)
    forward = read_table(folder / SPARAM_FILES[0], "frequency", SPARAM_NAMES, True)
    reverse = read_table(folder / SPARAM_FILES[1], "frequency", SPARAM_NAMES, True)
    frequency = forward["frequency"]
    same_frequencies(frequency, reverse["frequency"], "sparam")
    if np.any(frequency <= 0):
        raise MeasureError("sparam: a frequency is not positive")

    # Each port is a 1 V EMF behind 50 ohm, so the incident wave is half the EMF
    # and b = v - 1/2 at the driven port, b = v at the other.
    s = np.empty((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0] = 2 * forward["v(port1)"] - 1
    s[:, 1, 0] = 2 * forward["v(port2)"]
    s[:, 0, 1] = 2 * reverse["v(port1)"]
    s[:, 1, 1] = 2 * reverse["v(port2)"] - 1
    return frequency, s


def output_impedance(s22):
    """Impedance into port 2 with port 1 terminated in 50 ohm."""
    if np.any(np.abs(1 - s22) < 1e-12):
        raise MeasureError("sparam: S22 is 1, the output is open")
    return RS * (1 + s22) / (1 - s22)


def load_voltage_gain(s, load):
    """Voltage gain from port 1 to port 2 with port 2 ended in the load impedance."""
    reflection = (load - RS) / (load + RS)
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    input_reflection = s11 + s12 * s21 * reflection / (1 - s22 * reflection)
    return s21 * (1 + reflection) / ((1 - s22 * reflection) * (1 + input_reflection))


def measure_sparam(folder):
    frequency, s = read_sparam(folder)
    for edge in (50 * MHZ, 2 * GHZ):
        exact_rows(frequency, edge, "sparam_fwd.txt")
    band = band_rows(frequency, 50 * MHZ, 2 * GHZ)
    one_ghz = exact_rows(frequency, 1 * GHZ, "sparam_fwd.txt")
    figures = {
        "s11_max_db": float(np.max(db20(s[band, 0, 0], "sparam S11"))),
        "s21_1g_db": float(np.min(db20(s[one_ghz, 1, 0], "sparam S21"))),
        "s12_max_db": float(np.max(db20(s[band, 0, 1], "sparam S12"))),
        "s22_max_db": float(np.max(db20(s[band, 1, 1], "sparam S22"))),
    }

    # output impedance as magnitude and as parallel R and C
    for label, point in ZOUT_POINTS.items():
        row = exact_rows(frequency, point, "sparam_fwd.txt")[0]
        impedance = output_impedance(s[row, 1, 1])
        admittance = 1 / impedance
        figures[f"zout_{label}_ohm"] = float(abs(impedance))
        figures[f"rout_{label}_ohm"] = float(1 / admittance.real)
        figures[f"cout_{label}_pf"] = float(admittance.imag / (2 * np.pi * point) * 1e12)

    # gain into the mixer load, to compare with the rf bench
    load = 1 / (1 / LOAD_RESISTANCE + 2j * np.pi * frequency[one_ghz] * LOAD_CAPACITANCE)
    gain = load_voltage_gain(s[one_ghz], load)
    figures["load_gain_1g_db"] = float(np.min(db20(gain, "sparam load gain")))
    return figures


# compression bench

COMPRESSION_TONES = {"1g": 1 * GHZ, "200m": 200 * MHZ}
COMPRESSION_LEVELS = 12
FIT_PERIODS = 10
FIT_HARMONICS = 5
BASELINE_ORDER = 3
MIN_SAMPLES_PER_PERIOD = 16
COMPRESSION_DB = 1.0


def tone_fit(time, signal, frequency, periods, what):
    """Fundamental amplitude over the last whole periods, with harmonics and a cubic baseline."""
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{what}: time is not monotonic")
    window = periods / frequency
    if time[-1] - time[0] < window * (1 - 1e-6):
        raise MeasureError(f"{what}: record of {(time[-1] - time[0]) / NS:.3f} ns is shorter "
                           f"than {periods} tone periods")
    inside = time >= time[-1] - window - 1e-15
    samples = np.count_nonzero(inside)
    if samples < MIN_SAMPLES_PER_PERIOD * periods:
        raise MeasureError(f"{what}: {samples} samples over {periods} tone periods, "
                           f"fewer than {MIN_SAMPLES_PER_PERIOD} a period")

    # fit baseline and harmonics together
    local = time[inside]
    relative = (local - local[0]) / window - 0.5
    columns = [relative ** power for power in range(BASELINE_ORDER + 1)]
    for harmonic in range(1, FIT_HARMONICS + 1):
        phase = 2 * np.pi * harmonic * frequency * local
        columns += [np.cos(phase), np.sin(phase)]
    basis = np.column_stack(columns)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, signal[inside], rcond=None)
    if rank < basis.shape[1]:
        raise MeasureError(f"{what}: the tone fit is degenerate")
    first = BASELINE_ORDER + 1
    return math.hypot(coefficients[first], coefficients[first + 1])


def compression_level(path, tone):
    table = read_table(path, "time", ["v(emf)", "v(out)"], False)
    name = Path(path).name
    source = tone_fit(table["time"], table["v(emf)"], tone, FIT_PERIODS, name)
    output = tone_fit(table["time"], table["v(out)"], tone, FIT_PERIODS, name)
    if source <= 0 or output <= 0:
        raise MeasureError(f"{name}: zero tone amplitude")
    return {
        "input_dbm": 10 * math.log10(source ** 2 / (8 * RS) / 1e-3),
        "gain_db": 20 * math.log10(output / source),
        "output_v": output,
    }


def read_compression(folder, label):
    """Every level of one tone's sweep, in rising input power."""
    folder = Path(folder)
    tone = COMPRESSION_TONES[label]
    levels = [compression_level(folder / f"compression_{label}_{index}.txt", tone)
              for index in range(1, COMPRESSION_LEVELS + 1)]
    levels.sort(key=lambda level: level["input_dbm"])
    steps = np.diff([level["input_dbm"] for level in levels])
    if np.any(steps < 0.1):
        raise MeasureError("compression: two levels have the same input power")
    return levels


def compression_point(levels, compression_db=COMPRESSION_DB):
    """Input power where the gain first falls compression_db under the lowest level's gain."""
    reference = levels[0]["gain_db"]
    target = reference - compression_db
    for below, above in zip(levels, levels[1:]):
        if above["gain_db"] <= target:
            # interpolate in dB between the two levels
            fraction = (below["gain_db"] - target) / (below["gain_db"] - above["gain_db"])
            input_dbm = below["input_dbm"] + fraction * (above["input_dbm"] - below["input_dbm"])
            output_db = (20 * math.log10(below["output_v"])
                         + fraction * (20 * math.log10(above["output_v"] / below["output_v"])))
            if input_dbm - levels[0]["input_dbm"] < 10:
                raise MeasureError(
                    f"compression: the reference level {levels[0]['input_dbm']:.1f} dBm lies less "
                    f"than 10 dB under the compression point {input_dbm:.1f} dBm")
            return input_dbm, 10 ** (output_db / 20)
    raise MeasureError(
        f"compression: the gain never falls {compression_db:g} dB under {reference:.2f} dB "
        f"up to {levels[-1]['input_dbm']:.1f} dBm")


def measure_compression(folder):
    figures = {}
    for label in COMPRESSION_TONES:
        levels = read_compression(folder, label)
        p1db_dbm, output_v = compression_point(levels)
        suffix = "" if label == "1g" else f"_{label}"
        figures.update({
            f"p1db{suffix}_dbm": p1db_dbm,
            f"out_p1db{suffix}_mv": output_v * 1e3,
            f"gain_small{suffix}_db": levels[0]["gain_db"],
            f"gain_top{suffix}_db": levels[-1]["gain_db"],
        })
    return figures


BENCHES = {
    "sparam": measure_sparam,
    "compression": measure_compression,
}


def measure(bench, folder):
    return common.measure(bench, folder, BENCHES)


def main(argv=None):
    return common.main(argv, BENCHES, "lna.datasheet")


if __name__ == "__main__":
    sys.exit(main())
