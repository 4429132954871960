"""DC crossover of core, TIA and bias: the decision point and gm*R there, against the typical reference."""

import sys

from enkib import bench, measure

STEP = 0.1e-3   # V, a quarter LSB of the window

SWEEP = """\
.include "{root}/benches/window.spice"
VDD vdd 0 {{vdd}}
VSWEEP sweep 0 0.17

* A static clock holds the latch in reset, so it loads the TIA as in the loop.
VCLK clk 0 {{vdd}}

XFILTER sweep vg 0 enkib_filter
XCORE vg core_a core_b sb 0 enkib_core
VSENSE_A da core_a 0
VSENSE_B db core_b 0
XTIA vdd 0 da db vbp vbpc vbnc outp outn enkib_tia
XBIAS vdd 0 vg vbp vbpc vbnc enkib_bias
XLATCH vdd 0 outp outn clk cmp enkib_latch

.control
dc VSWEEP {low} {high} {step}
write {raw} v(vg) v(outp) v(outn) i(vsense_a) i(vsense_b) v(sb)
.endc
"""


def characteristic(context, name, header=None, low=None, high=None):
    """DC sweep of VG across the window: vg, outp - outn, I_A, I_B and V(sb)."""
    window_low, window_high = bench.window()
    low = window_low if low is None else low
    high = window_high if high is None else high
    runner = context if header is None else bench.Context(header, context.netlist, context.folder, "typical", context.parameters)
    body = SWEEP.format(root=bench.ROOT, low=low, high=high, step=STEP, raw="sweep.raw")
    folder = runner.run(name, body)
    plot = measure.read_raw(folder / "sweep.raw")[0]
    vg = measure.vector(plot, "v(vg)")
    measure.require_end(vg, high, tolerance=1e-4)
    difference = measure.vector(plot, "v(outp)") - measure.vector(plot, "v(outn)")
    return vg, difference, measure.vector(plot, "i(vsense_a)"), measure.vector(plot, "i(vsense_b)"), measure.vector(plot, "v(sb)")


def reference_gmr(context):
    vg, difference, current_a, current_b, source_b = characteristic(context, "reference", bench.typical_header(context.header))
    return measure.decision_gmr(vg, difference, current_a, current_b, source_b)[1]


def figures(context):
    window_low, window_high = bench.window()
    lsb = (window_high - window_low) / bench.LSB_COUNT
    vg, difference, current_a, current_b, source_b = characteristic(context, "corner")
    try:
        at, gmr = measure.decision_gmr(vg, difference, current_a, current_b, source_b)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"the decision point is not inside the window {window_low} to {window_high} V: {error}") from None
    reference = reference_gmr(context)
    error_pct = (gmr / reference - 1) * 100
    return {
        "gmr": gmr,
        "gmr_reference": reference,
        "gmr_error_pct": error_pct,
        "within_8pct": float(abs(error_pct) <= 8),
        "vg_cross_mv": at * 1e3,
        "window_margin_lsb": min(at - window_low, window_high - at) / lsb,
        "current_a_ua": measure.value_at(vg, current_a, at) * 1e6,
    }


if __name__ == "__main__":
    sys.exit(bench.main(figures, __doc__))
