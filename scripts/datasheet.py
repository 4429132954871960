"""Writes the generated parts of doc/datasheet.md and of the README's results from a sign-off run's folder."""

import argparse
import csv
import datetime
import json
import math
import os
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import curves  # noqa: E402
from enkib.measure import MeasureError  # noqa: E402

DRAWN = ["enkib_core", "enkib_tia_sources", "enkib_tia_loads"]
UNDRAWN = ["enkib_tia", "enkib_latch", "enkib_bias", "enkib_dac", "enkib_filter", "enkib_outputs"]
IMAGE_LIMIT = 100_000  # bytes
BENCH_SOURCES = {"model": "model", "logic": "RTL in Icarus", "flow": "routed standard cells"}
UNITS = {"deg": "°", "us": " us", "ns": " ns", "uA": " uA", "%": "%", "": ""}


class DatasheetError(Exception):
    """The run cannot give the datasheet: a missing or unreadable file, or a marker that is not there."""


# NUMBERS AND WORDS

def number(value, digits=3):
    if value is None or (isinstance(value, float) and math.isnan(value)):
        raise DatasheetError("a figure to print is missing")
    text = f"{value:#.{digits}g}".rstrip(".")
    if "e" in text:
        text = f"{value:.{digits - 1}e}"
    return text.replace("-", "−") if text.startswith("-") else text


def with_unit(value, unit, digits=3):
    # counts without a unit, such as failed checks or violations, as integers
    if not unit and value is not None and float(value).is_integer():
        return str(int(value)).replace("-", "−")
    return number(value, digits) + UNITS.get(unit, f" {unit}")


def limit_text(row):
    unit = UNITS.get(row.get("unit", ""), f" {row.get('unit')}")
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        if low == -high:
            return f"±{high:g}{unit}"
        return f"{low:g}{unit} to {high:g}{unit}"
    if high is not None:
        return f"≤ {high:g}{unit}"
    if low is not None:
        return f"≥ {low:g}{unit}"
    raise DatasheetError(f"row {row['name']} has neither min nor max")


def where_text(where):
    """'fast temp=105 vdd=1.08' as 'fast, 105 C, 1.08 V'; a bench without corners says so."""
    if where.startswith(NO_CORNER):
        return where
    head, _, tail = where.partition(",")
    words = head.split()
    parts = words[:1]
    for word in words[1:]:
        key, _, value = word.partition("=")
        if key == "temp":
            parts.append(f"{value} C")
        elif key == "vdd":
            parts.append(f"{value} V")
        elif key == "window_shift":
            parts.append(f"window shift {value}")
        else:
            parts.append(f"{key.replace('_', ' ')} {value}")
    return ", ".join(parts + ([tail.strip()] if tail.strip() else []))


def margin(row, value):
    """Distance to the nearer bound, negative when the value lies outside."""
    distances = []
    if row.get("min") is not None:
        distances.append(value - row["min"])
    if row.get("max") is not None:
        distances.append(row["max"] - value)
    if not distances:
        raise DatasheetError(f"row {row['name']} has neither min nor max")
    return min(distances)


def worst(row, values):
    """The entry of values with the least margin; values are (where, value) pairs."""
    if not values:
        raise DatasheetError(f"row {row['name']} has no value")
    return min(values, key=lambda entry: margin(row, entry[1]))


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


# THE RUN

def kit_version():
    """The kit's version stamp: the newest entry of its changelog."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    try:
        text = (root / "CHANGELOG.md").read_text()
    except OSError:
        raise DatasheetError(f"{root}/CHANGELOG.md is missing, so the kit's version is unknown") from None
    found = re.search(r"^## \[([^\]]+)\]\s*-\s*(\S+)", text, re.M)
    if not found:
        raise DatasheetError(f"{root}/CHANGELOG.md has no version entry")
    return f"IHP SG13G2, changelog entry {found.group(1)} of {found.group(2)}"


def read_csv(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError:
        raise DatasheetError(f"{path} is missing or unreadable") from None
    wanted = {"row", "where", "value", "unit", "netlist"}
    if not rows or not wanted <= set(rows[0]):
        raise DatasheetError(f"{path}: expected the columns {', '.join(sorted(wanted))} and at least one row")
    for row in rows:
        try:
            row["value"] = float(row["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}: value {row['value']!r} of row {row['row']} is not a number") from None
    return rows


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError):
        raise DatasheetError(f"{path} is missing or unreadable") from None


class Figures(dict):
    """A run log's figures; asking for one that the log does not print fails."""

    def __init__(self, folder, found):
        super().__init__(found)
        self.folder = folder

    def __missing__(self, key):
        raise DatasheetError(f"{self.folder}: the log prints no {key}")


