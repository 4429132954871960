"""Stock OpenROAD flow of the controller on sg13g2_stdcell, then timing of the routed block at the slow and fast
corners with a 5% derate."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/config.mk"
TIMING = ROOT / "flow/timing.tcl"
DESIGN = "enkib_ctrl"
PLATFORM = "ihp-sg13g2"
SEED = 1
CORES = 2
FLOW_TIMEOUT_S = 900
TIMING_TIMEOUT_S = 300

# Flow figures after routing that count as violations
FLOW_METRICS = [
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
    "finish__timing__drv__setup_violation_count",
    "finish__timing__drv__hold_violation_count",
]
# Own timing figures at each corner that count as violations
TIMING_VIOLATIONS = ["setup_violations", "hold_violations", "max_slew_violations", "max_capacitance_violations",
                     "max_fanout_violations"]
WORST_LOW = ["setup_slack_ns", "hold_slack_ns", "clk_to_code_min_ns", "clk_to_lock_min_ns", "clk_to_enable_min_ns"]
WORST_HIGH = ["cmp_setup_ns", "cmp_hold_ns", "rst_n_setup_ns", "rst_n_hold_ns", "clk_to_code_max_ns",
              "clk_to_lock_max_ns", "clk_to_enable_max_ns"]
LAYOUT = ["cells", "cell_area_um2", "core_area_um2", "die_area_um2"]


class FlowError(Exception):
    pass


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").exists():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    return Path(home)


def make(work, *targets, log):
    command = ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}", f"OR_SEED={SEED}", *targets]
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT, timeout=FLOW_TIMEOUT_S)
    return done.returncode


def flow_variable(work, name):
    log = work / f"print_{name}.log"
    if make(work, f"print-{name}", log=log) != 0:
        raise FlowError(f"make print-{name} failed, see {log}")
    found = re.findall(rf"^{name}: (.*)$", log.read_text(), flags=re.M)
    if len(found) != 1 or not found[0].split():
        raise FlowError(f"the flow does not set {name}")
    return found[0].split()


def last_count(text, pattern, what):
    found = re.findall(pattern, text)
    if not found:
        raise FlowError(f"no {what} in the route log")
    return int(found[-1])


def route_violations(logs, reports):
    """Detailed-route DRC and antenna counts from the route log and its reports."""
    route_log = logs / "5_2_route.log"
    drc_report = reports / "5_route_drc.rpt"
    antenna_report = reports / "drt_antennas.log"
    for path in (route_log, drc_report, antenna_report):
        if not path.exists():
            raise FlowError(f"{path} is missing")
    text = route_log.read_text()
    drc_logged = last_count(text, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", "violation count")
    drc_listed = len(re.findall(r"violation type:", drc_report.read_text()))
    if drc_listed != drc_logged:
        raise FlowError(f"the route log counts {drc_logged} DRC violations and {drc_report.name} lists {drc_listed}")
    antenna_nets = last_count(text, r"\[INFO ANT-0002\] Found (\d+) net violations", "antenna check")
    return drc_logged, antenna_nets


def klayout_drc(reports):
    """Items of the flow's KLayout deck, split into the chip's density rules and all others."""
    path = reports / "6_drc.lyrdb"
    if not path.exists():
        raise FlowError(f"{path} is missing")
    root = ElementTree.parse(path).getroot()
    descriptions = {}
    pending = [root.find("categories")]
    while pending:
        group = pending.pop()
        if group is None:
            continue
        for category in group.findall("category"):
            descriptions[category.findtext("name")] = category.findtext("description") or ""
            pending.append(category.find("categories"))
    items = root.find("items")
    if not descriptions or items is None:
        raise FlowError(f"{path.name} has no rule list or no item list")
    density = other = 0
    for item in items.findall("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in descriptions:
            raise FlowError(f"{path.name} lists an item of unknown rule {name!r}")
        # Global density and the coverage of any 800 um window can only be met on the whole chip after its fill.
        if re.search(r"density|coverage ratio", descriptions[name], flags=re.I):
            density += 1
        else:
            other += 1
    return other, density


def flow_metrics(logs):
    path = logs / "6_report.json"
    if not path.exists():
        raise FlowError(f"{path} is missing")
    metrics = json.loads(path.read_text())
    counts = {}
    for name in FLOW_METRICS:
        value = metrics.get(name)
        if not isinstance(value, (int, float)):
            raise FlowError(f"{path.name} has no {name}")
        counts[name] = value
    return counts


def time_corner(work, results, corner, liberty):
    environment = dict(os.environ, TIMING_LIBERTY=" ".join(liberty), TIMING_ODB=str(results / "6_final.odb"),
                       TIMING_SDC=str(results / "6_final.sdc"), TIMING_SPEF=str(results / "6_final.spef"))
    for name in ("TIMING_ODB", "TIMING_SDC", "TIMING_SPEF"):
        if not Path(environment[name]).exists():
            raise FlowError(f"{environment[name]} is missing")
    done = subprocess.run(["openroad", "-exit", "-no_init", "-threads", str(CORES), str(TIMING)], cwd=work,
                          env=environment, capture_output=True, text=True, timeout=TIMING_TIMEOUT_S)
    log = done.stdout + done.stderr
    (work / f"timing_{corner}.log").write_text(log)
    if done.returncode != 0:
        raise FlowError(f"timing at {corner} failed:\n{log[-2000:]}")
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, flags=re.M):
        figures[name] = float(value)
    expected = TIMING_VIOLATIONS + WORST_LOW + WORST_HIGH + LAYOUT
    absent = [name for name in expected if name not in figures]
    if absent:
        raise FlowError(f"timing at {corner} did not print {', '.join(absent)}")
    return figures


def run(work):
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder, ignore_errors=True)
    log = work / "flow.log"
    if make(work, log=log) != 0:
        raise FlowError(f"the flow failed, see {log}")

    drc_log = work / "drc.log"
    if make(work, "drc", log=drc_log) != 0:
        raise FlowError(f"the flow's KLayout DRC failed, see {drc_log}")

    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    route_drc, antenna_nets = route_violations(logs, reports)
    layout_drc, density_items = klayout_drc(reports)
    metrics = flow_metrics(logs)

    corners = {corner: time_corner(work, results, corner, flow_variable(work, f"{corner.upper()}_LIB_FILES"))
               for corner in ("slow", "fast")}
    timing_violations = sum(figures[name] for figures in corners.values() for name in TIMING_VIOLATIONS)

    figures = {
        "violations": route_drc + antenna_nets + layout_drc + sum(metrics.values()) + timing_violations,
        "route_drc_violations": route_drc,
        "antenna_violations": antenna_nets,
        "klayout_drc_violations": layout_drc,
        "chip_density_items": density_items,
        "flow_drv_violations": sum(metrics.values()),
        "timing_violations": timing_violations,
    }
    for name in WORST_LOW:
        figures[name] = min(figures[name] for figures in corners.values())
    for name in WORST_HIGH:
        figures[name] = max(figures[name] for figures in corners.values())
    for name in LAYOUT:
        values = {figures[name] for figures in corners.values()}
        if len(values) != 1:
            raise FlowError(f"{name} differs between the corners' sessions")
        figures[name] = values.pop()
    for corner, values in corners.items():
        for name in ("setup_slack_ns", "hold_slack_ns"):
            figures[f"{name[:-3]}_{corner}_ns"] = values[name]
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder, when run outside signoff (default build/flow)")
    args = parser.parse_args()
    work = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        figures = run(work)
    except (FlowError, subprocess.TimeoutExpired, OSError, ValueError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
