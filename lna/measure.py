"""Bench figures from ngspice tables"""

import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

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

def noise_figure(spectrum, resistance):
    """NF from the added noise referred to the source EMF, with the source at 290 K."""
    return 10 * np.log10(1 + spectrum ** 2 / (4 * BOLTZMANN * T0 * resistance))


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
    nf_db = noise_figure(noise["inoise_spectrum"], RS)
    noise_band = band_rows(noise["frequency"], 200 * MHZ, 2 * GHZ)
    noise_1g = exact_rows(noise["frequency"], 1 * GHZ, "rf_noise.txt")
    low_band = band_rows(noise["frequency"], 50 * MHZ, 200 * MHZ)
    low_edge = log_interpolate(noise["frequency"], nf_db, 50 * MHZ, "rf_noise.txt")

    # take the worst of duplicate rows at exact points
    return {
        "s11_max_db": float(np.max(s11_db[band])),
        "gain_min_db": float(np.min(gain_db[band])),
        "gain_1g_db": float(np.min(gain_db[one_ghz])),
        "nf_max_db": float(np.max(nf_db[noise_band])),
        "nf_1g_db": float(np.max(nf_db[noise_1g])),
        "nf_low_max_db": float(max(np.max(nf_db[low_band]), low_edge)),
    }


def log_interpolate(scale, values, point, what):
    """Value at one frequency, linear in log frequency between its neighbours."""
    # The noise sweep has no point at exactly 50 MHz, so the band edge is
    # taken between the sweep points that bracket it.
    below = np.flatnonzero(scale <= point * (1 + MATCH))
    above = np.flatnonzero(scale >= point * (1 - MATCH))
    if below.size == 0 or above.size == 0:
        raise MeasureError(f"{what}: no points on both sides of {point:.6g}")
    low, high = below[-1], above[0]
    if scale[high] <= scale[low]:
        return float(values[low])
    fraction = math.log(point / scale[low]) / math.log(scale[high] / scale[low])
    return float(values[low] + fraction * (values[high] - values[low]))


# iip3 bench

WINDOW_PERIOD = 50 * NS
POINTS_PER_PERIOD = 4096
HARMONIC_LIMIT = 5 * GHZ
BASELINE_ORDER = 3
TONES = (840 * MHZ, 860 * MHZ)
PRODUCTS = (820 * MHZ, 880 * MHZ)
FLOOR_MARGIN_DB = 20.0
SLOPE_TOLERANCE_DB = 0.5


def whole_periods(time, what):
    """Whole 50 ns periods at the end of a record, which may fall 1 ps short."""
    duration = time[-1] - time[0]
    periods = math.floor((duration + 1e-12) / WINDOW_PERIOD)
    if periods < 1:
        raise MeasureError(f"{what}: record of {duration / NS:.6f} ns is shorter than a 50 ns period")
    return periods


