"""Figures of ENKIB's benches from ngspice raw files: decision point, gm*R, ripple and ready time."""

import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """The data cannot give the figure: a broken file, a short run, or a sweep that does not decide."""


# RAW FILES

def read_raw(path):
    """Every plot of an ngspice raw file (binary or ascii, real data) as a list of {name: array}."""
    try:
        data = Path(path).read_bytes()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such raw file") from None
    plots, position = [], 0
    while position < len(data):
        if not data[position:].strip():
            break
        header_end = _header_end(data, position)
        fields, count, points, names = _header(data, position, header_end, path)
        if "complex" in fields.get("Flags", ""):
            raise MeasureError(f"{path}: complex data is not read here")
        if points == 0:
            raise MeasureError(f"{path}: the plot holds no points")
        body_start = data.index(b"\n", header_end) + 1
        if data[header_end:header_end + 7] == b"Binary:":
            size = 8 * count * points
            if len(data) - body_start < size:
                raise MeasureError(f"{path}: truncated, {len(data) - body_start} of {size} bytes of data")
            values = np.frombuffer(data[body_start:body_start + size], dtype="<f8").reshape(points, count)
            position = body_start + size
        else:
            values, position = _ascii_values(data, body_start, count, points, path)
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{path}: the data hold a value that is not finite")
        plots.append({name.lower(): values[:, index].copy() for index, name in enumerate(names)})
    if not plots:
        raise MeasureError(f"{path}: no plot in the file")
    return plots


def _header(data, start, end, path):
    """The fields, variable count, point count and variable names of the plot header between start and end."""
    header = data[start:end].decode("ascii", errors="replace")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):\s*(.*)$", header))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: the raw header has no variable or point count") from None
    names = re.findall(r"(?m)^[ \t]+\d+[ \t]+(\S+)[ \t]+\S+", header.split("Variables:", 1)[-1])
    if len(names) != count:
        raise MeasureError(f"{path}: the header lists {len(names)} variables but counts {count}")
    return fields, count, points, names


def _header_end(data, start):
    ends = [found for found in (data.find(b"Binary:", start), data.find(b"Values:", start)) if found >= 0]
    if not ends:
        raise MeasureError("the raw file ends inside a header")
    return min(ends)


def _ascii_values(data, start, count, points, path):
    text = data[start:].decode("ascii", errors="replace").split("\n")
    values, line = np.empty((points, count)), 0
    for point in range(points):
        for variable in range(count):
            while line < len(text) and not text[line].strip():
                line += 1
            if line >= len(text):
                raise MeasureError(f"{path}: truncated in point {point} of {points}")
            words = text[line].split()
            try:
                values[point, variable] = float(words[-1])
            except (ValueError, IndexError):
                raise MeasureError(f"{path}: unreadable value on data line {line}") from None
            line += 1
    consumed = len("\n".join(text[:line])) + 1
    return values, start + consumed


def vector(plot, name):
    try:
        return plot[name.lower()]
    except KeyError:
        raise MeasureError(f"the plot has no vector {name}; it has {', '.join(sorted(plot))}") from None


def require_end(axis, end, tolerance=1e-3):
    """A run that stopped before its requested end still writes a well-formed file, so check its last point."""
    if len(axis) < 2 or axis[-1] < end * (1 - tolerance):
        raise MeasureError(f"the run stops at {axis[-1]:.6g}, before its requested end {end:.6g}")


# DECISION POINT AND GM*R

def crossing(x, y):
    """The single x where y changes sign, by linear interpolation; none or several is an error."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) != len(y) or len(x) < 3:
        raise MeasureError("a sweep needs at least three points of x and y")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("the sweep is not monotonic in x")
    sign = np.sign(y)
    nonzero = np.flatnonzero(sign != 0)
    changes = [index for index, after in zip(nonzero[:-1], nonzero[1:]) if sign[index] != sign[after]]
    if not changes:
        raise MeasureError(f"no crossing between {x[0]:.6g} and {x[-1]:.6g}")
    if len(changes) > 1:
        places = ", ".join(f"{x[index]:.6g}" for index in changes)
        raise MeasureError(f"{len(changes)} crossings, near {places}: the decision is not unique")
    low = changes[0]
    high = nonzero[nonzero > low][0]
    if y[low + 1:high].size and np.all(y[low + 1:high] == 0):
        return 0.5 * (x[low + 1] + x[high - 1])
    return x[low] - y[low] * (x[high] - x[low]) / (y[high] - y[low])


def slope_at(x, y, at, span):
    """dy/dx at x = at from a quadratic fit over at +- span."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    near = np.abs(x - at) <= span
    if near.sum() < 5:
        raise MeasureError(f"fewer than five points within {span:.3g} of {at:.6g}")
    fit = np.polyfit(x[near] - at, y[near], 2)
    return fit[1]