def log_figures(folder):
    try:
        return Figures(folder, curves.figures(curves.run_log(folder)))
    except MeasureError as error:
        raise DatasheetError(str(error)) from None


NO_CORNER = "without corners"
NOT_RUN = "not run yet"


def project_no_corners(name):
    """{bench: reason} of the configuration's benches that no corner bears on."""
    path = ROOT / "signoff" / f"{name}.toml"
    if not path.exists():
        return {}
    try:
        benches = tomllib.loads(path.read_text()).get("bench", [])
    except tomllib.TOMLDecodeError:
        raise DatasheetError(f"{path} is unreadable") from None
    return {bench["name"]: bench["no_corners"] for bench in benches if "no_corners" in bench}


class Configuration:
    """One configuration of a sign-off run: its locked rows, values, report and run folders."""

    def __init__(self, signoff, limits, folder=None):
        self.name = limits.name.removesuffix(".limits.toml")
        try:
            self.limits = tomllib.loads(limits.read_text())
        except (OSError, tomllib.TOMLDecodeError):
            raise DatasheetError(f"{limits} is missing or unreadable") from None
        # signoff sim writes no report.json, so a run given by its own folder goes without one
        self.folder = Path(folder) if folder else Path(signoff) / self.name
        # A configuration whose run folder is absent altogether has not been run; one with a folder must be whole.
        self.has_run = folder is not None or self.folder.exists()
        self.values = read_csv(self.folder / "spec/values.csv") if self.has_run else []
        self.report = read_json(self.folder / "report.json") if folder is None and self.has_run else {}
        self.rows = self.limits.get("spec", [])
        self.no_corners = project_no_corners(self.name)
        self.corners = {corner["name"]: corner for corner in self.limits.get("corner", [])}
        self._logs = {}

    def bench(self, name):
        return self.folder / "spec" / name

    def has_bench(self, name):
        return self.bench(name).is_dir() and any(path.is_dir() for path in self.bench(name).iterdir())

    def log(self, bench, folder_name):
        key = (bench, folder_name)
        if key not in self._logs:
            self._logs[key] = log_figures(self.bench(bench) / folder_name)
        return self._logs[key]

    def runs(self, bench):
        """{folder name: (corner, settings)} of a bench's runs, samples included."""
        try:
            return {folder.name: curves.conditions(folder.name) for folder in curves.run_folders(self.bench(bench))}
        except curves.MissingData:
            return {}
        except MeasureError as error:
            raise DatasheetError(str(error)) from None

    def ordered_runs(self, bench):
        """Folder names of a bench's runs, corners in the order that the specification lists them."""
        runs, order = self.runs(bench), list(self.corners)
        return sorted(runs, key=lambda name: (order.index(runs[name][0]) if runs[name][0] in order else len(order), name))

    def samples(self, bench, base):
        return sorted((name for name in self.runs(bench) if re.fullmatch(re.escape(base) + r"_sample_\d+", name)),
                      key=lambda name: int(name.rsplit("_", 1)[1]))

    def source(self, bench, folder_names):
        """Which netlists the runs simulated."""
        if bench in BENCH_SOURCES:
            return BENCH_SOURCES[bench]
        extracted, schematic = set(), set()
        for name in folder_names:
            found = self.netlists(bench, name)
            extracted.update(found[0])
            schematic.update(found[1])
        if extracted and schematic:
            return "extracted drawn cells, other blocks schematic"
        return "extracted layout" if extracted else "schematic"

    def netlists(self, bench, folder_name):
        """Extracted and schematic cells of a run, from the block headers of its cells.spice and from the
        schematics that its own decks include."""
        folder = self.bench(bench) / folder_name
        try:
            text = (folder / "cells.spice").read_text()
        except OSError:
            raise DatasheetError(f"{folder}/cells.spice is missing, so the netlist of the run is unknown") from None
        found = re.findall(r"^\*\s+(enkib_\w+)(,\s*extracted\b)?", text, re.M)
        extracted = [cell for cell, note in found if note]
        schematic = [cell for cell, note in found if not note]
        for path in sorted(folder.rglob("*")):
            if path.suffix in (".sp", ".spice") and path.is_file() and path.name != "cells.spice":
                text = path.read_text(errors="replace")
                included = re.findall(r"^\.include\s+\"?\S*/design/(enkib_\w+)\.spice", text, re.M)
                inlined = re.findall(r"^\.subckt\s+(enkib_\w+)", text, re.M | re.I)
                for cell in [cell for cell in included + inlined if (ROOT / "design" / f"{cell}.spice").exists()]:
                    if cell not in extracted and cell not in schematic:
                        schematic.append(cell)
        return extracted, schematic


