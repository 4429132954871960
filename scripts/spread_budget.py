"""Share of each reference stage in the output spread, by mismatch samples on one group of devices at a time, outside CI."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from enkib import sim  # noqa: E402

DECK = ROOT / "benches/output_spread.sp"
OUTPUTS = ["isnk0", "isnk1", "isrc0", "isrc1"]
KIT_DEVICES = re.compile(r"\b(sg13_lv_nmos|sg13_lv_pmos|rppd)\b")

# Each group keeps its own mismatch and every other kit device gets mm_ok=0. "rest" is every device outside the named
# groups (cascodes, the sink cascode bias, the unit devices in B's place, the rotation switches, the comparator, the bias
# and the resistors).
GROUPS = {
    "MA": ("enkib_core.spice", r"XMU0\b"),
    "XMR": ("enkib_outputs.spice", r"XMR\b"),
    "XMP0": ("enkib_outputs.spice", r"XMP0[A-Z]"),
    "XMP1": ("enkib_outputs.spice", r"XMP1[A-Z]"),
    "XMN0": ("enkib_outputs.spice", r"XMN0"),
    "XMS": ("enkib_outputs.spice", r"XMS[01][A-Z]"),
    "XMQ": ("enkib_outputs.spice", r"XMQ[01][A-Z]"),
}


def in_group(name, file, line):
    if name == "all":
        return True
    named = [group for group, (where, pattern) in GROUPS.items() if where == file and re.match(pattern, line)]
    if name == "rest":
        return not named
    if name not in GROUPS:
        raise ValueError(f"no device group {name}")
    return named == [name]


def design_copy(name, folder):
    """The design files with mismatch left on the group's devices alone."""
    (folder / "design").mkdir(parents=True, exist_ok=True)
    for path in sorted((ROOT / "design").glob("*.spice")):
        lines = []
        for line in path.read_text().splitlines():
            if re.match(r"X\S+\s", line) and KIT_DEVICES.search(line) and not in_group(name, path.name, line):
                line += " mm_ok=0"
            lines.append(line)
        (folder / "design" / path.name).write_text("\n".join(lines) + "\n")
    return DECK.read_text().replace("$ROOT", str(folder))


def ratios(log):
    """Each output's ratio to 2 I_A as the deck echoes it, in the order of OUTPUTS."""
    found = dict(re.findall(r"^ratio_(\w+) = (\S+)\s*$", log, re.M))
    if sorted(found) != sorted(OUTPUTS):
        raise RuntimeError(f"ratios of {sorted(found)} in the log, where {OUTPUTS} were expected")
    return [float(found[output]) for output in OUTPUTS]


def run(job):
    text, folder, corner, seed = job
    return ratios(sim.run(text, folder / f"seed_{seed}", sim.corner(corner), seed))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical", choices=sorted(sim.CORNERS))
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--groups", default=",".join(["all", *GROUPS, "rest"]))
    parser.add_argument("--dir", default=str(ROOT / "build/spread_budget"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    lines = ["| Group | " + " | ".join(f"{output} sigma (%)" for output in OUTPUTS) + " |", "|---|" + "---|" * len(OUTPUTS)]
    shares = {}
    for name in args.groups.split(","):
        folder = Path(args.dir) / args.corner / name
        text = design_copy(name, folder)
        jobs = [(text, folder, args.corner, seed) for seed in range(1, args.samples + 1)]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            ratios = numpy.array(list(pool.map(run, jobs)))
        shares[name] = 100 * ratios.std(axis=0, ddof=1) / ratios.mean(axis=0)
        lines.append(f"| {name} | " + " | ".join(f"{value:.3f}" for value in shares[name]) + " |")
        print(lines[-1], flush=True)

    parts = [name for name in shares if name != "all"]
    if parts:
        total = numpy.sqrt(sum(shares[name] ** 2 for name in parts))
        lines.append("| root sum of squares | " + " | ".join(f"{value:.3f}" for value in total) + " |")
    summary = Path(args.dir) / f"{args.corner}.md"
    summary.write_text("\n".join(lines) + "\n")
    print(f"{lines[-1]}\nwritten to {summary}")


if __name__ == "__main__":
    main()
