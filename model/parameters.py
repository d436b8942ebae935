"""Loop parameters"""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq


def positive(name, value):
    """A finite number above zero, or ValueError."""
    number = finite(name, value)
    if number <= 0:
        raise ValueError(f"{name} must be above zero, got {number!r}")
    return number


def not_negative(name, value):
    """A finite number at or above zero, or ValueError."""
    number = finite(name, value)
    if number < 0:
        raise ValueError(f"{name} must not be negative, got {number!r}")
    return number


def finite(name, value):
    """A finite real number, or ValueError."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {number!r}")
    return number


def points(name, xs, ys):
    """Two matching rows of two or more finite values, sorted by the first row."""
    try:
        xs = np.asarray(xs, dtype=float).ravel()
        ys = np.asarray(ys, dtype=float).ravel()
    except (TypeError, ValueError):
        raise ValueError(f"{name} must hold numbers") from None
    if xs.size != ys.size:
        raise ValueError(f"{name} has {xs.size} abscissae but {ys.size} values")
    if xs.size < 2:
        raise ValueError(f"{name} needs two points or more, got {xs.size}")
    if not (np.all(np.isfinite(xs)) and np.all(np.isfinite(ys))):
        raise ValueError(f"{name} holds a value that is not finite")
    order = np.argsort(xs, kind="stable")
    xs, ys = xs[order], ys[order]
    if np.any(np.diff(xs) <= 0):
        raise ValueError(f"{name} repeats an abscissa")
    return xs, ys


class TuningCurve:
    """Ring frequency against vctl for one band, falling as vctl rises."""

    def __init__(self, vctl_points, frequency_points, name="band"):
        self.vctl, self.hz = points(name, vctl_points, frequency_points)
        if np.any(self.hz <= 0):
            raise ValueError(f"{name} holds a frequency that is not above zero")
        if np.any(np.diff(self.hz) >= 0):
            raise ValueError(f"{name} must fall in frequency as vctl rises")
        self.shape = PchipInterpolator(self.vctl, self.hz, extrapolate=False)
        self.slope = self.shape.derivative()
        self.low_slope = float(self.slope(self.vctl[0]))
        self.high_slope = float(self.slope(self.vctl[-1]))

        # keep the ring running where a far extrapolation would stop it
        self.floor = 0.01 * float(self.hz.min())

    def __call__(self, vctl):
        """Frequency in Hz at vctl, extended past the table along its end slopes."""
        vctl = np.asarray(vctl, dtype=float)
        inside = np.clip(vctl, self.vctl[0], self.vctl[-1])
        piece = np.clip(np.searchsorted(self.vctl, inside, side="right") - 1, 0, self.vctl.size - 2)
        step = inside - self.vctl[piece]
        cubic, square, linear, constant = self.shape.c[:, piece]
        hz = ((cubic * step + square) * step + linear) * step + constant
        hz = hz + np.where(vctl < self.vctl[0], self.low_slope, self.high_slope) * (vctl - inside)
        return np.maximum(hz, self.floor)

    def gain(self, vctl):
        """K_vco in Hz/V at vctl (negative)."""
        inside = min(max(float(vctl), self.vctl[0]), self.vctl[-1])
        return float(self.slope(inside))

    def vctl_for(self, hz, low, high):
        """vctl in [low, high] at which the band runs at hz, or None where it cannot."""
        top, bottom = float(self(low)), float(self(high))
        if not bottom <= hz <= top:
            return None
        if hz == top:
            return low
        return brentq(lambda volts: float(self(volts)) - hz, low, high, xtol=1e-12, rtol=1e-12)


class ChargeCurve:
    """Net charge drawn from vctl per compare against the feedback edge's lag behind the reference."""

    def __init__(self, offsets, charges, icp):
        self.offset, self.charge = points("charge table", offsets, charges)
        if np.any(np.diff(self.charge) <= 0):
            raise ValueError("charge table must rise with the offset, because a later feedback edge "
                             "must draw more charge from vctl")
        self.icp = icp

    def __call__(self, offset):
        """Charge in C drawn from vctl for a feedback edge offset seconds after the reference edge."""
        return self.icp * offset + self.excess(offset)

    def excess(self, offset):
        """Charge beyond the pump current times the offset, held at the table's end values outside it."""
        return float(np.interp(offset, self.offset, self.charge - self.icp * self.offset))

    def gain(self):
        """Slope at zero offset over the pump current."""
        index = int(np.clip(np.searchsorted(self.offset, 0.0), 1, self.offset.size - 1))
        span = self.offset[index] - self.offset[index - 1]
        return float((self.charge[index] - self.charge[index - 1]) / span / self.icp)