def value_at(x, y, at):
    x = np.asarray(x, float)
    if not x[0] <= at <= x[-1]:
        raise MeasureError(f"{at:.6g} lies outside the sweep {x[0]:.6g} to {x[-1]:.6g}")
    return float(np.interp(at, x, y))


def resistance_at(vg, current_b, source_b, at):
    """R as V(sb)/I_B at VG = at."""
    current = value_at(vg, current_b, at)
    if current <= 0:
        raise MeasureError(f"I_B is {current:.3g} A at the decision point, so R is undefined")
    return value_at(vg, source_b, at) / current


def held_gm(vg, current_a, drain, at, drain_at, current_at, span=2e-3, drain_tolerance=10e-6, current_tolerance=1e-4):
    """dI_A/dVG at VG = at from a sweep in which MA's drain is held at drain_at.

    The held sweep must read the loaded sweep's I_A at the same point. A different current means that the hold missed
    the operating point, or that the deck drew another mismatch sample.
    """
    vg, current_a, drain = (np.asarray(values, float) for values in (vg, current_a, drain))
    if not len(vg) == len(current_a) == len(drain):
        raise MeasureError("the held sweep's vectors differ in length")
    if len(vg) < 5 or not vg[0] <= at <= vg[-1]:
        raise MeasureError(f"the held sweep does not cover the point {at:.6g} V")
    spread = float(np.ptp(drain))
    if spread > drain_tolerance:
        raise MeasureError(f"the held drain moves by {spread * 1e6:.3g} uV across its sweep")
    offset = float(np.mean(drain)) - drain_at
    if abs(offset) > drain_tolerance:
        raise MeasureError(f"the drain is held {offset * 1e6:.3g} uV away from its operating point {drain_at:.6g} V")
    if current_at <= 0:
        raise MeasureError(f"I_A is {current_at:.3g} A at the point, so MA is off")
    shift = value_at(vg, current_a, at) / current_at - 1
    if abs(shift) > current_tolerance:
        raise MeasureError(f"I_A at the point moves by {shift * 1e6:.3g} ppm when the drain is held")
    return slope_at(vg, current_a, at, span)


def own_gm_factor(vg, source, at, span=2e-3):
    """dVG/dVGS of a device whose source sits on a switch, at VG = at: gm read against VG times this is the device's
    own dI/dVGS."""
    pull = slope_at(np.asarray(vg, float), np.asarray(source, float), at, span)
    if not (np.isfinite(pull) and 0 <= pull < 0.5):
        raise MeasureError(f"the source moves by {pull:.3g} V a volt of VG, not a switch's small drop")
    return 1 / (1 - pull)


def held_gmr(loaded, held, at=None, span=2e-3):
    """gm*R at the decision point, or at VG = at when given.

    Both sweeps are {name: array}: loaded holds vg, current_a, current_b, source_b, drain and, without at, difference;
    held holds vg, current_a and drain. gm comes from the held sweep, R = V(sb)/I_B from the loaded one. The loaded
    slope of I_A, which also holds g_ds times the slope of the drain, is returned beside it for comparison.
    """
    def part(sweep, name):
        try:
            return np.asarray(sweep[name], float)
        except KeyError:
            raise MeasureError(f"the {'held' if sweep is held else 'loaded'} sweep has no {name}") from None

    vg = part(loaded, "vg")
    if at is None:
        at = crossing(vg, part(loaded, "difference"))
    drain = part(loaded, "drain")
    drain_at = value_at(vg, drain, at)
    current_at = value_at(vg, part(loaded, "current_a"), at)
    held_vg, held_current, held_drain = part(held, "vg"), part(held, "current_a"), part(held, "drain")
    gm = held_gm(held_vg, held_current, held_drain, at, drain_at, current_at, span)
    gm_loaded = slope_at(vg, part(loaded, "current_a"), at, span)
    resistance = resistance_at(vg, part(loaded, "current_b"), part(loaded, "source_b"), at)
    return {
        "at": at,
        "gm": gm,
        "resistance": resistance,
        "gmr": gm * resistance,
        "gmr_loaded_slope": gm_loaded * resistance,
        "drain": drain_at,
        "drain_slope": slope_at(vg, drain, at, span),
        "drain_spread": float(np.ptp(held_drain)),
        "current_a": current_at,
        "hold_current_shift": value_at(held_vg, held_current, at) / current_at - 1,
    }


