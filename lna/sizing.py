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

# Fit of g3/gm to DISTORTION_SCALE * gmid * (gmid - SWEET_GM_ID) for one M2
# finger at tt, 27 C and Vds = 0.49 V (tests/cases/sizing_m2_finger.spice),
# within 10% over DISTORTION_RANGE. The square law with mobility degradation
# gives g3 the wrong sign here, since M2 sits below the sweet spot.
DISTORTION_SCALE = 0.110
SWEET_GM_ID = 7.88
DISTORTION_RANGE = (8.5, 16.0)
STUDY_STEP = 0.01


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


def signal_factor(stage):
    """Signal current into out per volt at rfin, over gm3."""
    return stage.ratio * tap_swing(stage.gm1, stage.rf2) + stage.gm1 * (stage.rf1 + stage.rf2) - 1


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
    signal = signal_factor(s)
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


def best_ratio(rf1, rf2, gm1, gm2, temperature=ROOM, gm_id_m2=GM_ID_M2):
    """gm2/gm3 of minimum F at a given gm2."""
    upper = 1.5 * cancel_ratio(rf1, rf2)
    lowest_m3 = gm2 / (GM_ID_M3 * (gm2 / gm_id_m2 + LOAD_CURRENT))
    lower = max(1.0, lowest_m3 * 1.0001)
    result = minimize_scalar(
        lambda ratio: noise_factor(stage_for(rf1, rf2, gm1, gm2, ratio, temperature, gm_id_m2)),
        bounds=(lower, upper), method="bounded", options={"xatol": 1e-6})
    if not result.success:
        raise RuntimeError(f"no ratio of minimum F for Rf2 = {rf2:g} ohm")
    return float(result.x)


def gm2_for_noise(rf1, rf2, gm1, target_factor, temperature=ROOM, gm_id_m2=GM_ID_M2):
    """Smallest gm2, with its best ratio, that reaches a noise factor."""
    def excess(gm2):
        ratio = best_ratio(rf1, rf2, gm1, gm2, temperature, gm_id_m2)
        stage = stage_for(rf1, rf2, gm1, gm2, ratio, temperature, gm_id_m2)
        return noise_factor(stage) - target_factor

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


# Canceller linearity

def m2_distortion(gm_id):
    """g3/gm of M2 in 1/V^2 at a gm/Id, from the fit to the kit's finger."""
    gm_id = _number("gm_id", gm_id)
    low, high = DISTORTION_RANGE
    if not low <= gm_id <= high:
        raise ValueError(f"gm/Id of {gm_id:g} /V is outside the fit, {low:g} to {high:g} /V")
    return DISTORTION_SCALE * gm_id * (gm_id - SWEET_GM_ID)


def gm_id_for_distortion(distortion):
    """Highest gm/Id whose g3/gm stays within a given value."""
    distortion = _number("distortion", distortion)
    gm_id = (SWEET_GM_ID + math.sqrt(SWEET_GM_ID ** 2 + 4 * distortion / DISTORTION_SCALE)) / 2
    low, high = DISTORTION_RANGE
    if not low <= gm_id <= high:
        raise ValueError(f"g3/gm of {distortion:g} /V^2 needs gm/Id of {gm_id:.3f} /V, "
                         f"outside the fit, {low:g} to {high:g} /V")
    return gm_id


def device_iip3(gm_id):
    """Gate amplitude in V at which M2's third-order current meets its fundamental."""
    return math.sqrt(4 / (3 * m2_distortion(gm_id)))


def canceller_iip3(stage, gm_id=GM_ID_M2):
    """Amplitude at rfin, in V, of the IIP3 that M2 alone sets.

    M2 sees the tap swing, while the whole stage puts gm3 times the signal
    factor into out, so M2's IM3 is compared with that.
    """
    swing = abs(tap_swing(stage.gm1, stage.rf2))
    signal = abs(signal_factor(stage))
    if swing == 0:
        return math.inf
    return device_iip3(gm_id) * math.sqrt(signal / (stage.ratio * swing ** 3))


def iip3_dbm(amplitude, gm1, rs=RS):
    """Available source power in dBm that gives an amplitude at rfin."""
    amplitude = _number("amplitude", amplitude)
    gm1 = _number("gm1", gm1)
    rs = _number("rs", rs)
    source = amplitude * (1 + gm1 * rs)
    return 10 * math.log10(source ** 2 / (8 * rs) / 1e-3)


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


