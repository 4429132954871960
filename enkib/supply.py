"""Supply current at typical: the analog circuit while tracking, less its sourced outputs, plus the controller's own cells."""

import sys

from enkib import bench, loop, measure

# The outputs come on with the first lock, near 36 us at typical, so the ten cycles start once they have settled.
LOOP_STOP = 60e-6
LOOP_CYCLES = (50e-6, 60e-6)        # ten tracking cycles, from rising edge to rising edge
CONTROLLER_STOP = 30e-6
CONTROLLER_CYCLES = (20e-6, 30e-6)

CONTROLLER = """\
.include "{stdcells}"
.include "{cells}"
* Without the smaller gmin the clock node stops with 'timestep too small' at a rising edge.
.options method=gear reltol=1e-4 gmin=1e-14
VDD vdd 0 {{vdd}}

* CLOCK, RESET AND A TRACKING PATTERN
* A clock edge as slow as 2 ns stopped the run with 'timestep too small' on clk at some edge in every variant tried
* once the controller had its enable flip-flop; with 0.2 ns, the edge of a clock buffer, it runs.
VCLK clock 0 pulse(0 {{vdd}} 1u 0.2n 0.2n 499.8n 1u)
RCLK clock clk 1k
VRST reset 0 pwl(0 0 2.25u 0 2.252u {{vdd}})
RRST reset rst_n 1k
* The latch changes its decision on the falling edge. The pattern toggles every second cycle, at 1.5 us, 3.5 us and
* so on, so that with chop undone each phase's code sees up and down in turn.
VCMP decision 0 pulse(0 {{vdd}} 1.5u 0.2n 0.2n 1999.8n 4u)
RCMP decision cmp 1k

XCONTROLLER clk rst_n cmp code_8 code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0 lock enable chop rotate_4 rotate_3 rotate_2 rotate_1 rotate_0 vdd 0 enkib_ctrl_cells

* OUTPUT BUFFERS AND DAC INPUTS
{buffers}

.control
save i(vdd) v(code_0) v(lock)
tran 5n {stop} 0 50n
write tran.raw
.endc
"""


def controller_current(context):
    cells = bench.ROOT / "build/ctrl/enkib_ctrl_cells.spice"
    if not cells.exists():
        raise measure.MeasureError(f"{cells} is missing: run make ctrl")
    outputs = [f"code_{bit}" for bit in range(9)] + ["enable", "chop"] + [f"rotate_{unit}" for unit in range(5)]
    buffers = "\n".join(f"XDRIVE_{net} drive_{net} {net} vdd 0 sg13g2_buf_1\nXCWDRIVE_{net} drive_{net} 0 cparasitic c=10f" for net in outputs)
    body = CONTROLLER.format(stdcells=loop.STDCELLS, cells=cells, buffers=buffers, stop=CONTROLLER_STOP)
    folder = context.run("controller", body)
    plot = measure.read_raw(folder / "tran.raw")[0]
    time = measure.vector(plot, "time")
    measure.require_end(time, CONTROLLER_STOP)
    code = measure.vector(plot, "v(code_0)")
    _, tracking = measure.window(time, code, *CONTROLLER_CYCLES)
    if tracking.max() - tracking.min() < 0.5:
        raise measure.MeasureError("the controller's code does not move while the pattern tracks")
    return -measure.time_mean(time, measure.vector(plot, "i(vdd)"), *CONTROLLER_CYCLES)


def figures(context):
    plot = loop.run(context, "loop", 0, LOOP_STOP)
    time = measure.vector(plot, "time")
    analog = -measure.time_mean(time, measure.vector(plot, "i(vdd)"), *LOOP_CYCLES)
    currents = loop.output_currents(plot)
    sourced = sum(measure.time_mean(time, currents[name], *LOOP_CYCLES) for name in ("isrc0", "isrc1"))
    controller = controller_current(context)
    return {
        "idd_ua": (analog - sourced + controller) * 1e6,
        "analog_ua": (analog - sourced) * 1e6,
        "controller_ua": controller * 1e6,
        "sourced_ua": sourced * 1e6,
    }


if __name__ == "__main__":
    sys.exit(bench.main(figures, __doc__))