@dataclass
class LoopParameters:
    """Filter, pump, PFD, divider and tuning values of one corner, and the lag of the ring behind vctl."""

    icp: float
    r: float
    c1: float
    c2: float
    bands: list
    charge: tuple = None
    vmid: float = 0.75
    window: float = 0.3
    reset_s: float = 150e-12
    pfd_delay_s: float = 0.0
    divider_delay_s: float = 0.0
    lag_s: float = 0.0
    direct_share: float = 0.0
    bottom: float = None
    top: float = None
    curves: list = field(init=False, repr=False)
    pump: ChargeCurve = field(init=False, repr=False)

    def __post_init__(self):
        self.icp = positive("icp", self.icp)
        self.r = positive("r", self.r)
        self.c1 = positive("c1", self.c1)
        self.c2 = positive("c2", self.c2)
        self.vmid = finite("vmid", self.vmid)
        self.window = positive("window", self.window)
        self.reset_s = not_negative("reset_s", self.reset_s)
        self.pfd_delay_s = not_negative("pfd_delay_s", self.pfd_delay_s)
        self.divider_delay_s = not_negative("divider_delay_s", self.divider_delay_s)
        self.lag_s = not_negative("lag_s", self.lag_s)
        self.direct_share = finite("direct_share", self.direct_share)
        if not -1 <= self.direct_share <= 1:
            raise ValueError(f"direct_share must lie from -1 to 1, got {self.direct_share!r}")

        # window ends, vmid less and plus window unless measured
        self.bottom = self.vmid - self.window if self.bottom is None else finite("bottom", self.bottom)
        self.top = self.vmid + self.window if self.top is None else finite("top", self.top)
        if not self.bottom < self.vmid < self.top:
            raise ValueError(f"the window from {self.bottom!r} to {self.top!r} V must hold vmid {self.vmid!r} V")
        if self.bands is None or len(self.bands) == 0:
            raise ValueError("bands must hold one tuning curve or more")
        self.curves = []
        for code, band in enumerate(self.bands):
            try:
                vctl_points, frequency_points = band
            except (TypeError, ValueError):
                raise ValueError(f"band {code} must be a pair (vctl points, frequency points)") from None
            self.curves.append(TuningCurve(vctl_points, frequency_points, f"band {code}"))
        if self.charge is None:
            self.pump = None
        else:
            try:
                offsets, charges = self.charge
            except (TypeError, ValueError):
                raise ValueError("charge must be a pair (offset points, charge points) or None") from None
            self.pump = ChargeCurve(offsets, charges, self.icp)

    @property
    def low(self):
        """Lowest vctl the pump can reach."""
        return self.bottom

    @property
    def high(self):
        """Highest vctl the pump can reach."""
        return self.top

    def seen(self, vctl, lagged):
        """The control voltage that sets the ring's frequency: a direct share of vctl, the rest through the lag."""
        if self.lag_s == 0:
            return vctl
        return self.direct_share * vctl + (1 - self.direct_share) * lagged

    def charge_gain(self):
        """Near-lock charge slope over I_cp (1 for the ideal pump)."""
        return 1.0 if self.pump is None else self.pump.gain()

    def excess_charge(self, offset):
        """Charge drawn beyond I_cp times the offset for one compare."""
        return 0.0 if self.pump is None else self.pump.excess(offset)
