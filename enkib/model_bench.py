"""The model at one corner: device sweeps, comparator, DAC step and output noise, against the transistor crossing."""

import re
import sys

import numpy as np

from enkib import bench, crossover, measure, model
from enkib.measure import MeasureError

TEMPERATURES = (0, 27, 105)
OFFSET_SEEDS = range(1, 17)
STROBE_DELAY = 500e-9       # s from a code change to the decision
NOISE_BAND = (10.0, 10e6)   # Hz
SWEEP_MARGIN = 0.05         # V beyond the window for the device sweeps
FIT_SPAN = 0.01             # V either side of the model's crossing
SOURCE_STEP = 0.005         # V, MB's held source from 0 to SOURCE_HIGH
SOURCE_HIGH = 0.1
SOURCE_GATE_LOW = -0.15     # V, deep enough for weak inversion at every corner
DRIFT_TEMPERATURES = (27, 105)
LOWER_INVERSION = {"ic010": 0.10, "ic005": 0.05}
BODY_ON_SOURCE = True       # each MB sits in an isolated p-well tied to its source

# DECKS

DEVICES = """\
VG vg 0 0.17
VDA da 0 {drain_a:.9g}
VDB db 0 {drain_b:.9g}
VRING vdd 0 {{vdd}}
* The drawn core without its rotation switches, unit 0 as A: the model describes the units themselves, and the
* switches' common drop stays out of both the fit and the transistors' gm, which is taken against each unit's own VGS.
XCORE vg da db db db db 0 sb sb sb sb sb 0 vdd enkib_core
XWELLS 0 sb sb sb sb 0 vdd enkib_core_wells
.options reltol=1e-5
.control
dc VG {low:.6g} {high:.6g} 0.5m
write devices.raw v(vg) i(vda) i(vdb) v(sb)
.endc
"""

# A unit device as drawn in the core with its source held, once with its body on vss, for the ratio of source to gate
# transconductance and the source slope in weak inversion, and once with its body on its source as MB has it, for
# the drain's pull on V_T as the source rises.
SOURCES = """\
VG vg 0 0.17
VDB db 0 {drain_b:.9g}
VDW dw 0 {drain_b:.9g}
VSB sb 0 0
XUNIT db vg sb 0 {unit}
XWELL dw vg sb sb {unit}
.options reltol=1e-5
.control
dc VG {low:.6g} {high:.6g} 0.5m VSB 0 {source_high:.6g} {source_step:.6g}
write sources.raw v(vg) v(sb) i(vdb) i(vdw)
.endc
"""

# The comparator of the crossover bench, with a test current into MA's drain for the noise run
COMPARATOR = """\
{comparator}IPROBE 0 da dc 0 ac 1
.control
dc VSWEEP {low:.6g} {high:.6g} 0.1m
write sweep.raw v(vg) v(outp) v(outn) v(da) v(db) i(vsense_a) i(vsense_b)
{chop}{noise}
.endc
"""

# The same sample in chop phase 1, by alter in the same run
COMPARATOR_CHOP = """\
let supply = v(vdd)[0]
alter vchop dc = $&supply
dc VSWEEP {low:.6g} {high:.6g} 0.1m
write sweep_chop.raw v(vg) v(outp) v(outn) v(da) v(db) i(vsense_a) i(vsense_b)
alter vchop dc = 0
"""

# The five unit devices of the drawn core alone, each drain held where A's sits at the decision point and each
# source on vss, over a millivolt about that point
UNITS = """\
VG vg 0 {vg:.9g}
VRING vdd 0 {{vdd}}
VSB sb 0 0
{drains}XCORE vg drain0 drain1 drain2 drain3 drain4 0 0 0 0 0 sb 0 vdd enkib_core
XWELLS 0 0 0 0 0 0 vdd enkib_core_wells
.options reltol=1e-6
.control
dc VG {low:.9g} {high:.9g} 0.1m
write units.raw v(vg) {currents}
.endc
"""
UNIT_REACH = 1e-3   # V either side of the decision point

