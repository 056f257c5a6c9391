"""Model parameter fits"""

import math

import numpy as np
from scipy.optimize import least_squares

LOWEST_POLE = 1e6
HIGHEST_POLE = 1e12
NOISE_REFERENCE = 1e9


class FitError(Exception):
    """A fit failed or left an error above its bound."""


# Rational functions

def rational_basis(frequency, poles, capacitance):
    """Columns 1, s and 1 / (1 + s / 2 pi f_k) of the model's admittance form."""
    s = 2j * np.pi * np.asarray(frequency)
    columns = [np.ones_like(s)]
    if capacitance:
        columns.append(s)
    columns += [1 / (1 + s / (2 * np.pi * pole)) for pole in poles]
    return np.column_stack(columns)


def rational_value(frequency, fit):
    poles = fit["poles"]
    basis = rational_basis(frequency, poles, fit["capacitance"] is not None)
    weights = [fit["constant"]]
    if fit["capacitance"] is not None:
        weights.append(fit["capacitance"])
    weights += list(fit["branches"])
    return basis @ np.array(weights)


def _linear_part(frequency, data, weight, poles, capacitance):
    basis = rational_basis(frequency, poles, capacitance) * weight[:, None]
    target = data * weight
    stacked = np.vstack([basis.real, basis.imag])
    right = np.concatenate([target.real, target.imag])
    scale = np.linalg.norm(stacked, axis=0)
    scale[scale == 0] = 1
    solution, *_ = np.linalg.lstsq(stacked / scale, right, rcond=None)
    solution = solution / scale
    residual = stacked @ solution - right
    return solution, residual


def fit_rational(frequency, data, poles, capacitance, weight=None):
    """Fit constant, optional capacitance and real poles in Hz; poles found by least squares."""
    frequency = np.asarray(frequency, dtype=float)
    data = np.asarray(data, dtype=complex)
    if weight is None:
        weight = 1 / np.maximum(np.abs(data), 1e-30)
    weight = np.asarray(weight, dtype=float)
    if not (np.all(np.isfinite(data)) and np.all(np.isfinite(weight))):
        raise FitError("non-finite data")

    # start from several pole spreads and keep the best
    best = None
    low = math.log10(max(frequency.min(), LOWEST_POLE))
    high = math.log10(min(frequency.max() * 10, HIGHEST_POLE))
    starts = []
    if poles:
        for shift in (0.0, 0.5, 1.0, -0.5):
            starts.append(np.linspace(low + shift, high + shift, poles + 2)[1:-1])
    else:
        starts.append(np.zeros(0))
    for start in starts:
        start = np.clip(start, math.log10(LOWEST_POLE) + 0.01, math.log10(HIGHEST_POLE) - 0.01)
        if poles:
            result = least_squares(
                lambda logs: _linear_part(frequency, data, weight, 10 ** logs, capacitance)[1],
                start, bounds=(math.log10(LOWEST_POLE), math.log10(HIGHEST_POLE)),
                x_scale=0.3, max_nfev=400)
            logs = result.x
        else:
            logs = start
        solution, residual = _linear_part(frequency, data, weight, 10 ** logs, capacitance)
        cost = float(np.sum(residual ** 2))
        if best is None or cost < best[0]:
            best = (cost, logs, solution)

    cost, logs, solution = best
    fit = {"poles": [float(pole) for pole in 10 ** logs], "constant": float(solution[0])}
    index = 1
    if capacitance:
        fit["capacitance"] = float(solution[1])
        index = 2
    else:
        fit["capacitance"] = None
    fit["branches"] = [float(value) for value in solution[index:]]
    fit["rms_error"] = math.sqrt(cost / len(frequency))
    return fit


def fit_rational_order(frequency, data, capacitance, most, target, weight=None):
    """Fewest poles, up to most, whose weighted rms error meets target."""
    fit = None
    for poles in range(0, most + 1):
        fit = fit_rational(frequency, data, poles, capacitance, weight)
        if fit["rms_error"] <= target:
            break
    return fit


# Noise

def noise_matrices(se, si, sc):
    """Cholesky factors (en, in1, in2) of a 2 x 2 noise matrix, clipped to be positive."""
    en = math.sqrt(max(se, 0.0))
    if en > 0:
        first = sc / en
    else:
        first = 0.0
    rest = max(si - first ** 2, 0.0)
    return en, first, math.sqrt(rest)