def folder_of(where):
    return where.partition(",")[0].strip().replace(" ", "_").replace("=", "_")


# ROWS OF THE SPECIFICATION

def row_summary(configuration, row):
    """Every figure of one row: its lines for the table, by netlist label of the run."""
    bench, _, figure = row["figure"].partition(".")
    entries = [value for value in configuration.values if value["row"] == row["name"]]
    if not entries:
        if not configuration.has_run:
            reason = f"configuration `{configuration.name}` {NOT_RUN}"
        elif not configuration.has_bench(bench):
            reason = f"bench `{bench}` was not in this run"
        else:
            reason = f"bench `{bench}` ran but gave no value for this row"
        return [dict(row=row, status="not in this run", reason=reason)]

    summaries = []
    for label in sorted({entry["netlist"] for entry in entries}):
        chosen = [entry for entry in entries if entry["netlist"] == label]
        pairs = [(entry["where"], entry["value"]) for entry in chosen]
        folders = []
        for entry in chosen:
            base = folder_of(entry["where"])
            found = re.search(r"mean of (\d+) samples", entry["where"])
            if found:
                names = configuration.samples(bench, base)
                if len(names) != int(found.group(1)):
                    raise DatasheetError(f"{configuration.name}: {len(names)} sample folders of {base}, expected {found.group(1)}")
                folders += names
            else:
                folders.append(base)
        for name in folders:
            configuration.log(bench, name)

        where, value = worst(row, pairs)
        if bench in configuration.no_corners:
            where = f"{NO_CORNER} ({configuration.no_corners[bench]})"
        left = margin(row, value)
        typical = typical_values(row, chosen)
        spread = []
        if "samples" not in row:
            for entry in chosen:
                names = configuration.samples(bench, folder_of(entry["where"]))
                if len(names) > 1:
                    draws = [configuration.log(bench, name)[figure] for name in names]
                    spread.append(f"{with_unit(3 * statistics.stdev(draws), row.get('unit', ''))} at {where_text(entry['where'])}")
        status = "met" if left >= 0 else ("missed, stretch" if row.get("stretch") else "**missed**")
        summaries.append(dict(
            row=row, status=status, where=where, value=value, margin=left, typical=typical,
            low=min(value for _, value in pairs), high=max(value for _, value in pairs), count=len(pairs),
            spread="; ".join(spread), source=configuration.source(bench, folders),
            outside=sum(1 for _, value in pairs if margin(row, value) < 0)))
    return summaries


def typical_values(row, entries):
    """Values at the typical corner, at 27 C and 1.2 V where the row sweeps them."""
    values = []
    for entry in entries:
        words = entry["where"].partition(",")[0].split()
        if words[0] != "typical":
            continue
        settings = dict(word.split("=", 1) for word in words[1:])
        if settings.get("temp", "27") in ("27", "27.0") and settings.get("vdd", "1.2") in ("1.2", "1.20"):
            values.append(entry["value"])
    if not values:
        values = [entry["value"] for entry in entries if entry["where"].startswith("typical")]
    return values


def range_text(values, unit):
    if not values:
        return "not run at typical"
    low, high = min(values), max(values)
    if number(low) == number(high):
        return with_unit(low, unit)
    return f"{number(low)} to {with_unit(high, unit)}"


def rows_table(configurations, short=False, beside=None):
    """The rows of every configuration; a run in beside, by configuration name, puts its figures under each row."""
    lines, missing = [], []
    for configuration in configurations:
        for row in configuration.rows:
            summaries = row_summary(configuration, row)
            if beside and configuration.name in beside:
                # a second run often holds a few benches only, so its rows without a figure are left out
                others = [summary for summary in row_summary(beside[configuration.name], row) if "value" in summary]
                for summary in others:
                    summary["source"] += ", second run"
                summaries += others
            for summary in summaries:
                name = row.get("about", row["name"]).replace("gm*R", "gm·R") + ("" if short else f" (`{row['name']}`)")
                if summary["status"] == "not in this run":
                    bench = row["figure"].partition(".")[0]
                    missing.append([name, limit_text(row), BENCH_SOURCES.get(bench, "transistors"), summary["reason"]])
                    continue
                unit = row.get("unit", "")
                worst_text = with_unit(summary["value"], unit)
                if summary["outside"]:
                    worst_text += f" ({summary['outside']} of {summary['count']} outside)"
                if short:
                    lines.append([name, limit_text(row), worst_text, where_text(summary["where"]), with_unit(summary["margin"], unit),
                                  summary["source"], summary["status"]])
                else:
                    lines.append([name, limit_text(row), range_text(summary["typical"], unit),
                                  range_text([summary["low"], summary["high"]], unit), summary["spread"] or ("a share of the samples, see Mismatch" if "samples" in row else "no samples"),
                                  f"{worst_text} at {where_text(summary['where'])}", with_unit(summary["margin"], unit),
                                  summary["source"], summary["status"]])
    if short:
        text = table(["Row", "Limit", "Worst", "Where", "Margin", "Source", "Status"], lines)
    else:
        text = table(["Row", "Limit", "Typical", "Corners", "3 sigma", "Worst", "Margin", "Source", "Status"], lines)
    if missing:
        text += "\n\nRows with no figure in this run:\n\n" + table(["Row", "Limit", "Comes from", "Why"], missing)
    return text


