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

# A branch larger than this many times the data's largest magnitude, at the
# pole's own rate, is taken as one half of a cancelling pair and the fit is
# not used.
BRANCH_LIMIT = 100.0
RELOCATIONS = 30


def rational_basis(frequency, poles, capacitance, pairs=()):
    """Columns 1, s, 1 / (1 + s / 2 pi f_k) and the two states of each complex pole pair.

    A pair (decay a, frequency b) in Hz has the pole p = 2 pi (-a + j b). Its
    states are scaled by |p| to be unit order at DC, so their columns are
    |p| / 2 (1/(s-p) + 1/(s-p*)) and |p| / 2j (1/(s-p) - 1/(s-p*)).
    """
    s = 2j * np.pi * np.asarray(frequency)
    columns = [np.ones_like(s)]
    if capacitance:
        columns.append(s)
    columns += [1 / (1 + s / (2 * np.pi * pole)) for pole in poles]
    for decay, oscillation in pairs:
        pole = 2 * np.pi * complex(-decay, oscillation)
        first = 1 / (s - pole)
        second = 1 / (s - np.conj(pole))
        columns.append(abs(pole) / 2 * (first + second))
        columns.append(abs(pole) / 2j * (first - second))
    return np.column_stack(columns)


def rational_value(frequency, fit):
    pairs = fit.get("pairs", [])
    basis = rational_basis(frequency, fit["poles"], fit["capacitance"] is not None, pairs)
    weights = [fit["constant"]]
    if fit["capacitance"] is not None:
        weights.append(fit["capacitance"])
    weights += list(fit["branches"])
    for branch in fit.get("pair_branches", []):
        weights += list(branch)
    return basis @ np.array(weights)


def _linear_part(frequency, data, weight, poles, capacitance, pairs=()):
    basis = rational_basis(frequency, poles, capacitance, pairs) * weight[:, None]
    target = data * weight
    stacked = np.vstack([basis.real, basis.imag])
    right = np.concatenate([target.real, target.imag])
    scale = np.linalg.norm(stacked, axis=0)
    scale[scale == 0] = 1
    solution, *_ = np.linalg.lstsq(stacked / scale, right, rcond=None)
    solution = solution / scale
    residual = stacked @ solution - right
    return solution, residual


def _relocate(frequency, data, weight, poles, capacitance):
    """Vector fitting: move the poles (rad/s, one entry per pair) to the zeros of sigma."""
    scale = 2 * np.pi * np.max(frequency)
    s = 2j * np.pi * frequency / scale
    poles = np.asarray(poles, dtype=complex) / scale
    for _ in range(RELOCATIONS):
        columns = []
        for pole in poles:
            if pole.imag == 0:
                columns.append(1 / (s - pole))
            else:
                columns.append(1 / (s - pole) + 1 / (s - np.conj(pole)))
                columns.append(1j / (s - pole) - 1j / (s - np.conj(pole)))
        states = np.column_stack(columns) if columns else np.zeros((s.size, 0))
        fixed = [np.ones_like(s)] + ([s] if capacitance else [])
        matrix = np.column_stack([states, *fixed, -data[:, None] * states]) * weight[:, None]
        stacked = np.vstack([matrix.real, matrix.imag])
        right = np.concatenate([(data * weight).real, (data * weight).imag])
        norm = np.linalg.norm(stacked, axis=0)
        norm[norm == 0] = 1
        solution = np.linalg.lstsq(stacked / norm, right, rcond=None)[0] / norm
        sigma = solution[-states.shape[1]:]

        # zeros of sigma from the real state-space form of the poles
        size = states.shape[1]
        matrix_a = np.zeros((size, size))
        vector_b = np.zeros(size)
        index = 0
        for pole in poles:
            if pole.imag == 0:
                matrix_a[index, index] = pole.real
                vector_b[index] = 1
                index += 1
            else:
                matrix_a[index:index + 2, index:index + 2] = [[pole.real, pole.imag],
                                                              [-pole.imag, pole.real]]
                vector_b[index] = 2
                index += 2
        zeros = np.linalg.eigvals(matrix_a - np.outer(vector_b, sigma))

        # keep them stable, one entry per pair
        real = np.abs(zeros.imag) < 1e-6 * np.abs(zeros)
        zeros = -np.abs(zeros.real) + 1j * np.where(real, 0.0, zeros.imag)
        poles = np.sort_complex(zeros[zeros.imag >= 0])
    return poles * scale


