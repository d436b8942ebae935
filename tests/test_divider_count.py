"""Divider count tests"""

import numpy as np
import pytest

from eggtap import waveform

PERIOD_S = 0.5e-9
STEP_S = 5e-12
DELAY_S = 0.3e-9


def clock_wave(time):
    """Phase 0 from 0 to 1 V, rising at every whole period."""
    return (np.mod(time, PERIOD_S) < PERIOD_S / 2).astype(float)


def output_wave(time, periods, first=5, high=(2, 3)):
    """Divider output that rises DELAY_S after clock edge first and then after each period of periods cycles.

    The output stays high for high[0] cycles in even periods and high[1] in odd ones,
    so its falling edges are not N cycles apart where its rising edges are.
    """
    signal = np.zeros_like(time)
    edge = first
    for index, cycles in enumerate(list(periods) + [periods[-1]]):
        rise = edge * PERIOD_S + DELAY_S
        signal[(time >= rise) & (time < rise + high[index % 2] * PERIOD_S)] = 1.0
        edge += cycles
    return signal


def run(periods, windows, minimum=3):
    time = np.arange(0, (sum(periods) + 30) * PERIOD_S, STEP_S)
    print(f"counting {len(periods)} output periods in {len(windows)} windows", flush=True)
    return waveform.divider_counts(time, clock_wave(time), output_wave(time, periods), 0.5, windows, minimum)


def test_counts_settled_periods_exactly():
    # first after reset 10, three of 10, a change period of 10, three of 11
    periods = [10, 10, 10, 10, 10, 11, 11, 11]
    change = (5 + 45) * PERIOD_S
    counts = run(periods, [(1e-9, change, 1), (change + 1e-9, (5 + 88) * PERIOD_S, 0)])
    assert [list(window) for window in counts] == [[10, 10, 10], [11, 11, 11]]
    assert waveform.miscounts(counts, [10, 11]) == 0


def test_change_period_and_first_after_reset_are_left_out():
    periods = [9, 10, 10, 10, 13, 11, 11, 11]
    change = (5 + 44) * PERIOD_S
    counts = run(periods, [(1e-9, change, 1), (change + 1e-9, (5 + 88) * PERIOD_S, 0)])
    assert [list(window) for window in counts] == [[10, 10, 10], [11, 11, 11]]


def test_miscount_is_found():
    periods = [10, 10, 9, 10, 10]
    counts = run(periods, [(1e-9, (5 + 50) * PERIOD_S, 1)])
    assert list(counts[0]) == [10, 9, 10, 10]
    assert waveform.miscounts(counts, [10]) == 1


def test_guard_drops_the_period_after_a_late_change():
    periods = [10, 10, 10, 10, 10, 11, 11, 11, 11]
    change = (5 + 49.5) * PERIOD_S
    counts = run(periods, [(1e-9, change, 1), (change + 1e-9, (5 + 99) * PERIOD_S, 0)])
    assert list(counts[1]) == [11, 11, 11]


def test_worst_count_either_order():
    assert waveform.worst_count([[10, 11, 10], [12, 9]], [10, 11]) == (11, 9)
    assert waveform.worst_count([[11, 9], [10, 11, 10]], [11, 10]) == (11, 9)
    assert waveform.worst_count([[10, 12], [11, 9]], [10, 11]) == (10, 12)
    assert waveform.worst_count([[10, 10], [11, 11]], [10, 11]) == (10, 10)


def test_too_few_periods_fail():
    with pytest.raises(waveform.MeasurementError, match="fewer than 3"):
        run([10, 10, 10], [(1e-9, (5 + 30) * PERIOD_S, 1)])


def test_stuck_output_fails():
    time = np.arange(0, 50e-9, STEP_S)
    with pytest.raises(waveform.MeasurementError):
        waveform.divider_counts(time, clock_wave(time), np.zeros_like(time), 0.5, [(0.0, 50e-9, 0)], 3)


@pytest.mark.parametrize("garble", ["nan", "short", "text"])
def test_garbled_input_fails(garble):
    time = np.arange(0, 50e-9, STEP_S)
    clock = clock_wave(time)
    output = output_wave(time, [10, 10, 10, 10])
    if garble == "nan":
        output[100] = np.nan
    elif garble == "short":
        output = output[:-1]
    else:
        output = ["high"] * time.size
    with pytest.raises(waveform.MeasurementError):
        waveform.divider_counts(time, clock, output, 0.5, [(0.0, 50e-9, 0)], 3)


def test_counts_need_a_ratio_each():
    with pytest.raises(waveform.MeasurementError):
        waveform.miscounts([[10, 10, 10]], [10, 11])
    with pytest.raises(waveform.MeasurementError):
        waveform.worst_count([], [])