# FIGURES FROM THE RUN LOGS

def corner_folder(configuration, bench, corner, **wanted):
    """The one run folder of a bench at a corner whose settings match wanted; none if the bench did not run there."""
    matches = [name for name, (found, settings) in configuration.runs(bench).items()
               if found == corner and "sample" not in settings
               and all(math.isclose(settings.get(key, math.nan), value) for key, value in wanted.items())]
    if len(matches) > 1:
        raise DatasheetError(f"{bench}: {len(matches)} runs at {corner} {wanted}")
    return matches[0] if matches else None


def missing_bench(bench, what):
    return f"The {what} is left out: bench `{bench}` was not in this run."


def decision_table(configuration):
    if not configuration.has_bench("crossover"):
        return missing_bench("crossover", "decision point")
    lines = []
    for corner, setting in configuration.corners.items():
        folder = corner_folder(configuration, "crossover", corner, temp=setting["temp"], vdd=setting["vdd"])
        if folder is None:
            continue
        log = configuration.log("crossover", folder)
        lines.append([f"{corner} ({setting['temp']} C, {setting['vdd']} V)", number(log["vg_cross_mv"], 4), number(log["current_a_ua"]),
                      number(log["gmr"], 4), number(log["window_margin_lsb"])])
    return table(["Corner", "VG at the decision point (mV)", "I_A (uA)", "gm·R", "Window margin (LSB)"], lines)


def mismatch_table(configuration):
    if not configuration.has_bench("crossover"):
        return missing_bench("crossover", "mismatch table")
    groups = {}
    for name, (corner, settings) in configuration.runs("crossover").items():
        if "sample" in settings:
            groups.setdefault((corner, settings["temp"], settings["vdd"]), []).append(configuration.log("crossover", name))
    if not groups:
        return "The crossover runs hold no mismatch sample."
    lines = []
    for (corner, temp, supply), logs in sorted(groups.items()):
        errors = [log["gmr_error_pct"] for log in logs]
        crossings = [log["vg_cross_mv"] for log in logs]
        inside = sum(1 for log in logs if log["within_8pct"] >= 1)
        worst_error = max(errors, key=abs)
        lines.append([f"{corner}, {temp:g} C, {supply:g} V", len(logs), with_unit(statistics.mean(errors), "%"),
                      with_unit(statistics.stdev(errors), "%"), with_unit(3 * statistics.stdev(errors), "%"),
                      with_unit(worst_error, "%"), f"{inside} of {len(logs)}", number(statistics.stdev(crossings))])
    return table(["Point", "Samples", "Mean gm·R error", "Sigma", "3 sigma", "Worst sample", "Within 8%", "VG sigma (mV)"], lines)


def powerup_table(configuration):
    if not configuration.has_bench("powerup"):
        return missing_bench("powerup", "power-up table")
    lines = []
    runs = configuration.runs("powerup")
    for corner in configuration.corners:
        logs = [configuration.log("powerup", name) for name, (found, _) in runs.items() if found == corner]
        first = corner_folder(configuration, "powerup", corner, window_shift=0)
        if not logs or first is None:
            continue
        zero = configuration.log("powerup", first)
        lines.append([corner, number(max(log["ready_us"] for log in logs)), number(max(log["lock_us"] for log in logs)),
                      number(min(log["lock_margin_us"] for log in logs)),
                      number(max(log["ripple_pct"] for log in logs)), number(max(log["peak_ratio"] for log in logs), 4),
                      " / ".join(number(zero[f"{name}_ua"]) for name in curves.OUTPUTS)])
    return table(["Corner", "Ready (us)", "Lock (us)", "Lock margin (us)", "Ripple (%)", "Peak over final",
                  "isnk0 / isnk1 / isrc0 / isrc1 (uA)"], lines)


