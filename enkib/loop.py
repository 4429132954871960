"""The whole circuit powering up, with the controller through d_cosim, as a deck for the powerup and supply benches."""

import math
import os
import shutil
from pathlib import Path

from enkib import bench, measure

COSIM = bench.ROOT / "build/cosim/enkib_ctrl_cosim.so"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
RAMP = 10e-6
RESET_RELEASE = 12.25e-6
FIRST_EDGE = 11e-6
PERIOD = 1e-6
WINDOW_RISE = 1e-6
OUTPUTS = ["isnk0", "isnk1", "isrc0", "isrc1"]

DECK = """\
.include "{root}/design/enkib.spice"
.include "{root}/benches/window.spice"
.include "{stdcells}"
.options method=gear reltol=1e-4
.param lsb={{(vwin_hi - vwin_lo) / 512}}

* SUPPLY RAMP
VDD vdd 0 pwl(0 0 {ramp} {{vdd}})

* WINDOW FROM THE CHIP REFERENCE
* The ladder draws a current that changes with the code, from none at code 0 to its most at the codes of alternating
* bits (170 and 341). The pin tables allow 10 ohm at that current; this bench holds 1 ohm, and ready counts with it.
VWINLO window_lo 0 {window_lo}
RWINLO window_lo vwin_lo 1
VWINHI window_hi 0 {window_hi}
RWINHI window_hi vwin_hi 1

* CLOCK AND RESET
* The clock starts once the supply is up.
VCLK clock 0 pulse(0 {{vdd}} {first_edge:g} 2n 2n {high:g} {period:g})
RCLK clock clk 1k
* Verilator applies an asynchronous reset only on an edge, so reset falls at 2 ns, before the supply has risen by
* a millivolt, and the wrapper starts the synchroniser released. The code then holds 511 from power-on, as in silicon.
VRST reset 0 pwl(0 {{vdd}} 1n {{vdd}} 2n 0 {release} 0 {release_end} {{vdd}})
RRST reset rst 1k
XCWRST rst 0 cparasitic c=10f

* CONTROLLER
ATODIGITAL [cmp rst clk] [digital_cmp digital_rst digital_clk] todigital
.model todigital adc_bridge in_low={{vdd / 2}} in_high={{vdd / 2}} rise_delay=10p fall_delay=10p
ACONTROLLER [digital_cmp digital_rst digital_clk] [digital_rotate4 digital_rotate3 digital_rotate2 digital_rotate1 digital_rotate0 digital_chop digital_enable digital_lock digital_code8 digital_code7 digital_code6 digital_code5 digital_code4 digital_code3 digital_code2 digital_code1 digital_code0] controller
.model controller d_cosim simulation="./enkib_ctrl_cosim.so"
ATOANALOG [digital_code0 digital_code1 digital_code2 digital_code3 digital_code4 digital_code5 digital_code6 digital_code7 digital_code8 digital_lock digital_enable digital_chop digital_rotate0 digital_rotate1 digital_rotate2 digital_rotate3 digital_rotate4] [code0 code1 code2 code3 code4 code5 code6 code7 code8 lock enable chop rotate0 rotate1 rotate2 rotate3 rotate4] toanalog
.model toanalog dac_bridge out_low=0 out_high={{vdd}} t_rise=100p t_fall=100p

* CODE, ENABLE, CHOP AND ROTATION DRIVERS
* The controller's output buffers, as the kit's cells. They sit on a supply of their own because the supply bench
* counts them with the controller's own cells.
VLOGIC logic_supply 0 pwl(0 0 {ramp} {{vdd}})
XDRIVE0 d0 code0 logic_supply 0 sg13g2_buf_1
XDRIVE1 d1 code1 logic_supply 0 sg13g2_buf_1
XDRIVE2 d2 code2 logic_supply 0 sg13g2_buf_1
XDRIVE3 d3 code3 logic_supply 0 sg13g2_buf_1
XDRIVE4 d4 code4 logic_supply 0 sg13g2_buf_1
XDRIVE5 d5 code5 logic_supply 0 sg13g2_buf_1
XDRIVE6 d6 code6 logic_supply 0 sg13g2_buf_1
XDRIVE7 d7 code7 logic_supply 0 sg13g2_buf_1
XDRIVE8 d8 code8 logic_supply 0 sg13g2_buf_1
XDRIVEENABLE enable_in enable logic_supply 0 sg13g2_buf_1
XDRIVECHOP chop_in chop logic_supply 0 sg13g2_buf_1
XDRIVEROTATE0 rotate0_in rotate0 logic_supply 0 sg13g2_buf_1
XDRIVEROTATE1 rotate1_in rotate1 logic_supply 0 sg13g2_buf_1
XDRIVEROTATE2 rotate2_in rotate2 logic_supply 0 sg13g2_buf_1
XDRIVEROTATE3 rotate3_in rotate3 logic_supply 0 sg13g2_buf_1
XDRIVEROTATE4 rotate4_in rotate4 logic_supply 0 sg13g2_buf_1

* THE IP
XIP vdd 0 vwin_hi vwin_lo clk cmp enable_in chop_in rotate0_in rotate1_in rotate2_in rotate3_in rotate4_in d0 d1 d2 d3 d4 d5 d6 d7 d8 isnk0 isnk1 isrc0 isrc1 enkib_analog

* CONSUMERS
* Sinking outputs pull from diodes on a supply of their own, so i(vdd) holds none of their current.
VLOAD load_supply 0 pwl(0 0 {ramp} {{vdd}})
VSENSE_SNK0 isnk0 sink0 0
XLOAD_SNK0 sink0 sink0 load_supply load_supply sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=12.5u pd=11.1u
VSENSE_SNK1 isnk1 sink1 0
XLOAD_SNK1 sink1 sink1 load_supply load_supply sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=12.5u pd=11.1u
VSENSE_SRC0 isrc0 source0 0
XLOAD_SRC0 source0 source0 0 0 sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
VSENSE_SRC1 isrc1 source1 0
XLOAD_SRC1 source1 source1 0 0 sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
XCWSNK0 isnk0 0 cparasitic c=100f
XCWSNK1 isnk1 0 cparasitic c=100f
XCWSRC0 isrc0 0 cparasitic c=100f
XCWSRC1 isrc1 0 cparasitic c=100f
{initial}
.control
save v(vdd) v(xip.vg) v(lock) v(enable) v(cmp) i(vdd) i(vsense_snk0) i(vsense_snk1) i(vsense_src0) i(vsense_src1) {saves}
tran 5n {stop} 0 20n
write tran.raw
.endc
"""


