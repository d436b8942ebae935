"""Divided clocks for the logic bench"""

import json

import numpy as np

from model import LoopParameters

BANDS = 8
VMID = 0.75


def load_parameters(path):
    """Loop values from a JSON file of LoopParameters fields, with each band as [vctl list, Hz list]."""
    with open(path) as handle:
        fields = json.load(handle)
    fields["bands"] = [tuple(band) for band in fields["bands"]]
    if fields.get("charge") is not None:
        fields["charge"] = tuple(fields["charge"])
    return LoopParameters(**fields)


def nominal_parameters():
    """Loop values near the typical corner, for the bench run outside the corners.

    Each band runs at 1300 MHz times 0.82 to the power of its code at vmid, and its
    frequency falls in proportion to the load's overdrive of 0.45 V there.
    """
    vctl = np.linspace(0.35, 1.15, 9)
    bands = [(vctl, 1300e6 * 0.82 ** code * (1.2 - vctl) / 0.45) for code in range(BANDS)]
    return LoopParameters(icp=16e-6, r=5.5e3, c1=64e-12, c2=3e-12, bands=bands, vmid=VMID, window=0.3)


def least_reach_parameters(code, vmid_hz):
    """Loop values with band code at vmid_hz at vmid and the least reach of the window at any corner.

    Every band falls linearly from 1.48 times its vmid frequency at the bottom of the
    window to 0.52 times at the top (band 0 at fast and band 7 at slow rise and fall
    least), and the bands lie 0.82 apart.
    """
    vctl = np.linspace(0.35, 1.15, 9)
    slope = (1.48 - 0.52) / 0.6
    bands = [(vctl, vmid_hz * 0.82 ** (band - code) * (1 - slope * (vctl - VMID))) for band in range(BANDS)]
    return LoopParameters(icp=16e-6, r=5.5e3, c1=64e-12, c2=3e-12, bands=bands, vmid=VMID, window=0.3)


def counted_divider(count, reference_hz=50e6):
    """A fixed divided clock that gives count edges in every 64 reference cycles.

    Its edges keep at least half of 1/count of a reference period from every
    reference edge, so each count is exact.
    """
    frequency = count / 64 * reference_hz
    return IdealDivider(frequency, (1 + 0.5 / count) / reference_hz)


class IdealDivider:
    """A divided clock of a fixed frequency that ignores the logic's controls.

    It answers the loop model's calls, so the bench drives it as it drives the model.
    """

    def __init__(self, frequency_hz, first_edge_s):
        self.period = 1.0 / frequency_hz
        self.origin = first_edge_s
        self.count = 0
        self.time = 0.0

    def retune(self, frequency_hz):
        """Run at frequency_hz from the next edge on."""
        self.origin += (self.count - 1) * self.period
        self.count = 1
        self.period = 1.0 / frequency_hz

    def set_band(self, code):
        pass

    def set_divide(self, divide):
        pass

    def set_preset(self, on):
        pass

    def set_pfd_enable(self, on):
        pass

    def advance(self, stop):
        edges = []
        while self.origin + self.count * self.period <= stop:
            edges.append(self.origin + self.count * self.period)
            self.count += 1
        self.time = stop
        return np.array(edges)
