"""DC crossover of core, TIA and bias: the decision point and gm*R there over the five assignments of the unit
devices, against the typical reference."""

import sys

import numpy as np

from enkib import bench, measure, tracking

STEP = 0.1e-3   # V, a quarter LSB of the window
SPAN = 2e-3     # V either side of the point for the slope of I_A
NARROW = 10e-3  # V either side of device 0's point for the other states' sweeps
NARROW_STEP = 0.2e-3
DEVICES = tracking.UNITS

# Core, TIA, bias and latch fed through the filter. A static clock holds the latch in reset, so it loads the TIA as
# in the loop.
COMPARATOR = """\
VDD vdd 0 {vdd}
VSWEEP sweep 0 0.17
VCLK clk 0 {vdd}
VROTATE0 rotate0 0 {vdd}
VROTATE1 rotate1 0 0
VROTATE2 rotate2 0 0
VROTATE3 rotate3 0 0
VROTATE4 rotate4 0 0
VCHOP chop 0 0
XFILTER sweep vg 0 enkib_filter
XPAIR vg core_a core_b sb 0 vdd rotate0 rotate1 rotate2 rotate3 rotate4 enkib_pair
VSENSE_A da core_a 0
VSENSE_B db core_b 0
XTIA vdd 0 da db vbp vbpc vbnc chop outp outn enkib_tia
XBIAS vdd 0 vg vbp vbpc vbnc enkib_bias
XLATCH vdd 0 outp outn clk cmp enkib_latch
* The wells' junction diodes can stall the first operating point at slow, so the comparator starts near its answer
.nodeset v(da)={vdd-0.4} v(db)={vdd-0.4} v(outp)=0.38 v(outn)=0.38 v(sb)=0
.nodeset v(xpair.source0)=0 v(xpair.source1)=0 v(xpair.source2)=0 v(xpair.source3)=0 v(xpair.source4)=0
.nodeset v(vbp)={vdd-0.57} v(vbpc)={vdd-0.8} v(vbnc)=0.81
"""

HOLD = """\
.include "{root}/benches/window.spice"
{comparator}
* DRAIN HOLD
* Open (1 TOhm) for the loaded sweep. Closed by alter in the same run, so a mismatch sample keeps its draws, which a
* second deck would not. It sits on the TIA side of VSENSE_A, which still reads the current of the device in A's place.
VHOLD hold 0 0
RHOLD hold da 1e12

"""

SWEEP = HOLD + """\
.control
dc VSWEEP {low} {high} {step}
write sweep.raw v(vg) v(outp) v(outn) v(da) i(vsense_a) i(vsense_b) v(sb)
{locate}
meas dc held_drain find v(da) when v(vg)=$&held_vg
let held_low = held_vg - {reach}
let held_high = held_vg + {reach}
alter vhold dc = $&held_drain
alter rhold = 1e-3
dc VSWEEP $&held_low $&held_high {step}
write held.raw v(vg) v(da) i(vsense_a) v(xpair.source0)
.endc
"""

CROSSING = "meas dc held_vg find v(vg) when v(outp)=v(outn)"

LOADED = "v(vg) v(outp) v(outn) v(da) i(vsense_a) i(vsense_b) v(sb)"

# Device 0 in chop phase 0 first, over the whole window, and held at its own point as the fixed pair had it. The
# other states follow by alter in the same run, so a mismatch sample keeps its draws: phase 1 of device 0, then both
# phases of each other device. Every device is then held at the mean of the ten points, in phase 0, because the
# held drain takes the chop's source swap out of the reading.
ROTATION = HOLD + """\
.control
dc VSWEEP {low} {high} {step}
write loaded0.raw {loaded}
set loaded0 = $curplot
let supply = v(vdd)[0]
set supply = "$&supply"
meas dc point0 find v(vg) when v(outp)=v(outn)
set point0 = "$&point0"
set point0c0 = "$&point0"
meas dc fixed_drain find v(da) when v(vg)=$point0
meas dc fixed_current find i(vsense_a) when v(vg)=$point0
set fixed_current = "$&fixed_current"
let fixed_low = point0 - {reach}
let fixed_high = point0 + {reach}
meas dc fixed_first find i(vsense_a) when v(vg)=$&fixed_low
set fixed_first = "$&fixed_first"
let narrow_low = point0 - {narrow}
let narrow_high = point0 + {narrow}
set narrow_low = "$&narrow_low"
set narrow_high = "$&narrow_high"
alter vhold dc = $&fixed_drain
alter rhold = 1e-3
set fixed_low = "$&fixed_low"
set fixed_high = "$&fixed_high"
{fixed}alter rhold = 1e12
{states}
alter vchop dc = 0
let mean = ({sum}) / {count}
set mean = "$&mean"
let held_low = mean - {reach}
let held_high = mean + {reach}
set held_low = "$&held_low"
set held_high = "$&held_high"
alter rhold = 1e-3
{holds}
.endc
"""

