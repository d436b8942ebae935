#!/usr/bin/env python3
"""Duty detector decisions on transistors at the trim search's final codes"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/eggtap.toml"
SEARCHES = ("balance", "common")
FOLDER = ROOT / "build" / "signoff" / "eggtap.sim.duty" / "spec" / "duty"


def figures(text, name):
    """Every value printed for a figure."""
    return [float(value) for value in re.findall(rf"^{re.escape(name)} = ([-+0-9.eE]+)$", text, re.MULTILINE)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    # the ring's kick of the decision runs is set at typical
    parser.add_argument("--corner", default="typical", choices=["typical"])
    parser.add_argument("--half", action="store_true", help="also run each rounding step with its half bit")
    parser.add_argument("--logs", default=str(ROOT / "build" / "duty_decisions"), help="folder for each run's output")
    arguments = parser.parse_args()
    logs = Path(arguments.logs)
    logs.mkdir(parents=True, exist_ok=True)

    # one bench run for each search, each with the duty bench's whole flow
    disagreements, cpu_total, started = 0, 0.0, time.time()
    for search in SEARCHES:
        command = ["signoff", "sim", CONFIG, "duty", "--corner", arguments.corner, "--samples", "0"]
        print(f"duty decisions: EGGTAP_DUTY={search}-decisions " + " ".join(command), flush=True)
        environment = {**os.environ, "EGGTAP_DUTY": f"{search}-decisions",
                       "EGGTAP_DUTY_HALF": "1" if arguments.half else "0"}
        begun = time.time()
        result = subprocess.run(command, cwd=ROOT, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, check=False)
        wall = time.time() - begun
        print(result.stdout, end="", flush=True)

        # keep the bench's own output, which the next run's folder replaces
        output = FOLDER / arguments.corner / "command.log"
        if not output.is_file():
            print(f"duty decisions: the {search} run left no {output}")
            return 1
        kept = logs / f"{search}_{arguments.corner}.log"
        shutil.copyfile(output, kept)
        text = kept.read_text()
        print("\n".join(line for line in text.splitlines() if line.startswith("duty:")), flush=True)
        found = figures(text, "decision_disagreements")
        cpu = figures(text, "cpu_s")
        if len(found) != 1 or len(cpu) != 1 or not figures(text, "decision_transistor_cmp"):
            print(f"duty decisions: the {search} run printed no decisions; see {kept}")
            return 1
        disagreements += int(found[0])
        cpu_total += cpu[0]
        print(f"duty decisions: {search} search, {int(found[0])} disagreements, {cpu[0]:.0f} s of CPU, "
              f"{wall:.0f} s of wall time", flush=True)

    print(f"duty decisions: {disagreements} disagreements in both searches at {arguments.corner}, "
          f"{cpu_total:.0f} s of CPU, {time.time() - started:.0f} s of wall time")
    return 1 if disagreements else 0


if __name__ == "__main__":
    sys.exit(main())
