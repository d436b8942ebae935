"""Oscillator characterisation on the ring deck"""

import numpy as np

from eggtap import deck, ngspice, search_rule, waveform

VCTL_NODES = ["vctl", "xchip.xfilter.rz"]
# one snapshot of the oscillation on all eight nodes, as shares of vdd, so that every pair starts
# alike; the band plates start at their node's level through their resistors and are not kicked
RING_KICK = [0.889, 0.839, 0.722, 0.606, 0.556, 0.606, 0.722, 0.839]
SETTLE_S = 3e-9
# a step that turns a band bit off leaves its plates where the switch let go of them, and
# their resistors take them back to the node's level: 3 ns after steps 1 to 2 and 3 to 4 the
# ring read 0.066% and 0.165% slow against a deck started in the band, and 40 ns after them
# within 0.03% at typical (make band-step)
PLATE_SETTLE_S = 40e-9
# two edges of each band at vmid at the slow corner on a drawn ring that runs at 0.6 of the
# schematic's speed, the slow bands needing longer; the sides of the band nearest 800 MHz run
# above 400 MHz at every corner, so they take the short window
MEASURE_S = 6e-9
SLOW_MEASURE_S = 11e-9
SLOW_BANDS = range(4, 8)
START_S = 2e-9
# the ring's frequency drifts by 2 to 4 MHz for about 20 ns after the kick, while vbn settles
SETTLED_START_S = 24e-9
FREQUENCY_STEP_S = 25e-12
# the tuning points of a lock point, each side of vmid
TUNING_STEP_V = 0.15
# a dead band bit leaves two codes at one frequency, which the windows' step error of up to
# 0.3% can show either way round, so a band must run this much below the code before it
BAND_FALL = 0.01
# the band whose tuning points run beside the band search at each corner, which only saves
# wall time and never decides the band; on the drawn ring the search ends on band 0 at
# typical and band 4 at fast, where another band's points were run again for nothing
LIKELY_BANDS = {"typical": 0, "slow": 0, "fast": 4}
# the band search's decks, each read after the start-up drift: runs of codes in which no step
# turns a bit off, so that none waits PLATE_SETTLE_S for the off plates
SEARCH_GROUPS = ((0, 1, 3, 7), (2, 6), (4, 5))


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


def fixed_vctl(corner, folder, volts, bands, windows, name, start=START_S, kind=deck.Ring, step=FREQUENCY_STEP_S):
    """Frequency of the ring in each band in turn, with vctl held from the operating point on.

    kind is the deck: the ring deck, or the oscillator deck for the osc bench's comparison
    and the loop's settled point. step is the largest time step.
    """
    bench = kind(corner, f"EGGTAP {kind.__name__.lower()} deck at vctl {volts:.4f} V, bands {bands}")
    hold_codes(bench)
    waits = settle_times(bands)
    starts, time = [], start
    for wait, window in zip(waits, windows):
        starts.append(time)
        time += wait + window
    bench.code_steps("band", 3, list(zip(starts, bands)))
    bench.drive_vctl([(0.0, volts)])
    bench.kick(RING_KICK)
    saved = [f"v({node})" for node in kind.PAIR]
    bench.save(*saved)
    log, cpu = ngspice.run(bench.text(time, step, f"{name}.txt"), folder, name)
    table = waveform.read_table(folder / f"{name}.txt", saved)
    stops = [start + wait + window for start, wait, window in zip(starts, waits, windows)]
    return window_frequencies(table["time"], pair_difference(table, kind.PAIR), stops, windows), cpu


def settle_times(bands):
    """Wait before each band's window: PLATE_SETTLE_S after a step that turns a band bit off, else SETTLE_S."""
    waits = []
    for index, band in enumerate(bands):
        opened = index > 0 and bands[index - 1] & ~band
        waits.append(PLATE_SETTLE_S if opened else SETTLE_S)
    return waits


def pair_difference(table, pair):
    """One node of a pair less the other, which crosses zero upwards once a period at every corner and vctl."""
    return table[f"v({pair[0]})"] - table[f"v({pair[1]})"]


def window_frequencies(time, signal, stops, windows, threshold=0.0):
    """Mean frequency of a signal's rising crossings over each window that ends at its stop."""
    edges = waveform.rising_edges(time, signal, threshold)
    frequencies = []
    for stop, window in zip(stops, windows):
        inside = edges[(edges > stop - window) & (edges <= stop)]
        if inside.size < 2:
            raise waveform.MeasurementError(f"the ring has {inside.size} edges in the window ending at {stop:.3e} s")
        frequencies.append(1 / waveform.mean_period(inside))
    return np.array(frequencies)