COMPARATOR_NOISE = """\
meas dc decision find v(sweep) when v(outp)=v(outn)
alter VSWEEP dc = $&decision
noise v(outp,outn) IPROBE dec 10 {start:.6g} {stop:.6g} 1
setplot noise1
write comparator_noise.raw frequency onoise_spectrum inoise_spectrum
setplot noise2
echo NOISE TOTALS
print all
"""

# Each output drives a bench source at mid-rail through a sense source, and a unit transresistance reads its
# current as a voltage, so the noise of the outputs is not swamped by a load resistor's own.
OUTPUTS = """\
.include "{root}/benches/window.spice"
VDD vdd 0 {{vdd}}
VHI vwin_hi 0 {{vwin_hi}} ac 1
VLO vwin_lo 0 {{vwin_lo}}
{bits}
XDAC vdd 0 vwin_hi vwin_lo d0 d1 d2 d3 d4 d5 d6 d7 d8 dac enkib_dac
XFILTER dac vg 0 enkib_filter
XOUT vdd 0 vg vdd isnk0 isnk1 isrc0 isrc1 enkib_outputs
VMID mid 0 {{vdd/2}}
VSNK0 isnk0 mid 0
VSNK1 isnk1 mid 0
VSRC0 mid isrc0 0
VSRC1 mid isrc1 0
HSNK0 hsnk0 0 VSNK0 1
HSNK1 hsnk1 0 VSNK1 1
HSRC0 hsrc0 0 VSRC0 1
HSRC1 hsrc1 0 VSRC1 1
.nodeset v(xout.vpm)={{vdd-0.38}} v(xout.vpc)={{vdd-0.46}} v(xout.pa0)={{vdd-0.1}} v(xout.pa1)={{vdd-0.1}}
.nodeset v(xout.nq0)={{vdd-0.1}} v(xout.nq1)={{vdd-0.1}}
.nodeset v(xout.vgn)=0.41 v(xout.vcn)=0.38 v(xout.na0)=0.2 v(xout.ns0)=0.2 v(xout.ns1)=0.2
.options reltol=1e-4
.control
op
print i(vsnk0) i(vsnk1) i(vsrc0) i(vsrc1)
{runs}
.endc
"""

OUTPUT_NOISE = """\
noise v(h{output}) VHI dec 10 {start:.6g} {stop:.6g} 1
setplot noise{spectrum}
write noise_{output}.raw frequency onoise_spectrum
setplot noise{total}
echo NOISE TOTALS {output}
print all
"""

OUTPUT_NAMES = ("snk0", "snk1", "src0", "src1")

# One LSB step of the DAC into the filter and the real VG load, as in the DAC bench, ending before its carry test.
DAC_STEP_END = "4.5u"


def at_temperature(header, temp):
    return bench.replace_once(header, r"^\.temp[ \t]+\S+[ \t]*$", f".temp {temp}", ".temp")


def with_mismatch(header, seed):
    """The same corner with MOS mismatch drawn from a fixed seed."""
    header, count = re.subn(r"^(\.lib\s+\S*cornerMOSlv\.lib\s+)(mos_\w+?)(_mismatch)?[ \t]*$", r"\g<1>\g<2>_mismatch",
                            header, flags=re.M)
    if count != 1:
        raise MeasureError(f"the header has {count} cornerMOSlv.lib lines where exactly one was to be replaced")
    # ngspice keeps the first seed it reads, so an existing one is replaced where it stands.
    header, count = re.subn(r"^(\.options?\b[^\n]*?\bseed\s*=\s*)\S+", rf"\g<1>{seed}", header, flags=re.M | re.I)
    if count > 1:
        raise MeasureError(f"the header sets the seed {count} times")
    return header if count else header + f".option seed={seed}\n"


