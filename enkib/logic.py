"""Controller benches in Icarus: the self-checking bench against the reference model, and the reset test."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/enkib_ctrl.sv"

# figure: (top module, sources after the RTL)
BENCHES = {
    "failures": ("enkib_ctrl_tb", ["benches/enkib_ctrl_model.sv", "benches/enkib_ctrl_tb.sv"]),
    "unknown_outputs": ("enkib_ctrl_reset_tb", ["benches/enkib_ctrl_reset_tb.sv"]),
}
TIMEOUT_S = 600


class BenchError(Exception):
    pass


def figure(log, name):
    """The one integer that the testbench printed as 'name = N'."""
    found = re.findall(rf"^{name} = (-?\d+)\s*$", log, flags=re.M)
    if len(found) != 1:
        raise BenchError(f"the testbench printed {len(found)} '{name} = N' lines where exactly one was expected")
    return int(found[0])


def run_bench(folder, name, top, sources):
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    files = [str(RTL)] + [str(ROOT / source) for source in sources]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", top, *files],
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    (folder / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.exists():
        raise BenchError(f"iverilog failed on {top}:\n{compiled.stdout}{compiled.stderr}")

    ran = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    log = ran.stdout + ran.stderr
    (folder / f"{top}.log").write_text(log)
    if ran.returncode != 0:
        raise BenchError(f"vvp exited with {ran.returncode} on {top}:\n{log[-2000:]}")
    return figure(log, name), log


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder, when run outside signoff (default build/logic)")
    args = parser.parse_args()
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    try:
        for name, (top, sources) in BENCHES.items():
            figures[name], log = run_bench(folder, name, top, sources)
            for line in log.splitlines():
                if line.startswith("FAIL") or line.startswith("unknown output"):
                    print(line, file=sys.stderr)
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
