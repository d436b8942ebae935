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
LOCK_FIGURE = re.compile(r"^lock_cycles = (\d+)$", re.MULTILINE)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--full", action="store_true",
                        help="the whole transistor deck for 130 reference cycles (bench loop_full, which no row judges)")
    parser.add_argument("--plot", required=True, help="PNG to write")
    arguments = parser.parse_args()

    # run the loop bench at the corner through signoff
    bench = "loop_full" if arguments.full else "loop"
    out = Path("build") / "signoff" / f"eggtap.sim.{bench}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", arguments.corner, "--samples", "0", "--out", str(out)]
    print("lock: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, check=False)
    print(result.stdout, end="", flush=True)
    folder = ROOT / out / "spec" / bench / arguments.corner
    if arguments.full:
        return whole_deck(result.returncode, folder, arguments)

    # plot vctl and phase error from the run folder
    found = STATUS.search(result.stdout)
    if not found:
        print("lock: signoff printed no status for the row lock, so the run gives no lock figure")
        return 1
    if found.group(1) != "not measured" and not plot(folder, arguments.plot):
        return 1
    if found.group(1) != "met":
        print(f"lock: the lock row is {found.group(1)} at {arguments.corner}")
        return 1
    print(f"lock: the lock row is met at {arguments.corner}; other rows of the bench are printed above as they stand")
    return 0


def whole_deck(status, folder, arguments):
    """Plot the whole-deck run and report its lock figure, which the bench prints only where lock is held."""
    log = folder / "command.log"
    text = log.read_text(errors="replace") if log.is_file() else ""
    found = LOCK_FIGURE.search(text)
    if status != 0 or not found:
        print(f"lock: the whole-deck run at {arguments.corner} gives no lock figure (signoff sim exited {status}; "
              f"see {log})")
        return 1
    if not plot(folder, arguments.plot):
        return 1
    print(f"lock: the whole-deck run at {arguments.corner} holds lock from reference cycle {found.group(1)}; "
          "no row judges this run, so hold it against the lock row yourself")
    return 0


def plot(folder, output):
    """Write the lock plot from a run folder; False where it cannot be written."""
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_lock.py"), str(folder), output], cwd=ROOT,
                            check=False)
    if result.returncode != 0:
        print("lock: the plot could not be written")
        return False
    return True


if __name__ == "__main__":
    sys.exit(main())
