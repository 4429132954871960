"""EKV model of the ENKIB core: the crossing I_A = I_B, gm*R of MA there and the spread of the loop about it."""

import math

import numpy as np

from enkib.measure import MeasureError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
WIDTH_RATIO = 4


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


# CHARGE-SHEET CURRENT

def interpolation(v):
    """F(v) = ln^2(1 + exp(v/2)), the EKV normalised current."""
    return np.logaddexp(0, np.asarray(v, float) / 2) ** 2


def interpolation_inverse(f):
    """v for which F(v) = f."""
    root = np.sqrt(np.asarray(f, float))
    return 2 * (root + np.log(-np.expm1(-root)))


class Device:
    """One unit device: I = I_spec [F((V_P - V_S)/U_T) - F((V_P - V_D)/U_T)] with V_P = (V_G - V_T0)/n."""

    def __init__(self, slope, specific_current, threshold, temp_c):
        self.slope = slope
        self.specific_current = specific_current
        self.threshold = threshold
        self.thermal = thermal_voltage(temp_c)

    def pinch_off(self, vg):
        return (np.asarray(vg, float) - self.threshold) / self.slope

    def current(self, vg, source=0.0, drain=None):
        pinch = self.pinch_off(vg)
        forward = interpolation((pinch - source) / self.thermal)
        reverse = 0.0 if drain is None else interpolation((pinch - drain) / self.thermal)
        return self.specific_current * (forward - reverse)

    def gm(self, vg, source=0.0):
        """dI/dV_G with source and drain held; the drain is saturated."""
        v = (self.pinch_off(vg) - source) / self.thermal
        return self.specific_current * np.logaddexp(0, v / 2) / (1 + np.exp(-v / 2)) / (self.slope * self.thermal)

    def source_for(self, vg, current):
        """V_S at which the device carries current at gate voltage vg (drain saturated)."""
        return self.pinch_off(vg) - self.thermal * interpolation_inverse(current / self.specific_current)


# CROSSING OF MA AND MB = K MA WITH R IN ITS SOURCE

def _source_gap(device, resistance, ratio, vg):
    """I_A R less the V_S at which K unit devices carry I_A; zero at the crossing."""
    current = device.current(vg)
    return current * resistance - device.source_for(vg, current / ratio)


def crossing(device, resistance, ratio=WIDTH_RATIO, low=-0.5, high=3.0):
    """VG where MA and MB carry the same current, by bisection; MB's source sits at I_B R."""
    gap_low, gap_high = _source_gap(device, resistance, ratio, low), _source_gap(device, resistance, ratio, high)
    if not gap_low < 0 < gap_high:
        raise MeasureError(f"no crossing of the model between {low} and {high} V")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if _source_gap(device, resistance, ratio, middle) > 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def gmr_at_crossing(device, resistance, ratio=WIDTH_RATIO):
    vg = crossing(device, resistance, ratio)
    current = float(device.current(vg))
    gm = float(device.gm(vg))
    return {"vg": vg, "current": current, "gm": gm, "gmr": gm * resistance, "source": current * resistance}


def gmr_square_law(slope, ratio=WIDTH_RATIO):
    return 2 * (1 - 1 / math.sqrt(ratio)) / slope


def gmr_weak_inversion(slope, ratio=WIDTH_RATIO):
    return math.log(ratio) / slope


# LEAST-SQUARES FIT OF N, I_SPEC AND V_T0

def fit_least_squares(sweep, temp_c, low, high, ratio=WIDTH_RATIO, iterations=200):
    """Levenberg-Marquardt on ln I over low <= VG <= high, of MA at V_S = 0 and of I_B/K at V_S = V(sb)."""
    vg, current_a, current_b, source_b = _sweep(sweep)
    inside = (vg >= low) & (vg <= high)
    if inside.sum() < 5:
        raise MeasureError(f"fewer than five points of the device sweep between {low:.4g} and {high:.4g} V")
    gate = np.concatenate([vg[inside], vg[inside]])
    source = np.concatenate([np.zeros(inside.sum()), source_b[inside]])
    current = np.concatenate([current_a[inside], current_b[inside] / ratio])
    if np.any(current <= 0):
        raise MeasureError("a device carries no current inside the fit range")
    target = np.log(current)
    thermal = thermal_voltage(temp_c)

    def residual(parameters):
        threshold, slope, log_specific = parameters
        return log_specific + np.log(interpolation(((gate - threshold) / slope - source) / thermal)) - target

    parameters = np.array([0.5 * (low + high), 1.2, math.log(np.median(current))])
    damping, error = 1e-3, residual(parameters)
    for _ in range(iterations):
        jacobian = np.empty((len(gate), 3))
        for column in range(3):
            moved = parameters.copy()
            moved[column] += 1e-7
            jacobian[:, column] = (residual(moved) - error) / 1e-7
        normal, gradient = jacobian.T @ jacobian, jacobian.T @ error
        while damping < 1e12:
            change = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -gradient)
            trial = parameters + change
            trial_error = residual(trial) if trial[1] > 0.5 else np.full_like(error, np.inf)
            if np.sum(trial_error ** 2) < np.sum(error ** 2):
                parameters, error, damping = trial, trial_error, damping / 3
                break
            damping *= 4
        if damping >= 1e12 or np.max(np.abs(change)) < 1e-12:
            break
    threshold, slope, log_specific = parameters
    if not 0.8 < slope < 3:
        raise MeasureError(f"the fit gives a slope factor of {slope:.3g}, outside 0.8 to 3")
    return Device(slope, math.exp(log_specific), threshold, temp_c)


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


