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


def held(level, node, elapsed, r, c1):
    """vctl and the C1 node while the pump holds vctl at level and C1 charges towards it through R."""
    return np.full_like(np.asarray(elapsed, dtype=float), level), level + (node - level) * np.exp(-elapsed / (r * c1))


class Segment:
    """Exact vctl trajectory over an interval of constant pump current."""

    def __init__(self, vctl, node, current, parameters, mode):
        self.vctl0 = vctl
        self.node0 = node
        self.current = current
        self.p = parameters
        self.mode = mode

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

    def phase(self, curve, elapsed):
        """Ring cycles run in elapsed seconds, by Gauss-Legendre quadrature along the exact vctl."""
        if self.mode != "pumped":
            return float(curve(self.vctl0)) * elapsed
        span = 2 * time_constant(self.p.r, self.p.c1, self.p.c2)
        pieces = max(1, int(np.ceil(elapsed / span)))
        edges = np.linspace(0.0, elapsed, pieces + 1)
        middles = 0.5 * (edges[1:] + edges[:-1])
        halves = 0.5 * (edges[1:] - edges[:-1])
        times = (middles[:, None] + halves[:, None] * GAUSS_NODES[None, :]).ravel()
        weights = (halves[:, None] * GAUSS_WEIGHTS[None, :]).ravel()
        return float(np.dot(weights, curve(self.vctl(times))))

    def time_to_phase(self, curve, cycles, duration):
        """Seconds until the ring has run cycles, or None if it takes longer than duration."""
        if cycles <= 0:
            return 0.0
        if self.mode != "pumped":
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