def tone_amplitudes(time, signal, frequencies, what):
    """Peak amplitudes from a least-squares fit of the whole periodic response."""
    periods = whole_periods(time, what)
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{what}: time is not monotonic")

    # Resample onto exactly k periods ending at the last sample. A window a
    # fraction of a picosecond off otherwise leaks the DC level of out into
    # every bin. Linear interpolation between the solver's steps would add about
    # 25 nV to every bin at -50 dBm, so a cubic spline is used.
    distinct = np.append(np.diff(time) > 0, True)
    count = periods * POINTS_PER_PERIOD
    window = periods * WINDOW_PERIOD
    grid = time[-1] - window + np.arange(count) * (window / count)
    uniform = CubicSpline(time[distinct], signal[distinct])(grid)

    # Fit every multiple of the tone spacing together with a cubic baseline.
    # The baseline takes the slow settling of the coupling networks. It is
    # not orthogonal to the tones, so a product left out of the fit would
    # move it and leak into the IM3 bins, well above the solver's own error.
    bins = [round(frequency * window) for frequency in frequencies]
    if any(abs(bin_ - frequency * window) > 1e-6 or bin_ >= count // 2
           for bin_, frequency in zip(bins, frequencies)):
        raise MeasureError(f"{what}: a fitted frequency is not a bin of the window")
    harmonics = periods * np.arange(1, round(HARMONIC_LIMIT * WINDOW_PERIOD) + 1)
    fitted = np.union1d(harmonics, bins)

    # Every fitted frequency is a bin of the window, so the fit splits into
    # the baseline, solved from what the bins leave, and the bins themselves.
    relative = (grid - grid[0]) / window - 0.5
    baseline = np.column_stack([relative ** power for power in range(BASELINE_ORDER + 1)])
    spectrum = np.fft.rfft(uniform)[fitted]
    baseline_spectrum = np.fft.rfft(baseline, axis=0)[fitted]
    normal = baseline.T @ baseline - 2 / count * np.real(baseline_spectrum.conj().T @ baseline_spectrum)
    right = baseline.T @ uniform - 2 / count * np.real(baseline_spectrum.conj().T @ spectrum)
    if np.linalg.cond(normal) > 1e12:
        raise MeasureError(f"{what}: the baseline fit is degenerate")
    residual = spectrum - baseline_spectrum @ np.linalg.solve(normal, right)
    amplitudes = 2 / count * np.abs(residual)
    return [float(amplitudes[np.searchsorted(fitted, bin_)]) for bin_ in bins]


def empty_bins(periods, what):
    """Frequencies beside the IM3 products where a periodic response has nothing."""
    # The drive repeats every 50 ns, so every product of the stage lies on a
    # multiple of 20 MHz. A window of k periods resolves 20/k MHz, and the
    # bins between are filled only by the solver's error and by settling.
    if periods < 2:
        raise MeasureError(f"{what}: a window of one 50 ns period has no empty bin to show the floor")
    spacing = TONES[1] - TONES[0]
    return [product + sign * spacing / periods for product in PRODUCTS for sign in (-1, 1)]


def _dbm_available(amplitude):
    return 10 * math.log10(amplitude ** 2 / (8 * RS) / 1e-3)