LOOPS = {
    "cm": "TIA common mode",
    "bias": "bias amplifier",
    "source_ref": "sourcing reference of the outputs",
    "sink_ref": "sinking reference of the outputs",
}


def loops_table(configuration):
    if not configuration.has_bench("stability"):
        return missing_bench("stability", "loop table")
    names, columns = [], []
    for corner in configuration.corners:
        folder = corner_folder(configuration, "stability", corner)
        if folder is None:
            continue
        log = configuration.log("stability", folder)
        for key in log:
            found = re.fullmatch(r"(\w+)_phase_margin_deg", key)
            if found and found.group(1) not in names:
                names.append(found.group(1))
        columns.append((corner, log))
    lines = []
    for loop in names:
        cells = []
        for _, log in columns:
            if f"{loop}_phase_margin_deg" not in log:
                raise DatasheetError(f"stability: loop {loop} is missing from one corner's log")
            cells.append(f"{number(log[f'{loop}_phase_margin_deg'])}° at {number(log[f'{loop}_unity_mhz'], 2)} MHz")
        lines.append([LOOPS.get(loop, f"`{loop}`")] + cells)
    return table(["Loop"] + [corner for corner, _ in columns], lines)


def outputs_table(configuration):
    if not configuration.has_bench("outputs"):
        return missing_bench("outputs", "output table")
    lines = []
    runs = configuration.runs("outputs")
    for name in configuration.ordered_runs("outputs"):
        corner, settings = runs[name]
        log = configuration.log("outputs", name)
        lines.append([f"{corner}, {settings.get('vdd', configuration.corners[corner]['vdd']):g} V", number(log["ia_cross_ua"]),
                      " / ".join(number(log[f"{output}_ua"]) for output in curves.OUTPUTS),
                      number(log["compliance_pct"]), number(log["headroom_snk0_mv"]), number(log["headroom_src0_mv"])])
    return table(["Corner", "I_A (uA)", "isnk0 / isnk1 / isrc0 / isrc1 (uA)", "Worst change at 0.4 V (%)",
                  "Sink headroom at 1% (mV)", "Source headroom at 1% (mV)"], lines)


def dac_table(configuration):
    if not configuration.has_bench("dac"):
        return missing_bench("dac", "DAC table")
    lines = []
    for corner in configuration.corners:
        folder = corner_folder(configuration, "dac", corner)
        if folder is None:
            continue
        log = configuration.log("dac", folder)
        lines.append([corner, number(log["step_code"]), number(log["lsb_mv"]), number(log["tau_ns"]), number(log["settle_lsb"])])
    return table(["Corner", "Step at code", "LSB (mV)", "VG time constant (ns)", "Left at the strobe (LSB)"], lines)


def supply_table(configuration):
    if not configuration.has_bench("supply"):
        return missing_bench("supply", "supply table")
    lines = []
    for name, (corner, _) in sorted(configuration.runs("supply").items()):
        log = configuration.log("supply", name)
        lines.append([corner, number(log["idd_ua"]), number(log["analog_ua"]), number(log["controller_ua"]), number(log["sourced_ua"])])
    return table(["Corner", "Supply current (uA)", "Analog (uA)", "Controller (uA)", "Sourced, excluded (uA)"], lines)


def any_bench_table(configuration, bench, what):
    """Every figure that a bench printed, a column a corner; for benches whose figures are not fixed here."""
    if not configuration.has_bench(bench):
        return missing_bench(bench, what)
    columns = [(name, configuration.log(bench, name)) for name in configuration.ordered_runs(bench)]
    names = []
    for _, log in columns:
        names += [key for key in log if key not in names]
    lines = [[f"`{key}`"] + [with_unit(log[key], "", 4) if key in log else "not printed" for _, log in columns] for key in names]
    return table(["Figure"] + [name.replace("_", " ") for name, _ in columns], lines)


def netlists_table(configurations):
    lines = []
    for configuration in configurations:
        for bench in sorted({row["figure"].partition(".")[0] for row in configuration.rows}):
            if not configuration.has_bench(bench) or bench in BENCH_SOURCES:
                continue
            first = sorted(configuration.runs(bench))[0]
            extracted, schematic = configuration.netlists(bench, first)
            lines.append([f"`{bench}` ({configuration.name})", ", ".join(f"`{cell}`" for cell in extracted) or "none",
                          ", ".join(f"`{cell}`" for cell in schematic) or "none"])
    return table(["Bench", "Extracted (capacitance only)", "Schematic"], lines)


