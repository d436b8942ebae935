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
        raise ValueError(f"band {band} cannot reach {target / 1e6:.1f} MHz within vmid +/- {parameters.window} V")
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


def relock_cycles(parameters, band, new_band, divide, reference_hz, settle_cycles=100, cycles=300):
    """Reference cycles after a change from band to new_band until lock, else None, and the errors after it."""
    settle_cycles = int(positive("settle_cycles", settle_cycles))
    cycles = int(positive("cycles", cycles))
    loop = locked_loop(parameters, band, divide, reference_hz)
    period = 1 / reference_hz
    loop.advance((settle_cycles + 0.5) * period)
    settled = loop.phase_errors().size
    loop.set_band(new_band)
    loop.advance((settle_cycles + cycles + 0.5) * period)
    errors = loop.phase_errors()[settled:settled + cycles]
    return lock_index(errors), errors
