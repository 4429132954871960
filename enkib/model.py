"""EKV model of the ENKIB core: the crossing I_A = I_B, gm*R of MA there and the spread of the loop about it."""

import math

import numpy as np

from enkib import tracking
from enkib.measure import MeasureError, crossing as sign_change

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
WIDTH_RATIO = 4


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


# CHARGE-SHEET CURRENT

def charge(v):
    """Normalised inversion charge q at a normalised pinch-off excess v, from v = 2q + ln q."""
    v = np.asarray(v, float)
    q = np.where(v > -20, np.logaddexp(0, v / 2), np.exp(v))
    for _ in range(40):
        step = (2 * q + np.log(q) - v) * q / (2 * q + 1)
        q = np.maximum(q - step, q / 10)
        if np.all(np.abs(step) <= 1e-14 * q):
            break
    return q


def interpolation(v):
    """F(v) = q^2 + q, the EKV normalised current of the charge sheet."""
    q = charge(v)
    return q * q + q


def interpolation_slope(v):
    """dF/dv, which equals q."""
    return charge(v)


def interpolation_inverse(f):
    """v for which F(v) = f."""
    q = (np.sqrt(1 + 4 * np.asarray(f, float)) - 1) / 2
    return 2 * q + np.log(q)


class Device:
    """One unit device: I = I_spec [F((V_P - V_S)/(m U_T)) - F((V_P - V_D)/(m U_T))] with V_P = (V_G - V_T0)/n.

    The charge sheet gives m = 1. The kit's devices show a source slope of 1/(m U_T) in weak inversion with m a few
    percent above 1, so the fit carries m. With the body on the source, the drain held and the source raised, V_T also
    rises with the falling V_DS, so the source moves the device by (1 + sigma) V_S, where sigma is the drain's pull on
    V_T (source_gain = 1 + sigma).
    """

    def __init__(self, slope, specific_current, threshold, temp_c, ideality=1.0, source_gain=1.0):
        self.slope = slope
        self.source_gain = source_gain
        self.specific_current = specific_current
        self.threshold = threshold
        self.ideality = ideality
        self.temp_c = temp_c
        self.thermal = ideality * thermal_voltage(temp_c)

    def pinch_off(self, vg):
        return (np.asarray(vg, float) - self.threshold) / self.slope

    def current(self, vg, source=0.0, drain=None, body_on_source=False):
        if body_on_source:
            drain = None if drain is None else np.asarray(drain, float) - source
            return self.current(np.asarray(vg, float) - self.source_gain * np.asarray(source, float), 0.0, drain)
        pinch = self.pinch_off(vg)
        forward = interpolation((pinch - source) / self.thermal)
        reverse = 0.0 if drain is None else interpolation((pinch - drain) / self.thermal)
        return self.specific_current * (forward - reverse)

    def gm(self, vg, source=0.0):
        """dI/dV_G with source and drain held; the drain is saturated."""
        v = (self.pinch_off(vg) - source) / self.thermal
        return self.specific_current * interpolation_slope(v) / (self.slope * self.thermal)

    def source_for(self, vg, current, body_on_source=False):
        """V_S at which the device carries current at gate voltage vg (drain saturated)."""
        excess = self.thermal * interpolation_inverse(current / self.specific_current)
        # EKV takes its voltages from the body. With the body on the source, V_P = (V_G - V_S - V_T0)/n against a
        # source at zero, so n scales V_GS and V_S = V_G - V_T0 - n m U_T v, where on vss V_S = V_P - m U_T v.
        if body_on_source:
            return (np.asarray(vg, float) - self.threshold - self.slope * excess) / self.source_gain
        return self.pinch_off(vg) - excess

    def scaled(self, factor=1.0, temp_c=None, **moved):
        """A copy with I_spec times factor, at another temperature or with other parameters."""
        fields = {"slope": self.slope, "specific_current": self.specific_current * factor,
                  "threshold": self.threshold, "ideality": self.ideality, "source_gain": self.source_gain} | moved
        return Device(temp_c=self.temp_c if temp_c is None else temp_c, **fields)