def faults_text(configurations):
    lines = []
    for configuration in configurations:
        for item in configuration.report.get("checks", {}).get("faults", {}).get("items", []):
            lines.append(f"- `{item['name']}` ({configuration.name}): {item['status']}, {item['text']}")
    return "\n".join(lines) if lines else "No planted fault was in this run."


# PIN TIMING AND AREA

TIMING = [
    ("`cmp`", "setup before the rising edge of `clk`", "cmp_setup_ns"),
    ("`cmp`", "hold after the rising edge of `clk`", "cmp_hold_ns"),
    ("`rst_n`", "setup of the release before the rising edge of `clk`", "rst_n_setup_ns"),
    ("`rst_n`", "hold of the release after the rising edge of `clk`", "rst_n_hold_ns"),
    ("`code[8:0]`", "rising edge of `clk` to output, most", "clk_to_code_max_ns"),
    ("`code[8:0]`", "rising edge of `clk` to output, least", "clk_to_code_min_ns"),
    ("`lock`", "rising edge of `clk` to output, most", "clk_to_lock_max_ns"),
    ("`lock`", "rising edge of `clk` to output, least", "clk_to_lock_min_ns"),
]


def flow_log(configurations):
    for configuration in configurations:
        if configuration.has_bench("flow"):
            names = sorted(configuration.runs("flow"))
            return configuration, names[0], configuration.log("flow", names[0])
    return None, None, None


def timing_table(configurations):
    _, _, log = flow_log(configurations)
    if log is None:
        return "Pin timing is left out: bench `flow`, which times the controller, was not in this run."
    lines = []
    for pin, what, key in TIMING:
        if key not in log:
            raise DatasheetError(f"the flow's log prints no {key}")
        lines.append([pin, what, number(log[key])])
    slack = [["setup slack, slow and fast with 5% derate", number(log["setup_slack_ns"])],
             ["hold slack, slow and fast with 5% derate", number(log["hold_slack_ns"])]]
    return table(["Pin", "Figure", "ns"], lines) + "\n\n" + table(["Controller", "ns"], slack)


def device_area(cell):
    """Device area of a schematic in um²: gate and junction areas of each MOS, body of each rppd and cap_cmim."""
    path = ROOT / "design" / f"{cell}.spice"
    try:
        text = path.read_text()
    except OSError:
        raise DatasheetError(f"{path} is missing") from None
    scale = {"u": 1.0, "p": 1.0, "n": 1e-3, "m": 1e3, "": 1e6}
    total = 0.0
    for line in text.splitlines():
        if not re.match(r"^[Xx]\S*\s", line) or "cparasitic" in line:
            continue
        values = {key: float(number) * scale[prefix] for key, number, prefix in re.findall(r"\b(w|l|as|ad)=([0-9.]+)([upnm]?)", line)}
        if re.search(r"\bsg13_lv_[np]mos\b", line):
            total += values["w"] * values["l"] + values.get("as", 0) + values.get("ad", 0)
        elif re.search(r"\b(rppd|cap_cmim)\b", line):
            total += values["w"] * values["l"]
    return total


def area_section(configurations, gds):
    try:
        import klayout.db as klayout
    except ImportError:
        raise DatasheetError("the klayout module is needed to read the drawn cells' area") from None
    lines, drawn_total, drawn_devices = [], 0.0, 0.0
    for cell in DRAWN:
        path = Path(gds) / f"{cell}.gds"
        if not path.exists():
            raise DatasheetError(f"{path} is missing: run make gds")
        layout = klayout.Layout()
        layout.read(str(path))
        box = layout.top_cell().dbbox()
        area = box.width() * box.height()
        drawn_total += area
        drawn_devices += device_area(cell)
        lines.append([f"`{cell}`", f"{box.width():.2f} × {box.height():.2f}", f"{area:.0f}", "drawn, bounding box of the GDS"])
    ratio = drawn_total / drawn_devices
    estimate = 0.0
    for cell in UNDRAWN:
        devices = device_area(cell)
        estimate += devices * ratio
        lines.append([f"`{cell}`", "not drawn", f"{devices * ratio:.0f}", f"estimated, {devices:.0f} um² of devices × {ratio:.2f}"])
    _, _, log = flow_log(configurations)
    analog = drawn_total + estimate
    if log is None:
        lines.append(["`enkib_ctrl`", "not in this run", "not in this run", "bench `flow` was not in this run"])
        total = (f"The analog blocks come to about {round(analog, -2):.0f} um² before they are placed together. The controller's "
                 "area is not in this run, so no total is given.")
    else:
        lines.append(["`enkib_ctrl`", "placed by the flow", f"{log['core_area_um2']:.0f}",
                      f"flow core area, {log['cells']:.0f} cells of {log['cell_area_um2']:.0f} um², die {log['die_area_um2']:.0f} um²"])
        total = (f"The analog blocks come to about {round(analog, -2):.0f} um² and the whole IP to about "
                 f"{round(analog + log['core_area_um2'], -2):.0f} um², before the blocks are placed together.")
    text = table(["Block", "Size (um)", "Area (um²)", "Source"], lines)
    text += (f"\n\nThe factor {ratio:.2f} is the drawn cells' area over their own device area, dummies and taps included. "
             f"It is applied to the schematic blocks as a rough estimate, which a large resistor or capacitor array may not "
             f"follow. {total}")
    return text


