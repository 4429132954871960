"""Plots VG, lock and the four output currents of a powerup run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from enkib import loop, measure  # noqa: E402


def main(raw, image):
    plot = measure.read_raw(raw)[0]
    time = measure.vector(plot, "time") * 1e6
    figure, (gate, flag, outputs) = plt.subplots(3, 1, sharex=True, figsize=(6.4, 5.2), height_ratios=[2, 1, 2])
    gate.plot(time, measure.vector(plot, "v(xip.vg)") * 1e3, lw=0.8)
    gate.set_ylabel("VG (mV)")
    flag.plot(time, measure.vector(plot, "v(lock)"), lw=0.8, color="tab:green")
    flag.set_ylabel("lock (V)")
    for name, current in loop.output_currents(plot).items():
        outputs.plot(time, current * 1e6, lw=0.8, label=name)
    outputs.set_ylabel("output (uA)")
    outputs.set_xlabel("time (us)")
    outputs.legend(loc="lower right", fontsize=7, ncol=4)
    for axis in (gate, flag, outputs):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(image, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:3])
