"""Oscillator characterisation on the whole chip"""

import numpy as np

from eggtap import deck, ngspice, waveform

VCTL_NODES = ["vctl", "xchip.xfilter.rz"]
# one snapshot of the oscillation on all eight nodes, as shares of vdd, because a kick on one pair
# leaves the band plates under it at another level and skews that pair's phases
RING_KICK = {f"xchip.xring.n{node}": share for node, share in
             enumerate([0.889, 0.839, 0.722, 0.606, 0.556, 0.606, 0.722, 0.839])}
SETTLE_S = 4e-9
VCTL_SETTLE_S = 24e-9
MEASURE_S = 8e-9
START_S = 4e-9
FREQUENCY_STEP_S = 25e-12


def prepare(bench):
    """Chip powered, loop open, divider held in reset, trims at zero."""
    bench.control("en", 1)
    bench.control("pfd_en", 0)
    bench.control("preset", 0)
    bench.control("rstb", 0)
    bench.control("det_en", 0)
    bench.code("nsel", 6, 3)
    bench.code("sel", 0, 2)
    for pair in range(4):
        bench.code(f"trim{pair}_", 0, 5)
    bench.no_reference()


def vmid(corner, folder):
    """vmid from the bias cell, read at vctl through the closed preset switch."""
    bench = deck.Testbench(corner, "EGGTAP vmid operating point")
    prepare(bench)
    bench.control("preset", 1)
    bench.code("band", 0, 3)
    log, cpu = ngspice.run(bench.operating_point("v(vctl)"), folder, "vmid")
    return ngspice.figure(log, "v(vctl)"), cpu


def sweep(corner, folder, steps, name, measure=MEASURE_S):
    """Frequency of phase 0 at each (band, vctl) step, vctl forced from a bench source.

    A change of vctl gets VCTL_SETTLE_S, because vbn follows through the replica
    bias in a few nanoseconds; a change of band alone settles within a period.
    measure is one window for every step or a list with one for each step.
    """
    windows = list(measure) if np.iterable(measure) else [measure] * len(steps)
    bench = deck.Testbench(corner, f"EGGTAP oscillator sweep {name}")
    prepare(bench)
    starts, settles, time, previous = [], [], START_S, None
    for (_, volts), window in zip(steps, windows):
        settle = SETTLE_S if volts == previous else VCTL_SETTLE_S
        starts.append(time)
        settles.append(settle)
        time += settle + window
        previous = volts
    bench.code_steps("band", 3, [(start, band) for start, (band, _) in zip(starts, steps)])
    points = [(0.0, steps[0][1])]
    for start, (_, volts) in zip(starts[1:], steps[1:]):
        points += [(start, points[-1][1]), (start + 0.2e-9, volts)]
    bench.drive_vctl(points)
    for node, level in RING_KICK.items():
        bench.start_at(node, level * corner.vdd)
    bench.save("v(phase0)")
    log, cpu = ngspice.run(bench.text(time, FREQUENCY_STEP_S, f"{name}.txt"), folder, name)
    table = waveform.read_table(folder / f"{name}.txt", ["v(phase0)"])
    stops = [start + settle + window for start, settle, window in zip(starts, settles, windows)]
    return window_frequencies(table, stops, windows, corner.vdd / 2), cpu


def window_frequencies(table, stops, windows, threshold):
    """Mean frequency of phase 0 over each window that ends at its stop."""
    edges = waveform.rising_edges(table["time"], table["v(phase0)"], threshold)
    frequencies = []
    for stop, window in zip(stops, windows):
        inside = edges[(edges > stop - window) & (edges <= stop)]
        if inside.size < 2:
            raise waveform.MeasurementError(f"phase 0 has {inside.size} edges in the window ending at {stop:.3e} s")
        frequencies.append(1 / waveform.mean_period(inside))
    return np.array(frequencies)


def band_sweep(corner, folder, middle):
    """Frequency of every band at vmid, as the band search counts it."""
    return sweep(corner, folder, [(band, middle) for band in range(8)], "band_sweep")


def tuning_curve(corner, folder, band, voltages):
    """Frequency of one band at each forced vctl."""
    return sweep(corner, folder, [(band, volts) for volts in voltages], f"tuning_band{band}")


def nearest_band(frequencies, target):
    """Band code whose frequency at vmid lies closest to the target."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size == 0 or not np.all(np.isfinite(frequencies)):
        raise waveform.MeasurementError("no band frequencies")
    return int(np.argmin(np.abs(frequencies - target)))


def voltage_for(voltages, frequencies, target):
    """Control voltage at which a quadratic fit of a measured tuning curve reaches the target, and the gain there."""
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if voltages.size < 3 or voltages.shape != frequencies.shape:
        raise waveform.MeasurementError("a tuning curve needs three points or more")
    if not frequencies.min() <= target <= frequencies.max():
        raise waveform.MeasurementError(
            f"{target:.4g} Hz lies outside {frequencies.min():.4g} to {frequencies.max():.4g} Hz")
    fit = np.polynomial.Polynomial.fit(voltages, frequencies, 2)
    grid = np.linspace(voltages.min(), voltages.max(), 4001)
    above = fit(grid) >= target
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if crossings.size != 1:
        raise waveform.MeasurementError(f"the tuning fit reaches {target:.4g} Hz {crossings.size} times in range")
    low, high = grid[crossings[0]], grid[crossings[0] + 1]
    for _ in range(60):
        middle = (low + high) / 2
        if (fit(middle) >= target) == above[crossings[0]]:
            low = middle
        else:
            high = middle
    volts = float((low + high) / 2)
    return volts, float(fit.deriv()(volts))


def lock_point(corner, folder, target):
    """vmid, the band nearest the target at vmid, the vctl that gives the target, the gain there and the tuning fit."""
    middle, cpu_total = vmid(corner, folder)
    frequencies, cpu = band_sweep(corner, folder, middle)
    cpu_total += cpu
    band = nearest_band(frequencies, target)
    voltages = [middle - 0.15, middle, middle + 0.15]
    tuning, cpu = tuning_curve(corner, folder, band, voltages)
    cpu_total += cpu
    volts, gain = voltage_for(voltages, tuning, target)
    return {"vmid": middle, "bands": frequencies, "band": band, "voltages": voltages,
            "tuning": tuning, "vctl": volts, "gain": gain, "cpu": cpu_total}
