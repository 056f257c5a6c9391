"""Model bench"""

import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from lna import modelfit
from lna.measure import (GHZ, MHZ, NS, RS, MeasureError, band_rows, db20, exact_rows,
                         fit_amplitude, noise_figure, read_table, same_frequencies,
                         tone_amplitudes)
from lna.modelfit import FitError

SOURCE_RESISTANCES = (50, 20, 100, 250)
SOURCE_INDUCTANCE = 8e-9
SHORT = 1e-3
OPEN = 1e12
OTHER_LOADS = {"50ohm": "rother50", "2pf": "rother2p"}
SWEEP = "dec 20 10meg 3g"
EDGES = (50 * MHZ, 200 * MHZ, 1 * GHZ, 2 * GHZ)
NOISE_EDGES = (200 * MHZ, 1 * GHZ, 2 * GHZ)
BOND_INDUCTANCE = 1e-9
BOND_RESISTANCE = 0.63
BOARD_CAPACITANCE = 10e-9

TWO_TONE = (840 * MHZ, 860 * MHZ)
PRODUCTS = (820 * MHZ, 880 * MHZ)
TWO_TONE_DBM = -30.0
COMPRESSION_TONE = 1 * GHZ
COMPRESSION_DBM = -10.0
FLOOR_MARGIN_DB = 20.0
CORRECTIONS = 3
CORRECTION_TOLERANCE_DB = 0.05

NGSPICE_MINUTES = 10
# ngspice's shunt from every node to ground: the first Newton step of the
# extracted core was singular at tt at the middle nodes of the Rf1 unit
# pairs, in the decks with the 8 nH source and with the other loads. 1 Tohm
# carries 1 pA at 1 V; it moved the input noise behind the inductor by
# 0.003% at tt.
RSHUNT = 1e12
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal|.*simulation interrupted|.*timestep too small|"
                           r".*singular matrix|.*no convergence)", re.IGNORECASE)

# Fit bounds, which a fit must meet or the bench fails
INPUT_FIT_RMS = 0.01
REVERSE_FIT_RMS = 0.01
GAIN_FIT_RMS = 0.005
OUTPUT_FIT_RMS = 0.01
SUPPLY_FIT_RMS = 0.01
NOISE_FIT_LOG = 0.15


class BenchError(Exception):
    """A simulation failed or gave no usable table."""


# Decks

def source_level(dbm):
    """EMF peak amplitude for an available power from the 50 ohm source."""
    return math.sqrt(8 * RS * 1e-3 * 10 ** (dbm / 10))


def device_lines(root, card):
    header = os.environ["SIGNOFF_HEADER"]
    if card is None:
        netlist = os.environ["SIGNOFF_NETLIST"]
        return [f".include {header}", f".include {netlist}",
                f".include {root / 'netlist' / 'lna.spice'}", "",
                "* en held high by the digital core, through its output resistance",
                "Ven enx 0 dc {vdd}", "Ren enx en 1k", "Xlna rfin out en vdd 0 lna"]
    return [f".include {header}", f".include {card}", "", "Nlna rfin out vdd 0 lna_card"]


def circuit(root, card, source):
    return [
        f".option rshunt={RSHUNT:g}",
        *device_lines(root, card),
        "",
        "* supply through the bondwire",
        "Vddx vddx 0 dc {vdd} ac 0",
        f"Lbond vddx vddb {BOND_INDUCTANCE:g}",
        f"Rbond vddb vdd {BOND_RESISTANCE:g}",
        "",
        "* source, noiseless, and board coupling",
        *source,
        f"Rsrc emf port {RS:g} noisy=0",
        f"Cboard port rfin {BOARD_CAPACITANCE:g}",
        "",
        "* mixer load",
        "XRload out 0 0 rppd w=2u l=7.47u b=0",
        "XCload out 0 cap_cmim w=14.1u l=14.1u",
    ]


def small_signal_deck(root, card):
    lines = ["model bench: small signal, noise and supply current"]
    lines += circuit(root, card, ["Vsrc emf 0 dc 0 ac 1"])
    lines += [
        "",
        "* output probe and a copy of the load on its own node",
        "Iprobe 0 out dc 0 ac 0",
        "XRcopy copy 0 0 rppd w=2u l=7.47u b=0",
        "XCcopy copy 0 cap_cmim w=14.1u l=14.1u",
        "Icopy 0 copy dc 0 ac 1",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]

    # Run the noise first, because a save list leaves .noise with no data.
    plot = 0
    for resistance in SOURCE_RESISTANCES:
        plot += 2
        lines += ["", f"alter rsrc resistance={resistance}",
                  f"noise v(out) vsrc {SWEEP}", f"setplot noise{plot - 1}",
                  f"wrdata noise_{resistance}.txt inoise_spectrum"]
    lines += ["", f"alter rsrc resistance={RS:g}", "set appendwrite"]
    for edge in NOISE_EDGES:
        plot += 1
        lines += [f"noise v(out) vsrc lin 1 {edge:g} {edge:g}", f"setplot noise{plot}",
                  f"wrdata noise_{RS:g}_edges.txt inoise_spectrum"]
    lines += [
        "unset appendwrite",
        "",
        "* settle from the operating point, for the supply current",
        "save v(rfin) v(out) v(vdd) i(vddx)",
        "tran 0.1n 100n",
        "wrdata tran.txt v(rfin) v(out) v(vdd) i(vddx)",
        "",
        "* signal path and the load copy",
        "save v(port) v(rfin) v(out) v(copy) v(vddx) v(vdd) i(vddx)",
        *sweep_lines("signal", "v(port) v(rfin) v(out) v(copy)", EDGES),
        "",
        "* output admittance, input terminated",
        "alter vsrc acmag=0",
        "alter iprobe acmag=1",
        *sweep_lines("output", "v(rfin) v(out)", ()),
        "",
        "* supply driven outside the bondwire",
        "alter iprobe acmag=0",
        "alter vddx acmag=1",
        *sweep_lines("supply", "v(vddx) v(vdd) v(out) i(vddx)", ()),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def reactive_source_deck(root, card):
    # The inductor has its own deck, because switching it by a parallel
    # resistor made the core's operating point singular at slow_cold.
    lines = ["model bench: noise behind a reactive source"]
    lines += circuit(root, card, ["Vsrc source 0 dc 0 ac 1", f"Lsrc source emf {SOURCE_INDUCTANCE:g}"])
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"noise v(out) vsrc {SWEEP}", "setplot noise1",
              "wrdata noise_inductor.txt inoise_spectrum", ".endc", ".end", ""]
    return "\n".join(lines)