def _vector_starts(frequency, data, weight, states, capacitance):
    """Pole sets from vector fitting, each from its own starting spread."""
    low = math.log10(max(frequency.min(), LOWEST_POLE))
    high = math.log10(min(frequency.max() * 10, HIGHEST_POLE))
    found = []
    for shift in (0.0, 0.5):
        centres = 2 * np.pi * 10 ** np.linspace(low + shift, high + shift, states // 2 + 2)[1:-1]
        start = [complex(-centre / 100, centre) for centre in centres]
        if states % 2:
            start.append(-2 * np.pi * 10 ** ((low + high) / 2 + shift))
        try:
            found.append(_relocate(frequency, data, weight, start, capacitance))
        except np.linalg.LinAlgError:
            continue
    return found


def _bounded_logs(values):
    return np.clip(np.log10(np.maximum(values, LOWEST_POLE)),
                   math.log10(LOWEST_POLE) + 0.01, math.log10(HIGHEST_POLE) - 0.01)


def _pack(frequency, data, capacitance, poles, pairs, logs, solution, cost):
    fit = {"poles": [float(pole) for pole in 10 ** logs[:poles]],
           "pairs": [[float(10 ** logs[poles + 2 * k]), float(10 ** logs[poles + 2 * k + 1])]
                     for k in range(pairs)],
           "constant": float(solution[0])}
    index = 1
    if capacitance:
        fit["capacitance"] = float(solution[1])
        index = 2
    else:
        fit["capacitance"] = None
    fit["branches"] = [float(value) for value in solution[index:index + poles]]
    rest = solution[index + poles:]
    fit["pair_branches"] = [[float(rest[2 * k]), float(rest[2 * k + 1])] for k in range(pairs)]
    fit["rms_error"] = math.sqrt(cost / len(frequency))
    fit["sound"] = sound(fit, data)
    return fit


def sound(fit, data):
    """True when no branch exceeds BRANCH_LIMIT times the data's largest magnitude at its pole's rate."""
    largest = BRANCH_LIMIT * float(np.max(np.abs(data)))
    if any(abs(branch) > largest for branch in fit["branches"]):
        return False
    return all(math.hypot(*branch) / 2 <= largest for branch in fit.get("pair_branches", []))


def fit_rational(frequency, data, poles, capacitance, weight=None, pairs=0):
    """Fit constant, optional capacitance, real poles and complex pairs in Hz by least squares."""
    frequency = np.asarray(frequency, dtype=float)
    data = np.asarray(data, dtype=complex)
    if weight is None:
        weight = 1 / np.maximum(np.abs(data), 1e-30)
    weight = np.asarray(weight, dtype=float)
    if not (np.all(np.isfinite(data)) and np.all(np.isfinite(weight))):
        raise FitError("non-finite data")

    # Start from several pole spreads, then from the poles that vector fitting
    # finds when its real and pair counts match, and keep the best.
    low = math.log10(max(frequency.min(), LOWEST_POLE))
    high = math.log10(min(frequency.max() * 10, HIGHEST_POLE))
    starts = []
    for shift in (0.0, 0.5, 1.0, -0.5):
        real = np.linspace(low + shift, high + shift, poles + 2)[1:-1]
        centres = np.linspace(low + shift, high + shift, pairs + 2)[1:-1]
        paired = np.ravel([[centre - 1, centre] for centre in centres])
        starts.append(np.concatenate([real, paired]))
    if pairs:
        for found in _vector_starts(frequency, data, weight, poles + 2 * pairs, capacitance):
            real = np.sort(-found[found.imag == 0].real)
            complex_poles = found[found.imag > 0]
            if real.size == poles and complex_poles.size == pairs:
                paired = np.ravel([[-pole.real, pole.imag] for pole in complex_poles]) / (2 * np.pi)
                starts.append(np.concatenate([_bounded_logs(real / (2 * np.pi)), _bounded_logs(paired)]))
    if poles + pairs == 0:
        starts = [np.zeros(0)]

    def residual(logs):
        values = 10 ** logs
        return _linear_part(frequency, data, weight, values[:poles], capacitance,
                            values[poles:].reshape(-1, 2))[1]

    best = None
    for start in starts:
        start = np.clip(start, math.log10(LOWEST_POLE) + 0.01, math.log10(HIGHEST_POLE) - 0.01)
        logs = start
        if start.size:
            logs = least_squares(residual, start, bounds=(math.log10(LOWEST_POLE), math.log10(HIGHEST_POLE)),
                                 x_scale=0.3, max_nfev=400).x
        values = 10 ** logs
        solution, error = _linear_part(frequency, data, weight, values[:poles], capacitance,
                                       values[poles:].reshape(-1, 2))
        fit = _pack(frequency, data, capacitance, poles, pairs, logs, solution, float(np.sum(error ** 2)))
        rank = (not fit["sound"], fit["rms_error"])
        if best is None or rank < best[0]:
            best = (rank, fit)
    return best[1]


def fit_rational_order(frequency, data, capacitance, most, target, weight=None, most_pairs=0):
    """Fewest states, up to most real poles and most_pairs pairs, that meet target with sound branches.

    A pair counts as two states. Among fits of one size the lowest error wins,
    and a fit with cancelling branches is only returned when nothing sound is
    found, marked by sound = False.
    """
    best = None
    for states in range(0, most + 2 * most_pairs + 1):
        for pairs in range(0, min(states // 2, most_pairs) + 1):
            if states - 2 * pairs > most:
                continue
            fit = fit_rational(frequency, data, states - 2 * pairs, capacitance, weight, pairs)
            missed = fit["rms_error"] > target
            rank = (not fit["sound"], missed, 0 if missed else states, fit["rms_error"])
            if best is None or rank < best[0]:
                best = (rank, fit)
        if best[0][:2] == (False, False):
            break
    return best[1]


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