def bisect(function, low, high, iterations, rising=True):
    """The root of function between low and high by bisection; rising says whether it increases through the root."""
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        if (function(middle) > 0) == rising:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


# CROSSING OF MA AND MB = K MA WITH R IN ITS SOURCE

def _source_gap(device, resistance, ratio, vg, body_on_source=False):
    """I_A R less the V_S at which K unit devices carry I_A; zero at the crossing."""
    current = device.current(vg)
    return current * resistance - device.source_for(vg, current / ratio, body_on_source)


def crossing(device, resistance, ratio=WIDTH_RATIO, low=-0.5, high=3.0, body_on_source=False):
    """VG where MA and MB carry the same current, by bisection; MB's source sits at I_B R."""
    def gap(vg):
        return _source_gap(device, resistance, ratio, vg, body_on_source)

    if not gap(low) < 0 < gap(high):
        raise MeasureError(f"no crossing of the model between {low} and {high} V")
    return bisect(gap, low, high, 200)


def gmr_at_crossing(device, resistance, ratio=WIDTH_RATIO, body_on_source=False):
    if not (np.isfinite(resistance) and resistance > 0):
        raise MeasureError(f"R of {resistance!r} ohm gives no crossing")
    vg = crossing(device, resistance, ratio, body_on_source=body_on_source)
    current = float(device.current(vg))
    gm = float(device.gm(vg))
    return {"vg": vg, "current": current, "gm": gm, "gmr": gm * resistance, "source": current * resistance,
            "inversion": current / device.specific_current}


def gmr_square_law(slope, ratio=WIDTH_RATIO):
    return 2 * (1 - 1 / math.sqrt(ratio)) / slope


def gmr_weak_inversion(slope, ratio=WIDTH_RATIO):
    return math.log(ratio) / slope


# DRIFT OF GM*R BETWEEN TWO FITS

DRIFT_QUANTITIES = ("ut", "n", "ispec", "r", "m", "gain")


def drift_decomposition(cold, cold_resistance, hot, hot_resistance, ratio=WIDTH_RATIO, body_on_source=False):
    """gm*R of hot over cold in %, with each of U_T, n, I_spec, R, m and the source gain moved alone from its cold to its hot value,
    and with all moved (total), and the inversion coefficient at both crossings. V_T0 only shifts the crossing's VG.
    """
    start = {"ut": cold.temp_c, "n": cold.slope, "ispec": cold.specific_current, "r": cold_resistance,
             "m": cold.ideality, "gain": cold.source_gain}
    end = {"ut": hot.temp_c, "n": hot.slope, "ispec": hot.specific_current, "r": hot_resistance, "m": hot.ideality,
           "gain": hot.source_gain}
    for name in start:
        if not all(np.isfinite(value) and (name == "ut" or value > 0) for value in (start[name], end[name])):
            raise MeasureError(f"the fits give {name} of {start[name]!r} and {end[name]!r}, which no drift comes from")

    def point(values):
        device = cold.scaled(temp_c=values["ut"], slope=values["n"], specific_current=values["ispec"],
                             ideality=values["m"], source_gain=values["gain"])
        return gmr_at_crossing(device, values["r"], ratio, body_on_source)

    reference = point(start)
    drift = {name: (point(start | {name: end[name]})["gmr"] / reference["gmr"] - 1) * 100 for name in start}
    moved = point(end)
    drift["total"] = (moved["gmr"] / reference["gmr"] - 1) * 100
    drift["ic_cold"], drift["ic_hot"] = reference["inversion"], moved["inversion"]
    return drift


def factor_for_inversion(device, resistance, inversion, ratio=WIDTH_RATIO, body_on_source=False):
    """Factor on I_spec that puts the crossing at the given inversion coefficient, R held."""
    if not 0 < inversion < 100:
        raise MeasureError(f"an inversion coefficient of {inversion!r} is outside the model's range")
    def excess(log_factor):
        return gmr_at_crossing(device.scaled(math.exp(log_factor)), resistance, ratio, body_on_source)["inversion"] - inversion

    return math.exp(bisect(excess, math.log(1e-4), math.log(1e4), 60, rising=False))


