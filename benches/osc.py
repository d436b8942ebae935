#!/usr/bin/env python3
"""Oscillator range and gain bench"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from eggtap import characterise, deck, ngspice, oscillator  # noqa: E402

WINDOW_V = 0.3
# two edges of the slowest band at the window's top at the slow corner, drawn ring at 0.6 of the schematic
TOP_FAST_S = 11e-9
TOP_SLOW_S = 18e-9
OFFSETS_V = [-0.3, 0.0, 0.3]
# the ring deck against the oscillator deck at vmid, at both ends of the band plan, on
# windows of three periods or more of band 7 at the slow corner, with a step at which the
# step error of either deck is below 0.01% at 1.6 GHz, so that the difference is the
# load's; with the sweeps' 25 ps step the decks differ by up to 0.3% there, by the step
# control alone (the note on the ring deck)
COMPARED_BANDS = [0, 7]
COMPARE_WINDOW_S = 10e-9
COMPARE_STEP_S = 5e-12


def deck_difference(corner, folder, middle):
    """Frequencies of the compared bands at vmid on the ring deck and on the oscillator deck, and the CPU."""
    windows = [COMPARE_WINDOW_S] * len(COMPARED_BANDS)
    (ring, cpu_ring), (whole, cpu_whole) = ngspice.side_by_side(
        lambda: characterise.fixed_vctl(corner, folder, middle, COMPARED_BANDS, windows, "compare_ring",
                                        step=COMPARE_STEP_S),
        lambda: characterise.fixed_vctl(corner, folder, middle, COMPARED_BANDS, windows, "compare_oscillator",
                                        kind=deck.Oscillator, step=COMPARE_STEP_S))
    return ring, whole, cpu_ring + cpu_whole


def main():
    corner = ngspice.Corner()
    folder = corner.folder
    print(f"osc: corner {corner.name}, vdd {corner.vdd} V, {corner.temp} C", flush=True)

    # tuning curve of every band across the window, each band read after the start-up drift
    middle, cpu_total = characterise.vmid(corner, folder)
    print(f"vmid_v = {middle:.4f}")
    voltages = [middle + offset for offset in OFFSETS_V]
    windows = [characterise.windows(range(8), characterise.MEASURE_S, characterise.MEASURE_S),
               characterise.windows(range(8)), characterise.windows(range(8), TOP_FAST_S, TOP_SLOW_S)]
    *sweeps, (ring, whole, cpu_compare) = ngspice.side_by_side(
        *[lambda index=index: characterise.band_frequencies(corner, folder, voltages[index], windows[index],
                                                            f"tuning_{index}") for index in range(len(voltages))],
        lambda: deck_difference(corner, folder, middle))
    cpu_total += sum(cpu for _, cpu in sweeps) + cpu_compare
    curves = np.column_stack([frequencies for frequencies, _ in sweeps])
    np.savetxt(folder / "tuning.txt", curves / 1e6,
               header="MHz at vctl " + " ".join(f"{v:.3f}" for v in voltages) + " V, a band a row")
    for band, curve in enumerate(curves):
        print(f"osc: band {band}: " + ", ".join(f"{f / 1e6:.1f}" for f in curve) + " MHz", flush=True)
        print(f"f_vmid_band{band}_mhz = {curve[OFFSETS_V.index(0.0)] / 1e6:.2f}")

    # the ring deck, on which every tuning curve is run, against the oscillator deck
    differences = 100 * (ring / whole - 1)
    for band, on_ring, on_whole, difference in zip(COMPARED_BANDS, ring, whole, differences):
        print(f"osc: band {band} at vmid: {on_ring / 1e6:.2f} MHz on the ring deck, {on_whole / 1e6:.2f} MHz on the "
              f"oscillator deck ({difference:+.3f}%)")
    print(f"ring_deck_difference_pct = {np.max(np.abs(differences)):.3f}", flush=True)

    # range, overlap and gain
    cover = oscillator.coverage(curves, voltages)
    print(f"cover_low_mhz = {cover.low / 1e6:.2f}")
    print(f"cover_high_mhz = {cover.high / 1e6:.2f}")
    for band, overlap in enumerate(cover.overlaps):
        print(f"osc: overlap of bands {band} and {band + 1}: {overlap:.1f} %")
        print(f"band_overlap_pct = {overlap:.2f}")
    band, volts, gain = oscillator.gain_at(voltages, curves, 800e6)
    print(f"band_800 = {band}")
    print(f"vctl_800_v = {volts:.4f}")
    print(f"kvco_800_ghz_per_v = {gain / 1e9:.3f}")
    print(f"window_low_v = {middle - WINDOW_V:.4f}")
    print(f"window_high_v = {middle + WINDOW_V:.4f}")
    print(f"cpu_s = {cpu_total:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
