"""Loop filter trajectories"""

import numpy as np
from scipy.optimize import brentq

GAUSS_NODES, GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(24)


def time_constant(r, c1, c2):
    """Pole time constant R C1 C2 / (C1 + C2) of the ripple capacitor against the series branch."""
    return r * c1 * c2 / (c1 + c2)


def pumped(vctl, node, current, elapsed, r, c1, c2):
    """vctl and the C1 node after elapsed seconds of constant current into vctl, in closed form."""
    total = c1 + c2
    charge = c1 * node + c2 * vctl + current * elapsed
    settled = current * r * c1 / total
    difference = settled + (vctl - node - settled) * np.exp(-elapsed / time_constant(r, c1, c2))
    return (charge + c1 * difference) / total, (charge - c2 * difference) / total


def pumped_terms(vctl, node, current, r, c1, c2):
    """vctl under a constant current as a + b t + c exp(-t / tau), returned as (a, b, c, tau)."""
    total = c1 + c2
    settled = current * r * c1 / total
    constant = (c1 * node + c2 * vctl + c1 * settled) / total
    return constant, current / total, c1 * (vctl - node - settled) / total, time_constant(r, c1, c2)


def lagged(start, terms, lag, elapsed):
    """A first-order lag with time constant lag that starts at start and follows a + b t + c exp(-t / tau)."""
    constant, slope, size, tau = terms
    elapsed = np.asarray(elapsed, dtype=float)
    fading = np.exp(-elapsed / lag)
    value = start * fading + constant * (1 - fading) + slope * (elapsed - lag * (1 - fading))
    if size == 0:
        return value

    rate = 1 / lag - 1 / tau
    if rate == 0:
        return value + size * elapsed / lag * fading

    # use expm1 near tau = lag, where the two exponentials cancel
    near = np.abs(rate * elapsed) < 1e-3
    difference = np.where(near, fading * np.expm1(np.where(near, rate * elapsed, 0.0)),
                          np.exp(-elapsed / tau) - fading)
    return value + size * difference / (rate * lag)


def held(level, node, elapsed, r, c1):
    """vctl and the C1 node while the pump holds vctl at level and C1 charges towards it through R."""
    return np.full_like(np.asarray(elapsed, dtype=float), level), level + (node - level) * np.exp(-elapsed / (r * c1))


class Segment:
    """Exact vctl trajectory over an interval of constant pump current, and the lagged vctl that the ring follows."""

    def __init__(self, vctl, node, current, parameters, mode, lagged_vctl=None):
        self.vctl0 = vctl
        self.node0 = node
        self.current = current
        self.p = parameters
        self.mode = mode
        self.lag = parameters.lag_s
        self.lagged0 = vctl if lagged_vctl is None or self.lag == 0 else lagged_vctl
        if mode == "pumped":
            self.terms = pumped_terms(vctl, node, current, parameters.r, parameters.c1, parameters.c2)
        else:
            self.terms = (vctl, 0.0, 0.0, 1.0)

    def state(self, elapsed):
        """vctl and the C1 node after elapsed seconds."""
        p = self.p
        if self.mode == "fixed":
            elapsed = np.asarray(elapsed, dtype=float)
            return np.full_like(elapsed, self.vctl0), np.full_like(elapsed, self.node0)
        if self.mode == "held":
            return held(self.vctl0, self.node0, elapsed, p.r, p.c1)
        return pumped(self.vctl0, self.node0, self.current, elapsed, p.r, p.c1, p.c2)

    def vctl(self, elapsed):
        """vctl after elapsed seconds."""
        return self.state(elapsed)[0]

    def lagged(self, elapsed):
        """The lagged copy of vctl after elapsed seconds."""
        if self.lag == 0:
            return self.vctl(elapsed)
        return lagged(self.lagged0, self.terms, self.lag, elapsed)

    def seen(self, elapsed):
        """The control voltage that sets the ring's frequency after elapsed seconds."""
        if self.lag == 0:
            return self.vctl(elapsed)
        return self.p.seen(self.vctl(elapsed), self.lagged(elapsed))

    def steady(self):
        """True when the ring's frequency holds over the whole segment."""
        return self.mode != "pumped" and self.lagged0 == self.vctl0

    def phase(self, curve, elapsed):
        """Ring cycles run in elapsed seconds, by Gauss-Legendre quadrature along the exact lagged vctl."""
        if self.steady():
            return float(curve(self.vctl0)) * elapsed
        if self.mode == "pumped":
            span = 2 * time_constant(self.p.r, self.p.c1, self.p.c2)
            if self.lag > 0:
                span = min(span, 2 * self.lag)
            return quadrature(lambda times: curve(self.seen(times)), elapsed, span)

        # integrate only the decaying part, because vctl holds and the lag has settled
        # to double precision within 40 of its time constants
        final = float(curve(self.vctl0))
        settling = min(elapsed, 40 * self.lag)
        return final * elapsed + quadrature(lambda times: curve(self.seen(times)) - final, settling, 2 * self.lag)

    def time_to_phase(self, curve, cycles, duration):
        """Seconds until the ring has run cycles, or None if it takes longer than duration."""
        if cycles <= 0:
            return 0.0
        if self.steady():
            elapsed = cycles / float(curve(self.vctl0))
            return elapsed if elapsed <= duration else None
        if self.phase(curve, duration) < cycles:
            return None
        return brentq(lambda elapsed: self.phase(curve, elapsed) - cycles, 0.0, duration, xtol=1e-18, rtol=1e-15)

    def time_to_level(self, level, duration):
        """Seconds until vctl reaches level while the current pushes it there, or None."""
        if self.mode != "pumped" or self.current == 0:
            return None
        beyond = (self.vctl(duration) - level) * np.sign(self.current)
        if beyond < 0:
            return None
        return brentq(lambda elapsed: float(self.vctl(elapsed)) - level, 0.0, duration, xtol=1e-18, rtol=1e-15)


def quadrature(function, elapsed, span):
    """Integral of function from 0 to elapsed, Gauss-Legendre on pieces no longer than span."""
    pieces = max(1, int(np.ceil(elapsed / span)))
    edges = np.linspace(0.0, elapsed, pieces + 1)
    middles = 0.5 * (edges[1:] + edges[:-1])
    halves = 0.5 * (edges[1:] - edges[:-1])
    times = (middles[:, None] + halves[:, None] * GAUSS_NODES[None, :]).ravel()
    weights = (halves[:, None] * GAUSS_WEIGHTS[None, :]).ravel()
    return float(np.dot(weights, function(times)))
