"""Runs outside CI, and records the figures: each block's shortest bench at the crossings of the specification's
ranges, and the whole-circuit cases of the design review."""

import argparse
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

# TRANSISTORS AGAINST PASSIVES
# Every supply and temperature of gmr_spread, slow transistors with the low passives and fast ones with the high.
SUPPLIES = [1.08, 1.2, 1.32]
TEMPERATURES = [0, 27, 105]
PASSIVES = {
    "ss_bcs": ["--corner", "slow", "--res", "bcs", "--cap", "bcs", "--hbt", "bcs"],
    "ff_wcs": ["--corner", "fast", "--res", "wcs", "--cap", "wcs", "--hbt", "wcs"],
}
GRID_FIGURES = ["gmr_error_pct", "gmr_loaded_slope_error_pct", "vg_cross_mv", "drain_slope"]


def crossing_jobs():
    for crossing, options in CROSSINGS.items():
        for deck in DECKS:
            name = Path(deck).stem
            yield f"{name}_{crossing}", [sys.executable, "-m", "enkib.sim", deck, *options, "--dir", str(OUT / f"{name}_{crossing}")]
        for name, command in COMMANDS.items():
            # powerup at the hot crossing is the margin group's run at ff, wcs, 1.08 V, 105 C
            if name == "powerup" and crossing == "fast_hot_low_supply_res_wcs":
                continue
            yield f"{name}_{crossing}", [sys.executable, *command, *options, "--dir", str(OUT / f"{name}_{crossing}")]


def grid_points():
    for pairing in PASSIVES:
        for supply in SUPPLIES:
            for temperature in TEMPERATURES:
                yield pairing, supply, temperature, f"crossover_{pairing}_{supply:g}v_{temperature}c"


def passive_jobs():
    for pairing, supply, temperature, name in grid_points():
        options = [*PASSIVES[pairing], "--vdd", str(supply), "--temp", str(temperature)]
        yield name, [sys.executable, *COMMANDS["crossover"], *options, "--dir", str(OUT / name)]


# CASES OF THE DESIGN REVIEW
# A mismatch sample at slow with the latch powering up in each state, the crossing below and above the window, and
# the crossing between codes 510 and 511. The shifts follow the window of 5 to 205 mV: the typical crossing sits near
# code 313 and the slow one near code 465 (crossover at slow, vg_cross_mv 186.6).
REVIEW = {
    "latch_high_slow_seed3": ["--corner", "slow", "--seed", "3", "--set", "latch_start=1"],
    "latch_low_slow_seed3": ["--corner", "slow", "--seed", "3", "--set", "latch_start=-1"],
    "crossing_below_window_typical": ["--corner", "typical", "--set", "window_shift=330"],
    "crossing_above_window_slow": ["--corner", "slow", "--set", "window_shift=-100"],
    "crossing_at_top_code_slow": ["--corner", "slow", "--set", "window_shift=-45.75"],
}


# The window's reference comes up 30 us after the start, after the search has run on a dead window, so tracking walks
# from where the search ended; the run is long enough for a walk across the whole window.
REVIEW_POWERUP = {
    "window_after_reset_typical": ["--corner", "typical", "--set", "window_shift=0", "--set", "window_delay_us=30",
                                   "--set", "stop_us=600"],
}


def review_jobs():
    for name, options in REVIEW.items():
        yield f"review_{name}", [sys.executable, "-m", "enkib.review", *options, "--dir", str(OUT / f"review_{name}")]
    for name, options in REVIEW_POWERUP.items():
        yield f"review_{name}", [sys.executable, "-m", "enkib.powerup", *options, "--dir", str(OUT / f"review_{name}")]


# LOCK MARGIN AT THE EXTREME CROSSINGS
# The output filter charges slowest with the low resistor on slow transistors and fastest the other way, at 1.08 V and
# 105 C, where the crossing lies highest and lowest in the window.
EXTREMES = {
    "ss_bcs_1.08v_105c": ["--corner", "slow", "--res", "bcs", "--cap", "bcs", "--hbt", "bcs", "--vdd", "1.08", "--temp", "105"],
    "ff_wcs_1.08v_105c": ["--corner", "fast", "--res", "wcs", "--cap", "wcs", "--hbt", "wcs", "--vdd", "1.08", "--temp", "105"],
}
MARGIN_FIGURES = ["lock_margin_us", "band_us", "lock_us", "ready_us", "enable_us", "peak_ratio", "tracking_codes"]


def margin_jobs():
    for name, options in EXTREMES.items():
        yield f"margin_{name}", [sys.executable, *COMMANDS["powerup"], *options, "--dir", str(OUT / f"margin_{name}")]


def margin_table(found):
    """Lock's margin at each extreme crossing; a run that failed, as when lock never rises, shows FAILED."""
    lines = ["| Crossing | " + " | ".join(f"`{figure}`" for figure in MARGIN_FIGURES) + " |", "|---|" + "---|" * len(MARGIN_FIGURES)]
    for name in EXTREMES:
        if f"margin_{name}" not in found:
            continue
        lines.append(f"| {name} | " + " | ".join(cells(found[f"margin_{name}"], MARGIN_FIGURES)) + " |")
    return "\n".join(lines) + "\n"


GROUPS = {"crossings": crossing_jobs, "margin": margin_jobs, "passives": passive_jobs, "review": review_jobs}


def run(job):
    name, command = job
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    figures = [line for line in done.stdout.splitlines() if " = " in line and not line.startswith(("*", "."))]
    state = "ran" if done.returncode == 0 else f"FAILED (exit {done.returncode}): {done.stderr.strip().splitlines()[-1:] or ''}"
    return name, f"## {name}\n{' '.join(command[1:])}\n{state}\n" + "\n".join(figures[-40:]) + "\n", figures if done.returncode == 0 else None


def cells(figures, names):
    """The printed value of each named figure of one run; a run that failed, or a figure it did not print, is FAILED."""
    values = dict(line.split(" = ", 1) for line in figures or [])
    return [values.get(name, "FAILED") for name in names]


def grid_table(found):
    """The transistors-against-passives points as a markdown table; a point that failed shows its figures as FAILED."""
    lines = ["| Pairing | vdd (V) | temp (C) | " + " | ".join(f"`{figure}`" for figure in GRID_FIGURES) + " |",
             "|---|---|---|" + "---|" * len(GRID_FIGURES)]
    for pairing, supply, temperature, name in grid_points():
        if name not in found:
            continue
        lines.append(f"| {pairing} | {supply:g} | {temperature} | " + " | ".join(cells(found[name], GRID_FIGURES)) + " |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("groups", nargs="*", metavar="GROUP", help=f"which runs: {', '.join(GROUPS)} (default all)")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    args = parser.parse_args()
    unknown = set(args.groups) - set(GROUPS)
    if unknown:
        parser.error(f"unknown group {', '.join(sorted(unknown))}")
    args.groups = args.groups or list(GROUPS)
    OUT.mkdir(parents=True, exist_ok=True)
    jobs = [job for group in args.groups for job in GROUPS[group]()]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(run, jobs))
    text = "\n".join(report for _, report, _ in results)
    if "passives" in args.groups:
        text += "\n" + grid_table({name: figures for name, _, figures in results})
    if "margin" in args.groups:
        text += "\n" + margin_table({name: figures for name, _, figures in results})
    whole = args.groups == list(GROUPS)
    (OUT / ("summary.txt" if whole else f"summary_{'_'.join(args.groups)}.txt")).write_text(text)
    print(text)
    failed = [name for name, _, figures in results if figures is None]
    if failed:
        print(f"{len(failed)} runs failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
