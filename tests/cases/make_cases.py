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


def main():
    sweep(HERE / "square_law_pair.raw", lambda vg, ia, ib: (ia - ib) * 1e6)
    sweep(HERE / "no_crossing.raw", lambda vg, ia, ib: ia * 1e6 + 1e-3)
    sweep(HERE / "two_crossings.raw", lambda vg, ia, ib: np.cos(vg * 40))

    whole = (HERE / "square_law_pair.raw").read_bytes()
    (HERE / "truncated.raw").write_bytes(whole[:len(whole) - 1000])

    time = np.linspace(0, 60e-6, 601)
    write_raw(HERE / "short_run.raw", "transient that stops at 60 us of a requested 100 us, written by tests/cases/make_cases.py",
              "Transient Analysis", ["time", "v(lock)"], ["time", "voltage"], [time, (time > 30e-6) * 1.2])


if __name__ == "__main__":
    main()