def noise_spectra(frequency, parameters):
    """Se, Si and the complex cross spectrum en in* of the model's noise parameters."""
    p = parameters
    quadrature = p.get("in_quadrature", 0.0)
    rise = (np.asarray(frequency) / NOISE_REFERENCE) ** 2
    flicker = (NOISE_REFERENCE / np.asarray(frequency)) ** p["flicker_exponent"]
    se = p["en_white"] ** 2 + p["en_rise"] ** 2 * rise + p["en_flicker"] ** 2 * flicker
    si = (p["in_white1"] ** 2 + p["in_white2"] ** 2
          + (p["in_rise1"] ** 2 + p["in_rise2"] ** 2) * rise
          + (p["in_flicker1"] ** 2 + p["in_flicker2"] ** 2) * flicker
          + quadrature ** 2 * rise)
    sc = (p["en_white"] * p["in_white1"] + p["en_rise"] * p["in_rise1"] * rise
          + p["en_flicker"] * p["in_flicker1"] * flicker
          - 1j * p["en_white"] * quadrature * np.sqrt(rise))
    return se, si, sc


NOISE_NAMES = ["en_white", "in_white1", "in_white2", "en_rise", "in_rise1", "in_rise2",
               "en_flicker", "in_flicker1", "in_flicker2", "in_quadrature"]


def equivalent_noise(frequency, impedance, parameters):
    """Noise referred to the source EMF, V2/Hz, for a source impedance that may be complex."""
    se, si, sc = noise_spectra(frequency, parameters)
    impedance = np.asarray(impedance)
    return se + np.abs(impedance) ** 2 * si + 2 * np.real(np.conj(impedance) * sc)


def fit_noise(frequency, impedance, spectrum, flicker_exponent=1.0):
    """Fit the model's noise parameters to EMF-referred spectra at several source impedances.

    frequency, impedance and spectrum are flat arrays of equal length; spectrum is V2/Hz.
    """
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    spectrum = np.asarray(spectrum, dtype=float)
    if np.any(spectrum <= 0) or not np.all(np.isfinite(spectrum)):
        raise FitError("noise spectrum is not positive and finite")
    if np.unique(np.round(impedance.real, 6)).size < 3:
        raise FitError("noise needs at least three source resistances")

    # Hold the quadrature part at zero when no source is reactive, because
    # real sources leave it indistinguishable from in_rise2.
    names = NOISE_NAMES
    if np.max(np.abs(impedance.imag)) < 0.1 * np.max(np.abs(impedance.real)):
        names = [name for name in NOISE_NAMES if name != "in_quadrature"]

    # Fit in volts, not volts squared, so the terms share one scale, and in
    # log so that every point weighs by its relative error.
    scale = math.sqrt(float(np.median(spectrum)))

    def unpack(values):
        parameters = dict.fromkeys(NOISE_NAMES, 0.0)
        parameters.update(zip(names, values * scale))
        for name in names:
            if name.startswith("in_"):
                parameters[name] /= 50.0
        parameters["flicker_exponent"] = flicker_exponent
        return parameters

    def residual(values):
        model = equivalent_noise(frequency, impedance, unpack(values))
        return np.log(np.maximum(model, 1e-300) / spectrum)

    # start from en and in of a plain 50 ohm noise
    start = np.array([0.5, 0.2, 0.2, 0.1, 0.05, 0.05, 0.1, 0.05, 0.05, 0.05])[:len(names)]
    result = least_squares(residual, start, x_scale=0.3, max_nfev=4000)
    parameters = unpack(result.x)
    error = np.abs(residual(result.x))
    parameters["rms_log_error"] = float(np.sqrt(np.mean(error ** 2)))
    parameters["max_log_error"] = float(np.max(error))
    return parameters


# Odd-order compression

def cubic_from_im3(ratio, amplitude):
    """k3 from the IM3 to tone ratio at the input amplitude of each tone (w = u - k3 u^3)."""
    if amplitude <= 0 or ratio <= 0:
        raise FitError("two-tone amplitude or IM3 ratio is not positive")
    return 4 * ratio / (3 * amplitude ** 2)


def quintic_from_compression(gain_ratio, amplitude, k3):
    """k5 from the large-signal to small-signal gain ratio of one tone of amplitude A."""
    # fundamental of u - k3 u^3 - k5 u^5 is A (1 - 3/4 k3 A^2 - 5/8 k5 A^4)
    if amplitude <= 0 or gain_ratio <= 0:
        raise FitError("compression amplitude or gain ratio is not positive")
    return (1 - gain_ratio - 0.75 * k3 * amplitude ** 2) / (0.625 * amplitude ** 4)


def fundamental_ratio(amplitude, k3, k5):
    return 1 - 0.75 * k3 * amplitude ** 2 - 0.625 * k5 * amplitude ** 4
