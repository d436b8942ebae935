"""Oscillator characterisation on the oscillator deck"""

import numpy as np

from eggtap import deck, ngspice, waveform

VCTL_NODES = ["vctl", "xchip.xfilter.rz"]
# one snapshot of the oscillation on all eight nodes, as shares of vdd, because a kick on one pair
# leaves the band plates under it at another level and skews that pair's phases
RING_KICK = [0.889, 0.839, 0.722, 0.606, 0.556, 0.606, 0.722, 0.839]
SETTLE_S = 3e-9
# two edges of each band at vmid at the slow corner, the slow bands needing longer; the
# sides of the band nearest 800 MHz run above 600 MHz at every corner, so they take the short window
MEASURE_S = 4e-9
SLOW_MEASURE_S = 7e-9
SLOW_BANDS = range(4, 8)
START_S = 2e-9
# the ring's frequency drifts by 2 to 4 MHz for about 20 ns after the kick, while vbn settles
SETTLED_START_S = 24e-9
FREQUENCY_STEP_S = 25e-12
# where the search for the band nearest 800 MHz at vmid starts at each corner: the bands
# found in the CI run of commit 3c9c6b1, which only order the search and never decide it
BAND_HINTS = {"typical": 3, "slow": 0, "fast": 6}


def prepare(bench):
    """Chip powered, loop open, divider held in reset, trims at zero."""
    bench.control("en", 1)
    bench.control("pfd_en", 0)
    bench.control("preset", 0)
    bench.control("rstb", 0)
    bench.control("det_en", 0)
    bench.code("nsel", 6, 3)
    bench.code("sel", 0, 2)
    bench.control("mode", 0)
    hold_codes(bench)
    bench.no_reference()


def hold_codes(bench, band=0, trims=(0, 0, 0, 0), commons=(0, 0, 0, 0)):
    """Bias on, band and every pair's trims held at codes, half steps off."""
    bench.control("en", 1)
    bench.code("band", band, 3)
    for pair in range(4):
        bench.code(f"trim{pair}_", trims[pair] & 31, 5)
        bench.code(f"common{pair}_", commons[pair] & 31, 5)
        bench.control(f"trim{pair}_half", 0)
        bench.control(f"common{pair}_half", 0)


def vmid(corner, folder):
    """vmid from the bias cell, read at vctl through the closed preset switch with the PFD held in reset."""
    core = deck.LoopCore(corner, "EGGTAP vmid operating point")
    log, cpu = ngspice.run(core.operating_point("v(vctl)"), folder, "vmid")
    return ngspice.figure(log, "v(vctl)"), cpu


def sweep(corner, folder, steps, name, measure=MEASURE_S, side_by_side=False):
    """Frequency of phase 0 at each (band, vctl) step, vctl forced from a bench source.

    Each run of steps at one vctl is its own deck, which starts from the operating
    point at that vctl, because vbn takes tens of nanoseconds to follow a vctl step
    through the replica bias. A change of band alone settles within SETTLE_S.
    measure is one window for every step or a list with one for each step. With
    side_by_side the decks run at once, each on its own core.
    """
    windows = list(measure) if np.iterable(measure) else [measure] * len(steps)
    groups, first = [], 0
    while first < len(steps):
        last = first
        while last + 1 < len(steps) and steps[last + 1][1] == steps[first][1]:
            last += 1
        groups.append((first, last))
        first = last + 1
    jobs = []
    for first, last in groups:
        label = name if len(groups) == 1 else f"{name}_{first}"
        jobs.append(lambda first=first, last=last, label=label: fixed_vctl(
            corner, folder, steps[first][1], [band for band, _ in steps[first:last + 1]],
            windows[first:last + 1], label))
    runs = ngspice.side_by_side(*jobs) if side_by_side else [job() for job in jobs]
    return np.concatenate([found for found, _ in runs]), sum(cpu for _, cpu in runs)


