"""DAC DNL against the source resistance of the window references at slow and fast, outside CI."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from enkib import sim  # noqa: E402

sys.path.insert(0, str(ROOT / "scripts"))
import curves  # noqa: E402

OUT = ROOT / "build/dnl"
DECK = ROOT / "benches/dac_dnl.sp"
RESISTANCES = [1, 10, 30, 100]
CORNERS = ["slow", "fast"]


def figure(log, name):
    found = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if not found:
        raise RuntimeError(f"the log prints no {name}")
    return float(found.group(1))


def run(job):
    corner, resistance = job
    text, count = re.subn(r"\brwin=\S+", f"rwin={resistance}", DECK.read_text().replace("$ROOT", str(ROOT)))
    if count != 1:
        raise RuntimeError(f"{DECK} sets rwin {count} times")
    log = sim.run(text, OUT / f"{corner}_{resistance}ohm", sim.corner(corner))
    return corner, resistance, figure(log, "dnl_max_lsb"), figure(log, "inl_max_lsb")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    jobs = [(corner, resistance) for corner in CORNERS for resistance in RESISTANCES]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(run, jobs))
    lines = ["| Corner | Source resistance (ohm) | DNL (LSB) | INL (LSB) |", "|---|---|---|---|"]
    lines += [f"| {corner} | {resistance} | {dnl:.3f} | {inl:.3f} |" for corner, resistance, dnl, inl in results]
    (OUT / "summary.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))

    # CURVES FOR THE DATASHEET
    curves.dnl_code(OUT, ROOT / "doc/dnl_code.png")
    curves.dnl_source(OUT, ROOT / "doc/dnl_source.png")


if __name__ == "__main__":
    main()