def windows(bands, fast=MEASURE_S, slow=SLOW_MEASURE_S):
    """Measuring window of each band, longer for the slow bands."""
    return [slow if band in SLOW_BANDS else fast for band in bands]


def band_frequencies(corner, folder, volts, band_windows, name, start=SETTLED_START_S):
    """Every band's frequency at one vctl, and the CPU.

    Each deck of SEARCH_GROUPS opens its first window start after the kick, by default
    after the ring's start-up drift, and the decks run side by side. band_windows holds
    each band's window, in code order.
    """
    runs = ngspice.side_by_side(*[
        lambda group=group: fixed_vctl(corner, folder, volts, list(group), [band_windows[band] for band in group],
                                       f"{name}_{group[0]}_{group[-1]}", start)
        for group in SEARCH_GROUPS])
    frequencies = np.full(8, np.nan)
    for group, (found, _) in zip(SEARCH_GROUPS, runs):
        frequencies[list(group)] = found
    return frequencies, sum(cpu for _, cpu in runs)


def band_search(corner, folder, middle, target):
    """Every band's frequency at vmid after the ring's start-up drift, and the band that the logic's search ends on.

    The chip counts each band long after its bias has settled. Returns the band, every
    band that the search can end on, the frequencies and the CPU.
    """
    frequencies, cpu = band_frequencies(corner, folder, middle, windows(range(8)), "band_search")
    require_band_order(frequencies, "at vmid")
    band, codes = search_end(frequencies, target)
    return band, codes, frequencies, cpu


def search_count(frequency, target):
    """The logic's count of divided edges over its window for a band at vmid, before rounding."""
    return search_rule.SEARCH_WINDOW * frequency / target


def search_end(frequencies, target):
    """The band that the logic's search ends on more often, and every band that it can end on.

    A trial count between 64 and 65 reads 65, and keeps its bit, in the share of
    window phases by which it exceeds 64. Two possible bands are neighbours, the
    slower one's count being the one in between, and the slower is taken where that
    share is at least a half. More than two possible bands cannot be ranked this way
    and are refused.
    """
    codes = search_rule.search_bands(frequencies, target)
    if len(codes) == 1:
        return codes[0], codes
    slower = codes[-1]
    count = search_count(frequencies[slower], target)
    if len(codes) != 2 or codes[0] != slower - 1 or not search_rule.SEARCH_KEEP - 1 < count < search_rule.SEARCH_KEEP:
        raise waveform.MeasurementError(f"the band search can end on bands {codes}, which the count cannot rank")
    share = count - (search_rule.SEARCH_KEEP - 1)
    return (slower if share >= 0.5 else codes[0]), codes


def search_summary(band, codes, frequencies, target):
    """One line on the band that the search ends on, with each possible band's count at vmid."""
    counts = ", ".join(f"band {code} {search_count(frequencies[code], target):.2f}" for code in codes)
    if len(codes) == 1:
        return f"the logic's search ends on band {band} (count at vmid: {counts})"
    return (f"the logic's search can end on bands {codes[0]} and {codes[1]} (counts at vmid: {counts}); band {band} "
            f"is taken, on which it ends in more window phases")


