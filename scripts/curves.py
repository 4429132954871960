"""Curves of the datasheet, drawn from a sign-off run's folders and from the runs of make dnl and make spread."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import plot_powerup  # noqa: E402
from enkib import measure  # noqa: E402

OUTPUTS = ["isnk0", "isnk1", "isrc0", "isrc1"]
CORNER_COLOURS = {"typical": "tab:blue", "slow": "tab:orange", "fast": "tab:red"}
SUPPLY_STYLES = {1.08: ":", 1.2: "-", 1.32: "--"}
DPI = 80


class MissingData(Exception):
    """The run holds no data for this curve."""


# LOG FIGURES

def figures(path):
    """Every 'name = value' line of a bench's log, as floats; a log with none is unreadable."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise measure.MeasureError(f"{path}: {error.strerror}") from None
    found = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", text, re.M)}
    if not found:
        raise measure.MeasureError(f"{path}: no figure in the log")
    return found


def run_log(folder):
    """The log that a bench wrote in its run folder, command.log or run.log."""
    for name in ("command.log", "run.log"):
        if (Path(folder) / name).exists():
            return Path(folder) / name
    raise measure.MeasureError(f"{folder}: no command.log or run.log")


def run_folders(bench):
    """Run folders of a bench, by name; none means that the bench was not in the run."""
    folders = sorted(path for path in Path(bench).glob("*") if path.is_dir()) if Path(bench).is_dir() else []
    if not folders:
        raise MissingData(f"{bench} holds no run")
    return folders


def conditions(name):
    """corner and numeric settings of a run folder's name, such as slow_temp_0_vdd_1.08_sample_7."""
    corner, *words = name.split("_")
    settings, key = {}, []
    for word in words:
        if key and re.fullmatch(r"-?[0-9]+(\.[0-9]*)?", word):
            settings["_".join(key)] = float(word)
            key = []
        else:
            key.append(word)
    if key:
        raise measure.MeasureError(f"run folder {name}: {'_'.join(key)} has no value")
    return corner, settings


def save(figure, image):
    figure.tight_layout()
    figure.savefig(image, dpi=DPI)
    plt.close(figure)


# GM*R AGAINST TEMPERATURE

def gmr_temperature(spec, image):
    points = {}
    for folder in run_folders(Path(spec) / "crossover"):
        corner, settings = conditions(folder.name)
        # rows without a grid (rotation_spread) run each corner at its own supply and temperature, which the grid has
        if "sample" in settings or "vdd" not in settings:
            continue
        value = figures(run_log(folder))["gmr_error_pct"]
        points.setdefault((corner, settings["vdd"]), []).append((settings["temp"], value))
    figure, axis = plt.subplots(figsize=(6.0, 3.6))
    for (corner, supply), line in sorted(points.items()):
        temps, values = zip(*sorted(line))
        axis.plot(temps, values, SUPPLY_STYLES.get(supply, "-."), marker="o", ms=3, lw=1,
                  color=CORNER_COLOURS.get(corner, "tab:gray"), label=f"{corner}, {supply:g} V")
    for bound, style in ((5, "-"), (3, "--")):
        for sign in (1, -1):
            axis.axhline(sign * bound, color="k", lw=0.6, ls=style, alpha=0.6)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("gm·R against typical 27 C (%)")
    axis.set_ylim(-6, 6)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6.5, ncol=3, loc="lower left")
    save(figure, image)


def mismatch_samples(spec, figure="gmr_error_pct"):
    """{temp: [figure of each mismatch sample]} of the crossover runs under spec, by default the gm*R error."""
    samples = {}
    for folder in run_folders(Path(spec) / "crossover"):
        corner, settings = conditions(folder.name)
        if "sample" in settings:
            found = figures(run_log(folder))
            if figure not in found:
                raise MissingData(f"{folder} prints no {figure}")
            samples.setdefault(settings["temp"], []).append(found[figure])
    if not samples:
        raise MissingData("the crossover runs hold no mismatch sample")
    return samples


def mismatch_histogram(spec, image):
    samples = mismatch_samples(spec)
    figure, axis = plt.subplots(figsize=(6.0, 3.0))
    bins = np.arange(-8, 8.01, 0.5)
    for temp, values in sorted(samples.items()):
        axis.hist(values, bins=bins, alpha=0.6, label=f"slow, {temp:g} C, {len(values)} samples")
    for sign in (1, -1):
        axis.axvline(sign * 8, color="k", lw=0.6)
    axis.set_xlabel("gm·R against typical 27 C (%)")
    axis.set_ylabel("samples")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, image)


