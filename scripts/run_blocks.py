#!/usr/bin/env python3
"""Block and development testbenches at typical"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from eggtap import ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


def main(names):
    decks = sorted((ROOT / "benches" / "blocks").glob("*_tb.sp")) + sorted((ROOT / "benches" / "dev").glob("*.sp"))
    if names:
        decks = [deck for deck in decks if deck.stem.removesuffix("_tb") in names]
    failures = 0
    for deck in decks:
        folder = ROOT / "build" / "blocks" / deck.stem
        print(f"run_blocks: {deck.name}", flush=True)
        try:
            log, cpu = ngspice.run_file(deck, folder)
        except ngspice.SimulationError as error:
            print(f"run_blocks: {deck.name} failed: {error}")
            failures += 1
            continue
        for name, value in FIGURE.findall(log):
            print(f"  {name} = {value}")
        print(f"run_blocks: {deck.name} took {cpu:.0f} s of CPU", flush=True)
    print(f"run_blocks: {len(decks)} testbenches run, {failures} of them failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
