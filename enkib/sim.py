"""Runs an ngspice deck at a corner of the kit, outside signoff, for design work and the crossings runs."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"

CORNERS = {
    "typical": dict(process="tt", vdd=1.2, temp=27, res="typ", cap="typ", hbt="typ"),
    "slow": dict(process="ss", vdd=1.08, temp=0, res="wcs", cap="wcs", hbt="wcs"),
    "fast": dict(process="ff", vdd=1.32, temp=105, res="bcs", cap="bcs", hbt="bcs"),
}


def corner(name, **changes):
    found = dict(CORNERS[name])
    found.update({key: value for key, value in changes.items() if value is not None})
    return found


def header(point, seed=None):
    """Model sections, temperature and supply of one point; a seed draws one mismatch sample."""
    end = "_mismatch" if seed else ""
    sections = {
        "MOSlv": f"mos_{point['process']}{end}",
        "MOShv": f"mos_{point['process']}{end}",
        "RES": f"res_{point['res']}{end}",
        "CAP": f"cap_{point['cap']}{end}",
        "HBT": f"hbt_{point['hbt']}{end}",
        "DIO": f"dio_{point['process'] if point['process'] in ('ss', 'ff') else 'tt'}",
    }
    lines = [f".lib {MODELS}/corner{file}.lib {section}" for file, section in sections.items()]
    lines += [f".option seed={seed or 1}", f".temp {point['temp']}", f".param vdd={point['vdd']}"]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
    lines += [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck_text, folder, point=None, seed=None, header_text=None, timeout=1800):
    """Write header and deck into folder and run ngspice there; returns the log text or raises on failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if "SPICE_USERINIT_DIR" not in os.environ:
        spiceinit(folder)
    head = header_text if header_text is not None else header(point, seed)
    title, _, body = deck_text.partition("\n")
    (folder / "deck.sp").write_text(f"{title}\n{head}{body}")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    bad = [line for line in log.splitlines() if line.lstrip().lower().startswith(("error", "fatal")) or "Timestep too small" in line]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {folder}: {(bad or ['exit code %d' % done.returncode])[0]}")
    return log


def add_point_arguments(parser):
    """The options that name a corner and its changes, shared by every command line that runs a deck."""
    parser.add_argument("--corner", default="typical", choices=sorted(CORNERS))
    for key in ("process", "res", "cap", "hbt"):
        parser.add_argument(f"--{key}")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--seed", type=int)
    parser.add_argument("--dir")


def point_of(args):
    return corner(args.corner, process=args.process, res=args.res, cap=args.cap, hbt=args.hbt, temp=args.temp, vdd=args.vdd)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    add_point_arguments(parser)
    args = parser.parse_args()
    deck = Path(args.deck)
    folder = Path(args.dir or ROOT / "build/sim" / f"{deck.stem}_{args.corner}")
    text = deck.read_text().replace("$ROOT", str(ROOT))
    try:
        log = run(text, folder, point_of(args), args.seed)
    except RuntimeError as error:
        print(error, file=sys.stderr)
        return 1
    print(log)
    return 0


if __name__ == "__main__":
    sys.exit(main())
