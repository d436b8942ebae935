"""Tuning-curve figures"""

from dataclasses import dataclass

import numpy as np

from eggtap.characterise import require_band_order, voltage_for
from eggtap.waveform import MeasurementError


@dataclass
class Coverage:
    low: float
    high: float
    overlaps: list


def coverage(curves, voltages=None):
    """Range and adjacent-band overlap of tuning curves, one row a band in code order.

    Each row holds f at the same vctl points (voltages, for the messages), and the bands
    must fall with the code at every point. Overlap of bands k and k+1 is the upper edge
    of k+1 less the lower edge of k, over the lower edge of k, in percent.
    """
    try:
        curves = np.asarray(curves, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"tuning curves are not a table of frequencies: {error}") from None
    if curves.ndim != 2 or curves.shape[0] < 2 or curves.shape[1] < 2:
        raise MeasurementError("need two bands or more of two points or more")
    if not np.all(np.isfinite(curves)) or np.any(curves <= 0):
        raise MeasurementError("tuning curves hold a value that is not a positive frequency")
    if voltages is None:
        voltages = [None] * curves.shape[1]
    elif len(voltages) != curves.shape[1]:
        raise MeasurementError(f"{len(voltages)} voltages for tuning curves of {curves.shape[1]} points")
    for point, volts in enumerate(voltages):
        where = f"at vctl {volts:.3f} V" if volts is not None else f"at tuning point {point}"
        require_band_order(curves[:, point], where)
    upper = curves.max(axis=1)
    lower = curves.min(axis=1)
    overlaps = [100 * (upper[band + 1] - lower[band]) / lower[band] for band in range(curves.shape[0] - 1)]
    return Coverage(low=float(lower.min()), high=float(upper.max()), overlaps=overlaps)


def gain_at(voltages, curves, target):
    """Band whose curve reaches target nearest the window's middle, the vctl there and the local gain."""
    voltages = np.asarray(voltages, dtype=float)
    middle = voltages.mean()
    best = None
    for band, curve in enumerate(np.asarray(curves, dtype=float)):
        if not curve.min() <= target <= curve.max():
            continue
        volts, gain = voltage_for(voltages, curve, target)
        if best is None or abs(volts - middle) < abs(best[1] - middle):
            best = (band, volts, gain)
    if best is None:
        raise MeasurementError(f"no band reaches {target / 1e6:.1f} MHz")
    return best
