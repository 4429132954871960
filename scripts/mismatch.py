"""gm*R over several seed sets of mismatch samples at slow, 1.08 V, 0 and 105 C, outside CI."""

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


def run_set(seed, folder, jobs):
    command = ["signoff", "sim", "signoff/enkib.toml", "crossover", "--corner", "slow", "--at", "vdd=1.08",
               "--at", "temp=0,105", "--samples", str(SAMPLES), "--seed", str(seed), "--out", str(folder), "-j", str(jobs)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder.parent / f"seed_{seed}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SystemExit(f"seed set {seed} failed, see {folder.parent / f'seed_{seed}.log'}")


def samples_of(folder):
    """{temp: [gm*R error of each sample]} of one seed set; a run without its figure fails."""
    found = {}
    for run in curves.run_folders(folder / "spec/crossover"):
        corner, settings = curves.conditions(run.name)
        if "sample" in settings:
            found.setdefault(settings["temp"], []).append(curves.figures(curves.run_log(run))["gmr_error_pct"])
    if not found:
        raise SystemExit(f"{folder} holds no mismatch sample of crossover")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/mismatch"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    table = {}
    for seed in SEEDS:
        folder = out / f"seed_{seed}"
        run_set(seed, folder, args.jobs)
        for temp, values in samples_of(folder).items():
            if len(values) != SAMPLES:
                raise SystemExit(f"seed set {seed} at {temp:g} C holds {len(values)} samples where {SAMPLES} were asked")
            table.setdefault(temp, {})[seed] = values

    with open(out / "summary.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["temp", "seed", "samples", "mean_pct", "sigma_pct", "within_8pct"])
        for temp, sets in sorted(table.items()):
            for seed, values in sets.items():
                values = np.array(values)
                writer.writerow([temp, seed, len(values), f"{values.mean():.4f}", f"{values.std(ddof=1):.4f}",
                                 int(np.sum(np.abs(values) <= LIMIT_PCT))])
            every = np.concatenate(list(sets.values()))
            writer.writerow([temp, "all", len(every), f"{every.mean():.4f}", f"{every.std(ddof=1):.4f}",
                             int(np.sum(np.abs(every) <= LIMIT_PCT))])
            print(f"slow 1.08 V {temp:g} C: {len(every)} samples, mean {every.mean():+.3f}%, sigma {every.std(ddof=1):.3f}%, "
                  f"3 sigma {3 * every.std(ddof=1):.3f}%, within 8%: {np.sum(np.abs(every) <= LIMIT_PCT)}")


if __name__ == "__main__":
    main()