def other_load_deck(root, card):
    # These loads stay out of the settling run, because at slow_cold its
    # transient stalled with them hanging on out.
    lines = ["model bench: signal path into other loads"]
    lines += circuit(root, card, ["Vsrc emf 0 dc 0 ac 1"])
    lines += [
        "",
        "* other loads beside the mixer's, off until switched in",
        "Cblock out block 1u",
        f"Rother50 block 0 {OPEN:g} noisy=0",
        "Cother out other 1.7p",
        f"Rother2p other 0 {OPEN:g} noisy=0",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(port) v(rfin) v(out)",
    ]
    for name, switch in OTHER_LOADS.items():
        lines += ["", f"alter {switch} resistance={SHORT if name == '2pf' else RS:g}",
                  *sweep_lines(f"load_{name}", "v(port) v(rfin) v(out)", EDGES),
                  f"alter {switch} resistance={OPEN:g}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sweep_lines(name, vectors, edges):
    """A log sweep into name, and the band edges into their own table."""
    lines = [f"ac {SWEEP}", f"wrdata {name}.txt {vectors}"]
    if edges:
        lines.append("set appendwrite")
        for edge in edges:
            lines += [f"ac lin 1 {edge:g} {edge:g}", f"wrdata {name}_edges.txt {vectors}"]
        lines.append("unset appendwrite")
    return lines


def large_signal_deck(root, card):
    """Two tones for IM3, then one strong tone for compression."""
    two_tone = source_level(TWO_TONE_DBM)
    one_tone = source_level(COMPRESSION_DBM)
    lines = ["model bench: two tones and compression"]
    lines += circuit(root, card, [
        f"Vtone1 emf mid dc 0 sin(0 {two_tone:.6g} {TWO_TONE[0]:g})",
        f"Vtone2 mid 0 dc 0 sin(0 {two_tone:.6g} {TWO_TONE[1]:g})"])

    # The strong tone replaces the two by alter, so no second deck is parsed.
    lines += [
        "",
        ".options method=gear reltol=1e-5 vntol=1e-8 abstol=1e-13",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(emf) v(rfin) v(out)",
        "",
        "* settle 30 ns, then two 50 ns periods of the tone spacing",
        "tran 5p 130n 29.9n 5p",
        "wrdata two_tone.txt v(emf) v(rfin) v(out)",
        "",
        "* one strong tone at 1 GHz",
        f"alter vtone1 sin = [ 0 {one_tone:.6g} {COMPRESSION_TONE:g} ]",
        "alter vtone2 sin = [ 0 0 1g ]",
        "tran 5p 40n 19.9n 5p",
        "wrdata compression.txt v(emf) v(rfin) v(out)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# Runs

def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    print(f"running {deck.name}", flush=True)
    began = time.time()
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=NGSPICE_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck.name}: ngspice took more than {NGSPICE_MINUTES} minutes") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited with {result.returncode}, see {log.name}")
    for line in (result.stdout + result.stderr).splitlines():
        if NGSPICE_ERROR.match(line):
            raise BenchError(f"{deck.name}: {line.strip()}")
    print(f"  {deck.name} done in {time.time() - began:.1f} s", flush=True)


# Tables

def small_signal_tables(folder):
    folder = Path(folder)
    signal_names = ["v(port)", "v(rfin)", "v(out)", "v(copy)"]
    tables = {
        "tran": read_table(folder / "tran.txt", "time",
                           ["v(rfin)", "v(out)", "v(vdd)", "i(vddx)"], False),
        "signal": read_table(folder / "signal.txt", "frequency", signal_names, True),
        "edges": read_table(folder / "signal_edges.txt", "frequency", signal_names, True),
        "output": read_table(folder / "output.txt", "frequency", ["v(rfin)", "v(out)"], True),
        "supply": read_table(folder / "supply.txt", "frequency",
                             ["v(vddx)", "v(vdd)", "v(out)", "i(vddx)"], True),
        "noise_edges": read_table(folder / f"noise_{RS:g}_edges.txt", "frequency",
                                  ["inoise_spectrum"], False),
    }
    for resistance in SOURCE_RESISTANCES:
        tables[f"noise_{resistance}"] = read_table(
            folder / f"noise_{resistance}.txt", "frequency", ["inoise_spectrum"], False)
    tables["noise_inductor"] = read_table(folder / "noise_inductor.txt", "frequency",
                                          ["inoise_spectrum"], False)
    load_names = ["v(port)", "v(rfin)", "v(out)"]
    for name in OTHER_LOADS:
        tables[f"load_{name}"] = read_table(folder / f"load_{name}.txt", "frequency", load_names, True)
        tables[f"load_{name}_edges"] = read_table(folder / f"load_{name}_edges.txt", "frequency",
                                                  load_names, True)

    # check that every sweep has the same points and every edge is there
    frequency = tables["signal"]["frequency"]
    for name in ("output", "supply", *[f"load_{name}" for name in OTHER_LOADS]):
        same_frequencies(frequency, tables[name]["frequency"], f"model {name}")
    frequency = tables[f"noise_{RS:g}"]["frequency"]
    for resistance in SOURCE_RESISTANCES:
        same_frequencies(frequency, tables[f"noise_{resistance}"]["frequency"], "model noise")
    same_frequencies(frequency, tables["noise_inductor"]["frequency"], "model noise")
    for edge in EDGES:
        exact_rows(tables["edges"]["frequency"], edge, "signal_edges.txt")
        for name in OTHER_LOADS:
            exact_rows(tables[f"load_{name}_edges"]["frequency"], edge, f"load_{name}_edges.txt")
    for edge in NOISE_EDGES:
        exact_rows(tables["noise_edges"]["frequency"], edge, f"noise_{RS:g}_edges.txt")
    if tables["tran"]["time"][-1] < 99 * NS:
        raise MeasureError("tran.txt: record ends before 100 ns")
    return tables


