"""Lock, phase-step and relock runs"""

import numpy as np

from model.loop import Loop
from model.parameters import finite, positive
from model.response import loop_response

LOCK_TOLERANCE_S = 40e-12
LOCK_RUN = 20


def lock_index(errors, tolerance_s=LOCK_TOLERANCE_S, run=LOCK_RUN):
    """First index from which every later error lies within tolerance_s, with run errors or more from it, else None.

    NaN counts as outside, since the model gives NaN at an edge with no partner within
    half a period. An empty, non-numeric or multi-dimensional list raises ValueError.
    """
    tolerance_s = positive("tolerance_s", tolerance_s)
    run = positive("run", run)
    if run != int(run):
        raise ValueError(f"run must be a whole number of cycles, got {run!r}")
    try:
        errors = np.asarray(errors, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("phase errors must be numbers") from None
    if errors.ndim != 1 or errors.size == 0:
        raise ValueError(f"phase errors must be one list of one value or more, got shape {errors.shape}")

    # search back from the last error for the first of those that stay inside
    inside = np.abs(np.nan_to_num(errors, nan=np.inf)) < tolerance_s
    outside = np.nonzero(~inside)[0]
    first = int(outside[-1]) + 1 if outside.size else 0
    if errors.size - first < run:
        return None
    return first


def lock_vctl(parameters, band, divide, reference_hz):
    """vctl within the window at which band runs at divide times the reference, or ValueError."""
    curve = parameters.curves[band]
    target = divide * reference_hz
    vctl = curve.vctl_for(target, parameters.low, parameters.high)
    if vctl is None:
        raise ValueError(f"band {band} cannot reach {target / 1e6:.1f} MHz within "
                         f"{parameters.low:.3f} to {parameters.high:.3f} V")
    return vctl


def response_at_lock(parameters, band, divide, reference_hz):
    """Small-signal response at band's lock point, with K_vco there, the pump's near-lock gain and the ring's lag."""
    vctl = lock_vctl(parameters, band, divide, reference_hz)
    kvco = parameters.curves[band].gain(vctl)
    return loop_response(parameters.icp, parameters.r, parameters.c1, parameters.c2, kvco, divide,
                         reference_hz, parameters.charge_gain(), parameters.lag_s, parameters.direct_share)


def locked_loop(parameters, band, divide, reference_hz, error_s=0.0, start_offset_hz=0.0):
    """A settled loop whose first feedback edge lies error_s after the first reference edge.

    The ring starts start_offset_hz from the lock frequency, with the filter and the
    lag settled at the vctl where its band runs there, so the loop must pull it back.
    """
    offset = finite("start_offset_hz", start_offset_hz)
    vctl = lock_vctl(parameters, band, divide, reference_hz)
    if offset:
        curve = parameters.curves[band]
        vctl = curve.vctl_for(divide * reference_hz + offset, parameters.low, parameters.high)
        if vctl is None:
            raise ValueError(f"band {band} cannot start {offset / 1e6:+.3f} MHz from its lock frequency "
                             f"within vmid +/- {parameters.window} V")
    period = 1 / reference_hz
    phase = divide - parameters.curves[band](vctl) * (period + error_s - parameters.divider_delay_s)
    return Loop(parameters, reference_hz, divide, band, vctl, phase_cycles=float(phase))


def phase_step(parameters, band, divide, reference_hz, error_s, cycles, start_offset_hz=0.0):
    """Phase errors at each reference edge after starting with the feedback edge error_s late.

    The ring starts at its lock point, or start_offset_hz from its lock frequency.
    """
    finite("error_s", error_s)
    cycles = int(positive("cycles", cycles))
    loop = locked_loop(parameters, band, divide, reference_hz, error_s, start_offset_hz)
    loop.advance((cycles + 0.5) / reference_hz)
    return loop.phase_errors()[:cycles]


def relock_index(reference_s, feedback_s, written_s, tolerance_s=LOCK_TOLERANCE_S, run=LOCK_RUN):
    """Reference cycles from the edge that took a write until lock as lock_index has it, else None, and the errors.

    Each reference edge from written_s on takes the divided edge nearest to it, and
    NaN where none lies within half a period, because the loop runs unlocked there.
    The reference edges must be evenly spaced, every divided edge within half a
    period after the last of them must be given, and written_s must be one of them.
    """
    reference = edge_list("reference edges", reference_s)
    feedback = edge_list("divided edges", feedback_s)
    written_s = finite("written_s", written_s)
    if reference.size < 2:
        raise ValueError(f"reference edges: need two or more to give a period, got {reference.size}")
    period = float(np.median(np.diff(reference)))
    if np.any(np.abs(np.diff(reference) - period) > 1e-3 * period):
        raise ValueError("reference edges: not evenly spaced")

    # errors from the edge that took the write
    distance = np.abs(reference - written_s)
    first = int(np.argmin(distance))
    if distance[first] > 1e-3 * period:
        raise ValueError(f"written_s {written_s!r} lies on no reference edge")
    reference = reference[first:]
    after = np.clip(np.searchsorted(feedback, reference), 0, feedback.size - 1)
    before = np.clip(after - 1, 0, feedback.size - 1)
    late = feedback[after] - reference
    early = feedback[before] - reference
    errors = np.where(np.abs(early) < np.abs(late), early, late)
    errors = np.where(np.abs(errors) < period / 2, errors, np.nan)
    if errors.size < run:
        raise ValueError(f"{errors.size} reference edges from the write, fewer than the {run} that lock needs")
    return lock_index(errors, tolerance_s, run), errors


def edge_list(name, values):
    """A rising list of one finite edge time or more, or ValueError."""
    try:
        edges = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be numbers") from None
    if edges.ndim != 1 or edges.size == 0:
        raise ValueError(f"{name} must be one list of one edge or more, got shape {edges.shape}")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} hold a value that is not finite")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} do not rise")
    return edges
