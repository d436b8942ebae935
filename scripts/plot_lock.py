#!/usr/bin/env python3
"""Lock transient plot from a loop run folder"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from eggtap import waveform  # noqa: E402

PERIOD_S = 20e-9


def main(folder, output):
    folder = Path(folder)
    print(f"plot_lock: reading {folder}")
    whole = (folder / "loop_main.txt").exists()
    table = waveform.read_table(folder / ("loop_main.txt" if whole else "settling.txt"), ["v(vctl)"])
    try:
        errors = waveform.finite_list(np.loadtxt(folder / "loop_errors.txt", ndmin=1), "loop_errors.txt")
        log = (folder / "command.log").read_text()
    except (OSError, ValueError) as error:
        raise waveform.MeasurementError(f"cannot read the run's errors or log: {error}") from error
    start = table["time"][0]

    # draw vctl and phase error against reference cycles
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    cycles = (table["time"] - start) / PERIOD_S
    upper.plot(cycles, table["v(vctl)"], linewidth=0.6)
    upper.set_ylabel("vctl (V)")
    lower.plot(np.arange(errors.size), errors * 1e12, marker=".", linewidth=0.6)
    lower.axhline(40, color="grey", linewidth=0.5)
    lower.axhline(-40, color="grey", linewidth=0.5)
    lower.set_ylabel("feedback less reference (ps)")
    lower.set_xlabel("reference cycles")
    lower.set_yscale("symlog", linthresh=50)
    corner = folder.name
    run, bench = ("whole transistor deck", "loop_full") if whole else ("settling run of the two-run form", "loop")
    upper.set_title(f"Lock at N = 16, {corner} corner, {run} (bench {bench})", fontsize=9)
    for line in log.splitlines():
        if line.startswith("lock_cycles"):
            lower.text(0.98, 0.9, line, transform=lower.transAxes, ha="right")
    figure.tight_layout()
    figure.savefig(output, metadata={"Software": f"scripts/plot_lock.py from a run folder of bench {bench}"})
    print(f"plot_lock: wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUN_FOLDER OUTPUT.png")
    try:
        main(sys.argv[1], sys.argv[2])
    except waveform.MeasurementError as error:
        sys.exit(f"plot_lock: {error}")