def input_admittance(table):
    s = 2j * np.pi * table["frequency"]
    return (table["v(port)"] - table["v(rfin)"]) * s * BOARD_CAPACITANCE / table["v(rfin)"]


def reverse_admittance(response):
    """Y12 of the transistors, from the input node's response to out in the output run."""
    admittance = response["input"]
    ratio = response["reverse"]
    source = 1 / source_impedance(response["frequency"], RS)
    return -ratio * (source + admittance) / (1 - ratio * response["gain"])


def two_port(response):
    """Y11, Y12, Y21 and Y22 of the transistors, board capacitor and source removed.

    The signal run gives the loaded input admittance and the gain, and the
    output run the terminated output admittance and the reverse ratio
    v(rfin) / v(out).
    """
    gain = response["gain"]
    ratio = response["reverse"]
    load = response["load"]
    reverse = reverse_admittance(response)
    output = (response["output"] + load * gain * ratio) / (1 - gain * ratio)
    return {"y11": response["input"] - reverse * gain, "y12": reverse,
            "y21": -(output + load) * gain, "y22": output}


def source_impedance(frequency, resistance, inductance=0.0):
    """Source impedance seen from rfin, board capacitor included."""
    s = 2j * np.pi * np.asarray(frequency)
    return resistance + s * inductance + 1 / (s * BOARD_CAPACITANCE)


def merged(first, second):
    """Two tables of the same vectors as one, sorted by frequency."""
    order = np.argsort(np.concatenate([first["frequency"], second["frequency"]]), kind="stable")
    return {name: np.concatenate([first[name], second[name]])[order] for name in first}


def responses(tables):
    """Small-signal responses and DC levels of one run."""
    signal = tables["signal"]
    frequency = signal["frequency"]
    s = 2j * np.pi * frequency
    supply = tables["supply"]
    bond = BOND_RESISTANCE + s * BOND_INDUCTANCE
    load = 1 / signal["v(copy)"]

    # supply current and DC levels over the last half of the settling run
    tran = tables["tran"]
    late = tran["time"] >= tran["time"][-1] / 2
    return {
        "frequency": frequency,
        "all": merged(signal, tables["edges"]),
        "noise_all": merged(tables[f"noise_{RS:g}"], tables["noise_edges"]),
        "gain": signal["v(out)"] / signal["v(rfin)"],
        "input": input_admittance(signal),
        "load": load,
        "output": 1 / tables["output"]["v(out)"] - load,
        "supply_gain": supply["v(out)"] / supply["v(vddx)"],
        "die_gain": supply["v(out)"] / supply["v(vdd)"],
        "die": (supply["v(vddx)"] - supply["v(vdd)"]) / bond / supply["v(vdd)"],
        "noise_frequency": tables[f"noise_{RS:g}"]["frequency"],
        "noise": {resistance: tables[f"noise_{resistance}"]["inoise_spectrum"] ** 2
                  for resistance in SOURCE_RESISTANCES},
        "noise_inductor": tables["noise_inductor"]["inoise_spectrum"] ** 2,
        "reverse": tables["output"]["v(rfin)"] / tables["output"]["v(out)"],
        "other_loads": {name: merged(tables[f"load_{name}"], tables[f"load_{name}_edges"])
                        for name in OTHER_LOADS},
        "supply_current": float(-np.mean(tran["i(vddx)"][late])),
        "out_dc": float(np.mean(tran["v(out)"][late])),
        "rfin_dc": float(np.mean(tran["v(rfin)"][late])),
        "vdd_dc": float(np.mean(tran["v(vdd)"][late])),
        "out_drift": float(np.ptp(tran["v(out)"][late])),
    }


def large_signal_figures(folder, emf_gain_1g):
    folder = Path(folder)
    names = ["v(emf)", "v(rfin)", "v(out)"]
    two = read_table(folder / "two_tone.txt", "time", names, False)
    one = read_table(folder / "compression.txt", "time", names, False)

    # tones and products, and the empty bins beside the products for the floor
    what = "two_tone.txt"
    floor_bins = [product + sign * 10 * MHZ for product in PRODUCTS for sign in (-1, 1)]
    emf = tone_amplitudes(two["time"], two["v(emf)"], TWO_TONE, what)
    rfin = tone_amplitudes(two["time"], two["v(rfin)"], TWO_TONE, what)
    out = tone_amplitudes(two["time"], two["v(out)"], TWO_TONE + PRODUCTS + tuple(floor_bins), what)
    if min(emf) <= 0 or min(out[:4]) <= 0:
        raise MeasureError(f"{what}: a tone or product has zero amplitude")
    input_dbm = 10 * math.log10(np.mean(emf) ** 2 / (8 * RS) / 1e-3)
    fundamental = min(out[:2])
    im3 = max(out[2:4])
    floor = max(max(out[4:]), 1e-15)
    if 20 * math.log10(im3 / floor) < FLOOR_MARGIN_DB:
        raise MeasureError(f"{what}: IM3 is less than {FLOOR_MARGIN_DB:.0f} dB over the solver's floor")

    # gain of the strong tone against the small-signal gain from the EMF
    what = "compression.txt"
    strong_emf = single_tone(one, "v(emf)", what)
    strong_out = single_tone(one, "v(out)", what)
    return {
        "iip3_dbm": input_dbm + 20 * math.log10(fundamental / im3) / 2,
        "im3_ratio": im3 / fundamental,
        "two_tone_rfin": float(np.mean(rfin)),
        "compression_db": -20 * math.log10(strong_out / strong_emf / emf_gain_1g),
        "compression_rfin": single_tone(one, "v(rfin)", what),
        "floor_margin_db": 20 * math.log10(im3 / floor),
    }


