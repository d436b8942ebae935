#!/usr/bin/env python3
"""Divider count at the ring's top frequency"""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from eggtap import characterise, deck, model_bench, ngspice, waveform  # noqa: E402

TOP_BAND = 0
RATIOS = list(range(10, 17))
SETTLED_PERIODS = 3
RELEASE_S = 2e-9
LATENCY_CYCLES = 5
# a ratio change must not land just ahead of a reload, where the counter could take a
# half-changed select; periods that start this soon after a change are not counted
GUARD_S = 1e-9
# clock cycles from the last predicted output edge to the end of the run
TAIL_CYCLES = 3
SAVED = ["v(phase0)", "v(div_out)"]


def early_frequency(corner, folder, volts):
    """The ring deck's frequency in the fastest band at volts soon after the kick, and the CPU.

    It only times the count run's ratio changes, which need it within about 1%. The
    ring drifts by a fraction of a percent after the kick, so the read need not wait
    for the drift to end as the osc bench's does.
    """
    frequencies, cpu = characterise.fixed_vctl(corner, folder, volts, [TOP_BAND], [characterise.MEASURE_S], "early")
    return float(frequencies[0]), cpu


def schedule(period):
    """Times of every nsel change and the counting windows, for a clock of that period.

    Each change lands half a period of the old ratio after the output edge that the
    clock predicts, well inside the period that is left out, and that period keeps
    the old ratio. Returns the (time, nsel) steps, the windows as (start, stop,
    skipped) and the run's stop.
    """
    steps = [(0.0, RATIOS[0] - 10)]
    edge = LATENCY_CYCLES + (1 + SETTLED_PERIODS) * RATIOS[0]
    starts = [(RELEASE_S, 1)]
    for previous, ratio in zip(RATIOS, RATIOS[1:]):
        change = RELEASE_S + (edge + previous / 2) * period
        steps.append((change, ratio - 10))
        starts.append((change + GUARD_S, 0))
        edge += previous + SETTLED_PERIODS * ratio
    stop = RELEASE_S + (edge + TAIL_CYCLES) * period
    stops = [time for time, _ in steps[1:]] + [stop]
    windows = [(start, end, skipped) for (start, skipped), end in zip(starts, stops)]
    return steps, windows, stop


def divider_deck(corner, volts, steps, stop, output):
    """Ring in its fastest band at volts, phase 0 through pair 0's phase buffer into the divider."""
    bench = deck.Divider(corner, f"EGGTAP divider on phase 0, band {TOP_BAND} at vctl {volts:.4f} V")
    characterise.hold_codes(bench, TOP_BAND)
    bench.code_steps("nsel", 3, steps)
    bench.step("rstb", [(0.0, 0), (RELEASE_S, 1)])
    bench.drive_vctl([(0.0, volts)])
    bench.kick(characterise.RING_KICK)
    bench.save(*SAVED)
    return bench.text(stop, characterise.FREQUENCY_STEP_S, output)


def count_run(corner, folder, volts, period):
    """Run the divider through every ratio and return its counts, phase 0's mean frequency in each
    ratio's window and over them all, and the CPU."""
    steps, windows, stop = schedule(period)
    print(f"divider: nsel {steps[0][1]} to {steps[-1][1]} in one run to {stop * 1e9:.1f} ns", flush=True)
    log, cpu = ngspice.run(divider_deck(corner, volts, steps, stop, "count.txt"), folder, "count")
    table = waveform.read_table(folder / "count.txt", SAVED)
    counts = waveform.divider_counts(table["time"], table["v(phase0)"], table["v(div_out)"], corner.vdd / 2,
                                     windows, SETTLED_PERIODS)
    clock = waveform.rising_edges(table["time"], table["v(phase0)"], corner.vdd / 2)
    frequencies = [1 / waveform.mean_period(clock[(clock >= start) & (clock <= end)]) for start, end, _ in windows]
    whole = 1 / waveform.mean_period(clock[(clock >= windows[0][0]) & (clock <= windows[-1][1])])
    return counts, frequencies, whole, cpu


def main():
    try:
        return divider_bench()
    except (waveform.MeasurementError, ngspice.SimulationError, ValueError) as error:
        print(f"divider: error: {error}", file=sys.stderr, flush=True)
        return 1


def divider_bench():
    began = time.monotonic()
    corner = ngspice.Corner()
    folder = corner.folder
    print(f"divider: corner {corner.name}, vdd {corner.vdd} V, {corner.temp} C", flush=True)

    # fastest band at the fast end of the window
    middle, cpu_total = characterise.vmid(corner, folder)
    volts = middle - model_bench.WINDOW_V
    early, cpu = early_frequency(corner, folder, volts)
    cpu_total += cpu
    print(f"divider: band {TOP_BAND} at vctl {volts:.4f} V runs at {early / 1e6:.1f} MHz on the ring deck "
          "soon after the kick", flush=True)

    # every ratio in one run
    counts, frequencies, clock, cpu = count_run(corner, folder, volts, 1 / early)
    cpu_total += cpu
    print(f"divider: count run took {cpu:.0f} s", flush=True)
    for ratio, periods, frequency in zip(RATIOS, counts, frequencies):
        print(f"divider: N = {ratio} at {frequency / 1e6:.1f} MHz: " + ", ".join(str(count) for count in periods)
              + " clock cycles a period", flush=True)
        print(f"periods_n{ratio} = {periods.size}")
        for count in periods:
            print(f"cycles_n{ratio} = {count}")
    ratio, count = waveform.worst_count(counts, RATIOS)
    print(f"divider: furthest count {count} at N = {ratio}", flush=True)
    print(f"clock_mhz = {clock / 1e6:.2f}")
    print(f"worst_count_error = {count - ratio}")
    print(f"miscounts = {waveform.miscounts(counts, RATIOS)}")
    print(f"divider: {time.monotonic() - began:.0f} s of wall time", flush=True)
    print(f"cpu_s = {cpu_total:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