# TRANSIENT FIGURES

def window(time, signal, start, stop):
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError(f"fewer than two points between {start:.6g} and {stop:.6g}")
    return time[inside], signal[inside]


def time_mean(time, signal, start, stop):
    time, signal = window(time, signal, start, stop)
    return float(np.trapezoid(signal, time) / (time[-1] - time[0]))


def ripple_pct(time, signal, start, stop):
    """Peak to peak over the mean, in percent, within start..stop."""
    mean = time_mean(time, signal, start, stop)
    if mean == 0:
        raise MeasureError("the mean is zero, so ripple is undefined")
    _, part = window(time, signal, start, stop)
    return float((part.max() - part.min()) / abs(mean) * 100)


def line_pct(time, signal, start, stop, frequency):
    """Peak to peak of one spectral line over the mean, in percent, within start..stop.

    The window must hold a whole number of periods of the line, so that no other line leaks into it. The signal is
    resampled evenly first, because the simulator's time steps are not.
    """
    if frequency <= 0:
        raise MeasureError("a spectral line needs a positive frequency")
    periods = (stop - start) * frequency
    if periods < 1 or abs(periods - round(periods)) > 1e-6:
        raise MeasureError(f"{start:.6g} to {stop:.6g} s holds {periods:.6g} periods of {frequency:.6g} Hz, not a whole number")
    mean = time_mean(time, signal, start, stop)
    if mean == 0:
        raise MeasureError("the mean is zero, so the line is undefined")
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    tolerance = 1e-6 * (stop - start)
    if time[0] > start + tolerance or time[-1] < stop - tolerance:
        raise MeasureError(f"the signal does not span {start:.6g} to {stop:.6g} s")
    samples = int(round(periods)) * 64
    even = start + (stop - start) * np.arange(samples) / samples
    values = np.interp(even, time, signal)
    phase = 2 * np.pi * frequency * (even - start)
    amplitude = 2 * abs(np.mean(values * np.exp(-1j * phase)))
    return float(2 * amplitude / abs(mean) * 100)


def worst(figures):
    """The name and value of the largest figure of {name: value}."""
    if not figures:
        raise MeasureError("no figure to pick the worst of")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


def ready_time(time, lock, outputs, final_start, band_pct=1.5, threshold=0.5):
    """The first time after which lock stays high and every output stays within band_pct of its mean after final_start.

    A run that ends with lock low or an output out of band gives its own end time.
    """
    time, lock = np.asarray(time, float), np.asarray(lock, float)
    outside = lock < threshold
    for name, signal in outputs.items():
        signal = np.asarray(signal, float)
        final = time_mean(time, signal, final_start, time[-1])
        if final == 0:
            raise MeasureError(f"{name} has a zero final mean")
        outside |= np.abs(signal - final) > abs(final) * band_pct / 100
    if not outside.any():
        return float(time[0])
    last = np.flatnonzero(outside)[-1]
    return float(time[min(last + 1, len(time) - 1)])


def codes_at(time, bits, moments, threshold=0.5):
    """The integer that the bits (least significant first, each as a share of the supply) hold at each moment."""
    if not bits:
        raise MeasureError("no bits to read a code from")
    if not moments:
        raise MeasureError("no moment to read the code at")
    found = []
    for moment in moments:
        found.append(sum(1 << index for index, bit in enumerate(bits) if value_at(time, bit, moment) >= threshold))
    return found


