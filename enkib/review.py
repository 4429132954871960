"""Whole-circuit runs for the open cases of the design review: a forced power-up state of the latch, and a crossing
outside the window or next to its end. Outside CI."""

import sys

from enkib import bench, loop, measure

STOP = 100e-6
FINAL = 20e-6
# 50 uA into one side of the SR hold stage from power-on until just before the first clock edge, so the latch
# holds q high (1) or low (-1) through the ramp, against the comparator, whatever the supply allows.
LATCH_START = {
    "1": "IFORCE 0 xip.xlatch.q pwl(0 0 1u 50u 10.9u 50u 10.91u 0)",
    "-1": "IFORCE 0 xip.xlatch.qb pwl(0 0 1u 50u 10.9u 50u 10.91u 0)",
}


def figures(context):
    shift = context.parameters.get("window_shift", "0")
    start = context.parameters.get("latch_start", "")
    if start and start not in LATCH_START:
        raise measure.MeasureError(f"latch_start is {start}; it takes {', '.join(LATCH_START)}")
    plot = loop.run(context, "loop", shift, STOP, initial=LATCH_START.get(start, ""))
    time = measure.vector(plot, "time")
    lock = loop.flag_level(plot)
    supply = measure.vector(plot, "v(vdd)")[-1]
    decision = measure.vector(plot, "v(cmp)") / supply
    currents = loop.output_currents(plot)
    final_start = STOP - FINAL

    window_low, window_high = bench.window()
    lsb = (window_high - window_low) / bench.LSB_COUNT
    vg_final = measure.time_mean(time, measure.vector(plot, "v(xip.vg)"), final_start, STOP)
    found = {
        "lock_final_share": measure.time_mean(time, lock, final_start, STOP),
        "lock_us": measure.last_rise(time, lock) * 1e6 if lock[-1] >= 0.5 else STOP * 1e6,
        "lock_high_us": measure.time_mean(time, lock >= 0.5, time[0], STOP) * STOP * 1e6,
        "vg_final_mv": vg_final * 1e3,
        "code_from_vg": (vg_final - window_low - float(shift) * lsb) / lsb,
    }
    found |= {f"cmp_at_{moment}us": measure.value_at(time, decision, moment * 1e-6) for moment in (3, 6, 10.8, 11.6, 12.6)}
    found |= {f"{name}_ua": measure.time_mean(time, current, final_start, STOP) * 1e6 for name, current in currents.items()}
    if lock[-1] >= 0.5:
        found["ready_us"] = measure.ready_time(time, lock, currents, final_start) * 1e6
        found["peak_ratio"] = measure.worst({name: measure.peak_ratio(time, current, final_start) for name, current in currents.items()})[1]
    return found


if __name__ == "__main__":
    sys.exit(bench.main(figures, __doc__))
