"""The logic's band search rule"""

import math

import numpy as np

from eggtap import waveform

BANDS = 8
# reference cycles a count, and the count at which a trial bit is kept
SEARCH_WINDOW = 64
SEARCH_KEEP = 65


def band_table(frequencies, target):
    """Every band's frequency at vmid, checked to fall with the code, and a positive target."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size != BANDS:
        raise waveform.MeasurementError(f"the band search needs {BANDS} band frequencies, got {frequencies.size}")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise waveform.MeasurementError("a band frequency is not a positive number")
    if np.any(np.diff(frequencies) >= 0):
        raise waveform.MeasurementError("band frequencies must fall as the code rises")
    if not math.isfinite(target) or target <= 0:
        raise waveform.MeasurementError(f"target {target!r} is not a positive frequency")
    return frequencies


def search_bands(frequencies, target):
    """Band codes that the logic's search can end on for a target, from every band's frequency at vmid.

    The search counts divided edges over SEARCH_WINDOW reference cycles, SEARCH_WINDOW
    times the band's frequency over the target, read one edge low or high by where
    the window falls, and keeps a trial bit at a count of SEARCH_KEEP or more, from
    code 4 in three steps. A count between SEARCH_KEEP - 1 and SEARCH_KEEP can read
    either way, so both branches are followed there. Returns the codes in order: one
    code where no trial count lies in between.
    """
    frequencies = band_table(frequencies, target)
    codes = {0}
    for bit in (4, 2, 1):
        following = set()
        for code in codes:
            count = SEARCH_WINDOW * frequencies[code | bit] / target
            if count > SEARCH_KEEP - 1:
                following.add(code | bit)
            if count < SEARCH_KEEP:
                following.add(code)
        codes = following
    return sorted(codes)