def single_tone(table, name, what):
    """Amplitude of the 1 GHz tone over the last 20 whole periods."""
    time_values = table["time"]
    window = time_values >= time_values[-1] - 20 * NS - 1e-15
    if np.count_nonzero(window) < 16 * 20:
        raise MeasureError(f"{what}: too few samples for the 1 GHz tone")
    return fit_amplitude(time_values[window], table[name][window], COMPRESSION_TONE)


# Fit

def fit_linear(response):
    """Two-port admittances, supply coupling and DC levels of the model from one transistor run."""
    frequency = response["frequency"]
    s = 2j * np.pi * frequency
    load = response["load"]
    gain = response["gain"]
    ports = two_port(response)

    # Weigh the input side by its share of S11, so that a small reflection is
    # fitted to its own relative accuracy.
    admittance = response["input"]
    reflection = np.abs((1 - RS * admittance) / (1 + RS * admittance))
    weight = 2 * RS / np.abs(1 + RS * admittance) ** 2 / np.maximum(reflection, 0.02)

    # reverse and output admittances, then the transconductance into the fitted output
    fits = {"reverse": modelfit.fit_rational_order(
        frequency, ports["y12"], True, 3, REVERSE_FIT_RMS, weight * np.abs(gain), 1)}
    fits["output"] = modelfit.fit_rational_order(
        frequency, ports["y22"], True, 3, OUTPUT_FIT_RMS, 1 / np.abs(ports["y22"] + load), 1)
    output = modelfit.rational_value(frequency, fits["output"])

    # Aim the transconductance at a tenth of its bound, because a fit that
    # only met the bound left 0.01 dB of gain error at tt and 0.016 dB at
    # slow_cold.
    fits["gm"] = modelfit.fit_rational_order(
        frequency, -gain * (output + load), False, 4, GAIN_FIT_RMS / 10, None, 1)

    # The input admittance takes up what the fitted reverse path leaves of
    # the loaded one, so that S11 into the mixer load stays as exact as a
    # direct fit.
    reverse = modelfit.rational_value(frequency, fits["reverse"])
    model_gain = -modelfit.rational_value(frequency, fits["gm"]) / (output + load)
    fits["input"] = modelfit.fit_rational_order(
        frequency, admittance - reverse * model_gain, True, 4, INPUT_FIT_RMS, weight, 1)

    # supply admittance, weighed by its share of the on-die ripple
    bond = BOND_RESISTANCE + s * BOND_INDUCTANCE
    die = response["die"]
    fits["die"] = modelfit.fit_rational_order(
        frequency, die, True, 3, SUPPLY_FIT_RMS / 5, np.abs(bond / (1 + bond * die)), 1)

    # Fit the supply coupling into the model's own output with the input
    # terminated, and aim at a tenth of the bound, because the bound alone
    # left 0.11 dB of supply gain error at fast_hot.
    inner = modelfit.rational_value(frequency, fits["input"]) + 1 / source_impedance(frequency, RS)
    terminated = output - modelfit.rational_value(frequency, fits["gm"]) * reverse / inner
    fits["supply"] = modelfit.fit_rational_order(
        frequency, -response["die_gain"] * (terminated + load), False, 3, SUPPLY_FIT_RMS / 10, None, 1)

    for name, fit in fits.items():
        print(f"fit {name}: {len(fit['poles'])} poles and {len(fit['pairs'])} pairs, "
              f"weighted rms error {fit['rms_error']:.4g}", flush=True)
    limits = {"input": INPUT_FIT_RMS, "reverse": REVERSE_FIT_RMS, "output": OUTPUT_FIT_RMS,
              "gm": GAIN_FIT_RMS, "die": SUPPLY_FIT_RMS, "supply": SUPPLY_FIT_RMS}
    for name, limit in limits.items():
        if fits[name]["rms_error"] > limit:
            raise FitError(f"{name}: weighted rms error {fits[name]['rms_error']:.4g} above {limit:g}")
        if not fits[name]["sound"]:
            raise FitError(f"{name}: branches above {modelfit.BRANCH_LIMIT:g} times the data, so they cancel")

    # DC levels; the load's DC current is drawn from vdd through out
    load_dc = float(load[0].real)
    parameters = {
        "vdd0": response["vdd_dc"],
        "vin0": response["rfin_dc"],
        "vout0": response["out_dc"],
        "iout0": response["out_dc"] * load_dc,
        "idd0": response["supply_current"] - response["out_dc"] * load_dc,
    }
    parameters.update(rational_parameters(fits["input"], "gin", "cin", "gin", "fin", 4))
    parameters.update(rational_parameters(fits["gm"], "gm", None, "gm", "fgm", 4))
    parameters.update(rational_parameters(fits["output"], "gout", "cout", "gout", "fout", 3))
    parameters.update(rational_parameters(fits["reverse"], "grev", "crev", "grev", "frev", 3))
    parameters.update(rational_parameters(fits["die"], "gdd", "cdd", "gdd", "fdd", 3))
    parameters.update(rational_parameters(fits["supply"], "gsup", None, "gsup", "fsup", 3))
    return parameters, fits