def run_with_header(context, header, name, body):
    return bench.Context(header, context.netlist, context.folder, context.corner, context.parameters).run(name, body)


# COMPARATOR

def decision(plot, high):
    """Decision point of one comparator sweep, the drains there and the current offset I_A - I_B it needs."""
    vg = measure.vector(plot, "v(vg)")
    measure.require_end(vg, high, tolerance=1e-4)
    difference = measure.vector(plot, "v(outp)") - measure.vector(plot, "v(outn)")
    at = measure.crossing(vg, difference)
    return {
        "vg": at,
        "drain_a": measure.value_at(vg, measure.vector(plot, "v(da)"), at),
        "drain_b": measure.value_at(vg, measure.vector(plot, "v(db)"), at),
        "offset": measure.value_at(vg, measure.vector(plot, "i(vsense_a)") - measure.vector(plot, "i(vsense_b)"), at),
    }


def comparator(context, header, name, noise=True, chop=False):
    """Decision point, drains there and, with noise, the input-referred noise current of core, TIA and latch load.
    With chop, the offset in chop phase 1 of the same sample as well."""
    low, high = bench.window()
    noise_runs = COMPARATOR_NOISE.format(start=NOISE_BAND[0], stop=NOISE_BAND[1]) if noise else ""
    chop_runs = COMPARATOR_CHOP.format(low=low, high=high) if chop else ""
    text = COMPARATOR.format(comparator=crossover.COMPARATOR, low=low, high=high, noise=noise_runs, chop=chop_runs)
    folder = run_with_header(context, header, name, text)
    found = decision(measure.read_raw(folder / "sweep.raw")[0], high)
    if chop:
        found["offset_chop"] = decision(measure.read_raw(folder / "sweep_chop.raw")[0], high)["offset"]
    if noise:
        spectrum = measure.read_raw(folder / "comparator_noise.raw")[0]
        output = measure.vector(spectrum, "onoise_spectrum")
        referred = measure.vector(spectrum, "inoise_spectrum")
        totals = noise_totals((folder / "deck.log").read_text(), "")
        found["transresistance"] = float(output[0] / referred[0])
        found["noise_current"] = totals["onoise_total"] / found["transresistance"]
        found["rppd_share"] = rppd_share(totals)
    return found


def unit_shifts(context, header, name, vg, drain):
    """VT shift of each unit device against the five's mean, as -(I - mean I)/gm at the decision point."""
    drains = "".join(f"VD{index} drain{index} 0 {drain:.9g}\n" for index in range(model.UNITS))
    currents = " ".join(f"i(vd{index})" for index in range(model.UNITS))
    deck = UNITS.format(vg=vg, drains=drains, currents=currents, low=vg - UNIT_REACH, high=vg + UNIT_REACH)
    folder = run_with_header(context, header, name, deck)
    plot = measure.read_raw(folder / "units.raw")[0]
    sweep = measure.vector(plot, "v(vg)")
    measure.require_end(sweep, vg + UNIT_REACH, tolerance=1e-6)
    current = np.array([-measure.value_at(sweep, measure.vector(plot, f"i(vd{index})"), vg) for index in range(model.UNITS)])
    gm = np.array([-measure.slope_at(sweep, measure.vector(plot, f"i(vd{index})"), vg, UNIT_REACH)
                   for index in range(model.UNITS)])
    if np.any(current <= 0) or np.any(gm <= 0):
        raise MeasureError("a unit device carries no current or its current falls with VG")
    return -(current - current.mean()) / gm


def noise_totals(log, label):
    """The integrated noise of one run and of each device, from the print that follows its marker."""
    marker = f"NOISE TOTALS {label}".rstrip()
    lines = log.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.strip() == marker)
    except StopIteration:
        raise MeasureError(f"the log has no noise totals after '{marker}'") from None
    totals = {}
    for line in lines[start + 1:]:
        found = re.match(r"^(\S.*?)\s+=\s+(\S+)\s*$", line)
        if not found:
            if totals:
                break
            continue
        try:
            totals[found.group(1).strip().lower()] = float(found.group(2))
        except ValueError:
            raise MeasureError(f"unreadable noise total: {line.strip()}") from None
    if "onoise_total" not in totals:
        raise MeasureError(f"no onoise_total after '{marker}'")
    return totals


