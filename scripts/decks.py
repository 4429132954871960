"""Runs every deck under benches/ once at typical; any ngspice error or missing figure fails."""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from enkib import sim  # noqa: E402

NAME = r"[A-Za-z_][A-Za-z0-9_]*"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def control_block(text):
    found = re.search(r"^\.control\b(.*?)^\.endc\b", text, re.M | re.S | re.I)
    if not found:
        raise RuntimeError("no .control block")
    return found.group(1)


def figures(text):
    """Names that the deck prints, from its print lines and its echo "name = ..." lines."""
    names = []
    for line in control_block(text).splitlines():
        words = line.split()
        if words and words[0].lower() == "print":
            names += [word for word in words[1:] if re.fullmatch(NAME, word)]
        echoed = re.match(rf'\s*echo\s+"({NAME})\s*=', line, re.I)
        if echoed:
            names.append(echoed.group(1))
    if not names:
        raise RuntimeError("the deck prints no figure")
    return names


def printed(log, name):
    """A scalar as 'name = value', or a vector as a column of a print table; every value a finite number."""
    scalar = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    if scalar:
        values = [scalar[-1]]
    else:
        values = column(log, name)
    if not values:
        return f"{name} is not printed"
    for value in values:
        if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
            return f"{name} = {value} is not a number"
    return None


def column(log, name):
    lines = log.splitlines()
    for index, line in enumerate(lines):
        heads = line.split()
        if heads[:1] != ["Index"] or name not in heads:
            continue
        position = heads.index(name)
        values = []
        for row in lines[index + 2:]:
            cells = row.split()
            if not cells or not cells[0].isdigit():
                break
            values.append(cells[position] if position < len(cells) else "")
        return values
    return []


def run(deck):
    text = deck.read_text().replace("$ROOT", str(ROOT))
    try:
        names = figures(text)
        log = sim.run(text, ROOT / "build/decks" / deck.stem, sim.corner("typical"))
    except (RuntimeError, OSError) as error:
        return deck.name, 0, [str(error)]
    missing = [problem for problem in (printed(log, name) for name in names) if problem]
    return deck.name, len(names), missing


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("decks", nargs="*", type=Path)
    args = parser.parse_args()
    decks = args.decks or sorted((ROOT / "benches").glob("*.sp"))
    if not decks:
        print("no deck found under benches/")
        return 1
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(run, decks))
    failed = 0
    for name, count, problems in results:
        if problems:
            failed += 1
            print(f"{name}: FAILED, {'; '.join(problems)}")
        else:
            print(f"{name}: {count} figures")
    print(f"decks: {len(results) - failed} of {len(results)} ran at typical with every figure printed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
