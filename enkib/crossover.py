"""DC crossover of core, TIA and bias: the decision point and gm*R there, against the typical reference."""

import sys

from enkib import bench, measure

STEP = 0.1e-3   # V, a quarter LSB of the window
SPAN = 2e-3     # V either side of the point for the slope of I_A

# Core, TIA, bias and latch fed through the filter. A static clock holds the latch in reset, so it loads the TIA as
# in the loop.
COMPARATOR = """\
VDD vdd 0 {vdd}
VSWEEP sweep 0 0.17
VCLK clk 0 {vdd}
XFILTER sweep vg 0 enkib_filter
XCORE vg core_a core_b sb 0 vdd enkib_core
XWELLS sb 0 vdd enkib_core_wells
VSENSE_A da core_a 0
VSENSE_B db core_b 0
XTIA vdd 0 da db vbp vbpc vbnc 0 outp outn enkib_tia
XBIAS vdd 0 vg vbp vbpc vbnc enkib_bias
XLATCH vdd 0 outp outn clk cmp enkib_latch
* The wells' junction diodes can stall the first operating point at slow, so the comparator starts near its answer
.nodeset v(da)={vdd-0.4} v(db)={vdd-0.4} v(outp)=0.38 v(outn)=0.38 v(sb)=0
.nodeset v(vbp)={vdd-0.57} v(vbpc)={vdd-0.8} v(vbnc)=0.81
"""

SWEEP = """\
.include "{root}/benches/window.spice"
{comparator}
* DRAIN HOLD
* Open (1 TOhm) for the loaded sweep. Closed by alter in the same run, so a mismatch sample keeps its draws, which a
* second deck would not. It sits on the TIA side of VSENSE_A, which still reads MA's own current.
VHOLD hold 0 0
RHOLD hold da 1e12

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
write held.raw v(vg) v(da) i(vsense_a)
.endc
"""

CROSSING = "meas dc held_vg find v(vg) when v(outp)=v(outn)"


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
    measure.require_end(vg, high, tolerance=1e-4)
    return {
        "vg": vg,
        "difference": measure.vector(plot, "v(outp)") - measure.vector(plot, "v(outn)"),
        "current_a": measure.vector(plot, "i(vsense_a)"),
        "current_b": measure.vector(plot, "i(vsense_b)"),
        "source_b": measure.vector(plot, "v(sb)"),
        "drain": measure.vector(plot, "v(da)"),
    }


def held_sweep(plot):
    return {"vg": measure.vector(plot, "v(vg)"), "current_a": measure.vector(plot, "i(vsense_a)"), "drain": measure.vector(plot, "v(da)")}


def decision_point(loaded):
    try:
        return measure.crossing(loaded["vg"], loaded["difference"])
    except measure.MeasureError as error:
        window_low, window_high = bench.window()
        raise measure.MeasureError(f"the decision point is not inside the window {window_low} to {window_high} V: {error}") from None


def reference(context):
    """gm*R of the typical corner at 27 C without mismatch, found the same way."""
    loaded, held = characteristic(context, "reference", bench.typical_header(context.header))
    return measure.held_gmr(loaded, held, decision_point(loaded), SPAN)


def figures(context):
    window_low, window_high = bench.window()
    lsb = (window_high - window_low) / bench.LSB_COUNT
    loaded, held = characteristic(context, "corner")
    point = measure.held_gmr(loaded, held, decision_point(loaded), SPAN)
    typical = reference(context)
    error_pct = (point["gmr"] / typical["gmr"] - 1) * 100
    return {
        "gmr": point["gmr"],
        "gmr_reference": typical["gmr"],
        "gmr_error_pct": error_pct,
        "within_8pct": float(abs(error_pct) <= 8),
        "vg_cross_mv": point["at"] * 1e3,
        "window_margin_lsb": min(point["at"] - window_low, window_high - point["at"]) / lsb,
        "current_a_ua": point["current_a"] * 1e6,
        "gmr_loaded_slope": point["gmr_loaded_slope"],
        "gmr_loaded_slope_error_pct": (point["gmr_loaded_slope"] / typical["gmr_loaded_slope"] - 1) * 100,
        "drain_v": point["drain"],
        "drain_slope": point["drain_slope"],
        "drain_hold_spread_uv": point["drain_spread"] * 1e6,
        "hold_current_shift_ppm": point["hold_current_shift"] * 1e6,
    }


if __name__ == "__main__":
    sys.exit(bench.main(figures, __doc__))