def reference_for(stage, gm_id_m2=GM_ID_M2):
    """Rf2 = 0 design of equal room-temperature NF, same gm1 and total Rf."""
    target = noise_factor(stage)
    rf1 = stage.rf1 + stage.rf2
    gm2 = gm2_for_noise(rf1, 0.0, stage.gm1, target, ROOM, gm_id_m2)
    ratio = best_ratio(rf1, 0.0, stage.gm1, gm2, ROOM, gm_id_m2)
    return stage_for(rf1, 0.0, stage.gm1, gm2, ratio, gm_id_m2=gm_id_m2)


def linear_reference_for(stage, gm_id=GM_ID_M2):
    """Rf2 = 0 design of equal room-temperature NF and equal canceller IIP3.

    Returns the design and its M2 gm/Id. Its M2 sees the whole input swing, so
    it runs at a lower gm/Id, and the larger Mp current then adds noise, which
    moves gm2 and the ratio. The two are iterated until gm/Id settles.
    """
    target_factor = noise_factor(stage)
    target = canceller_iip3(stage, gm_id)
    rf1 = stage.rf1 + stage.rf2
    reference_gm_id = gm_id
    for _ in range(100):
        gm2 = gm2_for_noise(rf1, 0.0, stage.gm1, target_factor, ROOM, reference_gm_id)
        ratio = best_ratio(rf1, 0.0, stage.gm1, gm2, ROOM, reference_gm_id)
        reference = stage_for(rf1, 0.0, stage.gm1, gm2, ratio, gm_id_m2=reference_gm_id)
        needed = target ** 2 * reference.ratio / signal_factor(reference)
        settled = gm_id_for_distortion(4 / (3 * needed))
        if abs(settled - reference_gm_id) < 1e-7:
            return reference, reference_gm_id
        reference_gm_id = settled
    raise RuntimeError("the gm/Id of the equal-linearity reference does not settle")


def linear_current_ratio(stage, gm_id=GM_ID_M2):
    """Canceller supply current over that of the equal-linearity reference."""
    reference, reference_gm_id = linear_reference_for(stage, gm_id)
    own = canceller_currents(stage.gm2, stage.gm3, gm_id)["supply"]
    other = canceller_currents(reference.gm2, reference.gm3, reference_gm_id)["supply"]
    return own / other, reference, reference_gm_id