def rational_parameters(fit, constant, capacitance, branch, pole, most):
    parameters = {constant: fit["constant"]}
    if capacitance:
        parameters[capacitance] = fit["capacitance"]
    for index in range(most):
        if index < len(fit["poles"]):
            parameters[f"{branch}{index + 1}"] = fit["branches"][index]
            parameters[f"{pole}{index + 1}"] = fit["poles"][index]
        else:
            parameters[f"{branch}{index + 1}"] = 0.0
            parameters[f"{pole}{index + 1}"] = 1e9

    # one pair section, left at zero gain when unused
    decay, oscillation = fit["pairs"][0] if fit["pairs"] else (1e9, 1e9)
    cosine, sine = fit["pair_branches"][0] if fit["pairs"] else (0.0, 0.0)
    parameters.update({f"{branch}_cosine": cosine, f"{branch}_sine": sine,
                       f"{pole}_decay": decay, f"{pole}_oscillation": oscillation})
    return parameters


def fit_noise(transistor, load_only):
    """en and in from the transistors' noise less the load's, which the model adds itself."""
    frequency, impedance, spectrum = [], [], []
    sweep = transistor["noise_frequency"]
    runs = [(f"{value} ohm", transistor["noise"][value] - load_only["noise"][value],
             source_impedance(sweep, value)) for value in SOURCE_RESISTANCES]
    runs.append((f"{RS:g} ohm and {SOURCE_INDUCTANCE * 1e9:g} nH",
                 transistor["noise_inductor"] - load_only["noise_inductor"],
                 source_impedance(sweep, RS, SOURCE_INDUCTANCE)))
    for name, own, source in runs:
        if np.any(own <= 0):
            raise FitError(f"noise at {name}: the load alone makes more noise than the transistors")
        frequency.append(sweep)
        impedance.append(source)
        spectrum.append(own)
    frequency = np.concatenate(frequency)
    impedance = np.concatenate(impedance)
    spectrum = np.concatenate(spectrum)

    # try a few flicker slopes and keep the best
    best = None
    for exponent in (1.0, 1.5, 2.0):
        fit = modelfit.fit_noise(frequency, impedance, spectrum, exponent)
        if best is None or fit["rms_log_error"] < best["rms_log_error"]:
            best = fit
    print(f"fit noise: flicker exponent {best['flicker_exponent']:g}, "
          f"rms log error {best['rms_log_error']:.4g}, worst {best['max_log_error']:.4g}", flush=True)
    if best["rms_log_error"] > NOISE_FIT_LOG:
        raise FitError(f"noise: rms log error {best['rms_log_error']:.4g} above {NOISE_FIT_LOG:g}")
    return {name: best[name] for name in modelfit.NOISE_NAMES + ["flicker_exponent"]}


def fit_compression(transistor):
    """k3 from IM3 and k5 from the strong tone's compression, both at rfin's swing."""
    k3 = modelfit.cubic_from_im3(transistor["im3_ratio"], transistor["two_tone_rfin"])
    ratio = 10 ** (-transistor["compression_db"] / 20)
    if ratio > 1:
        k3 = -k3
    k5 = modelfit.quintic_from_compression(ratio, transistor["compression_rfin"], k3)
    return {"k3": k3, "k5": k5}


def write_card(path, parameters):
    lines = ["* fitted lna model card", ".model lna_card lna ("]
    lines += [f"+ {name}={value:.10g}" for name, value in parameters.items()]
    lines += ["+ )", ""]
    Path(path).write_text("\n".join(lines))


# Comparison

def figures_of(response):
    """Band figures of one run, model or transistors, on its own tables."""
    table = response["all"]
    frequency = table["frequency"]
    band = band_rows(frequency, 50 * MHZ, 2 * GHZ)
    one_ghz = exact_rows(frequency, 1 * GHZ, "signal_edges.txt")[0]
    noise = response["noise_all"]
    noise_band = band_rows(noise["frequency"], 200 * MHZ, 2 * GHZ)
    sweep = response["frequency"]
    supply_band = band_rows(sweep, 10 * MHZ, 2 * GHZ)
    noise_sweep_band = band_rows(response["noise_frequency"], 200 * MHZ, 2 * GHZ)
    signal_db = db20(response["gain"], "signal.txt")
    supply_db = db20(response["supply_gain"], "supply.txt")
    return {
        "s11_db": db20(2 * table["v(port)"] - 1, "signal S11")[band],
        "gain_db": db20(table["v(out)"] / table["v(rfin)"], "signal gain")[band],
        "gain_1g_db": float(db20(table["v(out)"][one_ghz] / table["v(rfin)"][one_ghz], "gain at 1 GHz")),
        "nf_db": noise_figure(noise["inoise_spectrum"][noise_band], RS),
        "nf_other_db": np.concatenate([
            noise_figure(np.sqrt(response["noise"][value][noise_sweep_band]), value)
            for value in SOURCE_RESISTANCES if value != RS]),
        "nf_reactive_db": noise_figure(np.sqrt(response["noise_inductor"][noise_sweep_band]), RS),
        "supply_db": supply_db[supply_band],
        "margin_db": float(np.min(signal_db[supply_band] - supply_db[supply_band])),
        "die_db": db20(1 / response["die"], "supply.txt impedance")[supply_band],
        **{key: value for name, table in response["other_loads"].items()
           for key, value in other_load_figures(name, table).items()},
    }


