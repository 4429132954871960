"""What a command bench needs: its header, the cells' netlist, its run folder and parameters, under signoff or alone."""

import argparse
import os
import re
import sys
from pathlib import Path

from enkib import sim
from enkib.measure import MeasureError

ROOT = sim.ROOT
CELLS = ["enkib_core", "enkib_rotate", "enkib_tia_sources", "enkib_tia_loads", "enkib_latch", "enkib_bias", "enkib_dac", "enkib_filter", "enkib_outputs"]
# A listed parent would hide its children's layouts, so the levels above the leaf cells are included apart.
PARENTS = ["enkib_tia", "enkib_core_wells", "enkib_pair"]
LSB_COUNT = 512


class Context:
    def __init__(self, header, netlist, folder, corner, parameters):
        self.header = header
        self.netlist = netlist
        self.folder = Path(folder)
        self.corner = corner
        self.parameters = parameters

    def run(self, name, body):
        """Run one deck of this bench in a folder of its own; returns that folder."""
        folder = self.folder / name
        parents = "".join(f".include \"{ROOT}/design/{cell}.spice\"\n" for cell in PARENTS)
        sim.run(f"* {name}\n.include \"{self.netlist}\"\n{parents}{body}", folder, header_text=self.header)
        return folder


def context(description):
    """Under signoff the environment gives all of it; alone, the command line names a corner."""
    if "SIGNOFF_HEADER" in os.environ:
        parameters = {key[len("SIGNOFF_"):].lower(): value for key, value in os.environ.items() if key.startswith("SIGNOFF_")}
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        return Context(header, os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"], os.environ.get("SIGNOFF_CORNER", ""), parameters)
    parser = argparse.ArgumentParser(description=description)
    sim.add_point_arguments(parser)
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE", help="a bench parameter")
    args = parser.parse_args()
    parameters = dict(pair.split("=", 1) for pair in args.set)
    header = sim.header(sim.point_of(args), args.seed) + "".join(f".param {name}={value}\n" for name, value in parameters.items())
    if args.seed:
        parameters["seed"] = str(args.seed)
    folder = Path(args.dir or ROOT / "build/bench" / f"{Path(sys.argv[0]).stem}_{args.corner}")
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "design" / f"{cell}.spice").read_text() for cell in CELLS))
    return Context(header, netlist, folder, args.corner, parameters)


def window():
    """vwin_lo and vwin_hi in volts, from the one file that sets them."""
    text = (ROOT / "benches/window.spice").read_text()
    found = dict(re.findall(r"(vwin_\w+)=([\d.eE+-]+)", text))
    try:
        return float(found["vwin_lo"]), float(found["vwin_hi"])
    except KeyError:
        raise MeasureError("benches/window.spice does not set vwin_lo and vwin_hi") from None


def replace_once(text, pattern, replacement, what):
    changed, count = re.subn(pattern, replacement, text, flags=re.M)
    if count != 1:
        raise MeasureError(f"the header has {count} {what} lines where exactly one was to be replaced")
    return changed


def typical_header(header):
    """The same header at typical, 27 C and 1.2 V with no mismatch."""
    sections = [("MOSlv", "mos_tt"), ("MOShv", "mos_tt"), ("RES", "res_typ"), ("CAP", "cap_typ"), ("HBT", "hbt_typ"), ("DIO", "dio_tt")]
    for file, section in sections:
        header = replace_once(header, rf"^(\.lib\s+\S*corner{file}\.lib\s+)\w+[ \t]*$", rf"\g<1>{section}", f"corner{file}.lib")
    header = replace_once(header, r"^\.temp[ \t]+\S+[ \t]*$", ".temp 27", ".temp")
    return replace_once(header, r"^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", ".param vdd=1.2", ".param vdd")


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(function, description):
    """Run a bench body; a measurement or simulation that fails exits non-zero with its reason."""
    try:
        report(function(context(description)))
    except (MeasureError, RuntimeError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    return 0
