"""Split-feedback LNA sizing"""

import math
import sys
from dataclasses import dataclass, replace
from numbers import Real

import numpy as np
from scipy.optimize import brentq, minimize_scalar

BOLTZMANN = 1.380649e-23
T0 = 290.0
RS = 50.0
ROOM = 300.15
HOT = 358.15

# Device assumptions for the first cut. The noise of every channel is
# 4kT gamma gm with gamma = 1, a round short-channel value.
GAMMA = 1.0
GM_ID_M2 = 11.0
GM_ID_M3 = 12.0
GM_ID_MP = 6.0
LOAD_RESISTANCE = 1000.0
LOAD_CURRENT = 0.5e-3
VTH_M3 = 0.55

# Budgets
FEEDBACK = 370.0
SUPPRESSION_RANGE = (0.20, 0.50)
GM2_CEILING = 50e-3
NF_HOT_BUDGET_DB = 3.7
STRETCH_RATIO = 0.7


def _number(name, value, minimum=0.0, allow_minimum=False):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    if value < minimum or (value == minimum and not allow_minimum):
        bound = ">=" if allow_minimum else ">"
        raise ValueError(f"{name} must be {bound} {minimum:g}, got {value!r}")
    return value


@dataclass(frozen=True)
class Stage:
    """Small-signal values of the matching stage and the canceller."""
    rf1: float
    rf2: float
    gm1: float
    gm2: float
    gm3: float
    gmp: float = 0.0
    load_conductance: float = 1 / LOAD_RESISTANCE
    temperature: float = ROOM
    gamma: float = GAMMA
    rs: float = RS
    go1: float = 0.0

    def __post_init__(self):
        for name in ("rf1", "gm1", "gm2", "gm3", "temperature", "gamma", "rs"):
            _number(name, getattr(self, name))
        for name in ("rf2", "gmp", "load_conductance", "go1"):
            _number(name, getattr(self, name), allow_minimum=True)

    @property
    def ratio(self):
        return self.gm2 / self.gm3


# Closed forms

def cancel_ratio(rf1, rf2, rs=RS):
    """gm2/gm3 that nulls the noise of M1 at out."""
    rf1 = _number("rf1", rf1)
    rf2 = _number("rf2", rf2, allow_minimum=True)
    rs = _number("rs", rs)
    return 1 + rf1 / (rs + rf2)


def tap_swing(gm1, rf2):
    """Tap signal over input signal, 1 - gm1*Rf2."""
    gm1 = _number("gm1", gm1, allow_minimum=True)
    rf2 = _number("rf2", rf2, allow_minimum=True)
    return 1 - gm1 * rf2


def suppresses(gm1, rf2):
    """True when 0 < gm1*Rf2 < 2, so the tap swings less than the input.

    A negative or non-numeric gm1 or Rf2 raises ValueError.
    """
    product = (_number("gm1", gm1, allow_minimum=True)
               * _number("rf2", rf2, allow_minimum=True))
    return 0 < product < 2


def noise_terms(stage):
    """F - 1 per source, from the closed forms with M1's output conductance at zero.

    Every output current is gm3*vy - gm2*va plus what is injected at out, over
    the one conductance of out, so that conductance drops out of F.
    """
    if stage.go1 != 0:
        raise ValueError("the closed form takes go1 = 0; use nodal_noise_terms")
    s = stage
    heat = s.temperature / T0
    ratio = s.ratio
    feedback = s.rf1 + s.rf2
    signal = ratio * tap_swing(s.gm1, s.rf2) + s.gm1 * feedback - 1
    if signal == 0:
        raise ValueError("the signal cancels at out")
    match = (1 + s.gm1 * s.rs) ** 2 / signal ** 2
    residual = (s.rs + feedback) - ratio * (s.rs + s.rf2)
    out_scale = heat * match / (s.rs * s.gm3 ** 2)
    return {
        "m1": heat * s.gamma * s.gm1 * residual ** 2 / (s.rs * signal ** 2),
        "rf1": heat * match * s.rf1 / s.rs,
        "rf2": heat * match * s.rf2 / s.rs * (ratio - 1) ** 2,
        "m2": out_scale * s.gamma * s.gm2,
        "m3": out_scale * s.gamma * s.gm3,
        "mp": out_scale * s.gamma * s.gmp,
        "load": out_scale * s.load_conductance,
    }


def noise_factor(stage):
    return 1 + sum(noise_terms(stage).values())


def noise_figure_db(stage):
    return 10 * math.log10(noise_factor(stage))


# Nodal solve