def other_load_figures(name, table):
    what = f"load_{name}"
    frequency = table["frequency"]
    band = band_rows(frequency, 50 * MHZ, 2 * GHZ)
    one_ghz = exact_rows(frequency, 1 * GHZ, f"{what}_edges.txt")[0]
    return {f"s11_{name}_db": db20(2 * table["v(port)"] - 1, f"{what} S11")[band],
            f"gain_1g_{name}_db": float(db20(table["v(out)"][one_ghz] / table["v(rfin)"][one_ghz],
                                             f"{what} gain at 1 GHz"))}


def compare(transistor, model):
    ours = figures_of(transistor)
    theirs = figures_of(model)
    other_s11 = [f"s11_{name}_db" for name in OTHER_LOADS]
    for name in ("s11_db", "gain_db", "nf_db", "nf_other_db", "nf_reactive_db", "supply_db", "die_db",
                 *other_s11):
        if ours[name].shape != theirs[name].shape:
            raise MeasureError(f"{name}: model and transistor runs have different points")
    other = {}
    for name in OTHER_LOADS:
        other.update({
            f"transistor_gain_1g_{name}_db": ours[f"gain_1g_{name}_db"],
            f"model_gain_1g_{name}_db": theirs[f"gain_1g_{name}_db"],
            f"transistor_s11_{name}_max_db": float(np.max(ours[f"s11_{name}_db"])),
            f"model_s11_{name}_max_db": float(np.max(theirs[f"s11_{name}_db"])),
        })
    return {
        "gain_error_db": abs(theirs["gain_1g_db"] - ours["gain_1g_db"]),
        "gain_error_max_db": float(np.max(np.abs(theirs["gain_db"] - ours["gain_db"]))),
        "s11_error_max_db": float(np.max(np.abs(theirs["s11_db"] - ours["s11_db"]))),
        "nf_error_max_db": float(np.max(np.abs(theirs["nf_db"] - ours["nf_db"]))),
        "nf_other_source_error_max_db": float(np.max(np.abs(theirs["nf_other_db"] - ours["nf_other_db"]))),
        "nf_reactive_source_error_max_db": float(np.max(np.abs(theirs["nf_reactive_db"]
                                                               - ours["nf_reactive_db"]))),
        "gain_other_load_error_db": max(abs(theirs[f"gain_1g_{name}_db"] - ours[f"gain_1g_{name}_db"])
                                        for name in OTHER_LOADS),
        "s11_other_load_error_max_db": max(float(np.max(np.abs(theirs[name] - ours[name])))
                                           for name in other_s11),
        "supply_gain_error_max_db": float(np.max(np.abs(theirs["supply_db"] - ours["supply_db"]))),
        "supply_margin_error_db": abs(theirs["margin_db"] - ours["margin_db"]),
        "supply_impedance_error_max_db": float(np.max(np.abs(theirs["die_db"] - ours["die_db"]))),
        "supply_current_error_pct": 100 * abs(model["supply_current"] / transistor["supply_current"] - 1),
        "out_dc_error_mv": 1e3 * abs(model["out_dc"] - transistor["out_dc"]),
        "transistor_gain_1g_db": ours["gain_1g_db"],
        "model_gain_1g_db": theirs["gain_1g_db"],
        "transistor_s11_max_db": float(np.max(ours["s11_db"])),
        "model_s11_max_db": float(np.max(theirs["s11_db"])),
        "transistor_nf_max_db": float(np.max(ours["nf_db"])),
        "model_nf_max_db": float(np.max(theirs["nf_db"])),
        "transistor_supply_margin_db": ours["margin_db"],
        "model_supply_margin_db": theirs["margin_db"],
        "transistor_nf_reactive_max_db": float(np.max(ours["nf_reactive_db"])),
        "model_nf_reactive_max_db": float(np.max(theirs["nf_reactive_db"])),
        **other,
    }


def summary_parameters(parameters, fits, transistor):
    """Fitted figures in engineering units, for the log and the JSON."""
    one_ghz = np.array([1 * GHZ])
    load = np.interp(GHZ, transistor["frequency"], transistor["load"].real) \
        + 1j * np.interp(GHZ, transistor["frequency"], transistor["load"].imag)
    gain = -modelfit.rational_value(one_ghz, fits["gm"])[0] \
        / (modelfit.rational_value(one_ghz, fits["output"])[0] + load)

    # input admittance into the mixer load
    admittance = modelfit.rational_value(one_ghz, fits["input"])[0] \
        + modelfit.rational_value(one_ghz, fits["reverse"])[0] * gain
    gm = modelfit.rational_value(np.array([10 * MHZ]), fits["gm"])[0]
    se, si, sc = modelfit.noise_spectra(one_ghz, parameters)
    correlation = complex(sc[0]) / math.sqrt(se[0] * si[0]) if se[0] * si[0] > 0 else 0j
    reverse = reverse_admittance(transistor)
    reverse = np.interp(GHZ, transistor["frequency"], reverse.real) \
        + 1j * np.interp(GHZ, transistor["frequency"], reverse.imag)
    return {
        "input_capacitance_pf": admittance.imag / (2 * np.pi * GHZ) * 1e12,
        "input_conductance_1g_ms": admittance.real * 1e3,
        "cin_pf": parameters["cin"] * 1e12,
        "gm_ms": gm.real * 1e3,
        "gout_ms": modelfit.rational_value(np.array([10 * MHZ]), fits["output"])[0].real * 1e3,
        "cout_pf": parameters["cout"] * 1e12,
        "supply_current_ma": (parameters["idd0"] + parameters["iout0"]) * 1e3,
        "supply_capacitance_pf": parameters["cdd"] * 1e12,
        "rfin_dc_v": parameters["vin0"],
        "out_dc_v": parameters["vout0"],
        "en_1g_nv": math.sqrt(se[0]) * 1e9,
        "in_1g_pa": math.sqrt(si[0]) * 1e12,
        "noise_correlation_1g": correlation.real,
        "noise_quadrature_1g": correlation.imag,
        "transistor_reverse_conductance_1g_ms": reverse.real * 1e3,
        "transistor_reverse_capacitance_1g_ff": reverse.imag / (2 * np.pi * GHZ) * 1e15,
        "flicker_exponent": parameters["flicker_exponent"],
        "k3": parameters["k3"],
        "k5": parameters["k5"],
    }


