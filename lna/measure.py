"""Bench figures from ngspice tables"""

import math
import os
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
RS = 50.0
MATCH = 1e-9

MHZ = 1e6
GHZ = 1e9
NS = 1e-9
US = 1e-6


class MeasureError(Exception):
    """A bench table is missing, garbled or incomplete."""


# Table reader

def _parse_number(token, path, line_number):
    try:
        value = float(token)
    except ValueError:
        raise MeasureError(f"{path}:{line_number}: '{token}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}:{line_number}: non-finite value '{token}'")
    return value


def read_table(path, scale, names, complex_values):
    """Read a wrdata table; complex vectors take two columns with one name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    header = [scale]
    for name in names:
        header += [name, name] if complex_values else [name]

    rows = []
    block_rows = None
    with open(path, encoding="ascii", errors="replace") as handle:
        for line_number, line in enumerate(handle, 1):
            tokens = line.split()
            if not tokens:
                continue
            if tokens[0].lower() == scale or not _looks_numeric(tokens[0]):
                if [token.lower() for token in tokens] != header:
                    raise MeasureError(
                        f"{path}:{line_number}: header '{' '.join(tokens)}' "
                        f"is not '{' '.join(header)}'")
                if block_rows == 0:
                    raise MeasureError(f"{path}:{line_number}: block with no rows")
                block_rows = 0
                continue
            if block_rows is None:
                raise MeasureError(f"{path}:{line_number}: data before the header")
            if len(tokens) != len(header):
                raise MeasureError(
                    f"{path}:{line_number}: {len(tokens)} columns, expected {len(header)}")
            rows.append([_parse_number(token, path, line_number) for token in tokens])
            block_rows += 1

    if block_rows is None:
        raise MeasureError(f"{path}: empty")
    if block_rows == 0:
        raise MeasureError(f"{path}: last block has no rows")

    # sort blocks by the scale
    data = np.array(rows)
    data = data[np.argsort(data[:, 0], kind="stable")]
    table = {scale: data[:, 0]}
    column = 1
    for name in names:
        if complex_values:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def _looks_numeric(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


# Frequency and time helpers

def _matches(scale, value):
    return np.abs(scale - value) <= MATCH * abs(value)


def exact_rows(scale, value, what):
    rows = np.flatnonzero(_matches(scale, value))
    if rows.size == 0:
        raise MeasureError(f"{what}: no point at exactly {value:.6g}")
    return rows


def band_rows(scale, low, high):
    return (scale >= low * (1 - MATCH)) & (scale <= high * (1 + MATCH))


def same_frequencies(first, second, what):
    if first.size != second.size or not np.all(_matches(first, second)):
        raise MeasureError(f"{what}: the two tables have different frequencies")


def db20(values, what):
    magnitude = np.abs(values)
    if np.any(magnitude == 0) or not np.all(np.isfinite(magnitude)):
        raise MeasureError(f"{what}: zero or non-finite magnitude")
    return 20 * np.log10(magnitude)


# rf bench

def measure_rf(folder):
    folder = Path(folder)
    ac = read_table(folder / "rf_ac.txt", "frequency",
                    ["v(port)", "v(rfin)", "v(out)"], True)
    noise = read_table(folder / "rf_noise.txt", "frequency", ["inoise_spectrum"], False)
    frequency = ac["frequency"]
    for edge in (50 * MHZ, 200 * MHZ, 1 * GHZ, 2 * GHZ):
        exact_rows(frequency, edge, "rf_ac.txt")
    for edge in (200 * MHZ, 1 * GHZ, 2 * GHZ):
        exact_rows(noise["frequency"], edge, "rf_noise.txt")

    # compute reflection and gain
    s11_db = db20(2 * ac["v(port)"] - 1, "rf_ac.txt S11")
    gain_db = db20(ac["v(out)"] / ac["v(rfin)"], "rf_ac.txt gain")
    band = band_rows(frequency, 50 * MHZ, 2 * GHZ)
    one_ghz = exact_rows(frequency, 1 * GHZ, "rf_ac.txt")

    # The noise analysis refers the output noise to the source EMF itself, so
    # no ac row is needed; ngspice's ac and noise log sweeps place their points
    # differently.
    added = noise["inoise_spectrum"] ** 2
    nf_db = 10 * np.log10(1 + added / (4 * BOLTZMANN * T0 * RS))
    noise_band = band_rows(noise["frequency"], 200 * MHZ, 2 * GHZ)
    noise_1g = exact_rows(noise["frequency"], 1 * GHZ, "rf_noise.txt")

    # take the worst of duplicate rows at exact points
    return {
        "s11_max_db": float(np.max(s11_db[band])),
        "gain_min_db": float(np.min(gain_db[band])),
        "gain_1g_db": float(np.min(gain_db[one_ghz])),
        "nf_max_db": float(np.max(nf_db[noise_band])),
        "nf_1g_db": float(np.max(nf_db[noise_1g])),
    }


# iip3 bench

WINDOW_PERIOD = 50 * NS
POINTS_PER_PERIOD = 4096


def tone_amplitudes(time, signal, frequencies, what):
    """Peak amplitudes by a joint least-squares fit after uniform resampling."""
    duration = time[-1] - time[0]
    periods = round(duration / WINDOW_PERIOD)
    if periods < 1 or abs(duration - periods * WINDOW_PERIOD) > 1e-12:
        raise MeasureError(
            f"{what}: window of {duration / NS:.6f} ns is not a whole number of 50 ns periods")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{what}: time is not monotonic")

    # Resample onto exactly k periods ending at the last sample. A window a
    # fraction of a picosecond short otherwise leaks the DC level of out into
    # every bin, well above a -40 dBm IM3 product.
    count = periods * POINTS_PER_PERIOD
    window = periods * WINDOW_PERIOD
    grid = time[-1] - window + np.arange(count) * (window / count)
    uniform = np.interp(grid, time, signal)

    # Fit the tones together with a quadratic baseline. The slow settling of
    # the coupling networks is a drift across the window, and a plain DFT
    # leaks its ramp into the IM3 bins at the level of a -40 dBm product.
    relative = (grid - grid[0]) / window - 0.5
    columns = [np.ones(count), relative, relative ** 2]
    for frequency in frequencies:
        phase = 2 * np.pi * frequency * (grid - grid[0])
        columns += [np.cos(phase), np.sin(phase)]
    basis = np.column_stack(columns)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, uniform, rcond=None)
    if rank < basis.shape[1]:
        raise MeasureError(f"{what}: the tone fit is degenerate")
    return [math.hypot(coefficients[3 + 2 * index], coefficients[4 + 2 * index])
            for index in range(len(frequencies))]


def _dbm_available(amplitude):
    return 10 * math.log10(amplitude ** 2 / (8 * RS) / 1e-3)


def iip3_level(path):
    table = read_table(path, "time", ["v(emf)", "v(out)"], False)
    name = Path(path).name
    tones = tone_amplitudes(table["time"], table["v(emf)"], (840 * MHZ, 860 * MHZ), name)
    output = tone_amplitudes(table["time"], table["v(out)"],
                             (840 * MHZ, 860 * MHZ, 820 * MHZ, 880 * MHZ), name)
    if min(tones) <= 0 or min(output) <= 0:
        raise MeasureError(f"{name}: a tone or product has zero amplitude")
    input_dbm = (_dbm_available(tones[0]) + _dbm_available(tones[1])) / 2
    fundamental_db = 20 * math.log10(min(output[0], output[1]))
    im3_db = 20 * math.log10(max(output[2], output[3]))
    return {
        "input_dbm": input_dbm,
        "im3_db": im3_db,
        "iip3_dbm": input_dbm + (fundamental_db - im3_db) / 2,
    }


def measure_iip3(folder):
    folder = Path(folder)
    high = iip3_level(folder / "iip3_hi.txt")
    low = iip3_level(folder / "iip3_lo.txt")

    # check the third-order slope between the two levels
    input_step = high["input_dbm"] - low["input_dbm"]
    im3_step = high["im3_db"] - low["im3_db"]
    if abs(input_step) < 1:
        raise MeasureError(f"iip3: input levels differ by only {input_step:.3f} dB")
    if abs(im3_step - 3 * input_step) > 0.5:
        raise MeasureError(
            f"iip3: IM3 moved {im3_step:.3f} dB for {input_step:.3f} dB of input "
            f"(slope {im3_step / input_step:.3f}, expected 3)")
    return {
        "iip3_dbm": high["iip3_dbm"],
        "iip3_lo_dbm": low["iip3_dbm"],
        "im3_slope": im3_step / input_step,
    }


# supply bench

def measure_supply(folder):
    folder = Path(folder)
    signal = read_table(folder / "supply_signal.txt", "frequency", ["v(rfin)", "v(out)"], True)
    supply = read_table(folder / "supply_vdd.txt", "frequency", ["v(vddx)", "v(out)"], True)
    frequency = signal["frequency"]
    same_frequencies(frequency, supply["frequency"], "supply")
    for edge in (10 * MHZ, 2 * GHZ):
        exact_rows(frequency, edge, "supply_signal.txt")

    signal_db = db20(signal["v(out)"] / signal["v(rfin)"], "supply_signal.txt")
    supply_db = db20(supply["v(out)"] / supply["v(vddx)"], "supply_vdd.txt")
    band = band_rows(frequency, 10 * MHZ, 2 * GHZ)
    return {
        "margin_db": float(np.min(signal_db[band] - supply_db[band])),
        "supply_gain_max_db": float(np.max(supply_db[band])),
    }


# function bench

def fit_amplitude(time, signal, frequency):
    """Least-squares fit of a + b cos + c sin; returns the sine amplitude."""
    phase = 2 * np.pi * frequency * time
    basis = np.column_stack([np.ones_like(time), np.cos(phase), np.sin(phase)])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, signal, rcond=None)
    if rank < 3:
        raise MeasureError("function: too few samples for the sine fit")
    return math.hypot(coefficients[1], coefficients[2])


def measure_function(folder):
    names = ["v(vddx)", "i(vddx)", "v(emf)", "v(rfin)", "tap", "stg", "v(out)"]
    table = read_table(Path(folder) / "function_tran.txt", "time", names, False)
    time = table["time"]

    # find the tone start
    active = np.flatnonzero(np.abs(table["v(emf)"]) > 1e-9)
    if active.size == 0:
        raise MeasureError("function_tran.txt: the tone never starts")
    tone_start = time[active[0]]

    # check settling in the quiet window before the tone
    window_start = tone_start - 500 * NS
    if window_start < 1 * US - 1e-15:
        raise MeasureError(
            f"function_tran.txt: tone at {tone_start / US:.4f} us leaves no quiet window after the ramp")
    quiet = (time >= window_start) & (time < tone_start)
    if np.count_nonzero(quiet) < 10:
        raise MeasureError("function_tran.txt: fewer than 10 samples in the quiet window")
    spans = {name: float(np.ptp(table[name][quiet])) for name in ("v(rfin)", "tap", "stg")}
    if max(spans.values()) >= 5e-3:
        listing = ", ".join(f"{name} {span * 1e3:.3f} mV" for name, span in spans.items())
        raise MeasureError(f"function_tran.txt: not settled ({listing})")

    # average the supply power over the quiet window, edges interpolated
    power = table["v(vddx)"] * -table["i(vddx)"]
    edge_time = np.concatenate([[window_start], time[quiet], [tone_start]])
    edge_power = np.concatenate([[np.interp(window_start, time, power)], power[quiet],
                                 [power[active[0]]]])
    power_mw = np.trapezoid(edge_power, edge_time) / (tone_start - window_start) * 1e3

    # fit the gain over whole tone periods at the end
    period = 1 * NS
    end = time[-1]
    periods = math.floor((end - (tone_start + 20 * NS)) / period + 1e-6)
    if periods < 10:
        raise MeasureError(f"function_tran.txt: only {max(periods, 0)} tone periods after settling")
    fit = time >= end - periods * period - 1e-15
    output = fit_amplitude(time[fit], table["v(out)"][fit], 1 * GHZ)
    source = fit_amplitude(time[fit], table["v(rfin)"][fit], 1 * GHZ)
    if output <= 0 or source <= 0:
        raise MeasureError("function_tran.txt: zero tone amplitude")
    return {
        "gain_db": 20 * math.log10(output / source),
        "power_mw": float(power_mw),
        "settle_mv": max(spans.values()) * 1e3,
    }


# stability bench

def loop_gain(voltage_run, current_run):
    """Middlebrook's double injection from the two probe runs."""
    voltage_gain = -voltage_run["v(x)"] / voltage_run["v(rfin)"]
    current_gain = current_run["i(vmeas)"] / (1 - current_run["i(vmeas)"])
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def phase_margin(frequency, loop, what):
    """Smallest margin over every unity crossing; 180 if |T| stays below 1."""
    magnitude_db = db20(loop, what)
    above = magnitude_db >= 0
    if np.all(above):
        raise MeasureError(f"{what}: |T| >= 1 over the whole sweep")
    if above[-1]:
        raise MeasureError(f"{what}: |T| >= 1 at the top of the sweep, the crossing is not bracketed")
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if crossings.size == 0:
        return 180.0
    margins = []
    for index in crossings:
        # interpolate the crossing in log frequency
        fraction = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
        phase_low = np.angle(loop[index])
        step = np.angle(loop[index + 1] / loop[index])
        phase = phase_low + fraction * step
        phase = math.degrees(math.atan2(math.sin(phase), math.cos(phase)))
        if phase == -180.0:
            phase = 180.0
        margins.append(180.0 - abs(phase))
    return min(margins)


