"""gm*R over several seed sets of mismatch samples at slow, 1.08 V, 0 and 105 C, outside CI: over the ten states of chop
and rotation, at the loop's mean code, and with unit 0 fixed."""

import argparse
import csv
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import curves  # noqa: E402

SEEDS = [1, 2, 3, 4, 5]   # five sets of 40 samples
SAMPLES = 40
LIMIT_PCT = 8
# gm*R at the mean of the ten states of chop and rotation, at the loop's mean code by the controller's rule, and with
# unit 0 fixed in A's place in chop phase 0
FIGURES = {"states": "gmr_error_pct", "loop": "gmr_loop_rule_error_pct", "fixed": "gmr_fixed_error_pct"}


def run_set(seed, folder, jobs):
    command = ["signoff", "sim", "signoff/enkib.toml", "crossover", "--corner", "slow", "--at", "vdd=1.08",
               "--at", "temp=0,105", "--samples", str(SAMPLES), "--seed", str(seed), "--out", str(folder), "-j", str(jobs)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder.parent / f"seed_{seed}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SystemExit(f"seed set {seed} failed, see {folder.parent / f'seed_{seed}.log'}")


def summary(temp, label, values):
    values = np.asarray(values)
    return {"temp": temp, "seed": label, "samples": len(values), "mean_pct": values.mean(),
            "sigma_pct": values.std(ddof=1), "within_8pct": int(np.sum(np.abs(values) <= LIMIT_PCT))}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/mismatch"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    tables = {label: {} for label in FIGURES}
    for seed in SEEDS:
        folder = out / f"seed_{seed}"
        run_set(seed, folder, args.jobs)
        for label, figure in FIGURES.items():
            try:
                samples = curves.mismatch_samples(folder / "spec", figure)
            except curves.MissingData as error:
                raise SystemExit(f"seed set {seed}: {error}") from None
            for temp, values in samples.items():
                if len(values) != SAMPLES:
                    raise SystemExit(f"seed set {seed} at {temp:g} C holds {len(values)} samples where {SAMPLES} were asked")
                tables[label].setdefault(temp, {})[seed] = values

    with open(out / "summary.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, ["figure", "temp", "seed", "samples", "mean_pct", "sigma_pct", "within_8pct"])
        writer.writeheader()
        for label, table in tables.items():
            for temp, sets in sorted(table.items()):
                every = summary(temp, "all", np.concatenate(list(sets.values())))
                for row in [summary(temp, seed, values) for seed, values in sets.items()] + [every]:
                    writer.writerow({"figure": label} | row | {key: f"{row[key]:.4f}" for key in ("mean_pct", "sigma_pct")})
                print(f"{label}, slow 1.08 V {temp:g} C: {every['samples']} samples, mean {every['mean_pct']:+.3f}%, "
                      f"sigma {every['sigma_pct']:.3f}%, 3 sigma {3 * every['sigma_pct']:.3f}%, "
                      f"within 8%: {every['within_8pct']}")


if __name__ == "__main__":
    main()