# One state: a device in A's place and a chop phase, swept about device 0's point
STATE = """\
{select}
alter vchop dc = {chop}
dc VSWEEP $narrow_low $narrow_high {narrow_step}
write loaded{index}c{phase}.raw {loaded}
set loaded{index}c{phase} = $curplot
meas dc point{index}c{phase} find v(vg) when v(outp)=v(outn)
set point{index}c{phase} = "$&point{index}c{phase}"
"""

HELD_AT_MEAN = """\
setplot ${plot}
meas dc held_drain{index} find v(da) when v(vg)=$mean
set held_drain{index} = "$&held_drain{index}"
meas dc loaded_current{index} find i(vsense_a) when v(vg)=$mean
set loaded_current{index} = "$&loaded_current{index}"
meas dc loaded_first{index} find i(vsense_a) when v(vg)=$held_low
set loaded_first{index} = "$&loaded_first{index}"
{select}
alter vhold dc = $held_drain{index}
{held}"""

# Every dc sweep starts from a fresh operating point. Under the drain hold, dynamic gmin stepping can land it on a
# false one with sb and B's nodes near -1.1 V and I_A two to ten times too large (seeds 1 and 6 at slow), while source
# stepping alone fails elsewhere (typical, 0 C). A held sweep that misses the loaded current at its point, or by more
# than 1% at its first step, is run again with source stepping.
HELD = """\
dc VSWEEP ${low} ${high} {step}
meas dc held_current find i(vsense_a) when v(vg)=${at}
let missed = (abs(held_current / ${current} - 1) gt 1e-4) + (abs(i(vsense_a)[0] / ${first} - 1) gt 1e-2)
if missed gt 0
option gminsteps=0
dc VSWEEP ${low} ${high} {step}
option gminsteps=1
end
write {raw}.raw v(vg) v(da) i(vsense_a) v(xpair.source{device})
"""


def select(index):
    """alter lines that put unit device index in A's place."""
    return "\n".join(f"alter vrotate{device} dc = {'$supply' if device == index else 0}" for device in range(DEVICES))


def held(raw, low, high, at, current, first, device):
    return HELD.format(raw=raw, low=low, high=high, at=at, current=current, first=first, device=device, step=STEP)


def characteristic(context, name, header=None, low=None, high=None, at=None):
    """DC sweep of VG across the window, then a short one with MA's drain held where it sat at the decision point
    (or at VG = at). Returns both sweeps as {name: array}."""
    window_low, window_high = bench.window()
    low = window_low if low is None else low
    high = window_high if high is None else high
    runner = context if header is None else bench.Context(header, context.netlist, context.folder, "typical", context.parameters)
    locate = CROSSING if at is None else f"let held_vg = {at:.12g}"
    body = SWEEP.format(root=bench.ROOT, comparator=COMPARATOR, low=low, high=high, step=STEP, locate=locate, reach=SPAN + 5 * STEP)
    folder = runner.folder / name
    for stale in ("sweep.raw", "held.raw"):
        (folder / stale).unlink(missing_ok=True)
    try:
        runner.run(name, body)
    except RuntimeError:
        # A sweep that never decides stops the hold in the deck; name that rather than the control block's error.
        if at is None and (folder / "sweep.raw").exists():
            decision_point(loaded_sweep(measure.read_raw(folder / "sweep.raw")[0], high))
        raise
    loaded = loaded_sweep(measure.read_raw(folder / "sweep.raw")[0], high)
    return loaded, held_sweep(measure.read_raw(folder / "held.raw")[0])


def loaded_sweep(plot, high):
    vg = measure.vector(plot, "v(vg)")
    if high is not None:
        measure.require_end(vg, high, tolerance=1e-4)
    return {
        "vg": vg,
        "difference": measure.vector(plot, "v(outp)") - measure.vector(plot, "v(outn)"),
        "current_a": measure.vector(plot, "i(vsense_a)"),
        "current_b": measure.vector(plot, "i(vsense_b)"),
        "source_b": measure.vector(plot, "v(sb)"),
        "drain": measure.vector(plot, "v(da)"),
    }


