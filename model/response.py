"""Small-signal loop response"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from model.parameters import finite, not_negative, positive


@dataclass
class LoopResponse:
    """Open and closed loop of a charge-pump PLL with a series R C1 and ripple C2 filter."""

    icp: float
    r: float
    c1: float
    c2: float
    kvco_hz_per_v: float
    divide: float
    reference_hz: float
    charge_gain: float = 1.0
    lag_s: float = 0.0
    direct_share: float = 0.0

    def impedance(self, s):
        """Filter impedance seen by the pump current."""
        branch = self.r + 1 / (s * self.c1)
        return branch / (1 + s * self.c2 * branch)

    def open_loop(self, hz):
        """Open-loop gain at hz, with half a reference period of sampling delay and the ring's lag behind vctl."""
        s = 2j * np.pi * np.asarray(hz, dtype=float)
        detector = self.charge_gain * self.icp / (2 * np.pi)
        oscillator = 2 * np.pi * abs(self.kvco_hz_per_v) / s * self.control(s)
        delay = np.exp(-s / (2 * self.reference_hz))
        return detector * self.impedance(s) * oscillator / self.divide * delay

    def control(self, s):
        """Ring frequency over vctl relative to K_vco: a direct share at once, the rest through one pole."""
        return (1 + s * self.direct_share * self.lag_s) / (1 + s * self.lag_s)

    def closed_loop(self, hz):
        """Output phase over reference phase at hz."""
        gain = self.open_loop(hz)
        return self.divide * gain / (1 + gain)

    @property
    def unity_gain_hz(self):
        """Frequency at which the open-loop gain falls to one."""
        return log_root(lambda hz: abs(self.open_loop(hz)) - 1.0, self.reference_hz)

    @property
    def phase_margin_deg(self):
        """180 degrees plus the open-loop phase at the unity-gain frequency.

        The open-loop phase of this loop lies between -270 and -90 degrees, so an angle
        that numpy returns above zero has wrapped and is moved down a turn.
        """
        angle = float(np.angle(self.open_loop(self.unity_gain_hz)))
        if angle > 0:
            angle -= 2 * math.pi
        return 180.0 + math.degrees(angle)

    @property
    def bandwidth_hz(self):
        """Highest frequency at which the closed loop is 3 dB below its low-frequency gain."""
        corner = self.divide / math.sqrt(2)
        return log_root(lambda hz: abs(self.closed_loop(hz)) - corner, self.reference_hz)


def log_root(function, reference_hz):
    """Highest sign change of function on a log grid from 1 Hz to the reference, refined by bisection."""
    decades = math.log10(reference_hz)
    grid = np.logspace(0.0, decades, int(200 * decades) + 2)
    values = function(grid)
    above = np.nonzero(values > 0)[0]
    if above.size == 0 or above[-1] == grid.size - 1:
        raise ValueError("the loop has no crossing below the reference frequency")
    index = above[-1]
    return brentq(lambda hz: float(function(hz)), grid[index], grid[index + 1], xtol=1e-9, rtol=1e-12)


def loop_response(icp, r, c1, c2, kvco_hz_per_v, divide, reference_hz, charge_gain=1.0, lag_s=0.0,
                  direct_share=0.0):
    """Loop response from its values; C2 and the lag may be zero, the gain's sign is taken as negative feedback."""
    kvco = finite("kvco_hz_per_v", kvco_hz_per_v)
    if kvco == 0:
        raise ValueError("kvco_hz_per_v must not be zero")
    return LoopResponse(icp=positive("icp", icp), r=positive("r", r), c1=positive("c1", c1),
                        c2=not_negative("c2", c2), kvco_hz_per_v=kvco, divide=positive("divide", divide),
                        reference_hz=positive("reference_hz", reference_hz),
                        charge_gain=positive("charge_gain", charge_gain), lag_s=not_negative("lag_s", lag_s),
                        direct_share=share("direct_share", direct_share))


def share(name, value):
    """A finite number from -1 to 1, or ValueError."""
    number = finite(name, value)
    if not -1 <= number <= 1:
        raise ValueError(f"{name} must lie from -1 to 1, got {number!r}")
    return number


def response_of(arguments, keywords):
    """A LoopResponse passed in, or one made from loop_response's arguments."""
    if len(arguments) == 1 and not keywords and isinstance(arguments[0], LoopResponse):
        return arguments[0]
    return loop_response(*arguments, **keywords)


def bandwidth_hz(*arguments, **keywords):
    """Closed-loop -3 dB frequency, from a LoopResponse or from loop_response's arguments."""
    return response_of(arguments, keywords).bandwidth_hz


def phase_margin_deg(*arguments, **keywords):
    """Phase margin with the sampling delay, from a LoopResponse or from loop_response's arguments."""
    return response_of(arguments, keywords).phase_margin_deg


def unity_gain_hz(*arguments, **keywords):
    """Open-loop unity-gain frequency, from a LoopResponse or from loop_response's arguments."""
    return response_of(arguments, keywords).unity_gain_hz