def rppd_share(totals):
    """Share of the output noise power from the rppd resistors; none, or none that is noisy, is an error.

    ngspice prints a wrong total for each OSDI device, shifted from the list of input-referred totals, so the
    resistors' parts (body and end noise) are summed instead.
    """
    parts = {name: value for name, value in totals.items() if re.fullmatch(r"onoise_total_n\.\S+\.nr1_.+", name)}
    if not parts:
        raise MeasureError("the noise run lists no rppd resistor")
    power = sum(value ** 2 for value in parts.values())
    if power <= 0:
        raise MeasureError(f"the rppd resistors of the noise run contribute no noise ({len(parts)} parts listed)")
    share = power / totals["onoise_total"] ** 2
    if share > 1:
        raise MeasureError(f"the rppd resistors' noise is {share:.3g} times the total, so the totals are misread")
    return share


# DEVICES AND FIT

def devices(context, header, name, drain_a, drain_b):
    low, high = bench.window()
    deck = DEVICES.format(drain_a=drain_a, drain_b=drain_b, low=low - SWEEP_MARGIN, high=high + SWEEP_MARGIN)
    folder = run_with_header(context, header, name, deck)
    plot = measure.read_raw(folder / "devices.raw")[0]
    vg = measure.vector(plot, "v(vg)")
    measure.require_end(vg, high + SWEEP_MARGIN, tolerance=1e-4)
    return {"vg": vg, "current_a": -measure.vector(plot, "i(vda)"), "current_b": -measure.vector(plot, "i(vdb)"),
            "source_b": measure.vector(plot, "v(sb)")}


def unit_device():
    """Model and sizes of unit device 0 from the core's netlist, so the held-source device is the unit as drawn."""
    text = (bench.ROOT / "design/enkib_core.spice").read_text()
    found = re.findall(r"^XMU0\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_lv_nmos\s.*?)\s*$", text, flags=re.M)
    if len(found) != 1:
        raise MeasureError(f"design/enkib_core.spice holds {len(found)} lines for unit device 0 where one was expected")
    return found[0]


def sources(context, header, name, drain_a, drain_b):
    """Current of a unit device on a grid of VG and its held source voltage, one row a source voltage."""
    low, high = bench.window()
    deck = SOURCES.format(drain_b=drain_b, unit=unit_device(), low=SOURCE_GATE_LOW, high=high + SWEEP_MARGIN,
                          source_high=SOURCE_HIGH, source_step=SOURCE_STEP)
    folder = run_with_header(context, header, name, deck)
    plot = measure.read_raw(folder / "sources.raw")[0]
    vg, source = measure.vector(plot, "v(vg)"), measure.vector(plot, "v(sb)")
    rows = int(round(SOURCE_HIGH / SOURCE_STEP)) + 1
    if len(vg) % rows:
        raise MeasureError(f"the source sweep has {len(vg)} points, not a multiple of {rows} source voltages")
    vg, source = vg.reshape(rows, -1), source.reshape(rows, -1)
    if np.ptp(vg, axis=0).max() > 1e-9 or np.ptp(source, axis=1).max() > 1e-9:
        raise MeasureError("the source sweep's rows do not share their VG and V_S")
    measure.require_end(vg[0], high + SWEEP_MARGIN, tolerance=1e-4)
    measure.require_end(source[:, 0], SOURCE_HIGH, tolerance=1e-6)
    grid = {"vg": vg[0], "source": source[:, 0], "current_b": -measure.vector(plot, "i(vdb)").reshape(rows, -1)}
    well = grid | {"current_b": -measure.vector(plot, "i(vdw)").reshape(rows, -1)}
    return grid, well