def held_sweep(plot, device=0):
    return {"vg": measure.vector(plot, "v(vg)"), "current_a": measure.vector(plot, "i(vsense_a)"),
            "drain": measure.vector(plot, "v(da)"), "source": measure.vector(plot, f"v(xpair.source{device})")}


def own_gmr(loaded, held, at, span=SPAN):
    """gm*R of the device in A's place at VG = at, with gm taken against its own VGS, so the source switch's drop,
    common to A and B, stays out of the figure."""
    point = measure.held_gmr(loaded, held, at, span)
    factor = measure.own_gm_factor(held["vg"], held["source"], point["at"], span)
    return point | {"gm": point["gm"] * factor, "gmr": point["gmr"] * factor, "switch_factor": factor}


def decision_point(loaded):
    try:
        return measure.crossing(loaded["vg"], loaded["difference"])
    except measure.MeasureError as error:
        window_low, window_high = bench.window()
        raise measure.MeasureError(f"the decision point is not inside the window {window_low} to {window_high} V: {error}") from None


def reference(context):
    """gm*R of the typical corner at 27 C without mismatch, found the same way, device 0 in A's place."""
    loaded, held = characteristic(context, "reference", bench.typical_header(context.header))
    return own_gmr(loaded, held, decision_point(loaded))


def plot_name(index, phase):
    """The deck's name of the loaded sweep of a state; device 0's phase 0 is the whole-window sweep."""
    return "loaded0" if index == 0 and phase == 0 else f"loaded{index}c{phase}"


def rotation(context, name, header=None):
    """The ten states of rotation and chop in one run: their decision points in the controller's order, gm*R of each
    device at the mean point, and device 0 held at its own point. Returns {points, mean, devices: [held_gmr],
    fixed: held_gmr}."""
    window_low, window_high = bench.window()
    runner = context if header is None else bench.Context(header, context.netlist, context.folder, "typical", context.parameters)
    reach = SPAN + 5 * STEP
    common = dict(step=STEP, loaded=LOADED)
    order = [(index, phase) for index in range(DEVICES) for phase in range(tracking.CHOP_PHASES)]
    states = "".join(STATE.format(index=index, phase=phase, select=select(index), chop="$supply" if phase else 0,
                                  narrow_step=NARROW_STEP, **common)
                     for index, phase in order[1:])
    total = " + ".join(f"$point{index}c{phase}" for index, phase in order)
    holds = "".join(HELD_AT_MEAN.format(index=index, select=select(index), plot=plot_name(index, 0),
                                held=held(f"held{index}", "held_low", "held_high", "mean", f"loaded_current{index}",
                                          f"loaded_first{index}", index))
                    for index in range(DEVICES))
    fixed = held("fixed", "fixed_low", "fixed_high", "point0", "fixed_current", "fixed_first", 0)
    body = ROTATION.format(root=bench.ROOT, comparator=COMPARATOR, low=window_low, high=window_high, reach=reach,
                           narrow=NARROW, states=states, sum=total, count=len(order), holds=holds, fixed=fixed, **common)
    folder = runner.folder / name
    raws = ["fixed"] + [plot_name(index, phase) for index, phase in order] + [f"held{index}" for index in range(DEVICES)]
    for stale in raws:
        (folder / f"{stale}.raw").unlink(missing_ok=True)
    try:
        runner.run(name, body)
    except RuntimeError:
        # Name the state whose sweep never decided rather than the control block's error.
        for index, phase in order:
            raw = folder / f"{plot_name(index, phase)}.raw"
            if raw.exists():
                try:
                    decision_point(loaded_sweep(measure.read_raw(raw)[0], None))
                except measure.MeasureError as error:
                    raise measure.MeasureError(f"device {index}, chop phase {phase}: {error}") from None
        raise

    first = loaded_sweep(measure.read_raw(folder / "loaded0.raw")[0], window_high)
    start = decision_point(first)
    sweeps = {}
    for index, phase in order:
        # ngspice may drop the last point of a sweep whose span is not a whole number of steps
        sweeps[index, phase] = first if (index, phase) == (0, 0) else \
            loaded_sweep(measure.read_raw(folder / f"{plot_name(index, phase)}.raw")[0], start + NARROW - NARROW_STEP)
    points = []
    for index, phase in order:
        try:
            points.append(decision_point(sweeps[index, phase]))
        except measure.MeasureError as error:
            raise measure.MeasureError(f"device {index}, chop phase {phase}: {error}") from None
    mean = float(np.mean(points))
    lsb = (window_high - window_low) / bench.LSB_COUNT
    codes = (np.array(points) - window_low) / lsb
    loop = window_low + tracking.mean_code(codes, int(round(codes.mean()))) * lsb
    devices = []
    for index in range(DEVICES):
        held_plot = rising(folder / f"held{index}.raw", f"device {index}", index)
        device = own_gmr(sweeps[index, 0], held_plot, mean)
        # gm at the loop's mean code, from the same held sweep; R hardly moves over a fraction of a millivolt
        gain = measure.slope_at(held_plot["vg"], held_plot["current_a"], loop, SPAN) / \
            measure.slope_at(held_plot["vg"], held_plot["current_a"], mean, SPAN)
        devices.append(device | {"gmr_loop": device["gmr"] * gain})
    fixed = own_gmr(first, rising(folder / "fixed.raw", "device 0 at its own point", 0), start)
    return {"points": points, "mean": mean, "loop": loop, "devices": devices, "fixed": fixed}


