"""Loop gain of every linear feedback loop of the analog blocks by Tian's double injection, at the decision point."""

import re
import sys
from dataclasses import dataclass

from enkib import bench, crossover, measure

POINTS_PER_DECADE = 200
START_HZ = 1e3
STOP_HZ = 10e9
OFFSET_LIMIT = 5e-3     # V at the TIA output, about a quarter LSB of input current


@dataclass
class Loop:
    name: str
    cell: str
    node: str                 # the net that is cut
    moved: tuple              # (instance, terminal) pairs taken off the net onto its new half
    moved_side: str           # "input" when the moved terminals are driven by the loop, "return" when they drive it

    @property
    def new_node(self):
        return f"{self.node}_{'loop' if self.moved_side == 'input' else 'return'}"

    @property
    def input_net(self):
        return f"{self.name}_{self.new_node if self.moved_side == 'input' else self.node}"

    @property
    def return_net(self):
        return f"{self.name}_{self.node if self.moved_side == 'input' else self.new_node}"


GATE, DRAIN = 2, 1
LOAD_GATES = 3   # terminal of enkib_tia_loads that holds the gates of its four devices

LOOPS = [
    # TIA common mode, clamp midpoint to the load gates
    Loop("cm", "enkib_tia", "cm", (("XLOADS", LOAD_GATES),), "input"),
    # cascode gate amplifier, rep to XMAMP and vbpc back to rep through XMCR
    Loop("bias", "enkib_bias", "rep", (("XMAMP", GATE),), "input"),
    # self-biased references of the outputs, cut at the cascode drain so the path through the resistor is cut too
    Loop("source_ref", "enkib_outputs", "vpm", (("XMPC0", DRAIN),), "return"),
    Loop("sink_ref", "enkib_outputs", "vgn", (("XMNC0", DRAIN),), "return"),
]


# BROKEN COPIES

def subcircuit(netlist, cell):
    found = re.findall(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends\b[^\n]*", netlist)
    if len(found) != 1:
        raise measure.MeasureError(f"the netlist holds {len(found)} subcircuits {cell} where exactly one was expected")
    return found[0]


def broken_copy(netlist, loops, copy):
    """A copy of a cell under the name copy with each loop's net split in two, both halves brought out as ports."""
    cell = loops[0].cell
    text = subcircuit(netlist, cell)
    lines = text.split("\n")
    for loop in loops:
        for instance, terminal in loop.moved:
            places = [index for index, line in enumerate(lines) if line.split() and line.split()[0].lower() == instance.lower()]
            if len(places) != 1:
                raise measure.MeasureError(f"{cell} holds {len(places)} instances {instance} where exactly one was expected")
            words = lines[places[0]].split()
            if words[terminal].lower() != loop.node:
                raise measure.MeasureError(f"{instance} of {cell} has {words[terminal]} at terminal {terminal}, not {loop.node}")
            words[terminal] = loop.new_node
            lines[places[0]] = " ".join(words)
    ports = " ".join(f"{loop.node} {loop.new_node}" for loop in loops)
    lines[0] = re.sub(rf"(?i)^\.subckt\s+{cell}\b(.*)$", lambda match: f".subckt {copy}{match.group(1)} {ports}", lines[0])
    lines[-1] = f".ends {copy}"
    return "\n".join(lines) + "\n"


# DECK

DECK = """\
{copies}
VDD vdd 0 {{vdd}}

* A static clock holds the latch in reset, as while the TIA settles.
VCLK clk 0 {{vdd}}

* VG from the decision point through the DAC's output resistance (one 16-square unit) and the filter
VSET setpoint 0 {vg}
XRDAC setpoint dac 0 rppd w=7u l=112u b=0
XFILTER dac vg 0 enkib_filter

* BLOCKS
XCORE vg da db sb 0 vdd vdd 0 0 0 0 enkib_pair
XTIA vdd 0 da db vbp vbpc vbnc 0 outp outn cm_cm cm_cm_loop enkib_tia_cm
XBIAS vdd 0 vg vbp vbpc vbnc bias_rep bias_rep_loop enkib_bias_amp
XLATCH vdd 0 outp outn clk cmp enkib_latch
XOUT vdd 0 vg vdd isnk0 isnk1 isrc0 isrc1 source_ref_vpm source_ref_vpm_return sink_ref_vgn sink_ref_vgn_return enkib_outputs_ref

* WIRE LOADS BETWEEN BLOCKS
XCWVG vg 0 cparasitic c=40f
XCWDAC dac 0 cparasitic c=10f
XCWOUTP outp 0 cparasitic c=5f
XCWOUTN outn 0 cparasitic c=5f
XCWVBP vbp 0 cparasitic c=10f
XCWVBPC vbpc 0 cparasitic c=10f
XCWVBNC vbnc 0 cparasitic c=10f
XCWCMP cmp 0 cparasitic c=10f
XCWCLK clk 0 cparasitic c=10f

* OUTPUT DRAINS AT MID-RAIL
VDRAIN drain 0 {{vdd/2}}
RSNK0 drain isnk0 100
RSNK1 drain isnk1 100
RSRC0 drain isrc0 100
RSRC1 drain isrc1 100

* PROBES
{probes}

* The self-biased references diverge from an all-zero start, so their nets start near the answer.
.nodeset v(source_ref_vpm)={{vdd-0.38}} v(source_ref_vpm_return)={{vdd-0.38}} v(xout.vpc)={{vdd-0.46}}
.nodeset v(xout.pa0)={{vdd-0.1}} v(xout.pa1)={{vdd-0.1}} v(xout.nq0)={{vdd-0.1}} v(xout.nq1)={{vdd-0.1}}
.nodeset v(sink_ref_vgn)=0.41 v(sink_ref_vgn_return)=0.41 v(xout.vcn)=0.38 v(xout.na0)=0.2
.nodeset v(xout.ns0)=0.2 v(xout.ns1)=0.2
.nodeset v(da)={{vdd-0.4}} v(db)={{vdd-0.4}} v(outp)=0.38 v(outn)=0.38 v(sb)=0.05
.nodeset v(xcore.source0)=0 v(xcore.source1)=0.05 v(xcore.source2)=0.05 v(xcore.source3)=0.05 v(xcore.source4)=0.05
.nodeset v(vbp)={{vdd-0.57}} v(vbpc)={{vdd-0.8}} v(vbnc)=0.81

.control
op
write operating.raw v(vg) v(outp) v(outn) {operating}
{runs}
.endc
"""


def probes(loop):
    return (f"VPROBE_{loop.name} {loop.input_net} {loop.return_net} dc 0 ac 0\n"
            f"IINJECT_{loop.name} 0 {loop.input_net} dc 0 ac 0")


def runs(loop):
    sweep = f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}"
    saved = f"v({loop.input_net}) v({loop.return_net}) i(vprobe_{loop.name})"
    return "\n".join([
        f"alter vprobe_{loop.name} acmag=1", sweep, f"write {loop.name}_voltage.raw {saved}",
        f"alter vprobe_{loop.name} acmag=0", f"alter iinject_{loop.name} acmag=1", sweep,
        f"write {loop.name}_current.raw {saved}", f"alter iinject_{loop.name} acmag=0"])