def drift_at_inversion(cold, cold_resistance, hot, hot_resistance, inversion, ratio=WIDTH_RATIO,
                       body_on_source=False):
    """gm*R of hot over cold in %, both fits with I_spec times the factor that sets the cold crossing's inversion
    coefficient, as a wider unit device with the same R would."""
    factor = factor_for_inversion(cold, cold_resistance, inversion, ratio, body_on_source)
    drift = drift_decomposition(cold.scaled(factor), cold_resistance, hot.scaled(factor), hot_resistance, ratio,
                                body_on_source)
    return drift | {"factor": factor}


# LEAST SQUARES

def least_squares(residual, start, lower, upper, iterations=200):
    """Levenberg-Marquardt within bounds; returns the parameters and the rms residual."""
    parameters = np.clip(np.asarray(start, float), lower, upper)
    error = residual(parameters)
    if not np.all(np.isfinite(error)):
        raise MeasureError("the fit starts where its equations are not finite")
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(error), len(parameters)))
        for column in range(len(parameters)):
            moved = parameters.copy()
            step = 1e-7 * max(1.0, abs(parameters[column]))
            moved[column] += step
            jacobian[:, column] = (residual(moved) - error) / step
        normal, gradient = jacobian.T @ jacobian, jacobian.T @ error
        while damping < 1e12:
            change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            trial = np.clip(parameters + change, lower, upper)
            trial_error = residual(trial)
            if np.all(np.isfinite(trial_error)) and trial_error @ trial_error < error @ error:
                settled = error @ error - trial_error @ trial_error < 1e-14 * (error @ error)
                parameters, error, damping = trial, trial_error, damping / 3
                break
            damping *= 4
        else:
            break
        if settled:
            break
    return parameters, float(np.sqrt(error @ error / len(error)))


def _inside(vg, low, high):
    inside = (vg >= low) & (vg <= high)
    if inside.sum() < 5:
        raise MeasureError(f"fewer than five points of the device sweep between {low:.4g} and {high:.4g} V")
    return inside


def _positive(current):
    if np.any(current <= 0):
        raise MeasureError("a device carries no current inside the fit range")
    return current


def _sweep(sweep):
    try:
        vectors = [np.asarray(sweep[name], float) for name in ("vg", "current_a", "current_b", "source_b")]
    except KeyError as missing:
        raise MeasureError(f"the device sweep has no {missing.args[0]}") from None
    if len({len(values) for values in vectors}) != 1 or len(vectors[0]) < 10:
        raise MeasureError("the device sweep's vectors are short or differ in length")
    if not all(np.all(np.isfinite(values)) for values in vectors):
        raise MeasureError("the device sweep holds a value that is not finite")
    if np.any(np.diff(vectors[0]) <= 0):
        raise MeasureError("the device sweep is not monotonic in VG")
    return vectors


def degenerated_current(device, vg, resistance, ratio=WIDTH_RATIO, body_on_source=False):
    """I_B of K unit devices with R in their common source, V_S = I_B R, by bisection on V_S."""
    vg = np.asarray(vg, float)
    low = np.zeros_like(vg)
    high = np.maximum(vg - device.threshold, 0.0) + 1.0
    for _ in range(100):
        middle = 0.5 * (low + high)
        above = ratio * device.current(vg, middle, body_on_source=body_on_source) * resistance > middle
        low, high = np.where(above, middle, low), np.where(above, high, middle)
    return 0.5 * (low + high) / resistance


# PREDICTIVE FIT: N AND M FROM THE SOURCE SWEEP, I_SPEC AND V_T0 FROM MA

def transconductance_ratio(grid, low, high, what):
    """-(dI/dV_S)/(dI/dV_G) of a device with its source held, median over low <= VG <= high and every V_S of the grid.

    grid holds vg, source (both one-dimensional) and current_b, one row a source voltage.
    """
    vg, source, current = _grid(grid)
    inside = (vg >= low) & (vg <= high)
    if inside.sum() < 3:
        raise MeasureError(f"fewer than three points of {what} between {low:.4g} and {high:.4g} V")
    log = np.log(current)
    gate_slope = np.gradient(log, vg, axis=1, edge_order=2)[:, inside]
    source_slope = np.gradient(log, source, axis=0, edge_order=2)[:, inside]
    if np.any(gate_slope <= 0) or np.any(source_slope >= 0):
        raise MeasureError(f"the current of {what} does not rise with VG and fall with V_S")
    return float(np.median(-source_slope / gate_slope))