# CURVES

def curve_list(spec, stamp):
    return [
        ("gmr_temperature", curves.gmr_temperature, "datasheet_gmr_temperature.png",
         f"gm·R of MA at the decision point against temperature, at each corner and supply, against the typical 27 C value. "
         f"From `crossover` of {stamp}."),
        ("mismatch_histogram", curves.mismatch_histogram, "datasheet_mismatch.png",
         f"gm·R over the mismatch samples at slow and 1.08 V, against the typical 27 C value. From `crossover` of {stamp}."),
        ("powerup", curves.powerup, "powerup_typical.png",
         f"VG, lock and the four outputs at power-up, typical corner, window shift 0. From `powerup` of {stamp}, "
         "drawn by `scripts/plot_powerup.py`."),
        ("drain_current", curves.drain_current, "datasheet_drain_current.png",
         f"Each output current against its own drain voltage at 1.08 V, with the others at mid-rail. The vertical lines "
         f"lie 0.4 V from each rail. From `outputs` of {stamp}."),
        ("noise", curves.noise, "datasheet_output_noise.png",
         f"Output current noise density, an estimate from `.noise` (ngspice has no periodic noise analysis). "
         f"From `model` of {stamp}."),
    ]


CURVE_BENCHES = {
    "gmr_temperature": ("crossover", "curve of gm·R against temperature"),
    "mismatch_histogram": ("crossover", "mismatch histogram"),
    "powerup": ("powerup", "power-up curve"),
    "drain_current": ("outputs", "curve of output current against drain voltage"),
    "noise": ("model", "output noise curve"),
}

MISSING_DATA = {
    "gmr_temperature": "the crossover runs hold no sweep over temperature.",
    "mismatch_histogram": "this run holds no mismatch sample of `crossover`.",
    "powerup": "the typical run of `powerup` at window shift 0 is not in this run.",
    "drain_current": "the `outputs` runs of this sign-off run wrote no drain sweep.",
    "noise": "the `model` runs of this sign-off run wrote no `output_noise.csv`.",
}


def curves_section(spec, images, stamp):
    parts, drawn = [], {}
    for key, function, image, caption in curve_list(spec, stamp):
        target = Path(images) / image
        try:
            function(spec, target)
        except curves.MissingData:
            bench, what = CURVE_BENCHES[key]
            if (Path(spec) / bench).is_dir():
                parts.append(f"The {what} is left out: {MISSING_DATA[key]}")
            else:
                parts.append(f"The {what} is left out: bench `{bench}` was not in this run.")
            continue
        except MeasureError as error:
            raise DatasheetError(f"curve {key}: {error}") from None
        if target.stat().st_size >= IMAGE_LIMIT:
            raise DatasheetError(f"{target} is {target.stat().st_size} bytes, above {IMAGE_LIMIT}")
        drawn[key] = image
        parts.append(f"![{key.replace('_', ' ')}]({image})\n\n{caption}")
    return "\n\n".join(parts), drawn


# MARKERS

def replace_block(text, name, body, path):
    begin = f"<!-- BEGIN GENERATED {name} -->"
    end = f"<!-- END GENERATED {name} -->"
    pattern = re.compile(re.escape(begin) + r".*?" + re.escape(end), re.S)
    if len(pattern.findall(text)) != 1:
        raise DatasheetError(f"{path} needs exactly one pair of markers for {name}")
    return pattern.sub(lambda _: f"{begin}\n{body.strip()}\n{end}", text)