def deck(netlist, vg):
    copies = broken_copy(netlist, LOOPS[:1], "enkib_tia_cm") + broken_copy(netlist, LOOPS[1:2], "enkib_bias_amp")
    copies += broken_copy(netlist, LOOPS[2:], "enkib_outputs_ref")
    operating = " ".join(f"v({loop.input_net}) v({loop.return_net})" for loop in LOOPS)
    return DECK.format(copies=copies, vg=f"{vg:.6g}", probes="\n".join(probes(loop) for loop in LOOPS),
                       operating=operating, runs="\n".join(runs(loop) for loop in LOOPS))


# FIGURES

def loop_gain(folder, loop):
    voltage = measure.read_ac(folder / f"{loop.name}_voltage.raw")
    current = measure.read_ac(folder / f"{loop.name}_current.raw")
    frequency = measure.vector(voltage, "frequency").real
    measure.require_end(frequency, STOP_HZ)
    if len(frequency) != len(measure.vector(current, "frequency")):
        raise measure.MeasureError(f"the two injections of {loop.name} hold different frequencies")
    probe = f"i(vprobe_{loop.name})"
    gain = measure.tian_gain(measure.vector(voltage, f"v({loop.input_net})"), measure.vector(voltage, f"v({loop.return_net})"),
                             measure.vector(current, probe))
    return frequency, gain


def figures(context):
    loaded, _ = crossover.characteristic(context, "decision")
    decision = crossover.decision_point(loaded)
    parents = "".join((bench.ROOT / "design" / f"{cell}.spice").read_text() for cell in bench.PARENTS)
    folder = context.run("loops", deck(open(context.netlist).read() + parents, decision))
    operating = measure.read_raw(folder / "operating.raw")[0]
    offset = measure.vector(operating, "v(outp)")[0] - measure.vector(operating, "v(outn)")[0]
    if abs(offset) > OFFSET_LIMIT:
        raise measure.MeasureError(f"the TIA output differs by {offset * 1e3:.3g} mV in the loop deck, so VG is not at the decision point")

    found = {"vg_decision_mv": decision * 1e3}
    margins = {}
    for loop in LOOPS:
        frequency, gain = loop_gain(folder, loop)
        result = measure.loop_margin(frequency, gain)
        found[f"{loop.name}_peak_gain"] = result["peak_gain"]
        found[f"{loop.name}_crosses_unity"] = result["crosses"]
        if result["crosses"]:
            margins[loop.name] = result["margin_deg"]
            found[f"{loop.name}_phase_margin_deg"] = result["margin_deg"]
            found[f"{loop.name}_unity_mhz"] = result["unity_hz"] * 1e-6
    if not margins:
        raise measure.MeasureError("no loop gain crosses 1, so no loop was found")
    found["phase_margin_deg"] = min(margins.values())
    return found


if __name__ == "__main__":
    sys.exit(bench.main(figures, __doc__))
