"""The crossover on the drawn cells: extracted core and TIA pairs, with the blocks not yet drawn as schematics."""

import re
import sys
from pathlib import Path

from enkib import bench, crossover

UNDRAWN = ["enkib_rotate", "enkib_bias", "enkib_latch", "enkib_filter"]


def figures(context):
    text = Path(context.netlist).read_text()
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, flags=re.M | re.I)}
    lines = [f".include \"{context.netlist}\""]
    lines += [f".include \"{bench.ROOT}/design/{cell}.spice\"" for cell in UNDRAWN if cell not in defined]
    netlist = context.folder / "core_cells.spice"
    netlist.write_text("\n".join(lines) + "\n")
    return crossover.figures(bench.Context(context.header, netlist, context.folder, context.corner, context.parameters))


if __name__ == "__main__":
    sys.exit(bench.main(figures, __doc__))
