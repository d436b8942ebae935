"""Waveform measurements"""

import numpy as np


class MeasurementError(RuntimeError):
    """A waveform that cannot give the figure asked of it."""


def read_table(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            if not header:
                raise MeasurementError(f"{path} is empty")
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not header or data.size == 0:
        raise MeasurementError(f"{path} holds no data")
    if data.shape[1] != len(header):
        raise MeasurementError(f"{path}: {len(header)} names for {data.shape[1]} columns")
    columns = {}
    for name in ["time"] + list(names):
        if name not in header:
            raise MeasurementError(f"{path} has no column {name}")
        columns[name] = data[:, header.index(name)]
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds values that are not finite")
    if np.any(np.diff(columns["time"]) <= 0):
        raise MeasurementError(f"{path}: time does not rise")
    return columns


def rising_edges(time, signal, threshold):
    """Times at which signal crosses threshold upwards, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasurementError("time and signal must be equal arrays of two points or more")
    below = signal[:-1] < threshold
    above = signal[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(time, signal, threshold):
    """Times at which signal crosses threshold downwards."""
    return rising_edges(time, -np.asarray(signal, dtype=float), -threshold)


def mean_period(edges, count=None):
    """Mean period over the last count intervals of a train of edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasurementError("fewer than two edges")
    if count is not None:
        if edges.size < count + 1:
            raise MeasurementError(f"{edges.size} edges for {count} periods")
        edges = edges[-(count + 1):]
    return (edges[-1] - edges[0]) / (edges.size - 1)


def phase_errors(reference, feedback, period):
    """Feedback edge less reference edge for each reference edge.

    Positive means the reference is ahead. Each reference edge takes the
    feedback edge nearest to it; one that has none within half a period
    ends the list, because the loop has slipped a cycle there.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if period <= 0:
        raise MeasurementError("period must be positive")
    if reference.size == 0 or feedback.size == 0:
        raise MeasurementError("no reference or no feedback edges")
    errors = []
    for edge in reference:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) >= period / 2:
            break
        errors.append(nearest - edge)
    return np.array(errors)


def whole_run(errors, edges, label):
    """The phase errors of a run made for a number of edges, which must give exactly that many.

    A run gives fewer where the loop slipped a cycle, since the errors stop there, or
    where the run stopped early.
    """
    errors = finite_list(errors, label)
    if errors.size != edges:
        raise MeasurementError(f"{label}: {errors.size} phase errors from a run made for {edges}; "
                               "the loop slipped a cycle or the run stopped early")
    return errors


def agreement(modelled, measured):
    """Largest difference of modelled from measured phase errors, edge by edge, over the first measured error.

    Returns the share and the edge at which it lies.
    """
    measured = finite_list(measured, "measured phase errors")
    modelled = finite_list(modelled, "modelled phase errors")
    if modelled.size != measured.size:
        raise MeasurementError(f"{modelled.size} modelled phase errors against {measured.size} measured")
    if measured[0] == 0:
        raise MeasurementError("the first measured phase error is zero, so no share can be taken of it")
    difference = np.abs(modelled - measured)
    worst = int(np.argmax(difference))
    return float(difference[worst] / abs(measured[0])), worst


def largest(figures):
    """Name and value of the largest of named figures; the first named wins a tie."""
    if not figures:
        raise MeasurementError("no figures to compare")
    values = {name: float(value) for name, value in figures.items()}
    if not all(np.isfinite(value) for value in values.values()):
        raise MeasurementError(f"a figure is not finite: {values}")
    name = max(values, key=values.get)
    return name, values[name]


def finite_list(values, label):
    """A one-dimensional list of one finite number or more."""
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{label}: not numbers") from None
    if values.ndim != 1 or values.size == 0:
        raise MeasurementError(f"{label}: one list of one value or more needed, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{label}: values that are not finite")
    return values


def average_power(time, voltage, current, start, stop):
    """Mean of voltage times current drawn, between start and stop, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start} to {stop} lies outside the run")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    power = np.interp(grid, time, np.asarray(voltage, dtype=float) * np.asarray(current, dtype=float))
    return np.trapezoid(power, grid) / (stop - start)


def fundamental(time, signal, frequency, start):
    """Amplitude of the component at frequency over one period from start, with the linear trend removed."""
    time = np.asarray(time, dtype=float)
    period = 1 / frequency
    stop = start + period
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"period from {start} lies outside the run")
    grid = np.linspace(start, stop, 2001)
    values = np.interp(grid, time, np.asarray(signal, dtype=float))
    values = values - (values[0] + (values[-1] - values[0]) * (grid - start) / period)
    phasor = np.trapezoid(values * np.exp(-2j * np.pi * frequency * (grid - start)), grid) * 2 / period
    return float(abs(phasor))


def samples_at(time, signal, instants):
    """Signal interpolated at the given instants, each inside the run."""
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0 or instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasurementError("sampling instants outside the run")
    return np.interp(instants, time, np.asarray(signal, dtype=float))


