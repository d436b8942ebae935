#!/usr/bin/env python3
"""Gates on vctl, stand-in against the running ring"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from eggtap import characterise, deck, ngspice, pump, waveform  # noqa: E402

STEP_AT_S = 30e-9
STEP_V = 0.01
STOP_S = 60e-9
# the charge is averaged over this last stretch, where the replica bias has settled, and
# over a stretch just after the step, before it follows
AVERAGE_S = 10e-9
EARLY_S = (1e-9, 3e-9)
SAVED = ["v(vctl)", "i(vforce)", "v(xring.n0)", "v(xring.n4)"]


def corner_from(folder, name, vdd, temp, output):
    """A corner built on a pump bench run's own header and cells."""
    environ = {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
               "SIGNOFF_DIR": str(output), "SIGNOFF_CORNER": name, "SIGNOFF_VDD": str(vdd),
               "SIGNOFF_TEMP": str(temp), "PDK_ROOT": os.environ.get("PDK_ROOT", "")}
    output.mkdir(parents=True, exist_ok=True)
    return ngspice.Corner(environ)


def ring_run(corner, band, vctl, step_v, name):
    """The ring deck at band and vctl, vctl stepped by step_v at STEP_AT_S, and its table."""
    bench = deck.Ring(corner, f"EGGTAP ring deck, band {band}, vctl {vctl:.4f} V stepped by {step_v * 1e3:.0f} mV")
    characterise.hold_codes(bench, band)
    bench.drive_vctl([(0.0, vctl), (STEP_AT_S, vctl), (STEP_AT_S + deck.EDGE_S, vctl + step_v)])
    bench.kick(characterise.RING_KICK)
    bench.save(*SAVED)
    _, cpu = ngspice.run(bench.text(STOP_S, characterise.FREQUENCY_STEP_S, f"{name}.txt"), corner.folder, name)
    print(f"vctl_load_ring: {name} took {cpu:.0f} s", flush=True)
    return waveform.read_table(corner.folder / f"{name}.txt", SAVED)


def delivered(table, grid):
    """Charge that the forcing source has put into vctl from the start, at each instant of grid."""
    time = table["time"]
    current = -table["i(vforce)"]
    steps = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    return np.interp(grid, time, steps)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="a pump bench run folder, for its header and cells")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctl", type=float, required=True)
    options = parser.parse_args()
    corner = corner_from(options.folder.resolve(), options.corner, options.vdd, options.temp,
                         ROOT / "build" / "dev" / f"vctl_load_ring_{options.corner}")

    # stand-in at its levels, by AC
    levels, standing, _ = pump.vctl_load(corner, corner.folder, options.vctl, "stand_in")
    print("vctl_load_ring: held levels " + ", ".join(f"{port} {volts:.4f} V" for port, volts in levels.items()))
    print(f"stand_in_ff = {standing * 1e15:.2f}", flush=True)

    # running ring, charge of a small step against the same deck unstepped
    still = ring_run(corner, options.band, options.vctl, 0.0, "ring_still")
    stepped = ring_run(corner, options.band, options.vctl, STEP_V, "ring_step")
    wire = sum(float(farads.rstrip("f")) * 1e-15 for farads in deck.top_wires({"vctl"}).values())
    stretches = {"ring_ff": (STOP_S - AVERAGE_S, STOP_S),
                 "ring_early_ff": (STEP_AT_S + EARLY_S[0], STEP_AT_S + EARLY_S[1])}
    for figure, (start, stop) in stretches.items():
        grid = np.linspace(start, stop, 401)
        charge = delivered(stepped, grid) - delivered(still, grid)
        volts = np.interp(grid, stepped["time"], stepped["v(vctl)"]) - np.interp(grid, still["time"],
                                                                                 still["v(vctl)"])
        farads = float(np.mean(charge) / np.mean(volts)) - wire
        print(f"vctl_load_ring: {(start - STEP_AT_S) * 1e9:.0f} to {(stop - STEP_AT_S) * 1e9:.0f} ns after the "
              f"step: {np.mean(volts) * 1e3:.3f} mV, {np.mean(charge) * 1e15:.3f} fC, spread "
              f"{np.ptp(charge) * 1e15:.3f} fC, less {wire * 1e15:.0f} fF of wire")
        print(f"{figure} = {farads * 1e15:.2f}")
        print(f"stand_in_over_{figure.removesuffix('_ff')} = {standing / farads:.3f}")
    window = still["time"] >= STOP_S - AVERAGE_S
    for node in ("n0", "n4"):
        time, trace = still["time"][window], still[f"v(xring.{node})"][window]
        mean = np.trapezoid(trace, time) / (time[-1] - time[0])
        print(f"vctl_load_ring: {node} from {trace.min():.3f} to {trace.max():.3f} V, mean {mean:.4f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