def last_rise(time, signal, threshold=0.5):
    """The time at which the signal last rose through threshold; it must end high."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    high = signal >= threshold
    if not high[-1]:
        raise MeasureError("the signal ends low")
    if high.all():
        return float(time[0])
    return float(time[np.flatnonzero(~high)[-1] + 1])


def excursion(time, signal, at, span):
    """The largest departure of the signal from its value at `at` within `span` after it, with its sign."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if not (time[0] <= at and at + span <= time[-1]):
        raise MeasureError(f"the run from {time[0]:.4g} to {time[-1]:.4g} s does not hold {at:.4g} to {at + span:.4g} s")
    start = value_at(time, signal, at)
    inside = (time >= at) & (time <= at + span)
    departure = signal[inside] - start
    return float(departure[np.argmax(np.abs(departure))])


def peak_ratio(time, signal, final_start):
    """The largest value of the whole run over the mean after final_start."""
    final = time_mean(time, signal, final_start, np.asarray(time, float)[-1])
    if final <= 0:
        raise MeasureError(f"the final mean is {final:.3g}, so the peak ratio is undefined")
    return float(np.max(signal) / final)


# LOOP GAIN

def read_ac(path):
    """The first plot of an ngspice binary raw file with complex data, as {name: complex array}."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if b"Binary:" not in data:
        raise MeasureError(f"{path}: no binary data section")
    header_end = data.index(b"Binary:")
    fields, count, points, names = _header(data, 0, header_end, path)
    if "complex" not in fields.get("Flags", ""):
        raise MeasureError(f"{path}: the plot holds real data, not an ac sweep")
    if points < 2:
        raise MeasureError(f"{path}: the plot holds {points} points")
    body_start = header_end + len(b"Binary:\n")
    size = 16 * count * points
    if len(data) - body_start < size:
        raise MeasureError(f"{path}: truncated, {len(data) - body_start} of {size} bytes of data")
    values = np.frombuffer(data[body_start:body_start + size], dtype="<c16").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: the data hold a value that is not finite")
    return {name.lower(): values[:, index].copy() for index, name in enumerate(names)}


def tian_gain(input_voltage, return_voltage, probe_current):
    """Loop gain from the two injections at one break.

    input_voltage and return_voltage are the nodes on either side of the probe source, which points from the input
    side to the return side, in the run with 1 V in the probe. probe_current is the current through the probe, from
    input to return side, in the run with 1 A injected into the input side.
    """
    voltage_ratio = -np.asarray(return_voltage) / np.asarray(input_voltage)
    current_ratio = np.asarray(probe_current) / (1 - np.asarray(probe_current))
    return (voltage_ratio * current_ratio - 1) / (2 + voltage_ratio + current_ratio)


def loop_margin(frequency, gain):
    """Unity-gain frequency, phase margin in degrees and peak gain of a loop gain over frequency.

    The phase is unwrapped from the lowest frequency, where a negative feedback loop starts near 0 degrees. A gain
    that crosses 1 several times gives its lowest margin and the frequency where it falls. The gain must end below 1,
    or the sweep does not show the crossing.
    """
    frequency = np.real(np.asarray(frequency))
    gain = np.asarray(gain, complex)
    if len(frequency) != len(gain) or len(frequency) < 10:
        raise MeasureError("a loop gain needs at least ten points of frequency and gain")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("the frequencies do not rise from above zero")
    if not np.all(np.isfinite(gain)):
        raise MeasureError("the loop gain holds a value that is not finite")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("the loop gain is zero at some frequency")
    if magnitude[-1] >= 1:
        raise MeasureError(f"the loop gain is still {magnitude[-1]:.3g} at {frequency[-1]:.3g} Hz, the end of the sweep")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    log_frequency, log_magnitude = np.log10(frequency), np.log10(magnitude)
    found = {"peak_gain": float(magnitude.max()), "crosses": 0.0}
    for index in np.flatnonzero((log_magnitude[:-1] >= 0) & (log_magnitude[1:] < 0)):
        share = log_magnitude[index] / (log_magnitude[index] - log_magnitude[index + 1])
        at = log_frequency[index] + share * (log_frequency[index + 1] - log_frequency[index])
        margin = 180 - abs(phase[index] + share * (phase[index + 1] - phase[index]))
        if found["crosses"] == 0 or margin < found["margin_deg"]:
            found |= {"margin_deg": float(margin), "unity_hz": float(10 ** at)}
        found["crosses"] += 1
    return found
