"""Runs each block's shortest bench at the crossings of the specification's ranges, outside CI, and records the figures."""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build/crossings"

# Slow and cold with the low resistor; fast and hot at the low supply with the high resistor.
CROSSINGS = {
    "slow_cold_res_bcs": ["--corner", "slow", "--res", "bcs", "--cap", "bcs", "--hbt", "bcs"],
    "fast_hot_low_supply_res_wcs": ["--corner", "fast", "--vdd", "1.08", "--res", "wcs", "--cap", "wcs", "--hbt", "wcs"],
}

DECKS = ["benches/dac.sp", "benches/outputs.sp", "benches/tia_recovery.sp", "benches/latch.sp"]
COMMANDS = {"crossover": ["-m", "enkib.crossover"], "powerup": ["-m", "enkib.powerup", "--set", "window_shift=0"]}


def jobs():
    for crossing, options in CROSSINGS.items():
        for deck in DECKS:
            name = Path(deck).stem
            yield f"{name}_{crossing}", [sys.executable, "-m", "enkib.sim", deck, *options, "--dir", str(OUT / f"{name}_{crossing}")]
        for name, command in COMMANDS.items():
            yield f"{name}_{crossing}", [sys.executable, *command, *options, "--dir", str(OUT / f"{name}_{crossing}")]


def run(job):
    name, command = job
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    figures = [line for line in done.stdout.splitlines() if " = " in line and not line.startswith(("*", "."))]
    state = "ran" if done.returncode == 0 else f"FAILED (exit {done.returncode}): {done.stderr.strip().splitlines()[-1:] or ''}"
    return f"## {name}\n{' '.join(command[1:])}\n{state}\n" + "\n".join(figures[-40:]) + "\n"


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = list(pool.map(run, jobs()))
    (OUT / "summary.txt").write_text("\n".join(results))
    print("\n".join(results))


if __name__ == "__main__":
    main()
