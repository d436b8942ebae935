"""Band bank plate levels"""

import numpy as np

from eggtap.waveform import MeasurementError

NODES = 8
BITS = 3


def plate(node, bit, ring="xring"):
    """Bottom plate net of one band bit on one ring node."""
    return f"{ring}.c{node}_{bit}"


def off_bits(code):
    """Band bits that a code holds off."""
    if not 0 <= code < 1 << BITS:
        raise MeasurementError(f"no band code {code}")
    return [bit for bit in range(BITS) if not (code >> bit) & 1]


def opened_bits(previous, code):
    """Band bits that a step from previous to code turns off."""
    return [bit for bit in off_bits(code) if bit not in off_bits(previous)]


def mean_between(time, signal, first, last):
    """Time average of a signal from first to last, interpolated at both ends."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasurementError("time and signal must be equal arrays of two points or more")
    if not time[0] <= first < last <= time[-1]:
        raise MeasurementError(f"{first:.4e} to {last:.4e} s lies outside the run, {time[0]:.4e} to {time[-1]:.4e} s")
    inside = (time > first) & (time < last)
    points = np.concatenate([[first], time[inside], [last]])
    values = np.interp(points, time, signal)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (last - first))


def whole_periods(edges, start, stop):
    """First and last edge between start and stop, so that a mean covers whole periods."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 2:
        raise MeasurementError(f"{inside.size} edges between {start:.4e} and {stop:.4e} s")
    return float(inside[0]), float(inside[-1])


def levels(table, code, first, last, ring="xring"):
    """Each off plate's mean and lowest value, and its mean less its node's, from first to last.

    table holds time and v() of every ring node and plate. Returns a dictionary keyed
    by (node, bit) with mean, low and offset in volts.
    """
    time = np.asarray(table["time"], dtype=float)
    window = (time >= first) & (time <= last)
    found = {}
    for bit in off_bits(code):
        for node in range(NODES):
            try:
                voltage = table[f"v({plate(node, bit, ring)})"]
                level = table[f"v({ring}.n{node})"]
            except KeyError as missing:
                raise MeasurementError(f"the run saved no {missing}") from None
            mean = mean_between(time, voltage, first, last)
            found[(node, bit)] = {"mean": mean, "low": float(np.min(np.asarray(voltage)[window])),
                                  "offset": mean - mean_between(time, level, first, last)}
    if not found:
        raise MeasurementError(f"band code {code} holds no plate off")
    return found


def lowest(found):
    """The off plate that reaches lowest, as ((node, bit), volts)."""
    if not found:
        raise MeasurementError("no plate levels")
    key = min(found, key=lambda key: found[key]["low"])
    return key, found[key]["low"]


def pair_difference(found):
    """The largest difference of mean level between the plates of complementary nodes, as ((node, bit), volts).

    The difference is the plate on node k less the plate of the same bit on node k + 4.
    """
    differences = {}
    for (node, bit), level in found.items():
        if node < NODES // 2:
            other = found.get((node + NODES // 2, bit))
            if other is None:
                raise MeasurementError(f"no level for the plate of bit {bit} on node {node + NODES // 2}")
            differences[(node, bit)] = level["mean"] - other["mean"]
    if not differences:
        raise MeasurementError("no pair of complementary plates")
    key = max(differences, key=lambda key: abs(differences[key]))
    return key, differences[key]


def largest_offset(found):
    """The off plate whose mean lies furthest from its node's mean, as ((node, bit), volts)."""
    if not found:
        raise MeasurementError("no plate levels")
    key = max(found, key=lambda key: abs(found[key]["offset"]))
    return key, found[key]["offset"]