def degenerated_current(device, vg, resistance, ratio=WIDTH_RATIO):
    """I_B of K unit devices with R in their common source, V_S = I_B R, by bisection on V_S."""
    low, high = 0.0, max(float(device.pinch_off(vg)), 0.0) + 1.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if ratio * device.current(vg, middle) * resistance > middle:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high) / resistance


# EXTRACTION AT THE CROSSING

def collocate(vg, current_a, gm_a, current_b, source_b, temp_c, ratio=WIDTH_RATIO):
    """n, I_spec and V_T0 that give MA's I and gm at vg and MB's I_B at its V_S there."""
    if min(current_a, gm_a, current_b) <= 0:
        raise MeasureError("the devices carry no current or have no gm at the extraction point")
    thermal = thermal_voltage(temp_c)
    source = source_b / thermal
    target = math.log(ratio * current_a / current_b)
    if not 0 < target < source:
        raise MeasureError(f"MB's source voltage {source_b * 1e3:.4g} mV cannot give a ratio of {math.exp(target):.4g}")

    # ln F(v) - ln F(v - s) falls from s to 0 as v rises
    def excess(v):
        return float(np.log(interpolation(v)) - np.log(interpolation(v - source))) - target

    low, high = -60.0, 400.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    pinch = 0.5 * (low + high)
    specific = current_a / float(interpolation(pinch))
    derivative = float(np.logaddexp(0, pinch / 2) / (1 + np.exp(-pinch / 2)))
    slope = specific * derivative / (thermal * gm_a)
    return Device(slope, specific, vg - slope * thermal * pinch, temp_c)


def fit_at_crossing(sweep, temp_c, ratio=WIDTH_RATIO, span=2e-3, iterations=50):
    """Extract the unit device at the model's own crossing, re-solve the crossing, and repeat until it stays put.

    sweep holds vg, current_a (MA alone), current_b and source_b (MB with R), all with the drains held.
    """
    vg, current_a, current_b, source_b = _sweep(sweep)
    with np.errstate(divide="ignore", invalid="ignore"):
        resistance_curve = np.where(current_b > 0, source_b / current_b, np.nan)
    at = 0.5 * (vg[0] + vg[-1])
    for _ in range(iterations):
        if not vg[0] + span <= at <= vg[-1] - span:
            raise MeasureError(f"the model's crossing {at:.6g} V lies outside the device sweep")
        resistance = value_at_finite(vg, resistance_curve, at)
        device = collocate(at, float(np.interp(at, vg, current_a)), slope_at(vg, current_a, at, span),
                           float(np.interp(at, vg, current_b)), float(np.interp(at, vg, source_b)), temp_c, ratio)
        moved = crossing(device, resistance, ratio)
        if abs(moved - at) < 1e-7:
            break
        at = moved
    else:
        raise MeasureError("the extraction and the crossing do not settle")
    point = gmr_at_crossing(device, resistance, ratio)
    return point | {"device": device, "resistance": resistance}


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

def loop_spread(device, resistance, vg, lsb, tau, strobe, offset_sigma, noise_sigma, ratio=WIDTH_RATIO, step=1e-4):
    """Bound on the loop's gm*R error about the crossing at vg, in % of gm*R there, term by term.

    Each term is a shift of the loop's mean VG, turned into gm*R through d(gm R)/dVG of MA:
    quantisation, half an LSB, since the loop's cycle is centred between codes or on its middle code;
    settling, what the filter leaves of one LSB at the strobe; offset and noise, three sigma of the comparator's
    input-referred current over d(I_A - I_B)/dVG. The terms add linearly.
    """
    if lsb <= 0 or tau <= 0 or strobe <= 0 or offset_sigma < 0 or noise_sigma < 0:
        raise MeasureError("the spread needs a positive LSB, time constant and strobe delay")
    gmr = float(device.gm(vg)) * resistance
    gmr_slope = (float(device.gm(vg + step)) - float(device.gm(vg - step))) / (2 * step) * resistance
    current_b_slope = (degenerated_current(device, vg + step, resistance, ratio)
                       - degenerated_current(device, vg - step, resistance, ratio)) / (2 * step)
    difference_slope = float(device.gm(vg)) - current_b_slope
    if difference_slope <= 0:
        raise MeasureError("I_A - I_B does not rise with VG at the crossing")
    shifts = {
        "quantisation": lsb / 2,
        "settling": lsb * math.exp(-strobe / tau),
        "offset": 3 * offset_sigma / difference_slope,
        "noise": 3 * noise_sigma / difference_slope,
    }
    terms = {name: abs(gmr_slope * shift) / gmr * 100 for name, shift in shifts.items()}
    terms["gmr"] = sum(terms.values())
    return terms