# DAC STEP

def dac_step(context):
    """tau_ns and lsb_mv of the DAC bench's one-LSB step, from its own deck cut short before the carry."""
    text = (bench.ROOT / "benches/dac.sp").read_text().replace("$ROOT", str(bench.ROOT))
    body = text.partition("\n")[2]
    body = re.sub(r"^\.include\s+\S*/design/\S+\s*\n", "", body, flags=re.M)
    body = bench.replace_once(body, r"^tran\s+1n\s+15\.5u\s+0\s+2n\s*$", f"tran 1n {DAC_STEP_END} 0 2n",
                              "DAC transient")
    body = re.sub(r"^\* WORST CARRY.*?(?=^print )", "", body, flags=re.M | re.S)
    body = bench.replace_once(body, r"^print settle_carry_ns.*$", "", "carry print")
    body = bench.replace_once(body, r"^meas tran v_high avg v\(vg\) from=4\.4u to=4\.5u$",
                              "meas tran v_high avg v(vg) from=4.4u to=4.499u", "final value")
    folder = context.run("dac", body)
    return printed((folder / "deck.log").read_text(), ("step_code", "tau_ns", "lsb_mv", "settle_lsb"))


def printed(log, names):
    found = {}
    for name in names:
        values = re.findall(rf"^{name}\s+=\s+(\S+)\s*$", log, flags=re.M)
        if len(values) != 1:
            raise MeasureError(f"the log prints {name} {len(values)} times where once was expected")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise MeasureError(f"unreadable {name}: {values[0]}") from None
    return found


# OUTPUT NOISE

def output_noise(context, code):
    bits = "\n".join(f"VD{bit} d{bit} 0 {{{'vdd' if code >> bit & 1 else 0}}}" for bit in range(9))
    # ngspice names the plots of the k-th noise run noise(2k-1) for the spectrum and noise(2k) for the totals
    runs = "".join(OUTPUT_NOISE.format(output=output, start=NOISE_BAND[0], stop=NOISE_BAND[1], spectrum=2 * index + 1,
                                       total=2 * index + 2) for index, output in enumerate(OUTPUT_NAMES))
    folder = context.run("output_noise", OUTPUTS.format(root=bench.ROOT, bits=bits, runs=runs))
    log = (folder / "deck.log").read_text()
    spectra, totals = {}, {}
    for output in OUTPUT_NAMES:
        plot = measure.read_raw(folder / f"noise_{output}.raw")[0]
        spectra[output] = (measure.vector(plot, "frequency"), measure.vector(plot, "onoise_spectrum"))
        totals[output] = noise_totals(log, output)
    frequency = spectra[OUTPUT_NAMES[0]][0]
    if any(not np.array_equal(spectra[output][0], frequency) for output in OUTPUT_NAMES):
        raise MeasureError("the output noise runs differ in frequency")
    csv = folder.parent / "output_noise.csv"
    lines = ["# estimate from .noise: ngspice has no periodic noise analysis and its devices are silent in transient, "
             "so the loop's decisions and dither are not in it",
             "frequency_hz,isnk0,isnk1,isrc0,isrc1"]
    for index, value in enumerate(frequency):
        lines.append(",".join([f"{value:.6g}"] + [f"{spectra[output][1][index]:.6g}" for output in OUTPUT_NAMES]))
    csv.write_text("\n".join(lines) + "\n")
    return totals


# FIGURES

