#!/usr/bin/env python3
"""Phase spacing bench at 800 MHz"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from eggtap import characterise, deck, ngspice, waveform  # noqa: E402

TARGET_HZ = 800e6
# the intervals after 8 ns agreed with those after 24 ns within 0.2 ps in three samples of the CI run of commit 3c9c6b1
SETTLE_S = 10e-9
MEASURE_CYCLES = 12
# a 5 ps step moved no interval by more than 0.17 ps in the ring's seed runs
SPACING_STEP_S = 25e-12
RING_NODES = [f"v(xring.n{node})" for node in range(8)]
FIRST_STAGE = [f"v(ring{node})" for node in range(8)]
PHASES = [f"v(phase{node})" for node in range(8)]


def spacing_run(corner, folder, point):
    """The oscillator deck held at the lock point's band and vctl, with every phase saved."""
    bench = deck.Oscillator(corner, f"EGGTAP phase spacing, band {point['band']}, vctl {point['vctl']:.4f} V")
    characterise.hold_codes(bench, band=point["band"])
    bench.drive_vctl([(0.0, point["vctl"])])
    bench.kick(characterise.RING_KICK)
    bench.save(*RING_NODES, *FIRST_STAGE, *PHASES)
    stop = SETTLE_S + (MEASURE_CYCLES + 2) / TARGET_HZ
    log, cpu = ngspice.run(bench.text(stop, SPACING_STEP_S, "spacing.txt"), folder, "spacing")
    table = waveform.read_table(folder / "spacing.txt", RING_NODES + FIRST_STAGE + PHASES)
    return table, cpu


def errors_at(table, vectors, threshold, differential=False):
    """Spacing errors of the eight intervals at one place of the phase path, after the settling time."""
    time = table["time"]
    trains = []
    for node in range(8):
        if differential:
            edges = waveform.differential_edges(time, table[vectors[node]], table[vectors[(node + 4) % 8]])
        else:
            edges = waveform.rising_edges(time, table[vectors[node]], threshold)
        trains.append(edges[edges > SETTLE_S])
    return waveform.spacing_errors(trains), waveform.mean_period(trains[0])


def main():
    corner = ngspice.Corner()
    folder = corner.folder
    print(f"phases: corner {corner.name}, vdd {corner.vdd} V, {corner.temp} C, seed '{corner.seed}'", flush=True)

    # band and vctl for 800 MHz in this sample
    point = characterise.lock_point(corner, folder, TARGET_HZ)
    cpu_total = point["cpu"]
    print(f"phases: band {point['band']}, vctl {point['vctl']:.4f} V for 800 MHz", flush=True)

    # intervals at the ring nodes, after the first stage and at the outputs
    table, cpu = spacing_run(corner, folder, point)
    cpu_total += cpu
    places = [("ring_spacing_error_ps", RING_NODES, True),
              ("first_stage_spacing_error_ps", FIRST_STAGE, False),
              ("spacing_error_ps", PHASES, False)]
    for name, vectors, differential in places:
        errors, period = errors_at(table, vectors, corner.vdd / 2, differential)
        print(f"phases: {name.removesuffix('_ps').replace('_', ' ')}: "
              + " ".join(f"{error * 1e12:+.2f}" for error in errors) + " ps")
        for error in errors:
            print(f"{name} = {error * 1e12:.3f}")
        print(f"{name.removesuffix('_error_ps')}_worst_ps = {np.max(np.abs(errors)) * 1e12:.3f}")
    print(f"frequency_mhz = {1e-6 / period:.2f}")
    print(f"cpu_s = {cpu_total:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
