"""EGGTAP edge-by-edge loop model"""

from model.loop import Loop
from model.parameters import ChargeCurve, LoopParameters, TuningCurve
from model.response import LoopResponse, bandwidth_hz, loop_response, phase_margin_deg, unity_gain_hz
from model.studies import lock_index, lock_vctl, locked_loop, phase_step, relock_index, response_at_lock

__all__ = [
    "ChargeCurve", "Loop", "LoopParameters", "LoopResponse", "TuningCurve", "bandwidth_hz", "lock_index",
    "lock_vctl", "locked_loop", "loop_response", "phase_margin_deg", "phase_step", "relock_index",
    "response_at_lock", "unity_gain_hz",
]
