"""Spread of each output current over mismatch samples at a few gate voltages, at slow, outside CI."""

import argparse
import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from enkib import sim  # noqa: E402

sys.path.insert(0, str(ROOT / "scripts"))
import curves  # noqa: E402

DECK = ROOT / "benches/outputs.sp"
GATES = [0.19, 0.21, 0.23, 0.25]  # volts, around the slow decision point of 232.7 mV
SEEDS = range(1, 101)

# The outputs deck's circuit with a control section of our own. The core sits at the same VG as the outputs, so
# each sample's I_A is read beside its output currents, with every drain at mid-rail.
CONTROL = """\
.control
foreach gate {gates}
  alter vgate dc = $gate
  alter vcore dc = $gate
  op
  let ia = i(vma)*1e6
  let snk0 = -i(vsnk0)*1e6
  let snk1 = -i(vsnk1)*1e6
  let src0 = i(vsrc0)*1e6
  let src1 = i(vsrc1)*1e6
  set ia = "$&ia"
  set snk0 = "$&snk0"
  set snk1 = "$&snk1"
  set src0 = "$&src0"
  set src1 = "$&src1"
  echo "point $gate $ia $snk0 $snk1 $src0 $src1"
end
.endc
.end
"""


def deck():
    text = DECK.read_text().replace("$ROOT", str(ROOT))
    circuit, found, _ = text.partition("\n.control")
    if not found:
        raise RuntimeError(f"{DECK} has no control section")
    return circuit + "\n" + CONTROL.format(gates=" ".join(f"{gate:g}" for gate in GATES))


def run(job):
    text, folder, seed = job
    log = sim.run(text, folder / f"seed_{seed}", sim.corner("slow"), seed)
    points = re.findall(r"^point\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", log, re.M)
    if len(points) != len(GATES):
        raise RuntimeError(f"seed {seed}: {len(points)} of {len(GATES)} points in the log")
    return [(seed, *map(float, point)) for point in points]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=str(ROOT / "build/spread"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    text = deck()

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        rows = [row for rows in pool.map(run, [(text, folder, seed) for seed in SEEDS]) for row in rows]

    with open(folder / "spread.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["seed", "vg_v", "ia_ua"] + [f"{name}_ua" for name in curves.OUTPUTS])
        writer.writerows(rows)
    print(f"{len(rows)} points of {len(SEEDS)} samples in {folder / 'spread.csv'}")

    # SUMMARY AND CURVE
    lines = ["| VG (V) | I_A (uA) | " + " | ".join(f"{name} mean (uA) | {name} sigma (%)" for name in curves.OUTPUTS)
             + " | correlation of the sinks | of the sources |"]
    lines.append("|---|---|" + "---|---|" * len(curves.OUTPUTS) + "---|---|")
    for entry in curves.spread_table(folder / "spread.csv"):
        cells = [f"{entry[name][0]:.3f} | {100 * entry[name][1] / entry[name][0]:.2f}" for name in curves.OUTPUTS]
        # outputs of one kind share their reference, so a high correlation puts the spread there
        same = [row for row in rows if row[1] == entry["vg_v"]]
        sinks = numpy.corrcoef([row[3] for row in same], [row[4] for row in same])[0, 1]
        sources = numpy.corrcoef([row[5] for row in same], [row[6] for row in same])[0, 1]
        lines.append(f"| {entry['vg_v']:g} | {entry['ia_ua']:.3f} | " + " | ".join(cells) + f" | {sinks:.2f} | {sources:.2f} |")
    (folder / "summary.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    curves.spread(folder / "spread.csv", ROOT / "doc/output_spread.png")


if __name__ == "__main__":
    main()
