"""Duty bench measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import duty  # noqa: E402
from eggtap.waveform import MeasurementError  # noqa: E402


CODES = duty.CURVE_CODES + duty.HALF_CODES


def fake_duty(balance_step, common_step, offset=0.0):
    """Duty of eight phases at every curve step, pairs with their own balance step."""
    rows = []
    for balance, common, balance_half, common_half in CODES:
        balance += balance_half / 2
        common += common_half / 2
        row = [50 + offset + balance_step[pair % 4] * balance * (1 if pair < 4 else -1) + common_step * common
               for pair in range(8)]
        rows.append(row)
    return np.array(rows)


def test_pair_curves_known_answer():
    curves = duty.pair_curves(fake_duty([0.3, 0.2, 0.1, 0.4], 0.25, offset=1.0), 1, CODES)
    assert curves["balance_curve_pct"][0] == pytest.approx(2 * 0.2 * -16)
    assert curves["balance_curve_pct"][16] == pytest.approx(0.0)
    assert curves["balance_curve_pct"][31] == pytest.approx(2 * 0.2 * 15)
    common = curves["common_curve_pct"]
    assert common["base_pct"] == pytest.approx(51.0)
    assert common["balance_slope_pct"] == pytest.approx(0.2)
    assert common["common_slope_pct"] == pytest.approx(0.25)
    assert curves["half_balance_pct"] == pytest.approx(0.2)
    assert curves["half_common_pct"] == pytest.approx(0.125)


def test_pair_curves_keep_each_pair_apart():
    table = fake_duty([0.3, 0.1, 0.1, 0.1], 0.25)
    assert duty.pair_curves(table, 0, CODES)["common_curve_pct"]["balance_slope_pct"] == pytest.approx(0.3)
    assert duty.pair_curves(table, 3, CODES)["common_curve_pct"]["balance_slope_pct"] == pytest.approx(0.1)
    assert "half_balance_pct" not in duty.pair_curves(table[:len(duty.CURVE_CODES)], 0, duty.CURVE_CODES)


def test_trip_from_ramp_known_answer():
    values = np.linspace(-1, 1, 11)
    up = values > 0.25
    down_values = values[::-1]
    down = down_values > 0.05
    trip = duty.trip_from_ramp(values, up, down_values, down)
    assert trip == pytest.approx((0.4 + 0.2 + 0.0 + 0.2) / 4)


def test_trip_from_ramp_rejects_no_trip():
    values = np.linspace(-1, 1, 11)
    with pytest.raises(MeasurementError):
        duty.trip_from_ramp(values, np.zeros(11, bool), values[::-1], np.ones(11, bool))
    with pytest.raises(MeasurementError):
        duty.trip_from_ramp(values, np.ones(11, bool), values[::-1], np.zeros(11, bool))


def test_ramp_points():
    points = duty.ramp(1e-9, 4, 0.4, 0.6)
    assert [time for time, _ in points] == pytest.approx([1e-9, 1e-9 + 80e-9, 1e-9 + 160e-9])
    assert [value for _, value in points] == [0.4, 0.6, 0.4]
