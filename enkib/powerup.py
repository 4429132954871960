"""The whole circuit from a 10 us supply ramp: ready and lock times, the margin of lock, ripple, and closed-loop gm*R."""

import sys

import numpy as np

from enkib import bench, crossover, loop, measure

STOP = 100e-6
FINAL = 20e-6        # the last 20 us are the settled, tracking part
SPAN = 2e-3          # V either side for the slope of I_A
SWITCH_SPAN = 500e-9 # from the edge of enable to the next strobe
BEFORE_EDGE = 20e-9  # VG is read this long before the edge that closes the switch
CODE_SAVES = " ".join(f"v(code{bit})" for bit in range(9)) + " v(chop)"
# The pattern of chop and rotation repeats every ten cycles, so its lines lie at 100 kHz and, for chop, 500 kHz.
LINES = {"rotation": 100e3, "chop": 500e3}


def microseconds(context, name):
    value = context.parameters.get(name)
    return float(value) * 1e-6 if value is not None else None


def figures(context):
    shift = context.parameters.get("window_shift", "0")
    stop = microseconds(context, "stop_us") or STOP
    window_delay = microseconds(context, "window_delay_us")
    plot = loop.run(context, "loop", shift, stop, saves=CODE_SAVES, window_delay=window_delay)
    time = measure.vector(plot, "time")
    lock = loop.flag_level(plot)
    currents = loop.output_currents(plot)
    final_start = stop - FINAL
    if lock[-1] < 0.5:
        raise measure.MeasureError("lock is low at the end of the run, so it never rose or did not rise again")

    ripple = {name: measure.ripple_pct(time, current, final_start, stop) for name, current in currents.items()}
    _, ripple_worst = measure.worst(ripple)
    vg = measure.vector(plot, "v(xip.vg)")
    vg_mean = measure.time_mean(time, vg, final_start, stop)

    # LOCK AND THE OUTPUTS' BAND
    ready = measure.ready_time(time, lock, currents, final_start)
    band = measure.ready_time(time, np.ones_like(lock), currents, final_start)
    lock_rise = measure.last_rise(time, lock)

    # VG PULLED BY THE OUTPUT FILTER WHEN THE TRACK SWITCH CLOSES
    # The edge that closes the switch also steps the code by one LSB and resets the latch, whose kick reaches VG
    # within 10 ns. The step within 500 ns holds both; the pull is read at the next strobe with the code step taken out.
    low, high = bench.window()
    lsb = (high - low) / bench.LSB_COUNT
    switch = measure.last_rise(time, loop.flag_level(plot, "enable"))
    vg_step = measure.excursion(time, vg, switch, SWITCH_SPAN)
    before, after = loop.codes(plot, [switch - BEFORE_EDGE, switch + SWITCH_SPAN - BEFORE_EDGE])
    vg_pull = measure.value_at(time, vg, switch + SWITCH_SPAN - BEFORE_EDGE) - measure.value_at(time, vg, switch - BEFORE_EDGE)

    moments = loop.strobes(final_start, stop)
    tracking = loop.codes(plot, moments)
    phases = measure.codes_at(time, [loop.flag_level(plot, "chop")], moments)
    lines = {line: measure.worst({name: measure.line_pct(time, current, final_start, stop, frequency)
                                  for name, current in currents.items()})[1]
             for line, frequency in LINES.items()}

    found = {
        "ready_us": ready * 1e6,
        "lock_us": lock_rise * 1e6,
        "band_us": band * 1e6,
        "lock_to_ready_us": (ready - lock_rise) * 1e6,
        "lock_margin_us": (lock_rise - band) * 1e6,
        "enable_us": switch * 1e6,
        "vg_switch_step_lsb": vg_step / lsb,
        "vg_switch_pull_lsb": vg_pull / lsb - (after - before),
        "tracking_codes": len(set(tracking)),
        "tracking_codes_chop0": len({code for code, phase in zip(tracking, phases) if phase == 0}),
        "tracking_codes_chop1": len({code for code, phase in zip(tracking, phases) if phase == 1}),
        "ripple_rotation_line_pct": lines["rotation"],
        "ripple_chop_line_pct": lines["chop"],
        "ripple_pct": ripple_worst,
        "peak_ratio": measure.worst({name: measure.peak_ratio(time, current, final_start) for name, current in currents.items()})[1],
        "vg_loop_mv": vg_mean * 1e3,
    }

    # gm*R at the loop's mean VG, on the DC characteristic of the same corner. ngspice draws mismatch instance by
    # instance in netlist order, so a second deck would hold another sample: with a seed this figure is left out.
    if context.parameters.get("seed"):
        print("note: closed-loop gm*R is not taken for a mismatch sample, whose DC characteristic would draw other values", file=sys.stderr)
    else:
        loaded, held = crossover.characteristic(context, "characteristic", low=vg_mean - 3 * SPAN, high=vg_mean + 3 * SPAN, at=vg_mean)
        point = crossover.own_gmr(loaded, held, vg_mean, SPAN)
        typical = crossover.reference(context)
        found |= {
            "gmr_error_pct": (point["gmr"] / typical["gmr"] - 1) * 100,
            "gmr": point["gmr"],
            "gmr_loaded_slope_error_pct": (point["gmr_loaded_slope"] / typical["gmr_loaded_slope"] - 1) * 100,
            "drain_hold_spread_uv": point["drain_spread"] * 1e6,
        }
    found |= {f"ripple_{name}_pct": value for name, value in ripple.items()}
    found |= {f"{name}_ua": measure.time_mean(time, current, final_start, stop) * 1e6 for name, current in currents.items()}
    return found


if __name__ == "__main__":
    sys.exit(bench.main(figures, __doc__))
