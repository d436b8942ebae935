#!/usr/bin/env python3
"""Lock run at one corner, with its plot"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/eggtap.toml"
STATUS = re.compile(r"^row lock, (met|missed|not measured)\b", re.MULTILINE)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--plot", required=True, help="PNG to write")
    arguments = parser.parse_args()

    # run the loop bench at the corner through signoff
    command = ["signoff", "sim", CONFIG, "loop", "--corner", arguments.corner, "--samples", "0"]
    print("lock: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, check=False)
    print(result.stdout, end="", flush=True)
    found = STATUS.search(result.stdout)
    if not found:
        print("lock: signoff printed no status for the row lock, so the run gives no lock figure")
        return 1

    # plot vctl and phase error from the run folder
    folder = ROOT / "build" / "signoff" / "eggtap.sim.loop" / "spec" / "loop" / arguments.corner
    if found.group(1) != "not measured":
        plot = subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_lock.py"), str(folder), arguments.plot],
                              cwd=ROOT, check=False)
        if plot.returncode != 0:
            print("lock: the plot could not be written")
            return 1
    if found.group(1) != "met":
        print(f"lock: the lock row is {found.group(1)} at {arguments.corner}")
        return 1
    print(f"lock: the lock row is met at {arguments.corner}; other rows of the bench are printed above as they stand")
    return 0


if __name__ == "__main__":
    sys.exit(main())
