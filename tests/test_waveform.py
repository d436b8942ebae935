"""Waveform measurement tests"""

import numpy as np
import pytest

from eggtap import waveform


def square(time, period, delay, duty=0.5, rise=20e-12):
    """Trapezoid clock from 0 to 1 V with linear edges."""
    phase = np.mod(time - delay, period)
    high = duty * period
    return np.clip(np.minimum(phase / rise, (high + rise - phase) / rise), 0.0, 1.0)


def test_rising_edges_known_times():
    time = np.arange(0, 20e-9, 1e-12)
    edges = waveform.rising_edges(time, square(time, 1.25e-9, 0.3e-9), 0.5)
    assert edges[0] == pytest.approx(0.3e-9 + 10e-12, abs=0.5e-12)
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, 1.25e-9), abs=0.5e-12)


def test_falling_edges_are_not_rising_edges():
    time = np.arange(0, 5e-9, 1e-12)
    signal = square(time, 1e-9, 0.1e-9, duty=0.3)
    rising = waveform.rising_edges(time, signal, 0.5)
    falling = waveform.falling_edges(time, signal, 0.5)
    assert falling[0] - rising[0] == pytest.approx(0.3e-9, abs=1e-12)


def test_mean_period_catches_factor_of_two():
    edges = np.arange(10) * 1.25e-9
    assert waveform.mean_period(edges) == pytest.approx(1.25e-9)
    assert waveform.mean_period(edges, count=4) == pytest.approx(1.25e-9)


def test_mean_period_needs_edges():
    with pytest.raises(waveform.MeasurementError):
        waveform.mean_period([1e-9])
    with pytest.raises(waveform.MeasurementError):
        waveform.mean_period(np.arange(3) * 1e-9, count=5)


def test_phase_error_sign_reference_ahead_is_positive():
    reference = np.arange(5) * 20e-9
    feedback = reference + 1e-9
    assert waveform.phase_errors(reference, feedback, 20e-9) == pytest.approx(np.full(5, 1e-9))
    assert waveform.phase_errors(feedback, reference, 20e-9) == pytest.approx(np.full(5, -1e-9))


def test_phase_error_stops_at_a_slip():
    reference = np.arange(6) * 20e-9
    feedback = np.array([0.5e-9, 20.4e-9, 40.2e-9, 75e-9])
    errors = waveform.phase_errors(reference, feedback, 20e-9)
    assert errors == pytest.approx([0.5e-9, 0.4e-9, 0.2e-9])


def test_phase_error_rejects_missing_input():
    with pytest.raises(waveform.MeasurementError):
        waveform.phase_errors([], [1e-9], 20e-9)
    with pytest.raises(waveform.MeasurementError):
        waveform.phase_errors([0.0], [1e-9], 0.0)


def test_whole_run_takes_exactly_its_edges():
    errors = np.linspace(1e-9, 0, 10)
    assert waveform.whole_run(errors, 10, "run") == pytest.approx(errors)
    for count in (9, 11):
        with pytest.raises(waveform.MeasurementError, match="made for"):
            waveform.whole_run(errors, count, "run")


@pytest.mark.parametrize("errors", [[], [[1e-9, 2e-9]], [1e-9, np.nan], ["1 ns"], None])
def test_whole_run_refuses_garbled_errors(errors):
    with pytest.raises(waveform.MeasurementError):
        waveform.whole_run(errors, 1, "run")


def test_agreement_known_share_and_edge():
    measured = np.array([1000, 600, 300, 100, 0]) * 1e-12
    modelled = measured + np.array([0, 30, -80, 20, 0]) * 1e-12
    assert waveform.agreement(modelled, measured) == (pytest.approx(0.08), 2)
    assert waveform.agreement(modelled, -measured) == (pytest.approx(2.0), 0)


def test_agreement_takes_the_largest_difference_in_either_order():
    measured = np.array([-500, -200, -100, 0]) * 1e-12
    offsets = np.array([0, 60, -25, 0]) * 1e-12
    assert waveform.agreement(measured + offsets, measured) == (pytest.approx(0.12), 1)
    swapped = np.array([0, -25, 60, 0]) * 1e-12
    assert waveform.agreement(measured + swapped, measured) == (pytest.approx(0.12), 2)


