#!/usr/bin/env python3
"""Band steps against decks started in the band"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from eggtap import characterise, deck, ngspice, plates, waveform  # noqa: E402

# each step turns band bits off, and band 4 is a slow band with the longer window
STEPS = [(1, 2), (3, 4)]
# after the ring's start-up drift, so that both decks have the same vbn when the code steps
STEP_AT_S = characterise.SETTLED_START_S
# the sweeps read 3 ns after a step and the logic's search counts after 32 reference cycles
READS_S = [3e-9, 10e-9, 20e-9, 40e-9, 80e-9, 160e-9, 320e-9, 640e-9]
RING_NODES = [f"v(xring.n{node})" for node in range(plates.NODES)]
PLATES = [f"v({plates.plate(node, bit)})" for node in range(plates.NODES) for bit in range(plates.BITS)]
SUPPLY = "i(vdd)"


def run(corner, folder, volts, codes, name):
    """The ring deck at vctl volts, the band held at codes[0] from the operating point and stepped to codes[1].

    Only the ring nodes are kicked. Every ring node and band plate is saved.
    """
    window = characterise.windows([codes[-1]])[0]
    stop = STEP_AT_S + READS_S[-1] + window
    bench = deck.Ring(corner, f"EGGTAP band step {' to '.join(map(str, codes))} at vctl {volts:.4f} V")
    characterise.hold_codes(bench)
    bench.code_steps("band", 3, [(0.0, codes[0]), (STEP_AT_S, codes[-1])])
    bench.drive_vctl([(0.0, volts)])
    bench.kick(characterise.RING_KICK)
    saved = [f"v({node})" for node in deck.Ring.PAIR] + RING_NODES + PLATES + [SUPPLY]
    bench.save(*saved)
    _, cpu = ngspice.run(bench.text(stop, characterise.FREQUENCY_STEP_S, f"{name}.txt"), folder, name)
    return waveform.read_table(folder / f"{name}.txt", saved), cpu


def reads(table, band):
    """Frequency over the sweep's window of the band, ending that window after each read delay from the step."""
    window = characterise.windows([band])[0]
    stops = [STEP_AT_S + delay + window for delay in READS_S]
    signal = characterise.pair_difference(table, deck.Ring.PAIR)
    return characterise.window_frequencies(table["time"], signal, stops, [window] * len(stops))


def plate_report(table, code, delay, label):
    """Print the off plates' lowest level, the largest complementary difference and offset from the node.

    They are read over the whole periods of the frequency read that starts delay after the step.
    """
    edges = waveform.rising_edges(table["time"], characterise.pair_difference(table, deck.Ring.PAIR), 0.0)
    start = STEP_AT_S + delay
    first, last = plates.whole_periods(edges, start, start + characterise.windows([code])[0])
    found = plates.levels(table, code, first, last)
    (node, bit), low = plates.lowest(found)
    print(f"band_step: {label}: lowest off plate {low:+.3f} V (node {node}, bit {bit})")
    (node, bit), difference = plates.pair_difference(found)
    print(f"band_step: {label}: complementary plates {1e3 * difference:+.1f} mV apart (bit {bit}, nodes {node} "
          f"and {node + plates.NODES // 2})")
    (node, bit), offset = plates.largest_offset(found)
    print(f"band_step: {label}: plate mean {1e3 * offset:+.1f} mV from its node's (node {node}, bit {bit})",
          flush=True)
    return low, difference, offset


def supply_current(table, band):
    """Mean current drawn from vdd over the whole periods of the last read."""
    edges = waveform.rising_edges(table["time"], characterise.pair_difference(table, deck.Ring.PAIR), 0.0)
    start = STEP_AT_S + READS_S[-1]
    first, last = plates.whole_periods(edges, start, start + characterise.windows([band])[0])
    return -plates.mean_between(table["time"], table[SUPPLY], first, last)


def main():
    corner = ngspice.Corner()
    folder = corner.folder
    print(f"band_step: corner {corner.name}, vdd {corner.vdd} V, {corner.temp} C", flush=True)

    # four decks at vmid, side by side
    middle, cpu_total = characterise.vmid(corner, folder)
    print(f"vmid_v = {middle:.4f}", flush=True)
    jobs = []
    for before, after in STEPS:
        jobs.append(lambda before=before, after=after: run(corner, folder, middle, (before, after),
                                                           f"step_{before}_{after}"))
        jobs.append(lambda after=after: run(corner, folder, middle, (after,), f"start_{after}"))
    results = ngspice.side_by_side(*jobs)
    cpu_total += sum(cpu for _, cpu in results)

    # frequency after each step against the deck started in the band
    lows, differences, offsets = [], [], []
    for index, (before, after) in enumerate(STEPS):
        stepped, started = results[2 * index][0], results[2 * index + 1][0]
        on_step, on_start = reads(stepped, after), reads(started, after)
        for delay, frequency, reference in zip(READS_S, on_step, on_start):
            difference = 100 * (frequency / reference - 1)
            print(f"band_step: band {before} to {after}, read {delay * 1e9:.0f} ns after the step: "
                  f"{frequency / 1e6:.3f} MHz against {reference / 1e6:.3f} MHz started in band {after} "
                  f"({difference:+.3f}%)")
            print(f"step_{before}_{after}_read_{delay * 1e9:.0f}ns_pct = {difference:.4f}")
        print(f"f_band{after}_mhz = {on_start[-1] / 1e6:.3f}")
        print(f"supply_band{after}_ma = {1e3 * supply_current(started, after):.4f}", flush=True)

        # plates turned off by the step, and those of the deck started in the band
        opened = plates.opened_bits(before, after)
        print(f"band_step: band {before} to {after} turns bit(s) {opened} off", flush=True)
        for delay in (READS_S[0], READS_S[-1]):
            label = f"band {before} to {after}, {delay * 1e9:.0f} ns after the step"
            low, _, _ = plate_report(stepped, after, delay, label)
            print(f"step_{before}_{after}_plate_low_{delay * 1e9:.0f}ns_v = {low:.4f}")
        low, difference, offset = plate_report(started, after, READS_S[-1], f"started in band {after}")
        lows.append(low)
        differences.append(difference)
        offsets.append(offset)

    # a start that kicks the ring nodes alone
    print(f"off_plate_low_v = {min(lows):.4f}")
    print(f"off_plate_pair_difference_mv = {1e3 * max(np.abs(differences)):.2f}")
    print(f"off_plate_node_offset_mv = {1e3 * max(np.abs(offsets)):.2f}")
    print(f"cpu_s = {cpu_total:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