def measure_stability(folder):
    folder = Path(folder)
    names = ["v(rfin)", "v(x)", "i(vmeas)"]
    figures = {}
    margins = []
    for case in ("source", "open"):
        voltage_run = read_table(folder / f"stability_{case}_v.txt", "frequency", names, True)
        current_run = read_table(folder / f"stability_{case}_i.txt", "frequency", names, True)
        frequency = voltage_run["frequency"]
        same_frequencies(frequency, current_run["frequency"], f"stability {case}")
        loop = loop_gain(voltage_run, current_run)
        if not np.all(np.isfinite(loop)):
            raise MeasureError(f"stability {case}: non-finite loop gain")
        margins.append(phase_margin(frequency, loop, f"stability {case}"))
        first = exact_rows(frequency, 1 * MHZ, f"stability_{case}_v.txt")[0]
        figures[f"loop_gain_{case}_db"] = float(db20(loop[first], f"stability {case}"))
    return {"phase_margin_deg": min(margins), **figures}


# startup bench

def measure_startup(folder):
    folder = Path(folder)
    figures = {}
    for event in ("slow", "fast", "brownout", "pause"):
        table = read_table(folder / f"startup_{event}.txt", "time",
                           ["v(vdd)", "i(vp1)", "i(vp2)", "i(vp3)"], False)
        last = min(table[probe][-1] for probe in ("i(vp1)", "i(vp2)", "i(vp3)"))
        figures[f"bias_{event}_ua"] = float(last) * 1e6
    return {"bias_ua": min(figures.values()), **figures}


BENCHES = {
    "rf": measure_rf,
    "iip3": measure_iip3,
    "supply": measure_supply,
    "function": measure_function,
    "stability": measure_stability,
    "startup": measure_startup,
}


def measure(bench, folder):
    if bench not in BENCHES:
        raise MeasureError(f"unknown bench '{bench}'")
    with np.errstate(all="ignore"):
        figures = BENCHES[bench](folder)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{bench}: {name} is not finite")
    return figures


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) not in (1, 2):
        print("usage: python3 -m lna.measure BENCH [FOLDER]", file=sys.stderr)
        return 2
    bench = arguments[0]
    folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR", ".")
    print(f"measuring {bench} in {folder}")
    try:
        figures = measure(bench, folder)
    except MeasureError as error:
        print(f"measure {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