def filled(path, blocks):
    """The text of path with its generated blocks replaced; nothing is written here."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise DatasheetError(f"{path} is missing") from None
    for name, body in blocks.items():
        text = replace_block(text, name, body, path)
    return text


# MAIN

def run_date(configurations, given):
    if given:
        return given
    times = [os.path.getmtime(configuration.folder / "report.json") for configuration in configurations if configuration.has_run]
    if not times:
        raise DatasheetError("no configuration has a run")
    return datetime.datetime.fromtimestamp(max(times), datetime.timezone.utc).date().isoformat()


def build(signoff, limits, gds, datasheet, readme, images, date=None, commit=None, second=None):
    limit_files = sorted(Path(limits).glob("*.limits.toml"))
    if not limit_files:
        raise DatasheetError(f"{limits} holds no limits file")
    configurations = [Configuration(signoff, path) for path in limit_files]
    beside = {}
    for name, folder in (second or {}).items():
        matching = [path for path in limit_files if path.name == f"{name}.limits.toml"]
        if not matching:
            raise DatasheetError(f"no limits file of configuration {name} for the second run {folder}")
        beside[name] = Configuration(signoff, matching[0], folder)
    main = next((configuration for configuration in configurations if configuration.name == "enkib"), configurations[0])
    kit = kit_version()
    run = f"the sign-off run of {run_date(configurations, date)}"
    run += f" at commit {commit}" if commit else " (commit not recorded in the run folder)"
    verdicts = ", ".join(f"{configuration.name} {configuration.report.get('verdict', 'without a verdict') if configuration.has_run else NOT_RUN}"
                         for configuration in configurations)
    stamp = f"*Generated by `scripts/datasheet.py` from {run}, kit {kit}. Verdicts: {verdicts}.*"

    rows = rows_table(configurations, beside=beside)
    figures_blocks = {
        "netlists": netlists_table(configurations),
        "decision": decision_table(main),
        "mismatch": mismatch_table(main),
        "powerup": powerup_table(main),
        "loops": loops_table(main),
        "outputs": outputs_table(main),
        "dac": dac_table(main),
        "supply": supply_table(main),
        "model": any_bench_table(main, "model", "model's table"),
        "logic": any_bench_table(main, "logic", "controller bench's table"),
    }
    curve_text, drawn = curves_section(main.bench(""), images, run)
    blocks = {"rows": f"{stamp}\n\n{rows}\n\nPlanted faults in the same run:\n\n{faults_text(configurations)}"}
    blocks.update({name: f"{stamp}\n\n{body}" for name, body in figures_blocks.items()})
    blocks["timing"] = f"{stamp}\n\n{timing_table(configurations)}"
    blocks["area"] = f"{stamp}\n\n{area_section(configurations, gds)}"
    blocks["curves"] = f"{stamp}\n\n{curve_text}"
    documents = {datasheet: filled(datasheet, blocks)}

    if readme:
        relative = os.path.relpath(Path(images), Path(readme).parent)
        picture = ""
        if "powerup" in drawn:
            picture = (f"\n\n![Power-up at typical]({relative}/{drawn['powerup']})\n\nVG, lock and the four outputs of "
                       f"`powerup` at typical, window shift 0, from the same run (`scripts/plot_powerup.py`).")
        summary = rows_table(configurations, short=True, beside=beside)
        datasheet_link = os.path.relpath(Path(datasheet), Path(readme).parent)
        body = (f"{stamp}\n\n{summary}\n\nEach figure as typical, corner range and 3 sigma, with its margin and the "
                f"curves, is in the [datasheet]({datasheet_link}).{picture}")
        documents[readme] = filled(readme, {"results": body})

    # both documents or neither
    for path, text in documents.items():
        Path(path).write_text(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("signoff", help="a sign-off run's folder, such as build/signoff")
    parser.add_argument("--date", help="date of the run, if not that of its report.json")
    parser.add_argument("--commit", help="commit of the run, which its folder does not record")
    parser.add_argument("--beside", action="append", default=[], metavar="NAME=FOLDER",
                        help="a second run of configuration NAME, such as one of signoff sim --schematic --out FOLDER")
    parser.add_argument("--limits", default=str(ROOT / "signoff"))
    parser.add_argument("--gds", default=str(ROOT / "build/gds"))
    parser.add_argument("--datasheet", default=str(ROOT / "doc/datasheet.md"))
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    parser.add_argument("--images", default=str(ROOT / "doc"))
    args = parser.parse_args()
    try:
        second = dict(pair.split("=", 1) for pair in args.beside)
        build(args.signoff, args.limits, args.gds, args.datasheet, args.readme, args.images, args.date, args.commit, second)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
