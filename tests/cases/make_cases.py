"""Writes the synthetic raw files of the measurement tests into this folder."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

BETA = 2e-4          # A/V2 of the unit device
THRESHOLD = 0.30     # V
WIDTH_RATIO = 4
RESISTANCE = 25e3    # ohm, puts the crossing at 0.5 V


def current_a(vg, offset=0.0):
    overdrive = np.maximum(vg - THRESHOLD - offset, 0)
    return BETA / 2 * overdrive ** 2


# DRAIN OF A THAT MOVES WITH VG, AS THE COMPARATOR MOVES IT
LAMBDA = 0.3             # 1/V, output conductance of A as a share of its current per volt
DRAIN_AT_HALF = 0.6      # V, the loaded drain at VG = 0.5 V
DRAIN_SLOPES = {"falling": -4.0, "rising": 4.0}   # V/V
HELD_STEP = 0.1e-3
HELD_REACH = 2.5e-3


def loaded_drain(vg, slope):
    return DRAIN_AT_HALF + slope * (vg - 0.5)


def current_a_at(vg, drain):
    return current_a(vg) * (1 + LAMBDA * drain)


def moving_drain_crossing(slope):
    """VG where A, its drain on the loaded line, carries I_B; by bisection on the closed forms."""
    low, high = THRESHOLD + 1e-4, 0.7
    for _ in range(200):
        middle = 0.5 * (low + high)
        if current_a_at(middle, loaded_drain(middle, slope)) > current_b(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def current_b(vg):
    """Solve I = (K beta / 2)(vg - VT - I R)^2 for the root with vg - VT - I R >= 0."""
    overdrive = np.maximum(vg - THRESHOLD, 0)
    gain = WIDTH_RATIO * BETA / 2
    # x = I R, x = gain R (u - x)^2
    a = gain * RESISTANCE
    x = np.where(overdrive > 0, (2 * a * overdrive + 1 - np.sqrt(4 * a * overdrive + 1)) / (2 * a), 0.0)
    return x / RESISTANCE


def write_raw(path, title, plotname, names, kinds, columns, points=None):
    columns = [np.asarray(column, float) for column in columns]
    points = len(columns[0]) if points is None else points
    lines = [f"Title: {title}", "Date: none", f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    data = np.column_stack(columns).astype("<f8").tobytes()
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data)


def sweep(path, difference_of):
    vg = np.linspace(0.30, 0.70, 801)
    ia, ib = current_a(vg), current_b(vg)
    write_raw(path, "synthetic square-law pair, written by tests/cases/make_cases.py", "DC transfer characteristic",
              ["v(v-sweep)", "i(vsense_a)", "i(vsense_b)", "v(sb)", "v(difference)"],
              ["voltage", "current", "current", "voltage", "voltage"],
              [vg, ia, ib, ib * RESISTANCE, difference_of(vg, ia, ib)])


def moving_drain(name, slope):
    vg = np.linspace(0.30, 0.70, 801)
    drain = loaded_drain(vg, slope)
    ia, ib = current_a_at(vg, drain), current_b(vg)
    write_raw(HERE / f"{name}_sweep.raw", f"synthetic pair with a {name} drain of A, written by tests/cases/make_cases.py",
              "DC transfer characteristic", ["v(v-sweep)", "v(vg)", "v(outp)", "v(outn)", "v(da)", "i(vsense_a)", "i(vsense_b)", "v(sb)"],
              ["voltage"] * 5 + ["current"] * 2 + ["voltage"],
              [vg, vg, 0.6 + (ia - ib) * 1e4, 0.6 - (ia - ib) * 1e4, drain, ia, ib, ib * RESISTANCE])

    at = moving_drain_crossing(slope)
    held_vg = at + np.arange(-HELD_REACH, HELD_REACH + HELD_STEP / 2, HELD_STEP)
    held_drain = np.full_like(held_vg, loaded_drain(at, slope))
    variants = {
        "held": (held_drain, current_a_at(held_vg, held_drain)),
        # the hold did not close, so the drain keeps its loaded line
        "held_drain_moves": (loaded_drain(held_vg, slope), current_a_at(held_vg, loaded_drain(held_vg, slope))),
        "held_drain_elsewhere": (held_drain + 1e-3, current_a_at(held_vg, held_drain + 1e-3)),
        # A's current 0.3% higher, as another mismatch sample would give
        "held_other_sample": (held_drain, 1.003 * current_a_at(held_vg, held_drain)),
    }
    for variant, (drain_values, current) in variants.items():
        # A's source sits on vss here, with no switch between, so its source node reads 0 V.
        write_raw(HERE / f"{name}_{variant}.raw", f"synthetic held sweep ({variant}), written by tests/cases/make_cases.py",
                  "DC transfer characteristic", ["v(v-sweep)", "v(vg)", "v(da)", "i(vsense_a)", "v(xpair.source0)"],
                  ["voltage", "voltage", "voltage", "current", "voltage"],
                  [held_vg, held_vg, drain_values, current, np.zeros_like(held_vg)])
    write_raw(HERE / f"{name}_held_without_drain.raw", "synthetic held sweep without its drain, written by tests/cases/make_cases.py",
              "DC transfer characteristic", ["v(v-sweep)", "v(vg)", "i(vsense_a)"], ["voltage", "voltage", "current"],
              [held_vg, held_vg, current_a_at(held_vg, held_drain)])


def main():
    sweep(HERE / "square_law_pair.raw", lambda vg, ia, ib: (ia - ib) * 1e6)
    sweep(HERE / "no_crossing.raw", lambda vg, ia, ib: ia * 1e6 + 1e-3)
    sweep(HERE / "two_crossings.raw", lambda vg, ia, ib: np.cos(vg * 40))

    whole = (HERE / "square_law_pair.raw").read_bytes()
    (HERE / "truncated.raw").write_bytes(whole[:len(whole) - 1000])

    time = np.linspace(0, 60e-6, 601)
    write_raw(HERE / "short_run.raw", "transient that stops at 60 us of a requested 100 us, written by tests/cases/make_cases.py",
              "Transient Analysis", ["time", "v(lock)"], ["time", "voltage"], [time, (time > 30e-6) * 1.2])

    for name, slope in DRAIN_SLOPES.items():
        moving_drain(f"drain_{name}", slope)


if __name__ == "__main__":
    main()