# Bench

def run_small(folder, root, card):
    folder.mkdir(exist_ok=True)
    run_deck(folder, "small", small_signal_deck(root, card))
    run_deck(folder, "reactive", reactive_source_deck(root, card))
    run_deck(folder, "loads", other_load_deck(root, card))
    return responses(small_signal_tables(folder))


def run_large(folder, root, card, emf_gain_1g):
    folder.mkdir(exist_ok=True)
    run_deck(folder, "large", large_signal_deck(root, card))
    return large_signal_figures(folder, emf_gain_1g)


def emf_gain(response):
    table = response["all"]
    one_ghz = exact_rows(table["frequency"], 1 * GHZ, "signal_edges.txt")[0]
    return abs(table["v(out)"][one_ghz])


def bench(folder, root):
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    print(f"model bench at {corner} in {folder}", flush=True)

    # simulate the transistors
    transistor = run_small(folder / "transistor", root, None)
    transistor_large = run_large(folder / "transistor", root, None, emf_gain(transistor))
    print(f"transistors: IIP3 {transistor_large['iip3_dbm']:.2f} dBm, compression "
          f"{transistor_large['compression_db']:.3f} dB at {COMPRESSION_DBM:g} dBm, IM3 floor margin "
          f"{transistor_large['floor_margin_db']:.1f} dB", flush=True)

    # fit the linear model, then the noise over the load's own share
    parameters, fits = fit_linear(transistor)
    parameters.update({name: 0.0 for name in modelfit.NOISE_NAMES})
    parameters.update({"flicker_exponent": 1.0, "k3": 0.0, "k5": 0.0})
    quiet_card = folder / "lna_card_noiseless.lib"
    write_card(quiet_card, parameters)
    load_only = run_small(folder / "noiseless", root, quiet_card)
    parameters.update(fit_noise(transistor, load_only))

    # fit the compression, then correct it once against the model's own run
    parameters.update(fit_compression(transistor_large))
    card = folder / "lna_card.lib"
    write_card(card, parameters)
    model = run_small(folder / "model", root, card)
    model_large = run_large(folder / "model", root, card, emf_gain(model))
    for attempt in range(CORRECTIONS):
        iip3_error = model_large["iip3_dbm"] - transistor_large["iip3_dbm"]
        compression_error = model_large["compression_db"] - transistor_large["compression_db"]
        if abs(iip3_error) <= CORRECTION_TOLERANCE_DB and abs(compression_error) <= CORRECTION_TOLERANCE_DB:
            break
        print(f"correcting k3 and k5: IIP3 off by {iip3_error:.3f} dB, compression by "
              f"{compression_error:.3f} dB", flush=True)
        amplitude = model_large["compression_rfin"]
        k3 = parameters["k3"] * 10 ** (iip3_error / 10)
        shortfall = 10 ** (-model_large["compression_db"] / 20) - 10 ** (-transistor_large["compression_db"] / 20)
        parameters["k5"] += (shortfall - 0.75 * (k3 - parameters["k3"]) * amplitude ** 2) / (0.625 * amplitude ** 4)
        parameters["k3"] = k3
        write_card(card, parameters)
        model_large = run_large(folder / "model", root, card, emf_gain(model))

    # compare and record
    figures = compare(transistor, model)
    figures["iip3_error_db"] = abs(model_large["iip3_dbm"] - transistor_large["iip3_dbm"])
    figures["compression_error_db"] = abs(model_large["compression_db"] - transistor_large["compression_db"])
    figures["transistor_iip3_dbm"] = transistor_large["iip3_dbm"]
    figures["model_iip3_dbm"] = model_large["iip3_dbm"]
    figures["transistor_compression_db"] = transistor_large["compression_db"]
    figures["model_compression_db"] = model_large["compression_db"]
    summary = summary_parameters(parameters, fits, transistor)
    record = {"corner": corner, "temp": os.environ.get("SIGNOFF_TEMP"), "vdd": os.environ.get("SIGNOFF_VDD"),
              "figures": figures, "summary": summary, "parameters": parameters,
              "poles": {name: len(fit["poles"]) for name, fit in fits.items()},
              "pairs": {name: len(fit["pairs"]) for name, fit in fits.items()}}
    (folder / "lna_fit.json").write_text(json.dumps(record, indent=1) + "\n")
    return figures, summary


# Sweeps

SWEEP_TEMPERATURES = (-40, -10, 27, 55, 85)
SWEEP_SUPPLIES = (1.08, 1.32)
# Stop at two tones of -20 dBm, the model's stated level limit. At -10 dBm
# the polynomial folds back and the transient stops.
SWEEP_LEVELS = (-45, -40, -35, -30, -25, -20)
SWEEP_OUT = Path("build/sweeps")
SWEEP_RUNS = Path("build/signoff/model.sweeps")
NOMINAL_RUN = Path("build/signoff/model.sweeps_tt")


