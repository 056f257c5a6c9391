"""Model fit and compiled model tests"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lna import model, modelfit
from lna.measure import MeasureError
from lna.modelfit import FitError

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "lna.osdi"
FREQUENCY = 1e7 * 10 ** (np.arange(50) / 20)
NOISE_FREQUENCY = 1e7 * 10 ** (np.arange(48) / 20)

# Every recovered figure must lie within this share of the one that made the
# synthetic response, far tighter than a factor of two or a sign.
TOLERANCE = 0.01
NOISE_TOLERANCE = 0.03


def close(value, expected, tolerance=TOLERANCE):
    return abs(value - expected) <= tolerance * abs(expected)


# Synthetic responses

def synthetic_rational(constant, capacitance, branches, poles):
    fit = {"constant": constant, "capacitance": capacitance, "branches": branches, "poles": poles}
    return modelfit.rational_value(FREQUENCY, fit)


# reverse admittance of the synthetic two-port
REVERSE = (-0.15e-3, -0.14e-12, [-0.35e-3], [4e8])


def synthetic_ports():
    return {"y11": synthetic_rational(0.018, 0.4e-12, [-0.6e-3, 0.9e-3], [3e8, 2e9]),
            "y12": synthetic_rational(*REVERSE),
            "y21": synthetic_rational(0.15, None, [0.06, -0.02], [1.2e9, 5e9]),
            "y22": synthetic_rational(0.033, 0.25e-12, [-1.5e-3], [6e8])}


def synthetic_response():
    """A transistor run as the bench reads it, made from a known two-port."""
    s = 2j * np.pi * FREQUENCY
    load = 1e-3 + s * 0.3e-12
    ports = synthetic_ports()
    source = 1 / model.source_impedance(FREQUENCY, model.RS)
    gain = -ports["y21"] / (ports["y22"] + load)
    reverse = -ports["y12"] / (ports["y11"] + source)
    output = ports["y22"] + ports["y21"] * reverse
    die = synthetic_rational(0.4, 1e-12, [-0.39], [2e8])
    supply = synthetic_rational(-0.02, None, [-0.02], [4e8])
    bond = model.BOND_RESISTANCE + s * model.BOND_INDUCTANCE
    return {
        "frequency": FREQUENCY,
        "input": ports["y11"] + ports["y12"] * gain,
        "load": load,
        "output": output,
        "reverse": reverse,
        "gain": gain,
        "die_gain": -supply / (output + load),
        "die": die,
        "supply_gain": -supply / (output + load) / (1 + bond * die),
        "supply_current": 9.6e-3,
        "out_dc": 0.49,
        "rfin_dc": 0.56,
        "vdd_dc": 1.194,
    }


# Fits

def test_rational_fit_recovers_poles_and_branches():
    print("fitting a two-pole admittance with a capacitance")
    data = synthetic_rational(0.018, 0.4e-12, [-0.6e-3, 0.9e-3], [3e8, 2e9])
    fit = modelfit.fit_rational(FREQUENCY, data, 2, True)
    order = np.argsort(fit["poles"])
    poles = np.array(fit["poles"])[order]
    branches = np.array(fit["branches"])[order]
    print(f"poles {poles}, branches {branches}, capacitance {fit['capacitance']:.4g}")
    assert close(poles[0], 3e8) and close(poles[1], 2e9)
    assert close(branches[0], -0.6e-3) and close(branches[1], 0.9e-3)
    assert close(fit["constant"], 0.018)
    assert close(fit["capacitance"], 0.4e-12)


def pair_closed_form(frequency, cosine, sine, decay, oscillation):
    """Response of one pair section, from its pole and residue."""
    s = 2j * np.pi * np.asarray(frequency)
    pole = 2 * np.pi * complex(-decay, oscillation)
    residue = abs(pole) / 2 * complex(cosine, -sine)
    return residue / (s - pole) + np.conj(residue) / (s - np.conj(pole))


def test_rational_fit_recovers_a_complex_pair():
    print("fitting a transconductance with one real pole and one complex pair")
    data = 0.15 + 0.06 / (1 + 1j * FREQUENCY / 3e9) \
        + pair_closed_form(FREQUENCY, 0.013, 0.029, 180e6, 250e6)
    fit = modelfit.fit_rational_order(FREQUENCY, data, False, 4, 1e-4, None, 1)
    print(f"poles {fit['poles']}, branches {fit['branches']}, pairs {fit['pairs']}, "
          f"pair branches {fit['pair_branches']}, rms error {fit['rms_error']:.2e}")
    assert len(fit["poles"]) == 1 and len(fit["pairs"]) == 1 and fit["sound"]
    (decay, oscillation), (cosine, sine) = fit["pairs"][0], fit["pair_branches"][0]
    assert close(decay, 180e6) and close(oscillation, 250e6)
    assert close(cosine, 0.013) and close(sine, 0.029)
    assert close(fit["poles"][0], 3e9) and close(fit["branches"][0], 0.06)
    assert close(fit["constant"], 0.15)
    assert np.max(np.abs(modelfit.rational_value(FREQUENCY, fit) / data - 1)) <= TOLERANCE / 10


def test_cancelling_branches_are_not_sound():
    data = synthetic_rational(0.1, None, [0.05], [1e9])
    fit = {"constant": 0.1, "capacitance": None, "poles": [1e9, 2.95e9, 2.96e9],
           "branches": [0.05, -1432.0, 1432.0], "pairs": [], "pair_branches": []}
    assert not modelfit.sound(fit, data)
    fit.update({"poles": [1e9], "branches": [0.05], "pairs": [[2e8, 4e8]], "pair_branches": [[30.0, -40.0]]})
    assert not modelfit.sound(fit, data)
    fit["pair_branches"] = [[0.03, -0.04]]
    assert modelfit.sound(fit, data)


def test_two_port_from_the_bench_runs():
    print("recovering Y11, Y12, Y21 and Y22 from a synthetic signal and output run")
    truth = synthetic_ports()
    found = model.two_port(synthetic_response())
    for name, value in truth.items():
        error = np.max(np.abs(found[name] / value - 1))
        print(f"{name}: worst relative error {error:.2e}")
        assert error <= 1e-9


def test_linear_fit_recovers_the_reverse_admittance():
    print("fitting Y12 of a synthetic two-port")
    parameters, fits = model.fit_linear(synthetic_response())
    reverse = modelfit.rational_value(FREQUENCY, fits["reverse"])
    error = np.max(np.abs(reverse / synthetic_ports()["y12"] - 1))
    constant, capacitance, (branch,), (pole,) = REVERSE
    print(f"grev {parameters['grev']:.4g}, crev {parameters['crev']:.4g}, grev1 {parameters['grev1']:.4g} "
          f"at {parameters['frev1']:.4g} Hz, worst Y12 error {error:.2e}")
    assert error <= TOLERANCE / 10
    assert close(parameters["grev"], constant) and close(parameters["crev"], capacitance)
    assert close(parameters["grev1"], branch) and close(parameters["frev1"], pole)


def test_linear_fit_recovers_the_bench_response():
    print("fitting the bench's linear model to a synthetic transistor run")
    response = synthetic_response()
    parameters, fits = model.fit_linear(response)
    output = modelfit.rational_value(FREQUENCY, fits["output"])
    gain = -modelfit.rational_value(FREQUENCY, fits["gm"]) / (output + response["load"])
    admittance = modelfit.rational_value(FREQUENCY, fits["input"]) \
        + modelfit.rational_value(FREQUENCY, fits["reverse"]) * gain
    error = np.max(np.abs(gain / response["gain"] - 1))
    print(f"worst gain error {error:.2e}, worst admittance error "
          f"{np.max(np.abs(admittance / response['input'] - 1)):.2e}")
    assert error <= TOLERANCE / 10
    assert np.max(np.abs(admittance / response["input"] - 1)) <= TOLERANCE / 10

    # DC levels and the supply current split between the core and the load
    assert parameters["vin0"] == 0.56 and parameters["vout0"] == 0.49
    assert close(parameters["iout0"], 0.49e-3)
    assert close(parameters["idd0"] + parameters["iout0"], 9.6e-3)
    assert close(parameters["cin"], 0.4e-12)


def test_noise_fit_recovers_spectra_and_correlation_sign():
    truth = {"en_white": 0.6e-9, "in_white1": -4e-12, "in_white2": 5e-12,
             "en_rise": 0.3e-9, "in_rise1": -2e-12, "in_rise2": 1e-12,
             "en_flicker": 0.2e-9, "in_flicker1": 1e-12, "in_flicker2": 1e-12,
             "flicker_exponent": 1.5}
    frequency = np.concatenate([NOISE_FREQUENCY] * 4)
    resistance = np.repeat([50.0, 20.0, 100.0, 250.0], NOISE_FREQUENCY.size)
    spectrum = modelfit.equivalent_noise(frequency, resistance, truth)
    print("fitting en, in and their correlation at four source resistances")
    fit = modelfit.fit_noise(frequency, resistance, spectrum, 1.5)
    se, si, sc = modelfit.noise_spectra(NOISE_FREQUENCY, fit)
    true_se, true_si, true_sc = modelfit.noise_spectra(NOISE_FREQUENCY, truth)
    print(f"rms log error {fit['rms_log_error']:.2e}, correlation at 1 GHz "
          f"{sc[26] / math.sqrt(se[26] * si[26]):.3f} against "
          f"{true_sc[26] / math.sqrt(true_se[26] * true_si[26]):.3f}")
    assert np.all(np.abs(se / true_se - 1) <= NOISE_TOLERANCE)
    assert np.all(np.abs(si / true_si - 1) <= NOISE_TOLERANCE)
    assert np.all(np.sign(sc) == np.sign(true_sc))
    assert np.all(np.abs(sc - true_sc) <= NOISE_TOLERANCE * np.sqrt(true_se * true_si))


def test_noise_fit_recovers_quadrature_correlation():
    truth = {"en_white": 0.6e-9, "in_white1": 3e-12, "in_white2": 4e-12,
             "en_rise": 0.2e-9, "in_rise1": 1e-12, "in_rise2": 3e-12,
             "en_flicker": 0.2e-9, "in_flicker1": 1e-12, "in_flicker2": 1e-12,
             "in_quadrature": -5e-12, "flicker_exponent": 1.5}
    impedance = [model.source_impedance(NOISE_FREQUENCY, value) for value in (50.0, 20.0, 100.0, 250.0)]
    impedance.append(model.source_impedance(NOISE_FREQUENCY, 50.0, model.SOURCE_INDUCTANCE))
    impedance = np.concatenate(impedance)
    frequency = np.concatenate([NOISE_FREQUENCY] * 5)
    spectrum = modelfit.equivalent_noise(frequency, impedance, truth)
    print("fitting en, in and a quadrature correlation with one inductive source")
    fit = modelfit.fit_noise(frequency, impedance, spectrum, 1.5)
    se, si, sc = modelfit.noise_spectra(NOISE_FREQUENCY, fit)
    true_se, true_si, true_sc = modelfit.noise_spectra(NOISE_FREQUENCY, truth)
    scale = np.sqrt(true_se * true_si)
    print(f"in_quadrature {fit['in_quadrature']:.4g} against {truth['in_quadrature']:.4g}, "
          f"Im(C) at 1 GHz {sc[26].imag / scale[26]:.3f} against {true_sc[26].imag / scale[26]:.3f}")
    assert close(fit["in_quadrature"], truth["in_quadrature"], NOISE_TOLERANCE)
    assert np.all(np.abs(se / true_se - 1) <= NOISE_TOLERANCE)
    assert np.all(np.abs(si / true_si - 1) <= NOISE_TOLERANCE)
    assert np.all(np.abs(sc - true_sc) <= NOISE_TOLERANCE * scale)

    # a source of 50 + j50 ohm at 1 GHz, which no run used
    check = np.array([50 + 50j])
    error = modelfit.equivalent_noise(NOISE_FREQUENCY[26:27], check, fit) \
        / modelfit.equivalent_noise(NOISE_FREQUENCY[26:27], check, truth) - 1
    assert abs(error[0]) <= NOISE_TOLERANCE


def test_noise_fit_holds_quadrature_without_a_reactive_source():
    frequency = np.concatenate([NOISE_FREQUENCY] * 3)
    resistance = np.repeat([50.0, 20.0, 100.0], NOISE_FREQUENCY.size)
    truth = dict.fromkeys(modelfit.NOISE_NAMES, 1e-12)
    truth.update({"en_white": 0.6e-9, "flicker_exponent": 1.0})
    fit = modelfit.fit_noise(frequency, resistance, modelfit.equivalent_noise(frequency, resistance, truth))
    assert fit["in_quadrature"] == 0.0


def test_noise_fit_needs_three_resistances():
    frequency = np.concatenate([NOISE_FREQUENCY] * 2)
    resistance = np.repeat([50.0, 100.0], NOISE_FREQUENCY.size)
    with pytest.raises(FitError):
        modelfit.fit_noise(frequency, resistance, np.full(frequency.size, 1e-18))


def test_compression_terms_from_closed_forms():
    print("recovering k3 and k5 from IM3 and from one strong tone")
    k3, k5, small, strong = 11.0, 1500.0, 0.01, 0.12
    im3_ratio = 0.75 * k3 * small ** 2
    assert close(modelfit.cubic_from_im3(im3_ratio, small), k3)
    ratio = modelfit.fundamental_ratio(strong, k3, k5)
    assert close(modelfit.quintic_from_compression(ratio, strong, k3), k5)
    with pytest.raises(FitError):
        modelfit.cubic_from_im3(im3_ratio, 0.0)


# Missing and garbled runs

def write_signal(folder, rows):
    header = "frequency " + " ".join(f"{name} {name}" for name in
                                     ("v(port)", "v(rfin)", "v(out)", "v(copy)"))
    (folder / "signal.txt").write_text(header + "\n" + "\n".join(rows) + "\n")


def test_missing_tables_fail(tmp_path):
    print("reading a run folder with no tables")
    with pytest.raises(MeasureError, match="missing"):
        model.small_signal_tables(tmp_path)


def test_garbled_table_fails(tmp_path):
    print("reading a signal table with a word where a number belongs")
    write_signal(tmp_path, ["1e7 0.5 0 0.5 0 -3 0 1000 0", "2e7 0.5 0 0.5 0 nan? 0 1000 0"])
    with pytest.raises(MeasureError):
        model.small_signal_tables(tmp_path)


def test_bench_exits_non_zero_when_ngspice_fails(tmp_path):
    print("running the bench with a header that does not exist")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt",
                       SIGNOFF_HEADER=str(tmp_path / "missing_header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "missing_cells.spice"))
    result = subprocess.run([sys.executable, "-m", "lna.model"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=300)
    print(result.stdout[-500:], result.stderr[-500:])
    assert result.returncode != 0
    assert "gain_error_db =" not in result.stdout


def test_bench_refuses_to_run_outside_signoff():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, "-m", "lna.model"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0


# Compiled model

def test_compiled_model_matches_closed_form():
    print("building build/model/lna.osdi")
    subprocess.run(["make", "-s", "model"], cwd=ROOT, check=True, timeout=300)
    assert OSDI.is_file(), "make model left no build/model/lna.osdi"

    print("running tests/cases/model_closed_form.spice")
    result = subprocess.run(["ngspice", "-b", "tests/cases/model_closed_form.spice"], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    values = {name: float(value) for name, value in
              re.findall(r"^(\w+) = (\S+)\s*$", result.stdout, re.MULTILINE)}
    print(values)

    # The card holds gm = 0.1 S with a 0.05 S branch at 1 GHz and a pair,
    # gout = 20 mS with 0.5 pF into 1 kohm, gin = 20 mS with 1 pF and a pair
    # behind 10 nF and 50 ohm, and a reverse path of -0.2 mS and -0.15 pF with
    # a -0.3 mS branch at 500 MHz and a pair. Its k3 and k5 must leave the
    # operating point at vin0 and vout0 with the reverse path in place.
    omega = 2 * math.pi * 1e9
    gm = 0.1 + 0.05 / (1 + 1j) + pair_closed_form(1e9, 0.02, 0.01, 200e6, 400e6)
    y11 = 0.02 + 1j * omega * 1e-12 + pair_closed_form(1e9, 2e-3, -1e-3, 300e6, 600e6)
    y12 = -0.2e-3 - 1j * omega * 0.15e-12 - 0.3e-3 / (1 + 2j) \
        + pair_closed_form(1e9, 0.1e-3, 0.05e-3, 250e6, 200e6)
    y22 = 0.02 + 1j * omega * 0.5e-12
    gain = -gm / (y22 + 1e-3)
    source = 50 + 1 / (1j * omega * 10e-9)
    rfin = 1 / (1 + source * (y11 + y12 * gain))
    reverse = -y12 / (y11 + 1 / source)
    terminated = 1 / (1e-3 + y22 + gm * reverse)

    # in leads en_white by 90 degrees with 8 pA at 1 GHz
    def noise(impedance):
        return math.sqrt(abs(1e-9 + impedance * (5e-12 + 8e-12j)) ** 2
                         + abs(impedance * 10e-12) ** 2 + 1e-18)

    assert close(values["out_dc"], 0.5, 1e-4)
    assert close(values["rfin_dc"], 0.6, 1e-4)
    assert close(values["supply_ma"], 5.5, 1e-4)
    assert close(complex(values["gain_re"], values["gain_im"]), gain, 1e-4)
    assert close(complex(values["rfin_re"], values["rfin_im"]), rfin, 1e-4)
    assert close(complex(values["reverse_re"], values["reverse_im"]), reverse, 1e-4)
    assert close(complex(values["outr_re"], values["outr_im"]), terminated, 1e-4)
    assert close(values["inoise"], noise(source), 1e-4)
    assert close(values["inoise_inductor"], noise(source + 1j * omega * 8e-9), 1e-4)