def slope_from_sources(grid, low, high):
    """n of MB with its body on vss."""
    slope = transconductance_ratio(grid, low, high, "the source sweep")
    if not 0.8 < slope < 3:
        raise MeasureError(f"the source sweep gives a slope factor of {slope:.3g}, outside 0.8 to 3")
    return slope


def source_gain_from_sources(grid, low, high):
    """1 + sigma of a unit device with its body on its source."""
    gain = transconductance_ratio(grid, low, high, "the well's source sweep")
    if not 0.9 < gain < 1.2:
        raise MeasureError(f"the well's source sweep gives a source gain of {gain:.4g}, outside 0.9 to 1.2")
    return gain


def ideality_from_sources(grid, temp_c):
    """m = -1/(U_T dlnI/dV_S) of MB in weak inversion, the lowest over VG of its median over V_S.

    Leakage raises it at the bottom of the sweep and the inversion charge above, so its minimum marks weak inversion.
    """
    vg, source, current = _grid(grid)
    source_slope = np.median(np.gradient(np.log(current), source, axis=0, edge_order=2), axis=0)
    falling = source_slope < 0
    if falling.sum() < 3:
        raise MeasureError("MB's current does not fall with V_S in the source sweep")
    ideality = np.min(-1 / (thermal_voltage(temp_c) * source_slope[falling]))
    if not 0.9 < ideality < 1.3:
        raise MeasureError(f"the source sweep gives a weak-inversion source factor of {ideality:.3g}, outside 0.9 to 1.3")
    return float(ideality)


def _grid(grid):
    try:
        vg, source, current = (np.asarray(grid[name], float) for name in ("vg", "source", "current_b"))
    except KeyError as missing:
        raise MeasureError(f"the source sweep has no {missing.args[0]}") from None
    if vg.ndim != 1 or source.ndim != 1 or current.shape != (len(source), len(vg)) or len(source) < 3 or len(vg) < 10:
        raise MeasureError("the source sweep's vectors do not form a grid of VG and V_S")
    if not (np.all(np.isfinite(vg)) and np.all(np.isfinite(source)) and np.all(np.isfinite(current))):
        raise MeasureError("the source sweep holds a value that is not finite")
    if np.any(np.diff(vg) <= 0) or np.any(np.diff(source) <= 0):
        raise MeasureError("the source sweep is not monotonic in VG and V_S")
    return vg, source, _positive(current)


def fit_gate_sweep(vg, current, slope, ideality, temp_c, low, high):
    """I_spec and V_T0 by least squares on ln I of MA over low <= VG <= high, with n and m given."""
    inside = _inside(vg, low, high)
    gate, target = vg[inside], np.log(_positive(current[inside]))
    thermal = ideality * thermal_voltage(temp_c)

    def residual(parameters):
        threshold, log_specific = parameters
        return log_specific + np.log(interpolation((gate - threshold) / (slope * thermal))) - target

    start = [0.5 * (low + high), float(np.median(target))]
    (threshold, log_specific), _ = least_squares(residual, start, [-1.0, -40.0], [2.0, 0.0])
    return Device(slope, math.exp(log_specific), threshold, temp_c, ideality)