def nodal_noise_terms(stage):
    """F - 1 per source from a linear solve of the node equations.

    Nodes are rfin, tap, stg and out. With Rf2 = 0 the tap is rfin itself.
    """
    s = stage
    rfin, stg, out = 0, 2, 3
    tap = 1 if s.rf2 > 0 else rfin
    size = 4 if s.rf2 > 0 else 3
    if size == 3:
        stg, out = 1, 2
    matrix = np.zeros((size, size))

    def conductance(first, second, value):
        matrix[first, first] += value
        if second is not None:
            matrix[second, second] += value
            matrix[first, second] -= value
            matrix[second, first] -= value

    def transconductance(node, control, value):
        matrix[node, control] += value

    # stamp the small-signal circuit
    conductance(rfin, None, 1 / s.rs)
    if s.rf2 > 0:
        conductance(rfin, tap, 1 / s.rf2)
    conductance(tap, stg, 1 / s.rf1)
    transconductance(stg, rfin, s.gm1)
    conductance(stg, None, s.go1)
    transconductance(out, tap, s.gm2)
    transconductance(out, stg, -s.gm3)
    conductance(out, None, s.gm3 + s.load_conductance)

    def output_power(into, out_of=None):
        current = np.zeros(size)
        current[into] += 1
        if out_of is not None:
            current[out_of] -= 1
        return abs(np.linalg.solve(matrix, current)[out]) ** 2

    # inject each noise current in turn
    kt = BOLTZMANN * s.temperature
    source = 4 * BOLTZMANN * T0 / s.rs * output_power(rfin)
    powers = {
        "m1": 4 * kt * s.gamma * s.gm1 * output_power(stg),
        "rf1": 4 * kt / s.rf1 * output_power(stg, tap),
        "rf2": 4 * kt / s.rf2 * output_power(tap, rfin) if s.rf2 > 0 else 0.0,
        "m2": 4 * kt * s.gamma * s.gm2 * output_power(out),
        "m3": 4 * kt * s.gamma * s.gm3 * output_power(out),
        "mp": 4 * kt * s.gamma * s.gmp * output_power(out),
        "load": 4 * kt * s.load_conductance * output_power(out),
    }
    return {name: power / source for name, power in powers.items()}


# Canceller currents

def canceller_currents(gm2, gm3, gm_id_m2=GM_ID_M2):
    """Bias currents and gmp of the canceller at the assumed gm/Id.

    The canceller current is what it draws from the supply, M3 plus Mp, which
    equals M2's current plus the load's DC current.
    """
    m2 = gm2 / gm_id_m2
    m3 = gm3 / GM_ID_M3
    source = m2 + LOAD_CURRENT - m3
    if source < 0:
        raise ValueError("M3 alone carries more than M2 and the load")
    return {"m2": m2, "m3": m3, "mp": source, "gmp": GM_ID_MP * source, "supply": m3 + source}


def stage_for(rf1, rf2, gm1, gm2, ratio, temperature=ROOM, gm_id_m2=GM_ID_M2):
    gm3 = gm2 / ratio
    currents = canceller_currents(gm2, gm3, gm_id_m2)
    return Stage(rf1, rf2, gm1, gm2, gm3, gmp=currents["gmp"], temperature=temperature)


def best_ratio(rf1, rf2, gm1, gm2, temperature=ROOM):
    """gm2/gm3 of minimum F at a given gm2."""
    upper = 1.5 * cancel_ratio(rf1, rf2)
    lowest_m3 = gm2 / (GM_ID_M3 * (gm2 / GM_ID_M2 + LOAD_CURRENT))
    lower = max(1.0, lowest_m3 * 1.0001)
    result = minimize_scalar(
        lambda ratio: noise_factor(stage_for(rf1, rf2, gm1, gm2, ratio, temperature)),
        bounds=(lower, upper), method="bounded", options={"xatol": 1e-6})
    if not result.success:
        raise RuntimeError(f"no ratio of minimum F for Rf2 = {rf2:g} ohm")
    return float(result.x)


def gm2_for_noise(rf1, rf2, gm1, target_factor, temperature=ROOM):
    """Smallest gm2, with its best ratio, that reaches a noise factor."""
    def excess(gm2):
        ratio = best_ratio(rf1, rf2, gm1, gm2, temperature)
        return noise_factor(stage_for(rf1, rf2, gm1, gm2, ratio, temperature)) - target_factor

    low, high = 1e-3, 1.0
    if excess(high) > 0:
        raise RuntimeError(f"F of {target_factor:.4f} is out of reach at Rf2 = {rf2:g} ohm")
    if excess(low) < 0:
        return low
    return brentq(excess, low, high, xtol=1e-9)


# Headroom

def out_headroom(gm2, gm3, m3_current, vdd, m2_current=None):
    """DC level of out and the least that M2 needs, by the square law.

    M3's gate is biased to vdd, so out sits Vgs3 below it. Overdrive is
    2*Id/gm and VTH_M3 includes about 50 mV of body effect.
    """
    gm2 = _number("gm2", gm2)
    gm3 = _number("gm3", gm3)
    m3_current = _number("m3_current", m3_current)
    vdd = _number("vdd", vdd)
    if m2_current is None:
        m2_current = gm2 / GM_ID_M2
    vgs3 = VTH_M3 + 2 * m3_current / gm3
    return {"out": vdd - vgs3, "minimum": 2 * m2_current / gm2 + 0.15, "vgs3": vgs3}


# Design