def figures(context):
    header = context.header
    window_low, window_high = bench.window()
    figures, fits = {}, {}
    worst = worst_local = 0.0

    # DAC step and comparator at the corner's own temperature
    step = dac_step(context)
    lsb = step["lsb_mv"] * 1e-3
    tau = step["tau_ns"] * 1e-9
    decision = comparator(context, header, "comparator")
    samples = [comparator(context, with_mismatch(header, seed), f"offset_{seed}", noise=False, chop=True)
               for seed in OFFSET_SEEDS]
    offsets = [sample["offset"] for sample in samples]
    offset_sigma = float(np.std(offsets, ddof=1))
    if offset_sigma == 0:
        raise MeasureError("every mismatch sample gives the same offset, so no mismatch was drawn")
    chopped_sigma = float(np.std([(sample["offset"] - sample["offset_chop"]) / 2 for sample in samples], ddof=1))
    unchopped_sigma = float(np.std([(sample["offset"] + sample["offset_chop"]) / 2 for sample in samples], ddof=1))
    shifts = np.concatenate([unit_shifts(context, with_mismatch(header, seed), f"units_{seed}", decision["vg"],
                                         decision["drain_a"]) for seed in OFFSET_SEEDS])
    # each seed's five shifts are taken about their own mean, which leaves four of five degrees of freedom
    vt_sigma = float(np.sqrt(np.sum(shifts ** 2) / (len(shifts) * (model.UNITS - 1) / model.UNITS)))

    for temp in TEMPERATURES:
        hot = at_temperature(header, temp)
        drains = comparator(context, hot, f"drains_{temp}", noise=False)
        sweep = devices(context, hot, f"devices_{temp}", drains["drain_a"], drains["drain_b"])
        grid, well = sources(context, hot, f"sources_{temp}", drains["drain_a"], drains["drain_b"])
        fitted = model.fit_predictive(sweep, grid, temp, FIT_SPAN, body_on_source=BODY_ON_SOURCE, well=well)
        loaded, held = crossover.characteristic(context, f"transistors_{temp}", hot)
        transistors = crossover.own_gmr(loaded, held, crossover.decision_point(loaded))
        disagreement = (fitted["gmr"] / transistors["gmr"] - 1) * 100
        worst = max(worst, abs(disagreement))
        local = model.fit_at_crossing(sweep, temp, body_on_source=BODY_ON_SOURCE)
        local_disagreement = (local["gmr"] / transistors["gmr"] - 1) * 100
        worst_local = max(worst_local, abs(local_disagreement))
        device = fitted["device"]
        figures |= {
            f"gmr_model_{temp}c": fitted["gmr"],
            f"gmr_transistors_{temp}c": transistors["gmr"],
            f"gmr_disagreement_{temp}c_pct": disagreement,
            f"vg_model_{temp}c_mv": fitted["vg"] * 1e3,
            f"n_{temp}c": device.slope,
            f"m_{temp}c": device.ideality,
            f"source_gain_{temp}c": device.source_gain,
            f"ispec_{temp}c_ua": device.specific_current * 1e6,
            f"vt0_{temp}c_mv": device.threshold * 1e3,
            f"r_{temp}c_kohm": fitted["resistance"] * 1e-3,
            f"drain_{temp}c_v": drains["drain_a"],
            f"gmr_local_extraction_{temp}c": local["gmr"],
            f"gmr_local_extraction_disagreement_{temp}c_pct": local_disagreement,
        }
        fits[temp] = fitted
    figures["gmr_disagreement_pct"] = worst
    figures["gmr_local_extraction_disagreement_pct"] = worst_local
    figures |= drift_figures(fits[DRIFT_TEMPERATURES[0]], fits[DRIFT_TEMPERATURES[1]])
    own = fits[min(fits, key=lambda temp: abs(temp - corner_temperature(header)))]

    # Spread of the closed loop about the model's crossing, at the corner's own temperature
    spread = model.loop_spread(own["device"], own["resistance"], own["vg"], lsb=lsb, tau=tau, strobe=STROBE_DELAY,
                               offset_sigma=offset_sigma, noise_sigma=decision["noise_current"],
                               body_on_source=BODY_ON_SOURCE)
    figures |= {f"spread_{name}_pct": value for name, value in spread.items()}

    # Offsets under chopping and rotation, and the sigma of gm*R that they leave
    cancelled = model.cancelled_offsets(own["device"], own["resistance"], own["vg"], lsb, vt_sigma, chopped_sigma,
                                        unchopped_sigma, body_on_source=BODY_ON_SOURCE)
    figures |= {
        "unit_vt_sigma_mv": vt_sigma * 1e3,
        "offset_chopped_sigma_lsb": cancelled["chopped"] / lsb,
        "offset_unchopped_sigma_lsb": cancelled["unchopped"] / lsb,
        "offset_assignment_sigma_lsb": cancelled["assignment"] / lsb,
        "sigma_fixed_pct": cancelled["fixed_pct"],
        "sigma_states_pct": cancelled["states_pct"],
        "sigma_loop_pct": cancelled["loop_pct"],
    }
    print("sigma_* figures are predictions of the model: fixed is unit 0 in A's place in chop phase 0, states the mean "
          "of the ten states of chop and rotation, loop the mean code of the controller's two trackers")
    figures["lsb_mv"] = step["lsb_mv"]
    figures["filter_tau_ns"] = step["tau_ns"]
    figures["comparator_offset_sigma_na"] = offset_sigma * 1e9
    figures["comparator_noise_na_rms"] = decision["noise_current"] * 1e9
    figures["comparator_rppd_noise_share"] = decision["rppd_share"]

    # Output current noise, an estimate from .noise
    code = int(round((own["vg"] - window_low) / (window_high - window_low) * bench.LSB_COUNT))
    totals = output_noise(context, min(max(code, 0), bench.LSB_COUNT - 1))
    for output in OUTPUT_NAMES:
        figures[f"output_noise_{output}_na_rms"] = totals[output]["onoise_total"] * 1e9
    figures["output_noise_na_rms"] = max(totals[output]["onoise_total"] for output in OUTPUT_NAMES) * 1e9
    figures["rppd_noise_share"] = min(rppd_share(totals[output]) for output in OUTPUT_NAMES)
    print(f"noise figures are estimates from .noise over {NOISE_BAND[0]:g} Hz to {NOISE_BAND[1]:g} Hz; ngspice has no "
          "periodic noise analysis and its devices are silent in transient")
    return figures