def window_source(value, delay):
    """A window voltage, held at 0 V until delay when the chip's reference comes up late."""
    if delay is None:
        return f"{{{value}}}"
    return f"pwl(0 0 {delay:g} 0 {delay + WINDOW_RISE:g} {{{value}}})"


def run(context, name, shift, stop, saves="", initial="", window_delay=None):
    """Simulate the loop; returns the transient plot, checked to reach its end."""
    if not COSIM.exists():
        raise measure.MeasureError(f"{COSIM} is missing: run make cosim")
    folder = context.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(COSIM, folder / COSIM.name)
    shift = float(shift)
    body = DECK.format(root=bench.ROOT, stdcells=STDCELLS, ramp=RAMP, release=RESET_RELEASE, release_end=RESET_RELEASE + 2e-9,
                       first_edge=FIRST_EDGE, period=PERIOD, high=PERIOD / 2 - 2e-9,
                       window_lo=window_source(f"vwin_lo + {shift} * lsb", window_delay),
                       window_hi=window_source(f"vwin_hi + {shift} * lsb", window_delay),
                       stop=stop, saves=saves, initial=initial)
    context.run(name, body)
    plot = measure.read_raw(folder / "tran.raw")[0]
    measure.require_end(measure.vector(plot, "time"), stop)
    return plot


def flag_level(plot, name="lock"):
    """A controller flag as a share of the supply, so a flag that never rises reads 0 rather than an undefined ratio."""
    supply = measure.vector(plot, "v(vdd)")[-1]
    if supply <= 0:
        raise measure.MeasureError("the supply is not up at the end of the run")
    return measure.vector(plot, f"v({name})") / supply


def strobes(start, stop):
    """The falling clock edges from start to stop, at which the latch decides and the code is steady."""
    first = FIRST_EDGE + PERIOD / 2
    count = math.floor((stop - first) / PERIOD + 1e-9) + 1
    return [first + index * PERIOD for index in range(count) if first + index * PERIOD >= start - 1e-12]


def codes(plot, moments):
    """The controller's code at each moment, from its nine output bits."""
    bits = [flag_level(plot, f"code{bit}") for bit in range(9)]
    return measure.codes_at(measure.vector(plot, "time"), bits, moments)


def output_currents(plot):
    """Each output's delivered current, positive."""
    sense = {name: measure.vector(plot, f"i(vsense_{name[1:4]}{name[-1]})") for name in OUTPUTS}
    # Sink outputs draw from the load: current flows from the load into the IP, so vsense reads it negative.
    return {name: abs(current) for name, current in sense.items()}