def fit_predictive(sweep, grid, temp_c, span=0.01, ratio=WIDTH_RATIO, iterations=30, slope=None, body_on_source=False,
                   well=None):
    """The unit device from n and m of the source sweep and I_spec, V_T0 fitted to MA within span of the crossing,
    repeated about the model's crossing until that moves by less than 10 uV. A given slope replaces the measured one.

    With MB's body on its source, well is the source sweep of a unit device with its body on its source. Its gate
    shift per volt of source is 1 + sigma, and sigma is taken out of n and m of the source sweep on vss, which hold it.
    """
    vg, current_a, current_b, source_b = _sweep(sweep)
    measured_ideality = ideality_from_sources(grid, temp_c)
    if body_on_source and well is None:
        raise MeasureError("MB's body sits on its source, but no source sweep of a device in its own well was given")

    def fitted(at):
        measured = slope_from_sources(grid, at - span, at + span) if slope is None else slope
        if not body_on_source:
            return fit_gate_sweep(vg, current_a, measured, measured_ideality, temp_c, at - span, at + span)
        gain = source_gain_from_sources(well, at - span, at + span)
        sigma = gain - 1
        true_slope = measured - sigma
        ideality = measured_ideality * (1 + sigma / true_slope)
        device = fit_gate_sweep(vg, current_a, true_slope, ideality, temp_c, at - span, at + span)
        return device.scaled(source_gain=gain)

    return settle(fitted, vg, current_b, source_b, sign_change(vg, current_a - current_b), span, ratio, 1e-5,
                  iterations, "the fit", body_on_source)


def settle(device_at, vg, current_b, source_b, at, span, ratio, tolerance, iterations, what, body_on_source=False):
    """Take the unit device at the model's crossing, re-solve the crossing, and repeat until it moves by less than
    tolerance. R is V(sb)/I_B of MB at the crossing."""
    with np.errstate(divide="ignore", invalid="ignore"):
        resistance_curve = np.where(current_b > 0, source_b / current_b, np.nan)
    for _ in range(iterations):
        if not vg[0] + span <= at <= vg[-1] - span:
            raise MeasureError(f"the model's crossing {at:.6g} V lies outside the device sweep")
        device = device_at(at)
        resistance = value_at_finite(vg, resistance_curve, at)
        moved = crossing(device, resistance, ratio, body_on_source=body_on_source)
        if abs(moved - at) < tolerance:
            return gmr_at_crossing(device, resistance, ratio, body_on_source) | {"device": device, "resistance": resistance}
        at = moved
    raise MeasureError(f"{what} and the crossing do not settle")


# EXTRACTION AT THE CROSSING

def collocate(vg, current_a, gm_a, current_b, source_b, temp_c, ratio=WIDTH_RATIO, body_on_source=False):
    """n, I_spec and V_T0 that give MA's I and gm at vg and MB's I_B at its V_S there.

    With MB's body on its source, its pinch-off moves by V_S/n, not V_S, so n is solved for by bisection between
    0.5 and the n at which that shift would equal the ratio's logarithm.
    """
    if min(current_a, gm_a, current_b) <= 0:
        raise MeasureError("the devices carry no current or have no gm at the extraction point")
    thermal = thermal_voltage(temp_c)
    target = math.log(ratio * current_a / current_b)

    def solved(slope):
        source = source_b / thermal / (slope if body_on_source else 1.0)
        if not 0 < target < source:
            raise MeasureError(f"MB's source voltage {source_b * 1e3:.4g} mV cannot give a ratio of {math.exp(target):.4g}")

        # ln F(v) - ln F(v - s) falls from s to 0 as v rises
        def excess(v):
            return float(np.log(interpolation(v)) - np.log(interpolation(v - source))) - target

        pinch = bisect(excess, -60.0, 400.0, 200, rising=False)
        specific = current_a / float(interpolation(pinch))
        moved = specific * float(interpolation_slope(pinch)) / (thermal * gm_a)
        return Device(moved, specific, vg - moved * thermal * pinch, temp_c)

    if not body_on_source:
        return solved(1.0)

    # n from MA's gm must equal the n that sets MB's shift. Their difference changes sign once between 0.5 and the
    # n at which the shift would equal the ratio's logarithm; the root near zero is not a device.
    def disagreement(slope):
        return solved(slope).slope - slope

    low, high = 0.5, source_b / thermal / target * (1 - 1e-9)
    if not (high > low and disagreement(low) * disagreement(high) < 0):
        raise MeasureError("no slope factor above 0.5 agrees with both MA's gm and MB's shift")
    return solved(bisect(disagreement, low, high, 100, rising=disagreement(high) > 0))