def drift_figures(cold, hot):
    """Decomposition of the model's gm*R drift from 27 to 105 C, and what the model predicts for the same fits at a
    lower inversion level and with MB's body on vss."""
    arguments = (cold["device"], cold["resistance"], hot["device"], hot["resistance"])
    drift = model.drift_decomposition(*arguments, body_on_source=BODY_ON_SOURCE)
    found = {f"drift_{name}_pct": drift[name] for name in model.DRIFT_QUANTITIES + ("total",)}
    found |= {"ic_27": drift["ic_cold"], "ic_105": drift["ic_hot"]}

    body = model.drift_decomposition(*arguments, body_on_source=not BODY_ON_SOURCE)
    found |= {"gmr_drift_body_on_vss_pct": body["total"], "ic_27_body_on_vss": body["ic_cold"]}
    for label, inversion in LOWER_INVERSION.items():
        scaled = model.drift_at_inversion(*arguments, inversion, body_on_source=BODY_ON_SOURCE)
        found[f"gmr_drift_{label}_pct"] = scaled["total"]
        found[f"ispec_factor_{label}"] = scaled["factor"]
    print(f"gmr_drift_* figures are predictions of the model from its fits at {DRIFT_TEMPERATURES[0]} and "
          f"{DRIFT_TEMPERATURES[1]} C; the lower inversion levels scale I_spec of both fits with R held")
    return found


def corner_temperature(header):
    found = re.findall(r"^\.temp[ \t]+(\S+)[ \t]*$", header, flags=re.M)
    if len(found) != 1:
        raise MeasureError(f"the header has {len(found)} .temp lines")
    return float(found[0])


if __name__ == "__main__":
    sys.exit(bench.main(figures, __doc__))