def fixed_vctl(corner, folder, volts, bands, windows, name, start=START_S):
    """Frequency of phase 0 in each band in turn, with vctl held from the operating point on."""
    bench = deck.Oscillator(corner, f"EGGTAP oscillator at vctl {volts:.4f} V, bands {bands}")
    hold_codes(bench)
    starts, time = [], start
    for window in windows:
        starts.append(time)
        time += SETTLE_S + window
    bench.code_steps("band", 3, list(zip(starts, bands)))
    bench.drive_vctl([(0.0, volts)])
    bench.kick(RING_KICK)
    bench.save("v(phase0)")
    log, cpu = ngspice.run(bench.text(time, FREQUENCY_STEP_S, f"{name}.txt"), folder, name)
    table = waveform.read_table(folder / f"{name}.txt", ["v(phase0)"])
    stops = [start + SETTLE_S + window for start, window in zip(starts, windows)]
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


def windows(bands, fast=MEASURE_S, slow=SLOW_MEASURE_S):
    """Measuring window of each band, longer for the slow bands."""
    return [slow if band in SLOW_BANDS else fast for band in bands]


def band_sweep(corner, folder, middle, bands=range(8), name="band_sweep"):
    """Frequency of each of bands at vmid, as the band search counts it."""
    bands = list(bands)
    return sweep(corner, folder, [(band, middle) for band in bands], name, windows(bands))


def band_search(corner, folder, middle, target, hint):
    """The band nearest the target at vmid, found from the bands around hint outwards.

    The frequency falls with the band code, so the band nearest the target among a
    run of neighbouring codes is the nearest of all once it has a measured neighbour
    on each side, or is the first or last code. hint only orders the work. Returns
    the band, the frequency of every code (nan where not run) and the CPU.
    """
    frequencies = np.full(8, np.nan)
    low, high = max(0, hint - 1), min(7, hint + 1)
    bands, cpu_total = list(range(low, high + 1)), 0.0
    while bands:
        found, cpu = band_sweep(corner, folder, middle, bands, f"band_sweep_{bands[0]}_{bands[-1]}")
        frequencies[bands] = found
        cpu_total += cpu
        band = nearest_band(frequencies[low:high + 1], target) + low
        if band == low and low > 0:
            low -= 1
            bands = [low]
        elif band == high and high < 7:
            high += 1
            bands = [high]
        else:
            bands = []
    return band, frequencies, cpu_total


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


def lock_point(corner, folder, target, settled=False):
    """vmid, the band nearest the target at vmid, the vctl that gives the target, the gain there and the tuning fit.

    The sides of the hinted band run beside the band search, each deck on its own
    core, and are run again for another band only when the search ends elsewhere.
    settled reads all three tuning points after the ring's start-up drift, for a run
    that must start at the target itself.
    """
    middle, cpu_total = vmid(corner, folder)
    hint = BAND_HINTS.get(corner.name, 3)
    voltages = [middle - 0.15, middle, middle + 0.15]
    points = (0, 1, 2) if settled else (0, 2)
    start = SETTLED_START_S if settled else START_S

    def tuning(band):
        return [lambda index=index: fixed_vctl(corner, folder, voltages[index], [band], [MEASURE_S],
                                               f"tuning_band{band}_{index}", start) for index in points]

    (band, frequencies, cpu), *runs = ngspice.side_by_side(
        lambda: band_search(corner, folder, middle, target, hint), *tuning(hint))
    cpu_total += cpu + sum(cpu for _, cpu in runs)
    if band != hint:
        runs = ngspice.side_by_side(*tuning(band))
        cpu_total += sum(cpu for _, cpu in runs)
    found = dict(zip(points, (frequency[0] for frequency, _ in runs)))
    tuning_hz = np.array([found[0], found.get(1, frequencies[band]), found[2]])
    volts, gain = voltage_for(voltages, tuning_hz, target)
    return {"vmid": middle, "bands": frequencies, "band": band, "voltages": voltages,
            "tuning": tuning_hz, "vctl": volts, "gain": gain, "cpu": cpu_total}