def fit_at_crossing(sweep, temp_c, ratio=WIDTH_RATIO, span=2e-3, iterations=50, body_on_source=False):
    """Extract the unit device at the model's own crossing, re-solve the crossing, and repeat until it stays put.

    sweep holds vg, current_a (MA alone), current_b and source_b (MB with R), all with the drains held.
    """
    vg, current_a, current_b, source_b = _sweep(sweep)

    def extracted(at):
        return collocate(at, float(np.interp(at, vg, current_a)), slope_at(vg, current_a, at, span),
                         float(np.interp(at, vg, current_b)), float(np.interp(at, vg, source_b)), temp_c, ratio,
                         body_on_source)

    # started at the sweep's own crossing, because far from it the extraction can put the crossing outside the sweep
    return settle(extracted, vg, current_b, source_b, sign_change(vg, current_a - current_b), span, ratio, 1e-7,
                  iterations, "the extraction", body_on_source)


def slope_at(x, y, at, span):
    near = np.abs(x - at) <= span
    if near.sum() < 5:
        raise MeasureError(f"fewer than five points of the sweep within {span:.3g} V of {at:.6g} V")
    return float(np.polyfit(x[near] - at, y[near], 2)[1])


def value_at_finite(x, y, at):
    value = float(np.interp(at, x, y))
    if not np.isfinite(value) or value <= 0:
        raise MeasureError(f"R is undefined at {at:.6g} V")
    return value


# SPREAD OF THE CLOSED LOOP

def slopes(device, resistance, vg, ratio=WIDTH_RATIO, step=1e-4, body_on_source=False):
    """gm*R at vg, its slope against VG, and d(I_A - I_B)/dVG, which refers a current offset to VG."""
    gmr = float(device.gm(vg)) * resistance
    gmr_slope = (float(device.gm(vg + step)) - float(device.gm(vg - step))) / (2 * step) * resistance
    current_b_slope = (degenerated_current(device, vg + step, resistance, ratio, body_on_source)
                       - degenerated_current(device, vg - step, resistance, ratio, body_on_source)) / (2 * step)
    difference_slope = float(device.gm(vg)) - current_b_slope
    if difference_slope <= 0:
        raise MeasureError("I_A - I_B does not rise with VG at the crossing")
    return gmr, gmr_slope, difference_slope


def loop_spread(device, resistance, vg, lsb, tau, strobe, offset_sigma, noise_sigma, ratio=WIDTH_RATIO, step=1e-4,
                body_on_source=False):
    """Bound on the loop's gm*R error about the crossing at vg, in % of gm*R there, term by term.

    Each term is a shift of the loop's mean VG, turned into gm*R through d(gm R)/dVG of MA:
    quantisation, half an LSB, since the loop's cycle is centred between codes or on its middle code;
    settling, what the filter leaves of one LSB at the strobe; offset and noise, three sigma of the comparator's
    input-referred current over d(I_A - I_B)/dVG. The terms add linearly.
    """
    if lsb <= 0 or tau <= 0 or strobe <= 0 or offset_sigma < 0 or noise_sigma < 0:
        raise MeasureError("the spread needs a positive LSB, time constant and strobe delay")
    gmr, gmr_slope, difference_slope = slopes(device, resistance, vg, ratio, step, body_on_source)
    shifts = {
        "quantisation": lsb / 2,
        "settling": lsb * math.exp(-strobe / tau),
        "offset": 3 * offset_sigma / difference_slope,
        "noise": 3 * noise_sigma / difference_slope,
    }
    terms = {name: abs(gmr_slope * shift) / gmr * 100 for name, shift in shifts.items()}
    terms["gmr"] = sum(terms.values())
    return terms


# OFFSETS UNDER CHOPPING AND ROTATION

UNITS = tracking.UNITS