@pytest.mark.parametrize("modelled, measured", [
    ([1e-9, 0.5e-9], [1e-9]),
    ([1e-9], []),
    ([1e-9, np.nan], [1e-9, 0.5e-9]),
    ([0.0, 1e-12], [0.0, 0.0]),
    ("garbled", [1e-9]),
])
def test_agreement_refuses_garbled_input(modelled, measured):
    with pytest.raises(waveform.MeasurementError):
        waveform.agreement(modelled, measured)


def test_largest_picks_the_worst_whichever_comes_first():
    assert waveform.largest({"settling": 3.9, "transistors": 14.2}) == ("transistors", 14.2)
    assert waveform.largest({"transistors": 14.2, "settling": 3.9}) == ("transistors", 14.2)
    assert waveform.largest({"settling": 16.0, "transistors": 2.4}) == ("settling", 16.0)


@pytest.mark.parametrize("figures", [{}, {"settling": float("nan"), "transistors": 1.0}])
def test_largest_refuses_missing_figures(figures):
    with pytest.raises(waveform.MeasurementError):
        waveform.largest(figures)


def test_average_power_of_known_current():
    time = np.linspace(0, 100e-9, 1001)
    current = np.where(time < 50e-9, 1e-3, 3e-3)
    voltage = np.full_like(time, 1.8)
    assert waveform.average_power(time, voltage, current, 60e-9, 90e-9) == pytest.approx(5.4e-3)
    assert waveform.average_power(time, voltage, current, 0, 40e-9) == pytest.approx(1.8e-3)
    with pytest.raises(waveform.MeasurementError):
        waveform.average_power(time, voltage, current, 50e-9, 200e-9)