def rising(raw, name, device):
    """A held sweep whose current rises with VG at every step; a false operating point breaks that."""
    held = held_sweep(measure.read_raw(raw)[0], device)
    if np.any(np.diff(held["current_a"]) <= 0):
        raise measure.MeasureError(f"{name}: the held current does not rise with VG at every step")
    return held


def average(devices, name):
    return float(np.mean([device[name] for device in devices]))


def figures(context):
    window_low, window_high = bench.window()
    lsb = (window_high - window_low) / bench.LSB_COUNT
    corner = rotation(context, "corner")
    typical = rotation(context, "reference", bench.typical_header(context.header))
    gmr = average(corner["devices"], "gmr")
    gmr_typical = average(typical["devices"], "gmr")
    error_pct = (gmr / gmr_typical - 1) * 100
    loop_error_pct = (average(corner["devices"], "gmr_loop") / average(typical["devices"], "gmr_loop") - 1) * 100
    slope = average(corner["devices"], "gmr_loaded_slope")
    mean = corner["mean"]
    # each device's decision point, the mean of its two chop phases
    rotated = [0.5 * (phase0 + phase1) for phase0, phase1 in zip(corner["points"][::2], corner["points"][1::2])]
    shifts = [device["hold_current_shift"] for device in corner["devices"]]
    found = {
        "gmr": gmr,
        "gmr_reference": gmr_typical,
        "gmr_error_pct": error_pct,
        "gmr_loop_rule_error_pct": loop_error_pct,
        "within_8pct": float(max(abs(error_pct), abs(loop_error_pct)) <= 8),
        "vg_cross_mv": mean * 1e3,
        "vg_loop_rule_mv": corner["loop"] * 1e3,
        "rotation_spread_lsb": (max(rotated) - min(rotated)) / lsb,
        "chop_spread_lsb": max(abs(phase0 - phase1) for phase0, phase1 in zip(corner["points"][::2], corner["points"][1::2])) / lsb,
        "window_margin_lsb": min(mean - window_low, window_high - mean) / lsb,
        "current_a_ua": average(corner["devices"], "current_a") * 1e6,
        "gmr_loaded_slope": slope,
        "gmr_loaded_slope_error_pct": (slope / average(typical["devices"], "gmr_loaded_slope") - 1) * 100,
        "drain_v": average(corner["devices"], "drain"),
        "drain_slope": average(corner["devices"], "drain_slope"),
        "drain_hold_spread_uv": max(device["drain_spread"] for device in corner["devices"]) * 1e6,
        "hold_current_shift_ppm": max(shifts, key=abs) * 1e6,
        "gmr_fixed": corner["fixed"]["gmr"],
        "gmr_fixed_error_pct": (corner["fixed"]["gmr"] / typical["fixed"]["gmr"] - 1) * 100,
        "vg_cross_fixed_mv": corner["fixed"]["at"] * 1e3,
    }
    for index, device in enumerate(corner["devices"]):
        for phase in range(tracking.CHOP_PHASES):
            found[f"vg_cross{index}_chop{phase}_mv"] = corner["points"][index * tracking.CHOP_PHASES + phase] * 1e3
        found[f"gmr{index}"] = device["gmr"]
    return found


if __name__ == "__main__":
    sys.exit(bench.main(figures, __doc__))