def signoff_sim(arguments):
    command = ["signoff", "sim", "signoff/lna.toml", "model", *arguments]
    print("running " + " ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout + result.stderr, flush=True)
    if result.returncode != 0:
        raise BenchError(f"signoff sim exited with {result.returncode}")


def fit_records(folder, expected):
    records = [json.loads(path.read_text()) for path in sorted(Path(folder).rglob("lna_fit.json"))]
    if len(records) != expected:
        raise BenchError(f"{folder}: {len(records)} model fits, expected {expected}")
    return records


def two_tone_deck(card, dbm):
    level = source_level(dbm)
    lines = ["model sweep: two tones"]
    lines += circuit(Path.cwd(), card, [
        f"Vtone1 emf mid dc 0 sin(0 {level:.6g} {TWO_TONE[0]:g})",
        f"Vtone2 mid 0 dc 0 sin(0 {level:.6g} {TWO_TONE[1]:g})"])
    lines += ["", ".options method=gear reltol=1e-6 vntol=1e-9 abstol=1e-13", "", ".control",
              "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save v(emf) v(out)",
              "tran 5p 130n 29.9n 5p", "wrdata two_tone.txt v(emf) v(out)", ".endc", ".end", ""]
    return "\n".join(lines)


def im3_sweep():
    """IM3 and tones against input level, from the model card of the nominal fit."""
    card = next(Path(NOMINAL_RUN).rglob("lna_card.lib"))
    os.environ["SIGNOFF_HEADER"] = str(card.parent / "header.spice")
    os.environ["SPICE_USERINIT_DIR"] = str((NOMINAL_RUN / "spice").resolve())
    rows = []
    for dbm in SWEEP_LEVELS:
        folder = (SWEEP_OUT / "im3" / f"{dbm}dbm").resolve()
        folder.mkdir(parents=True, exist_ok=True)
        run_deck(folder, "two_tone", two_tone_deck(card.resolve(), dbm))
        table = read_table(folder / "two_tone.txt", "time", ["v(emf)", "v(out)"], False)
        floor_bins = [product + sign * 10 * MHZ for product in PRODUCTS for sign in (-1, 1)]
        out = tone_amplitudes(table["time"], table["v(out)"], TWO_TONE + PRODUCTS + tuple(floor_bins),
                              "two_tone.txt")
        floor = max(max(out[4:]), 1e-15)
        rows.append({"input_dbm": dbm,
                     "tone_dbv": 20 * math.log10(min(out[:2])),
                     "im3_dbv": 20 * math.log10(max(out[2:4])),
                     "floor_margin_db": 20 * math.log10(max(out[2:4]) / floor)})
        print(f"  {dbm} dBm: tone {rows[-1]['tone_dbv']:.2f} dBV, IM3 {rows[-1]['im3_dbv']:.2f} dBV", flush=True)
    return rows


def sweeps():
    SWEEP_OUT.mkdir(parents=True, exist_ok=True)

    # fit the model at every temperature and supply end, and at tt itself
    temperatures = ",".join(str(value) for value in SWEEP_TEMPERATURES)
    supplies = ",".join(str(value) for value in SWEEP_SUPPLIES)
    signoff_sim(["--corner", "tt", "--at", f"temp={temperatures}", "--at", f"vdd={supplies}",
                 "-j", "2", "--out", str(SWEEP_RUNS)])
    records = fit_records(SWEEP_RUNS, len(SWEEP_TEMPERATURES) * len(SWEEP_SUPPLIES))
    signoff_sim(["--corner", "tt", "--out", str(NOMINAL_RUN)])
    nominal = fit_records(NOMINAL_RUN, 1)[0]

    # write the temperature and supply table
    names = ["gain_1g_db", "nf_max_db", "s11_max_db", "iip3_dbm"]
    lines = ["temp_c,vdd_v," + ",".join(f"model_{name},transistor_{name}" for name in names)
             + ",gain_error_db,nf_error_max_db,s11_error_max_db,iip3_error_db"]
    for record in sorted(records, key=lambda item: (float(item["vdd"]), float(item["temp"]))):
        figures = record["figures"]
        values = [record["temp"], record["vdd"]]
        for name in names:
            values += [f"{figures['model_' + name]:.4f}", f"{figures['transistor_' + name]:.4f}"]
        values += [f"{figures[name]:.4f}" for name in
                   ("gain_error_db", "nf_error_max_db", "s11_error_max_db", "iip3_error_db")]
        lines.append(",".join(str(value) for value in values))
    (SWEEP_OUT / "temperature.csv").write_text("\n".join(lines) + "\n")
    print("\n".join(lines), flush=True)

    # two-tone sweep with the nominal card
    rows = im3_sweep()
    lines = ["input_dbm,tone_dbv,im3_dbv,floor_margin_db"]
    lines += [f"{row['input_dbm']},{row['tone_dbv']:.3f},{row['im3_dbv']:.3f},{row['floor_margin_db']:.1f}"
              for row in rows]
    (SWEEP_OUT / "im3.csv").write_text("\n".join(lines) + "\n")
    record = {
        "source": "Verilog-A model; each temperature and supply point is its own fit against the "
                  "extracted transistors at tt at that point, and the two-tone sweep uses the fit at tt, 1.2 V, 27 C",
        "nominal_fit_errors": nominal["figures"],
        "points": [{"temp": item["temp"], "vdd": item["vdd"], "figures": item["figures"]} for item in records],
        "im3": rows,
    }
    (SWEEP_OUT / "sweeps.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"wrote {SWEEP_OUT}/temperature.csv, im3.csv and sweeps.json", flush=True)


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if arguments == ["sweeps"]:
        try:
            sweeps()
        except (BenchError, MeasureError, StopIteration) as error:
            print(f"model sweeps: {error!r}", file=sys.stderr)
            return 1
        return 0
    if arguments:
        print("usage: python3 -m lna.model [sweeps]", file=sys.stderr)
        return 2
    root = Path.cwd()
    if "SIGNOFF_DIR" not in os.environ or "SIGNOFF_HEADER" not in os.environ \
            or "SIGNOFF_NETLIST" not in os.environ:
        print("model: run me through signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST",
              file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    try:
        with np.errstate(all="raise"):
            figures, summary = bench(folder, root)
    except (BenchError, MeasureError, FitError, FloatingPointError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in {**figures, **summary}.items():
        if not math.isfinite(value):
            print(f"model: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