# POWER-UP

def powerup(spec, image, corner="typical", shift="0"):
    raw = Path(spec) / "powerup" / f"{corner}_window_shift_{shift}" / "loop" / "tran.raw"
    if not raw.exists():
        raise MissingData(f"{raw} is not in the run")
    plot_powerup.main(raw, image)


# OUTPUT CURRENT AGAINST DRAIN VOLTAGE

def drain_current(spec, image):
    folders = run_folders(Path(spec) / "outputs")
    sweeps = [folder for folder in folders if (folder / "drain_isnk0.raw").exists()]
    if not sweeps:
        raise MissingData("the outputs runs hold no drain sweep")
    figure, (sinks, sources) = plt.subplots(1, 2, figsize=(6.4, 3.2), sharey=True)
    for folder in sweeps:
        corner, settings = conditions(folder.name)
        for name in OUTPUTS:
            plot = measure.read_raw(folder / f"drain_{name}.raw")[0]
            drain = measure.vector(plot, f"v({name})")
            current = np.abs(measure.vector(plot, f"i(v{name[1:4]}{name[-1]})")) * 1e6
            axis = sinks if name.startswith("isnk") else sources
            style = "-" if name.endswith("0") else "--"
            label = f"{corner}, {name}"
            axis.plot(drain, current, style, lw=0.9, color=CORNER_COLOURS.get(corner, "tab:gray"), label=label)
        supply = settings.get("vdd", drain[-1])
        sinks.axvline(0.4, color="k", lw=0.5, alpha=0.5)
        sources.axvline(supply - 0.4, color="k", lw=0.5, alpha=0.5)
    sinks.set_title("sinking", fontsize=9)
    sources.set_title("sourcing", fontsize=9)
    sinks.set_ylabel("output current (uA)")
    for axis in (sinks, sources):
        axis.set_xlabel("output voltage (V)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=6, loc="lower center")
    save(figure, image)


# OUTPUT CURRENT NOISE

def read_noise(path):
    """frequency and the four outputs' current noise densities of the model's output_noise.csv."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"{path}: {error.strerror}") from None
    if len(lines) < 3 or not lines[0].startswith("#"):
        raise measure.MeasureError(f"{path}: expected a comment line, a header and data")
    rows = list(csv.reader(lines[1:]))
    header = [name.strip() for name in rows[0]]
    wanted = ["frequency_hz"] + OUTPUTS
    if header != wanted:
        raise measure.MeasureError(f"{path}: columns {header}, expected {wanted}")
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:] if row], float)
    except ValueError:
        raise measure.MeasureError(f"{path}: a value that is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(wanted) or len(data) < 2:
        raise measure.MeasureError(f"{path}: too few rows")
    return {name: data[:, index] for index, name in enumerate(wanted)}


def noise(spec, image):
    files = sorted((Path(spec) / "model").glob("*/output_noise.csv"))
    if not files:
        raise MissingData("the model bench and its output_noise.csv are not in the run")
    figure, axis = plt.subplots(figsize=(6.0, 3.4))
    for path in files:
        corner, _ = conditions(path.parent.name)
        data = read_noise(path)
        for name in OUTPUTS:
            style = "-" if name.startswith("isnk") else "--"
            axis.loglog(data["frequency_hz"], data[name], style, lw=0.8, color=CORNER_COLOURS.get(corner, "tab:gray"),
                        label=f"{corner}, {name}")
    axis.set_title("output current noise, an estimate from .noise", fontsize=9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise density (A/√Hz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=6, ncol=3)
    save(figure, image)


# DAC DNL

def dnl_of(raw):
    """DNL of every code step in LSB, against the endpoint line, as benches/dac_dnl.sp computes it."""
    plot = measure.read_raw(raw)[0]
    output = measure.vector(plot, "v(vg)")
    if len(output) != 512:
        raise measure.MeasureError(f"{raw}: {len(output)} codes, expected 512")
    lsb = (output[-1] - output[0]) / 511
    return np.diff(output) / lsb - 1


def dnl_runs(folder):
    """{(corner, ohms): raw} of the runs of scripts/dnl_source.py in folder."""
    runs = {}
    for raw in Path(folder).glob("*ohm/vg_code.raw"):
        found = re.fullmatch(r"(\w+?)_([0-9.]+)ohm", raw.parent.name)
        if found:
            runs[(found.group(1), float(found.group(2)))] = raw
    if not runs:
        raise MissingData(f"{folder} holds no DNL run")
    return runs


def dnl_code(folder, image, ohms=10):
    runs = {corner: raw for (corner, resistance), raw in sorted(dnl_runs(folder).items()) if resistance == ohms}
    if not runs:
        raise MissingData(f"{folder} holds no DNL run at {ohms:g} ohm")
    figure, axes = plt.subplots(len(runs), 1, figsize=(6.0, 1.4 + 1.2 * len(runs)), sharex=True, squeeze=False)
    for axis, (corner, raw) in zip(axes[:, 0], runs.items()):
        axis.plot(np.arange(1, 512), dnl_of(raw), lw=0.6, color=CORNER_COLOURS.get(corner, "tab:gray"))
        axis.axhline(0.5, color="k", lw=0.5)
        axis.axhline(-0.5, color="k", lw=0.5)
        axis.set_ylim(-0.6, 0.6)
        axis.set_ylabel(f"{corner} (LSB)")
        axis.grid(alpha=0.3)
    axes[0, 0].set_title(f"DNL with {ohms:g} ohm in each window reference", fontsize=9)
    axes[-1, 0].set_xlabel("code")
    axes[-1, 0].set_xlim(0, 512)
    save(figure, image)


def dnl_source(folder, image):
    runs = dnl_runs(folder)
    figure, axis = plt.subplots(figsize=(5.0, 3.0))
    for corner in sorted({corner for corner, _ in runs}):
        line = sorted((resistance, np.max(np.abs(dnl_of(raw)))) for (name, resistance), raw in runs.items() if name == corner)
        axis.loglog(*zip(*line), marker="o", ms=3, lw=1, color=CORNER_COLOURS.get(corner, "tab:gray"), label=corner)
    axis.axhline(0.5, color="k", lw=0.5)
    axis.set_xlabel("source resistance of each window reference (ohm)")
    axis.set_ylabel("worst DNL (LSB)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    save(figure, image)


# OUTPUT SPREAD OVER MISMATCH

def read_spread(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise measure.MeasureError(f"{path}: {error.strerror}") from None
    if not rows:
        raise measure.MeasureError(f"{path}: no data")
    try:
        return [{key: float(value) for key, value in row.items()} for row in rows]
    except (TypeError, ValueError):
        raise measure.MeasureError(f"{path}: a value that is not a number") from None


def spread_table(path):
    """For each gate voltage: sample count, mean I_A, and mean and sigma of each output, in uA."""
    table = {}
    for row in read_spread(path):
        table.setdefault(row["vg_v"], []).append(row)
    result = []
    for gate, rows in sorted(table.items()):
        entry = {"vg_v": gate, "samples": len(rows), "ia_ua": np.mean([row["ia_ua"] for row in rows])}
        for name in OUTPUTS:
            values = np.array([row[f"{name}_ua"] for row in rows])
            entry[name] = (values.mean(), values.std(ddof=1))
        result.append(entry)
    return result


def spread(path, image):
    table = spread_table(path)
    figure, axis = plt.subplots(figsize=(5.0, 3.0))
    current = [entry["ia_ua"] for entry in table]
    for name in OUTPUTS:
        relative = [100 * entry[name][1] / entry[name][0] for entry in table]
        axis.plot(current, relative, "-" if name.startswith("isnk") else "--", marker="o", ms=3, lw=1, label=name)
    axis.set_xlabel("I_A (uA)")
    axis.set_ylabel("sigma of output current (%)")
    axis.set_ylim(bottom=0)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, title=f"slow, {table[0]['samples']} samples", title_fontsize=7)
    save(figure, image)


CURVES = {
    "gmr_temperature": gmr_temperature,
    "mismatch_histogram": mismatch_histogram,
    "powerup": powerup,
    "drain_current": drain_current,
    "noise": noise,
    "dnl_code": dnl_code,
    "dnl_source": dnl_source,
    "spread": spread,
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("curve", choices=sorted(CURVES))
    parser.add_argument("source", help="build/signoff/enkib/spec, build/dnl or build/spread/spread.csv")
    parser.add_argument("image")
    args = parser.parse_args()
    try:
        CURVES[args.curve](args.source, args.image)
    except (MissingData, measure.MeasureError) as error:
        print(f"{args.curve}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