def assignment_offsets(vt_shifts, gmr):
    """Shift of the decision point in VG with each unit device in A's place, from the units' VT shifts.

    With unit k as A and the other four as B, A moves by its own shift and B by the mean of the others', seen through
    R with the weight beta = 1 / (1 + gm R) of B's degenerated transconductance against A's, so the point moves by
    (dVT_k - beta * mean of the others) / (1 - beta). The five shifts add up to five times the mean VT shift, which
    moves every unit alike and leaves gm*R where it was.
    """
    shifts = np.asarray(vt_shifts, float)
    if shifts.shape != (UNITS,) or not np.all(np.isfinite(shifts)):
        raise MeasureError(f"rotation needs {UNITS} finite VT shifts")
    if not gmr > 0:
        raise MeasureError(f"gm*R of {gmr!r} gives no weight for B")
    beta = 1 / (1 + gmr)
    others = (shifts.sum() - shifts) / (UNITS - 1)
    return (shifts - beta * others) / (1 - beta)


def decision_points(crossing, assignments, chopped, unchopped=0.0):
    """The ten decision points in the controller's order: both chop phases with unit 0 in A's place, then unit 1, and
    so on. The chopped offset changes sign with the phase, the unchopped one does not."""
    points = []
    for shift in assignments:
        points += [crossing + shift + unchopped + chopped, crossing + shift + unchopped - chopped]
    return np.array(points)


def averaged_sigma(vt_sigma, chopped_sigma, unchopped_sigma, gmr, lsb, samples=400, decisions=600, seed=1):
    """Sigma of the decision point over mismatch, in V: the mean of the ten states, as a DC bench takes it, and the
    mean code of the tracking loop, whose crossing is drawn evenly between two codes.

    The loop's figure also holds what a bang-bang loop leaves of the rotation and its quantisation.
    """
    if min(vt_sigma, chopped_sigma, unchopped_sigma) < 0 or lsb <= 0:
        raise MeasureError("the offsets' sigmas must not be negative and the LSB must be positive")
    generator = np.random.default_rng(seed)
    middle = (tracking.TOP + 1) // 2
    states, loop = [], []
    for _ in range(samples):
        assignments = assignment_offsets(generator.normal(0, vt_sigma, UNITS), gmr)
        assignments -= assignments.mean()
        crossing = (middle + generator.uniform(0, 1)) * lsb
        points = decision_points(crossing, assignments, generator.normal(0, chopped_sigma), generator.normal(0, unchopped_sigma))
        states.append(points.mean() - crossing)
        loop.append(tracking.mean_code(points / lsb, middle, decisions) * lsb - crossing)
    return {"states": float(np.std(states)), "loop": float(np.std(loop))}


def cancelled_offsets(device, resistance, vg, lsb, vt_sigma, chopped_current, unchopped_current, ratio=WIDTH_RATIO,
                      step=1e-4, body_on_source=False):
    """Sigma of gm*R over mismatch, in %, with unit 0 fixed in A's place, over the ten states, and in the loop.

    The comparator's current offsets, split into the part that changes sign with chop and the part that does not,
    are referred to VG through d(I_A - I_B)/dVG; each unit's VT shift moves the point as assignment_offsets has it.
    Over the states the mean of the five devices' gm is taken at the mean point, where their own shifts cancel.
    """
    gmr, gmr_slope, difference_slope = slopes(device, resistance, vg, ratio, step, body_on_source)
    chopped, unchopped = chopped_current / difference_slope, unchopped_current / difference_slope
    beta = 1 / (1 + gmr)
    assignment = vt_sigma * math.sqrt(1 + beta ** 2 / (UNITS - 1)) / (1 - beta)
    # A's own VT shift a moves its gm as well as the point: A's overdrive moves by delta - a = beta (a - b) / (1 - beta)
    own = vt_sigma * math.sqrt(1 + 1 / (UNITS - 1)) * beta / (1 - beta)
    averaged = averaged_sigma(vt_sigma, chopped, unchopped, gmr, lsb)
    percent = abs(gmr_slope) / gmr * 100
    return {
        "chopped": chopped, "unchopped": unchopped, "assignment": assignment,
        "fixed_pct": percent * math.sqrt(own ** 2 + chopped ** 2 + unchopped ** 2),
        "states_pct": percent * averaged["states"],
        "loop_pct": percent * averaged["loop"],
    }
