"""Edge-by-edge charge-pump loop"""

import bisect
import math
import operator

import numpy as np

from model.filter import Segment
from model.parameters import LoopParameters, finite, positive

# A pump pushing vctl within this of a window edge is taken to be at it
AT_LIMIT_V = 1e-9
# The lagged copy of vctl is taken to have settled within this of vctl
SETTLED_V = 1e-12


class Loop:
    """Integer-N loop stepped from one reference, feedback or reset event to the next."""

    def __init__(self, parameters, reference_hz, divide, band, vctl, phase_cycles=0.0, reference_offset_s=0.0):
        if not isinstance(parameters, LoopParameters):
            raise ValueError("parameters must be a LoopParameters")
        self.p = parameters
        self.reference_hz = positive("reference_hz", reference_hz)
        self.reference_offset_s = finite("reference_offset_s", reference_offset_s)
        self.vctl = finite("vctl", vctl)
        self.node = self.vctl
        self.lagged = self.vctl
        self.phase = finite("phase_cycles", phase_cycles)
        self.time = 0.0
        self.set_divide(divide)
        self.divide = self.next_divide
        self.set_band(band)
        self.preset = False
        self.pfd_enabled = True
        self.up = None
        self.down = None
        self.reset_end = None
        self.reset_current = 0.0
        self.next_reference = self.first_reference_after(0.0)
        self.arrivals = []
        self.feedback = []
        self.returned = 0
        self.compares = []

    # controls
    def set_band(self, code):
        """Switch the ring to band code from now on."""
        code = whole("band", code)
        if not 0 <= code < len(self.p.curves):
            raise ValueError(f"band must be 0 to {len(self.p.curves) - 1}, got {code}")
        self.band = code
        self.curve = self.p.curves[code]

    def set_divide(self, divide):
        """Divide by divide from the next feedback edge on, as a counter that loads at its terminal count."""
        divide = whole("divide", divide)
        if divide < 1:
            raise ValueError(f"divide must be 1 or more, got {divide}")
        self.next_divide = divide

    def set_preset(self, on):
        """Hold vctl and the C1 node at vmid while on."""
        self.preset = bool(on)
        if self.preset:
            self.vctl = self.node = self.p.vmid

    def set_pfd_enable(self, on):
        """Release the PFD, or hold it in reset so that the pump gives no charge."""
        self.pfd_enabled = bool(on)
        if not self.pfd_enabled:
            self.clear_pfd()

    # state
    def frequency(self):
        """Ring frequency in Hz now, set by vctl and its lagged copy."""
        return float(self.curve(self.p.seen(self.vctl, self.lagged)))

    def reference_edge(self, index):
        """Time of reference edge index."""
        return self.reference_offset_s + index / self.reference_hz

    def first_reference_after(self, time):
        """Index of the first reference edge after time."""
        index = math.floor((time - self.reference_offset_s) * self.reference_hz) + 1

        # correct a rounding of the floor either way
        if self.reference_edge(index) <= time:
            index += 1
        elif self.reference_edge(index - 1) > time:
            index -= 1
        return index

    def reference_edges(self):
        """Reference edges from the start up to now."""
        indices = np.arange(self.first_reference_after(0.0), self.next_reference)
        return self.reference_offset_s + indices / self.reference_hz

    def feedback_edges(self):
        """Divider output edges from the start up to now."""
        return np.array(self.feedback[:bisect.bisect_right(self.feedback, self.time)])

    def phase_errors(self):
        """Feedback edge less reference edge at each reference edge so far, NaN where none lies within half a period.

        A reference edge is counted once half a reference period has passed after it, so
        that its nearest feedback edge is known.
        """
        half = 0.5 / self.reference_hz
        reference = self.reference_edges()
        reference = reference[reference <= self.time - half]
        feedback = self.feedback_edges()
        if feedback.size == 0:
            return np.full(reference.size, np.nan)
        after = np.clip(np.searchsorted(feedback, reference), 0, feedback.size - 1)
        before = np.clip(after - 1, 0, feedback.size - 1)
        late = feedback[after] - reference
        early = feedback[before] - reference
        errors = np.where(np.abs(early) < np.abs(late), early, late)
        return np.where(np.abs(errors) < half, errors, np.nan)

    # pump
    def pump_current(self):
        """Current into vctl from the pump now; UP drives the sink."""
        if self.preset or not self.pfd_enabled:
            return 0.0
        if self.reset_end is not None:
            return self.reset_current
        if self.up is not None and self.down is None:
            return -self.p.icp
        if self.down is not None and self.up is None:
            return self.p.icp
        return 0.0

    def segment(self):
        """The filter's trajectory from now while the pump current holds."""
        if self.preset:
            return Segment(self.p.vmid, self.p.vmid, 0.0, self.p, "fixed", self.lagged)
        current = self.pump_current()
        if current > 0 and self.vctl >= self.p.high - AT_LIMIT_V:
            return Segment(max(self.vctl, self.p.high), self.node, current, self.p, "held", self.lagged)
        if current < 0 and self.vctl <= self.p.low + AT_LIMIT_V:
            return Segment(min(self.vctl, self.p.low), self.node, current, self.p, "held", self.lagged)
        return Segment(self.vctl, self.node, current, self.p, "pumped", self.lagged)

    def limit(self, current):
        """The window edge that current pushes vctl towards."""
        return self.p.high if current > 0 else self.p.low

    # PFD
    def clear_pfd(self):
        """Drop both PFD outputs and any reset in progress."""
        self.up = None
        self.down = None
        self.reset_end = None
        self.reset_current = 0.0

    def pfd_edge(self, side):
        """Set UP on a reference edge or DN on a feedback edge; an edge during the reset finds both set and is lost."""
        if not self.pfd_enabled:
            return
        if side == "up" and self.up is None:
            self.up = self.time
        if side == "down" and self.down is None:
            self.down = self.time
        if self.up is not None and self.down is not None:
            self.compare()

    def compare(self):
        """Both outputs are high: start the reset and give the charge beyond I_cp times the offset."""
        offset = self.down - self.up
        excess = self.p.excess_charge(offset)
        self.compares.append((self.time, offset))
        if self.p.reset_s > 0:
            self.reset_end = self.time + self.p.reset_s
            self.reset_current = -excess / self.p.reset_s
            return
        if not self.preset:
            self.vctl -= excess / self.p.c2
        self.clear_pfd()

    # events
    def divider_edge(self):
        """The ring has run N cycles: start the next count and queue the edge for the PFD."""
        self.phase -= self.divide
        self.divide = self.next_divide
        output = self.time + self.p.divider_delay_s
        self.feedback.append(output)
        self.arrivals.append(output + self.p.pfd_delay_s)

    def next_event(self, stop):
        """Time of the next scheduled event, at most stop."""
        events = [stop, self.reference_edge(self.next_reference) + self.p.pfd_delay_s]
        if self.arrivals:
            events.append(self.arrivals[0])
        if self.reset_end is not None:
            events.append(self.reset_end)
        return min(events)

    def run_segment(self, end):
        """Move the filter and ring to end, or to an earlier window edge or divider edge."""
        segment = self.segment()
        duration = end - self.time
        reached_limit = False
        if duration > 0 and segment.mode == "pumped":
            to_limit = segment.time_to_level(self.limit(segment.current), duration)
            if to_limit is not None:
                duration = to_limit
                reached_limit = True
        to_edge = segment.time_to_phase(self.curve, self.divide - self.phase, duration)
        if to_edge is not None:
            duration = to_edge
        self.phase += segment.phase(self.curve, duration) if to_edge is None else self.divide - self.phase
        self.vctl, self.node = (float(value) for value in segment.state(duration))
        if reached_limit and to_edge is None:
            self.vctl = self.limit(segment.current)
        self.lagged = float(segment.lagged(duration))

        # snap the lagged copy onto a settled vctl, so that later held segments skip the quadrature
        if self.p.lag_s == 0 or abs(self.lagged - self.vctl) < SETTLED_V:
            self.lagged = self.vctl
        self.time = end if duration == end - self.time else self.time + duration
        if to_edge is not None:
            self.divider_edge()

    def handle_events(self):
        """Act on every event due now: reset end, then reference and feedback edges at the PFD."""
        if self.reset_end is not None and self.reset_end <= self.time:
            self.clear_pfd()
        while self.reference_edge(self.next_reference) + self.p.pfd_delay_s <= self.time:
            self.next_reference += 1
            self.pfd_edge("up")
        while self.arrivals and self.arrivals[0] <= self.time:
            self.arrivals.pop(0)
            self.pfd_edge("down")

    def advance(self, stop):
        """Run to stop and return the divider output edges up to stop that no earlier call returned."""
        stop = finite("stop", stop)
        if stop < self.time:
            raise ValueError(f"stop {stop!r} lies before the loop's time {self.time!r}")
        start = self.time
        top = float(self.curve(min(self.vctl, self.node, self.lagged, self.p.low) - 1.0))
        budget = int(64 * (stop - start) * (self.reference_hz + top / self.divide)) + 1000
        for _ in range(budget):
            if self.phase >= self.divide:
                self.divider_edge()
            self.handle_events()
            if self.time >= stop:
                break
            self.run_segment(self.next_event(stop))
        else:
            raise RuntimeError(f"loop took more than {budget} events to reach {stop!r} s")

        # count returned edges rather than compare times, because an edge found at the loop's
        # time lands exactly on the previous stop
        last = bisect.bisect_right(self.feedback, stop, lo=self.returned)
        edges = np.array(self.feedback[self.returned:last])
        self.returned = last
        return edges


def whole(name, value):
    """An integer, or ValueError."""
    try:
        return operator.index(value)
    except TypeError:
        if isinstance(value, float) and value.is_integer():
            return int(value)
        raise ValueError(f"{name} must be a whole number, got {value!r}") from None