def change_across(time, signal, instant, before, after):
    """Change of signal from before ahead of instant to after past it."""
    levels = samples_at(time, signal, [instant - before, instant + after])
    return float(levels[1] - levels[0])


def counts_between(edges, frames):
    """Number of edges after each frame edge up to and including the next."""
    edges = np.asarray(edges, dtype=float)
    frames = np.asarray(frames, dtype=float)
    if frames.size < 2:
        raise MeasurementError("fewer than two frame edges")
    return np.array([np.count_nonzero((edges > low) & (edges <= high)) for low, high in zip(frames, frames[1:])])


def spacing_errors(edges, period=None):
    """Mean interval from each phase's rising edge to the next phase's, less one share of the period.

    edges holds one array of rising-edge times for each phase in order; the last
    interval runs from the last phase to the first phase's next edge. Each interval
    is averaged over every whole cycle from the first phase's edges. The period is
    the mean period of the first phase unless given.
    """
    trains = [np.asarray(train, dtype=float) for train in edges]
    if len(trains) < 2:
        raise MeasurementError("need two phases or more")
    if any(train.size < 2 for train in trains):
        raise MeasurementError("every phase needs two edges or more")
    if period is None:
        period = mean_period(trains[0])
    if not np.isfinite(period) or period <= 0:
        raise MeasurementError("period must be positive")
    cycles = []
    for start in trains[0][:-1]:
        chain = [start]
        for train in trains[1:] + [trains[0]]:
            later = train[train > chain[-1]]
            if later.size == 0:
                break
            chain.append(later[0])
        if len(chain) == len(trains) + 1:
            cycles.append(np.diff(chain))
    if not cycles:
        raise MeasurementError("no whole cycle of all phases")
    intervals = np.array(cycles)
    if np.any(intervals > period / 2):
        raise MeasurementError("an interval exceeds half a period, so a phase is missing or out of order")
    return intervals.mean(axis=0) - period / len(trains)


def differential_edges(time, positive, negative):
    """Times at which positive crosses above negative."""
    return rising_edges(time, np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float), 0.0)


def duty_cycle(time, signal, threshold, start, stop):
    """Mean share of each whole period from start to stop that signal spends above threshold."""
    rising = rising_edges(time, signal, threshold)
    falling = falling_edges(time, signal, threshold)
    rising = rising[(rising >= start) & (rising <= stop)]
    shares = []
    for begin, end in zip(rising, rising[1:]):
        inside = falling[(falling > begin) & (falling < end)]
        if inside.size != 1:
            raise MeasurementError(f"{inside.size} falling edges in the period from {begin:.4e} s")
        shares.append((inside[0] - begin) / (end - begin))
    if not shares:
        raise MeasurementError(f"no whole period from {start:.4e} to {stop:.4e} s")
    return float(np.mean(shares))


def divider_counts(time, clock, output, threshold, windows, minimum):
    """Clock rising edges in each settled output period of each window, one array a window.

    windows holds (start, stop, skipped): an output period is counted when both of
    its rising edges lie from start to stop, after the first skipped such periods. So
    the period that holds start, in which the ratio changed, is never counted. Each
    window must give minimum periods or more.
    """
    time = finite_list(time, "time")
    clock = finite_list(clock, "clock")
    output = finite_list(output, "divider output")
    if not time.size == clock.size == output.size:
        raise MeasurementError(f"{time.size} times for {clock.size} clock and {output.size} output values")
    clock_edges = rising_edges(time, clock, threshold)
    output_edges = rising_edges(time, output, threshold)
    counts = []
    for start, stop, skipped in windows:
        inside = output_edges[(output_edges >= start) & (output_edges <= stop)]
        periods = counts_between(clock_edges, inside)[skipped:] if inside.size >= 2 else np.array([], dtype=int)
        if periods.size < minimum:
            raise MeasurementError(f"{periods.size} settled output periods from {start:.4e} to {stop:.4e} s, "
                                   f"fewer than {minimum}")
        counts.append(periods)
    if not counts:
        raise MeasurementError("no window to count in")
    return counts


def miscounts(counts, ratios):
    """Number of counted periods, over every window, that are not exactly the window's ratio."""
    if len(counts) != len(ratios) or not counts:
        raise MeasurementError(f"{len(counts)} windows of counts for {len(ratios)} ratios")
    return sum(int(np.count_nonzero(np.asarray(periods) != ratio)) for periods, ratio in zip(counts, ratios))


def worst_count(counts, ratios):
    """The counted period furthest from its ratio, as (ratio, count); the first met wins a tie."""
    if len(counts) != len(ratios) or not counts:
        raise MeasurementError(f"{len(counts)} windows of counts for {len(ratios)} ratios")
    worst = None
    for periods, ratio in zip(counts, ratios):
        for count in np.asarray(periods, dtype=int):
            if worst is None or abs(count - ratio) > abs(worst[1] - worst[0]):
                worst = (ratio, int(count))
    if worst is None:
        raise MeasurementError("no counted period")
    return worst