def iip3_level(path):
    table = read_table(path, "time", ["v(emf)", "v(out)"], False)
    name = Path(path).name
    floor_bins = empty_bins(whole_periods(table["time"], name), name)
    tones = tone_amplitudes(table["time"], table["v(emf)"], TONES, name)
    output = tone_amplitudes(table["time"], table["v(out)"], TONES + PRODUCTS + tuple(floor_bins), name)
    if min(tones) <= 0 or min(output[:4]) <= 0:
        raise MeasureError(f"{name}: a tone or product has zero amplitude")
    input_dbm = (_dbm_available(tones[0]) + _dbm_available(tones[1])) / 2
    fundamental_db = 20 * math.log10(min(output[0], output[1]))
    im3_db = 20 * math.log10(max(output[2], output[3]))

    # floor the zero of an exact record at -300 dB
    floor_db = 20 * math.log10(max(max(output[4:]), 1e-15))
    if im3_db - floor_db < FLOOR_MARGIN_DB:
        raise MeasureError(
            f"{name}: IM3 of {im3_db:.1f} dB is only {im3_db - floor_db:.1f} dB over the floor "
            f"of {floor_db:.1f} dB, less than {FLOOR_MARGIN_DB:.0f} dB, so it is no measurement")
    return {
        "input_dbm": input_dbm,
        "im3_db": im3_db,
        "floor_db": floor_db,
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
    if abs(im3_step - 3 * input_step) > SLOPE_TOLERANCE_DB:
        raise MeasureError(
            f"iip3: IM3 moved {im3_step:.3f} dB for {input_step:.3f} dB of input "
            f"(slope {im3_step / input_step:.3f}, expected 3)")
    return {
        "iip3_dbm": high["iip3_dbm"],
        "iip3_lo_dbm": low["iip3_dbm"],
        "im3_slope": im3_step / input_step,
        "im3_floor_db": low["floor_db"],
        "im3_floor_margin_db": low["im3_db"] - low["floor_db"],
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


def tone_gain(time, output, source, tone_start, what):
    """Gain in dB of the 1 GHz tone, fitted over whole periods from 20 ns after it starts."""
    period = 1 * NS
    end = time[-1]
    periods = math.floor((end - (tone_start + 20 * NS)) / period + 1e-6)
    if periods < 10:
        raise MeasureError(f"{what}: only {max(periods, 0)} tone periods after settling")
    fit = time >= end - periods * period - 1e-15

    # A solver that strides whole tone periods samples the sine at one phase.
    samples = np.count_nonzero(fit)
    if samples < 16 * periods:
        raise MeasureError(f"{what}: {samples} samples over {periods} tone periods, fewer than 16 a period")
    output_amplitude = fit_amplitude(time[fit], output[fit], 1 * GHZ)
    source_amplitude = fit_amplitude(time[fit], source[fit], 1 * GHZ)
    if output_amplitude <= 0 or source_amplitude <= 0:
        raise MeasureError(f"{what}: zero tone amplitude")
    return 20 * math.log10(output_amplitude / source_amplitude)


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

    return {
        "gain_db": tone_gain(time, table["v(out)"], table["v(rfin)"], tone_start, "function_tran.txt"),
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

STARTUP_EVENTS = ("slow", "fast", "brownout", "pause")
STARTUP_NAMES = ["v(vdd)", "v(out)", "i(vp1)", "i(vp2)", "i(vp3)", "i(vddx)"]
QUIET_WINDOW = 1 * US


def window_mean(time, values, span, what):
    """Time average over the last span of a record, edges interpolated."""
    start = time[-1] - span
    if time[0] > start:
        raise MeasureError(f"{what}: record is shorter than the {span / US:g} us window")
    inside = time > start
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"{what}: fewer than 10 samples in the last {span / US:g} us")
    edge_time = np.concatenate([[start], time[inside]])
    edge_values = np.concatenate([[np.interp(start, time, values)], values[inside]])
    return float(np.trapezoid(edge_values, edge_time) / span)


def measure_startup(folder):
    folder = Path(folder)
    bias = {}
    out = {}
    supply = {}
    for event in STARTUP_EVENTS:
        name = f"startup_{event}.txt"
        table = read_table(folder / name, "time", STARTUP_NAMES, False)
        bias[f"bias_{event}_ua"] = float(min(table[probe][-1] for probe in ("i(vp1)", "i(vp2)", "i(vp3)"))) * 1e6

        # A second state with M2 off holds out near vdd while the bias
        # currents still flow, so out and the supply current are read too.
        out[f"out_{event}_v"] = window_mean(table["time"], table["v(out)"], QUIET_WINDOW, name)
        supply[f"supply_{event}_ma"] = -window_mean(table["time"], table["i(vddx)"], QUIET_WINDOW, name) * 1e3
    return {
        "bias_ua": min(bias.values()),
        "out_min_v": min(out.values()),
        "out_max_v": max(out.values()),
        "supply_min_ma": min(supply.values()),
        "supply_max_ma": max(supply.values()),
        **bias,
        **out,
        **supply,
    }


# powerdown bench

POWERDOWN_NAMES = ["v(en)", "i(vddx)", "v(emf)", "v(rfin)", "stg", "v(out)", "i(vp1)", "i(vp2)", "i(vp3)"]
SLEEP_WINDOW = 2 * US
EDGE_GUARD = 100 * NS
SETTLE_BAND = 5e-3
SETTLED_WINDOW = 1 * US
SLOW_EDGE_MIN = 5 * US
TRANSIENT_OP = "transient op started"

# 25 nA into the 10 nF board capacitor, well under the 1 uA goal at tt
SLEEP_DRIFT = 5e-6


def en_crossings(time, en, what):
    """Crossings of half the highest en level, interpolated, as (time, rising)."""
    threshold = 0.5 * np.max(en)
    if threshold < 0.3:
        raise MeasureError(f"{what}: en never rises above {2 * threshold:.3f} V")
    high = en > threshold
    if high[0]:
        raise MeasureError(f"{what}: en is high at the start, so there is no sleep to read")
    edges = []
    for index in np.flatnonzero(high[:-1] != high[1:]):
        fraction = (threshold - en[index]) / (en[index + 1] - en[index])
        edges.append((time[index] + fraction * (time[index + 1] - time[index]), bool(high[index + 1])))
    return edges


def en_edges(time, en, what):
    """Half-level times of the first rise, the fall and the second rise of en."""
    edges = en_crossings(time, en, what)
    if [rising for _, rising in edges] != [True, False, True]:
        raise MeasureError(f"{what}: en must rise, fall and rise again, "
                           f"found {len(edges)} edges")
    return edges[0][0], edges[1][0], edges[2][0]


def rise_time(time, en, what):
    """Time for en to go from 10 to 90 percent of its highest level."""
    top = np.max(en)
    low = np.flatnonzero(en >= 0.1 * top)
    high = np.flatnonzero(en >= 0.9 * top)
    if low.size == 0 or high.size == 0 or low[0] == 0:
        raise MeasureError(f"{what}: en has no rising edge from low")
    start = np.interp(0.1 * top, en[low[0] - 1:low[0] + 1], time[low[0] - 1:low[0] + 1])
    end = np.interp(0.9 * top, en[high[0] - 1:high[0] + 1], time[high[0] - 1:high[0] + 1])
    return float(end - start)


def settle_time(time, values, start, end, what):
    """Time from start until values stay within the band of their level in the last window."""
    final = window_mean(time[time <= end], values[time <= end], SETTLED_WINDOW, what)
    inside = (time >= start) & (time <= end)
    outside = np.flatnonzero(inside & (np.abs(values - final) > SETTLE_BAND))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size or time[last] > end - 2 * SETTLED_WINDOW:
        raise MeasureError(f"{what}: not settled within 5 mV by {(end - start) / US:.3f} us "
                           f"after en rises, so the record is too short")

    # interpolate where the deviation enters the band
    before = abs(values[last] - final)
    after = abs(values[last + 1] - final)
    fraction = (before - SETTLE_BAND) / (before - after) if before != after else 0.0
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def check_operating_point(folder):
    """Refuse a run whose operating point ngspice replaced by a transient one."""
    # A transient operating point need not be the long-sleep state: the board
    # capacitor would still be charging while the sleep current is read.
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise MeasureError(f"{path}: missing, so the operating point cannot be checked")
    text = path.read_text(errors="replace").lower()
    if "initial transient solution" not in text:
        raise MeasureError(f"{path}: no operating point reported")
    if TRANSIENT_OP in text:
        raise MeasureError(f"{path}: ngspice replaced the operating point by a transient one, "
                           f"so the run does not start from the long sleep")


def wake_figures(time, table, start, end, what):
    """Settling time after one wake and the smallest bias current at its end."""
    times = [settle_time(time, table[node], start, end, f"{what} {node}")
             for node in ("v(rfin)", "stg", "v(out)")]
    settled = time <= end
    bias = [window_mean(time[settled], table[probe][settled], SETTLED_WINDOW, what)
            for probe in ("i(vp1)", "i(vp2)", "i(vp3)")]
    return max(times), min(bias)


def read_powerdown(path):
    table = read_table(path, "time", POWERDOWN_NAMES, False)
    if np.any(np.diff(table["time"]) <= 0):
        raise MeasureError(f"{path.name}: repeated time points, so the table holds more than one analysis")
    return table


def measure_powerdown(folder):
    folder = Path(folder)
    check_operating_point(folder)
    name = "powerdown_tran.txt"
    table = read_powerdown(folder / name)
    time = table["time"]
    wake_long, fall, wake_short = en_edges(time, table["v(en)"], name)

    # find the tone start after the second wake-up
    active = np.flatnonzero((np.abs(table["v(emf)"]) > 1e-9) & (time > wake_short))
    if active.size == 0:
        raise MeasureError(f"{name}: the tone never starts after the second wake-up")
    tone_start = time[active[0]]
    if np.any(np.abs(table["v(emf)"][time < tone_start]) > 1e-9):
        raise MeasureError(f"{name}: the source is not quiet before the tone")

    # read the supply current in the long sleep, with the board capacitor settled
    sleep_end = wake_long - EDGE_GUARD
    sleep = time <= sleep_end
    if time[0] > sleep_end - SLEEP_WINDOW:
        raise MeasureError(f"{name}: less than {SLEEP_WINDOW / US:g} us of sleep before en rises")
    current_ua = -window_mean(time[sleep], table["i(vddx)"][sleep], SLEEP_WINDOW, name) * 1e6
    if current_ua < -1e-3:
        raise MeasureError(f"{name}: the supply takes {-current_ua:.4g} uA back in the sleep, "
                           f"so the current probe is reversed")
    held = sleep & (time >= time[sleep][-1] - SLEEP_WINDOW)
    drift = float(np.ptp(table["v(rfin)"][held]))
    if drift > SLEEP_DRIFT:
        raise MeasureError(f"{name}: rfin moves {drift * 1e6:.2f} uV while the sleep current is read, "
                           f"so the board capacitor is still charging")
    rfin_sleep = float(table["v(rfin)"][sleep][-1])

    # time each wake-up and read the bias currents after it
    wake_long_s, bias_long = wake_figures(time, table, wake_long, fall - EDGE_GUARD,
                                          f"{name} after the long sleep")
    wake_short_s, bias_short = wake_figures(time, table, wake_short, tone_start - EDGE_GUARD,
                                            f"{name} after the short sleep")

    # time the wake on the slow en edge from its half level
    slow_name = "powerdown_slow.txt"
    slow = read_powerdown(folder / slow_name)
    edges = en_crossings(slow["time"], slow["v(en)"], slow_name)
    if [rising for _, rising in edges] != [True]:
        raise MeasureError(f"{slow_name}: en must rise once, found {len(edges)} edges")
    edge_us = rise_time(slow["time"], slow["v(en)"], slow_name) / US
    if edge_us < SLOW_EDGE_MIN / US:
        raise MeasureError(f"{slow_name}: en rises in {edge_us:.3f} us, so the edge is not slow")
    wake_slow_s, bias_slow = wake_figures(slow["time"], slow, edges[0][0], slow["time"][-1] - EDGE_GUARD,
                                          f"{slow_name} after the slow edge")

    return {
        "sleep_ua": current_ua,
        "wake_us": max(wake_long_s, wake_short_s, wake_slow_s) / US,
        "wake_long_us": wake_long_s / US,
        "wake_short_us": wake_short_s / US,
        "wake_slow_us": wake_slow_s / US,
        "slow_edge_us": edge_us,
        "bias_ua": min(bias_long, bias_short, bias_slow) * 1e6,
        "gain_db": tone_gain(time, table["v(out)"], table["v(rfin)"], tone_start, name),
        "rfin_sleep_v": rfin_sleep,
    }


BENCHES = {
    "rf": measure_rf,
    "iip3": measure_iip3,
    "supply": measure_supply,
    "function": measure_function,
    "stability": measure_stability,
    "startup": measure_startup,
    "powerdown": measure_powerdown,
}


def measure(bench, folder, benches=None):
    benches = BENCHES if benches is None else benches
    if bench not in benches:
        raise MeasureError(f"unknown bench '{bench}'")
    with np.errstate(all="ignore"):
        figures = benches[bench](folder)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{bench}: {name} is not finite")
    return figures


def main(argv=None, benches=None, program="lna.measure"):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) not in (1, 2):
        print(f"usage: python3 -m {program} BENCH [FOLDER]", file=sys.stderr)
        return 2
    bench = arguments[0]
    folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR", ".")
    print(f"measuring {bench} in {folder}")
    try:
        figures = measure(bench, folder, benches)
    except MeasureError as error:
        print(f"measure {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