def rf2_study(gm1=1 / RS, feedback=FEEDBACK, step=STUDY_STEP):
    """Equal-NF, equal-linearity current ratio over 0 < gm1*Rf2 < 2.

    Each Rf2 is sized like the chosen design, to the hot NF budget with the
    best ratio and without the gm2 ceiling. Where the reference would need a
    gm/Id below the fit, the row holds a floor of the ratio instead (exact is
    False), from a reference at the sweet spot, which draws the most current
    that such a reference can. Returns the rows and the number of Rf2 values
    where the hot NF budget is out of reach.
    """
    gm1 = _number("gm1", gm1)
    feedback = _number("feedback", feedback)
    step = _number("step", step)
    if step >= 1:
        raise ValueError(f"step must be below 1, got {step!r}")
    if feedback <= 2 / gm1:
        raise ValueError(f"Rf1 + Rf2 of {feedback:g} ohm leaves no Rf1 at gm1*Rf2 near 2")
    target = 10 ** (NF_HOT_BUDGET_DB / 10)
    rows = []
    unreachable = 0
    for product in np.arange(step, 2 - step / 2, step):
        rf2 = round(float(product) / gm1, 3)
        rf1 = feedback - rf2
        try:
            gm2 = gm2_for_noise(rf1, rf2, gm1, target, HOT)
        except RuntimeError:
            unreachable += 1
            continue
        design = stage_for(rf1, rf2, gm1, gm2, best_ratio(rf1, rf2, gm1, gm2, HOT))
        row = {"rf2": rf2, "product": gm1 * rf2, "gm2": design.gm2, "exact": True}
        try:
            row["ratio"], _, row["reference_gm_id"] = linear_current_ratio(design)
        except ValueError:
            # bound the ratio from below with the reference at the sweet spot
            reference = reference_for(design, SWEET_GM_ID)
            own = canceller_currents(design.gm2, design.gm3)["supply"]
            other = canceller_currents(reference.gm2, reference.gm3, SWEET_GM_ID)["supply"]
            row.update(ratio=own / other, reference_gm_id=SWEET_GM_ID, exact=False)
        rows.append(row)
    return rows, unreachable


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

    equal_gm_id_ratio = currents["supply"] / reference_currents["supply"]

    # Rerun the currents with M2's overdrive scaled down with its tap swing.
    # gm/Id is capped at 20 /V and NF is not solved again. Kept for the
    # record: by the kit fit this M2 ends up less linear than the reference's.
    swing = tap_swing(chosen.gm1, chosen.rf2)
    scaled_currents = canceller_currents(chosen.gm2, chosen.gm3, min(GM_ID_M2 / swing, 20.0))
    scaled_ratio = scaled_currents["supply"] / reference_currents["supply"]

    print("finding the design of equal NF and equal canceller IIP3 without Rf2")
    ratio, linear_reference, linear_gm_id = linear_current_ratio(chosen)
    linear_currents = canceller_currents(linear_reference.gm2, linear_reference.gm3, linear_gm_id)
    own_iip3 = iip3_dbm(canceller_iip3(chosen), chosen.gm1)
    if not math.isclose(noise_factor(linear_reference), noise_factor(chosen), rel_tol=1e-6):
        raise RuntimeError("the equal-linearity reference does not reach the same NF")
    if not math.isclose(iip3_dbm(canceller_iip3(linear_reference, linear_gm_id), chosen.gm1),
                        own_iip3, abs_tol=1e-4):
        raise RuntimeError("the equal-linearity reference does not reach the same canceller IIP3")

    print(f"sweeping gm1*Rf2 from {STUDY_STEP} to {2 - STUDY_STEP:g} at equal NF and canceller IIP3")
    study, unreachable = rf2_study(gm1)
    exact = [row for row in study if row["exact"]]
    bounded = [row for row in study if not row["exact"]]
    print(f"  {len(exact)} points compared, {unreachable} out of the hot NF budget")
    if not exact:
        raise RuntimeError("no Rf2 of the sweep could be compared")
    best = min(exact, key=lambda row: row["ratio"])
    edge = ", the first point of the sweep" if best is study[0] else ""
    print(f"  least ratio {best['ratio']:.4f} at gm1*Rf2 of {best['product']:.2f}{edge}")
    if bounded:
        floor = min(row["ratio"] for row in bounded)
        print(f"  {len(bounded)} points need a reference gm/Id below the fit; "
              f"their ratio is at least {floor:.4f}")
        if floor < best["ratio"]:
            raise RuntimeError("a point outside the fit may beat the least ratio")

    print("checking headroom at 1.08 V")
    headroom = out_headroom(chosen.gm2, chosen.gm3, currents["m3"], 1.08)
    if headroom["out"] < headroom["minimum"]:
        raise RuntimeError(
            f"out at {headroom['out']:.3f} V is below the {headroom['minimum']:.3f} V that M2 needs")

    met = "meets" if ratio <= STRETCH_RATIO else "misses"
    print(f"current_ratio compares the chosen Rf2 at equal NF and equal canceller IIP3; "
          f"it {met} the {STRETCH_RATIO} stretch goal")
    print("noise factor terms at 27 C:")
    for name, value in closed.items():
        print(f"  {name:5s} {value:.4f}")

    figures = {
        "current_ratio": ratio,
        "current_ratio_equal_gm_id": equal_gm_id_ratio,
        "current_ratio_scaled_overdrive": scaled_ratio,
        "current_ratio_best_rf2": best["ratio"],
        "best_rf2_ohm": best["rf2"],
        "best_rf2_gm2_ms": best["gm2"] * 1e3,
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
        "canceller_iip3_dbm": own_iip3,
        "linear_reference_gm_id": linear_gm_id,
        "linear_reference_gm2_ms": linear_reference.gm2 * 1e3,
        "linear_reference_ratio": linear_reference.ratio,
        "linear_reference_canceller_ma": linear_currents["supply"] * 1e3,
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