def choose(gm1=1 / RS, feedback=FEEDBACK):
    """Most signal suppression that meets the hot NF budget within the gm2 ceiling."""
    target = 10 ** (NF_HOT_BUDGET_DB / 10)
    best = None
    for product in np.arange(SUPPRESSION_RANGE[0], SUPPRESSION_RANGE[1] + 1e-9, 0.01):
        rf2 = round(product / gm1, 3)
        rf1 = feedback - rf2
        try:
            gm2 = gm2_for_noise(rf1, rf2, gm1, target, HOT)
        except RuntimeError:
            break
        if gm2 > GM2_CEILING:
            break
        best = (rf1, rf2, gm2)
    if best is None:
        raise RuntimeError("no Rf2 in the suppression range meets the hot NF budget")
    rf1, rf2, gm2 = best
    ratio = best_ratio(rf1, rf2, gm1, gm2, HOT)
    return stage_for(rf1, rf2, gm1, gm2, ratio)


def reference_for(stage):
    """Rf2 = 0 design of equal room-temperature NF, same gm1 and total Rf."""
    target = noise_factor(stage)
    rf1 = stage.rf1 + stage.rf2
    gm2 = gm2_for_noise(rf1, 0.0, stage.gm1, target, ROOM)
    ratio = best_ratio(rf1, 0.0, stage.gm1, gm2, ROOM)
    return stage_for(rf1, 0.0, stage.gm1, gm2, ratio)


def main():
    print("sizing the split-feedback stage")
    gm1 = 1 / RS
    print(f"gm1 from the input match: {gm1 * 1e3:.2f} mS, Rf1 + Rf2 of {FEEDBACK:.0f} ohm")

    print(f"scanning gm1*Rf2 from {SUPPRESSION_RANGE[0]} to {SUPPRESSION_RANGE[1]} "
          f"for NF at {HOT - 273.15:.0f} C within {NF_HOT_BUDGET_DB} dB")
    chosen = choose(gm1)
    hot = replace(chosen, temperature=HOT)

    print("checking the closed forms against the nodal solve")
    closed = noise_terms(chosen)
    nodal = nodal_noise_terms(chosen)
    for name in closed:
        if not math.isclose(closed[name], nodal[name], rel_tol=1e-9, abs_tol=1e-15):
            raise RuntimeError(f"closed form and nodal solve differ on {name}")

    print("finding the design of equal NF without Rf2")
    reference = reference_for(chosen)
    if not math.isclose(noise_factor(reference), noise_factor(chosen), rel_tol=1e-6):
        raise RuntimeError("the reference design does not reach the same NF")
    currents = canceller_currents(chosen.gm2, chosen.gm3)
    reference_currents = canceller_currents(reference.gm2, reference.gm3)
    ratio = currents["supply"] / reference_currents["supply"]

    # Rerun the currents with M2's overdrive scaled down with its tap swing,
    # which keeps it as linear as the reference's M2. gm/Id is capped at 20 /V.
    # NF is not solved again, and the smaller Mp current only lowers its noise.
    swing = tap_swing(chosen.gm1, chosen.rf2)
    linear_currents = canceller_currents(chosen.gm2, chosen.gm3, min(GM_ID_M2 / swing, 20.0))
    linear_ratio = linear_currents["supply"] / reference_currents["supply"]

    print("checking headroom at 1.08 V")
    headroom = out_headroom(chosen.gm2, chosen.gm3, currents["m3"], 1.08)
    if headroom["out"] < headroom["minimum"]:
        raise RuntimeError(
            f"out at {headroom['out']:.3f} V is below the {headroom['minimum']:.3f} V that M2 needs")

    met = "meets" if ratio <= STRETCH_RATIO else "misses"
    print(f"the current ratio {met} the {STRETCH_RATIO} stretch goal")
    print("noise factor terms at 27 C:")
    for name, value in closed.items():
        print(f"  {name:5s} {value:.4f}")

    figures = {
        "current_ratio": ratio,
        "current_ratio_equal_linearity": linear_ratio,
        "rf1_ohm": chosen.rf1,
        "rf2_ohm": chosen.rf2,
        "gm1_ms": chosen.gm1 * 1e3,
        "gm2_ms": chosen.gm2 * 1e3,
        "gm3_ms": chosen.gm3 * 1e3,
        "gmp_ms": chosen.gmp * 1e3,
        "ratio": chosen.ratio,
        "cancel_ratio": cancel_ratio(chosen.rf1, chosen.rf2),
        "nf_db": noise_figure_db(chosen),
        "nf_hot_db": noise_figure_db(hot),
        "tap_swing": swing,
        "canceller_ma": currents["supply"] * 1e3,
        "reference_canceller_ma": reference_currents["supply"] * 1e3,
        "reference_gm2_ms": reference.gm2 * 1e3,
        "reference_ratio": reference.ratio,
        "m3_ma": currents["m3"] * 1e3,
        "out_dc_v": headroom["out"],
        "out_minimum_v": headroom["minimum"],
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise RuntimeError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, RuntimeError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        sys.exit(1)