def bands_out_of_order(frequencies):
    """Adjacent codes, one frequency a code in code order, where the higher code is not BAND_FALL slower.

    Codes not run (nan) are passed over.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    return [(code, code + 1) for code in range(frequencies.size - 1)
            if np.isfinite(frequencies[code]) and np.isfinite(frequencies[code + 1])
            and not frequencies[code + 1] < (1 - BAND_FALL) * frequencies[code]]


def require_band_order(frequencies, where):
    """Refuse band frequencies that do not fall with the code, naming the codes out of order."""
    frequencies = np.asarray(frequencies, dtype=float)
    pairs = bands_out_of_order(frequencies)
    if pairs:
        raise waveform.MeasurementError(
            f"the bands {where} do not fall with the code, which the band search needs: " + ", ".join(
                f"band {slow} runs at {frequencies[slow] / 1e6:.1f} MHz against {frequencies[fast] / 1e6:.1f} MHz "
                f"in band {fast}" for fast, slow in pairs))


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


def voltage_on_line(voltages, frequencies, target):
    """Control voltage at which the line through two measured tuning points reaches the target, and its slope."""
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if voltages.shape != (2,) or frequencies.shape != (2,) or voltages[0] == voltages[1]:
        raise waveform.MeasurementError("a tuning line needs two points at different voltages")
    if not frequencies.min() <= target <= frequencies.max() or frequencies[0] == frequencies[1]:
        raise waveform.MeasurementError(
            f"{target:.4g} Hz lies outside {frequencies.min():.4g} to {frequencies.max():.4g} Hz")
    gain = (frequencies[1] - frequencies[0]) / (voltages[1] - voltages[0])
    return float(voltages[0] + (target - frequencies[0]) / gain), float(gain)


def lock_point(corner, folder, target, settled=False, middle=None, report=print):
    """vmid, the band that the logic's search ends on, the vctl that gives the target, the gain there and the tuning points.

    Every run is on the ring deck, and every frequency is read after the ring's
    start-up drift. settled reads three tuning points and fits a quadratic, for a run
    that must start at the target itself (settled_point runs them again on another
    deck). Otherwise one point runs on the side of vmid where the target lies (the
    ring slows as vctl rises), and the line through it and the band search's point at
    vmid gives vctl and the gain, within about 1% of the target; the other side runs
    only when that point misses the target. The likely band's points run beside the
    band search, each deck on its own core, and run again for another band only when
    the search ends elsewhere. middle is vmid where the caller has measured it
    already; report takes the line on the search's band.
    """
    middle, cpu_total = vmid(corner, folder) if middle is None else (middle, 0.0)
    likely = LIKELY_BANDS.get(corner.name, 2)
    voltages = [middle - TUNING_STEP_V, middle, middle + TUNING_STEP_V]
    indices = (0, 1, 2) if settled else (2,)

    def tuning(band, points):
        return [lambda index=index: fixed_vctl(corner, folder, voltages[index], [band], [MEASURE_S],
                                               f"tuning_band{band}_{index}", SETTLED_START_S) for index in points]

    (band, codes, frequencies, cpu), *runs = ngspice.side_by_side(
        lambda: band_search(corner, folder, middle, target), *tuning(likely, indices))
    cpu_total += cpu + sum(cpu for _, cpu in runs)
    report(f"lock point: {search_summary(band, codes, frequencies, target)}")
    if band != likely:
        runs = ngspice.side_by_side(*tuning(band, indices))
        cpu_total += sum(cpu for _, cpu in runs)
    found = {index: frequency[0] for index, (frequency, _) in zip(indices, runs)}

    if settled:
        tuning_hz = np.array([found[index] for index in range(3)])
        volts, gain = voltage_for(voltages, tuning_hz, target)
    else:
        found[1] = frequencies[band]
        side = 2 if found[1] > target else 0
        if side not in found:
            frequency, cpu = tuning(band, (side,))[0]()
            cpu_total += cpu
            found[side] = frequency[0]
        pair = sorted((1, side))
        if min(found[index] for index in pair) <= target <= max(found[index] for index in pair):
            volts, gain = voltage_on_line([voltages[index] for index in pair], [found[index] for index in pair],
                                          target)
        else:
            for index in sorted(set(range(3)) - set(found)):
                frequency, cpu = tuning(band, (index,))[0]()
                cpu_total += cpu
                found[index] = frequency[0]
            volts, gain = voltage_for(voltages, [found[index] for index in range(3)], target)
        tuning_hz = np.array([found.get(index, np.nan) for index in range(3)])
    return {"vmid": middle, "bands": frequencies, "band": band, "codes": codes, "voltages": voltages,
            "tuning": tuning_hz, "vctl": volts, "gain": gain, "cpu": cpu_total}


def settled_point(corner, folder, target, found, kind):
    """A settled lock point moved to another deck by one point there; the lock point on that deck.

    The point runs on the other deck at found's vctl, after the ring's start-up drift.
    found's tuning points are scaled by the ratio of its frequency to the target, which
    found's fit gives there, and the vctl and the gain are read from the scaled points:
    the decks differ by a fraction of a percent, which scales with the ring's frequency.
    """
    band = found["band"]
    frequency, cpu = fixed_vctl(corner, folder, found["vctl"], [band], [MEASURE_S],
                                f"tuning_{kind.__name__.lower()}_band{band}", SETTLED_START_S, kind)
    ratio = frequency[0] / target
    if not 0.9 < ratio < 1.1:
        raise waveform.MeasurementError(f"the {kind.__name__.lower()} deck runs at {frequency[0]:.4g} Hz where the "
                                        f"lock point gives {target:.4g} Hz")
    tuning_hz = np.asarray(found["tuning"], dtype=float) * ratio
    volts, gain = voltage_for(found["voltages"], tuning_hz, target)
    return {**found, "tuning": tuning_hz, "vctl": volts, "gain": gain, "ratio": ratio, "cpu": cpu}