def test_read_table_garbled_and_missing(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(a)\n0 0\n1e-9 1\n")
    table = waveform.read_table(good, ["v(a)"])
    assert table["v(a)"][1] == 1
    with pytest.raises(waveform.MeasurementError):
        waveform.read_table(good, ["v(b)"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n0 0\n1e-9 x\n")
    with pytest.raises(waveform.MeasurementError):
        waveform.read_table(garbled, ["v(a)"])
    with pytest.raises(waveform.MeasurementError):
        waveform.read_table(tmp_path / "absent.txt", ["v(a)"])
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(waveform.MeasurementError):
        waveform.read_table(empty, ["v(a)"])


def test_fundamental_of_sine_on_a_ramp():
    time = np.linspace(0, 60e-9, 60001)
    signal = 0.75 - 2e6 * time + 0.4e-3 * np.sin(2 * np.pi * 50e6 * time + 0.3)
    assert waveform.fundamental(time, signal, 50e6, 20e-9) == pytest.approx(0.4e-3, rel=0.02)
    assert waveform.fundamental(time, 2 * signal, 50e6, 20e-9) == pytest.approx(0.8e-3, rel=0.02)


def test_fundamental_ignores_second_harmonic():
    time = np.linspace(0, 40e-9, 40001)
    signal = 1e-3 * np.sin(2 * np.pi * 100e6 * time)
    assert waveform.fundamental(time, signal, 50e6, 0) < 1e-6


def test_fundamental_outside_run():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(waveform.MeasurementError):
        waveform.fundamental(time, time, 50e6, 0)


def test_samples_at():
    time = np.linspace(0, 1, 11)
    assert waveform.samples_at(time, 2 * time, [0.25, 0.5]) == pytest.approx([0.5, 1.0])
    with pytest.raises(waveform.MeasurementError):
        waveform.samples_at(time, time, [1.5])


def test_change_across_sign():
    time = np.linspace(0, 10e-9, 101)
    falling = np.where(time < 5e-9, 0.75, 0.74)
    assert waveform.change_across(time, falling, 5e-9, 0.2e-9, 2e-9) == pytest.approx(-0.01)
    assert waveform.change_across(time, -falling, 5e-9, 0.2e-9, 2e-9) == pytest.approx(0.01)
    with pytest.raises(waveform.MeasurementError):
        waveform.change_across(time, falling, 9.5e-9, 0.2e-9, 2e-9)


def test_counts_between_divider_periods():
    clock = np.arange(1, 100) * 1.25e-9
    frames = np.array([0.6e-9, 20.6e-9, 40.6e-9, 53.1e-9])
    assert list(waveform.counts_between(clock, frames)) == [16, 16, 10]
    with pytest.raises(waveform.MeasurementError):
        waveform.counts_between(clock, [1e-9])


def eight_phases(offsets_ps, period=1.25e-9, cycles=6):
    """Rising edges of eight phases with each phase's own offset from its ideal place."""
    return [np.arange(cycles) * period + phase * period / 8 + offset * 1e-12
            for phase, offset in enumerate(offsets_ps)]


def test_spacing_errors_known_answer():
    offsets = [0, 3, 0, 0, -2, 0, 0, 0]
    errors = waveform.spacing_errors(eight_phases(offsets))
    assert errors == pytest.approx(np.array([3, -3, 0, -2, 2, 0, 0, 0]) * 1e-12, abs=1e-15)
    assert errors.sum() == pytest.approx(0, abs=1e-15)


def test_spacing_errors_sign_and_order():
    late = waveform.spacing_errors(eight_phases([0, 5, 0, 0, 0, 0, 0, 0]))
    early = waveform.spacing_errors(eight_phases([0, -5, 0, 0, 0, 0, 0, 0]))
    assert late[0] == pytest.approx(5e-12) and late[1] == pytest.approx(-5e-12)
    assert early[0] == pytest.approx(-5e-12) and early[1] == pytest.approx(5e-12)


def test_spacing_errors_uses_the_share_of_the_period():
    errors = waveform.spacing_errors(eight_phases([0] * 8, period=2.5e-9))
    assert errors == pytest.approx(np.zeros(8), abs=1e-15)
    shifted = waveform.spacing_errors(eight_phases([0] * 8, period=2.5e-9), period=1.25e-9)
    assert shifted == pytest.approx(np.full(8, 2.5e-9 / 8 - 1.25e-9 / 8))


def test_spacing_errors_rejects_bad_input():
    trains = eight_phases([0] * 8)
    with pytest.raises(waveform.MeasurementError):
        waveform.spacing_errors(trains[:1])
    with pytest.raises(waveform.MeasurementError):
        waveform.spacing_errors(trains[:3] + [np.array([])] + trains[4:])
    swapped = trains[:2] + [trains[3], trains[2]] + trains[4:]
    with pytest.raises(waveform.MeasurementError):
        waveform.spacing_errors(swapped)


def test_differential_edges_crossing():
    time = np.linspace(0, 2e-9, 2001)
    swing = 0.5 * np.sin(2 * np.pi * 1e9 * (time - 0.3e-9))
    edges = waveform.differential_edges(time, 0.9 + swing, 0.9 - swing)
    assert edges == pytest.approx([0.3e-9, 1.3e-9], abs=2e-12)
    falling = waveform.differential_edges(time, 0.9 - swing, 0.9 + swing)
    assert falling == pytest.approx([0.8e-9, 1.8e-9], abs=2e-12)


def clock(duty, period=1.25e-9, cycles=8, points=200):
    """A clock of the given duty with linear edges of a tenth of the period."""
    time = np.linspace(0, cycles * period, cycles * points + 1)
    phase = np.mod(time, period) / period
    edge = 0.1
    high = np.clip(np.minimum(phase / edge, (duty + edge - phase) / edge), 0, 1)
    return time, 1.8 * high


def test_duty_cycle_known_answers():
    for duty in (0.3, 0.5, 0.52):
        time, signal = clock(duty)
        assert waveform.duty_cycle(time, signal, 0.9, 1e-9, 9e-9) == pytest.approx(duty, abs=2e-4)


def test_duty_cycle_of_the_complement():
    time, signal = clock(0.3)
    assert waveform.duty_cycle(time, 1.8 - signal, 0.9, 1e-9, 9e-9) == pytest.approx(0.7, abs=2e-4)


def test_duty_cycle_rejects_short_or_flat_input():
    time, signal = clock(0.5)
    with pytest.raises(waveform.MeasurementError):
        waveform.duty_cycle(time, signal, 0.9, 1e-9, 1.5e-9)
    with pytest.raises(waveform.MeasurementError):
        waveform.duty_cycle(time, np.zeros_like(time), 0.9, 0, time[-1])
