"""Window ends, lock points and their charge and lag"""

import math
from types import SimpleNamespace

import numpy as np
import pytest

from eggtap import characterise, model_bench
from eggtap.waveform import MeasurementError
from model import LoopParameters
from tests.logic.sources import load_parameters

SWEEP = np.round(np.arange(0.1, 1.7001, 0.005), 6)
VMID = 0.75
SINK_UA = 16.0
SOURCE_UA = 16.4
KNEE_V = 0.05


def knee(volts, edge, falling_above):
    """Share of a cascoded current that fades over KNEE_V past its edge, 99% at edge plus or minus ln 100 KNEE_V."""
    headroom = (edge - volts) if falling_above else (volts - edge)
    return np.where(headroom > 0, 1 - np.exp(-np.clip(headroom, 0, None) / KNEE_V), 0.0)


def sweep(sink_edge=0.3, source_edge=1.4):
    """Sink failing below sink_edge, source failing above source_edge, in A."""
    sink = SINK_UA * 1e-6 * knee(SWEEP, sink_edge, False)
    source = SOURCE_UA * 1e-6 * knee(SWEEP, source_edge, True)
    return SWEEP, sink, source


# window ends from the pump's compliance
def test_window_ends_where_each_side_keeps_ninety_nine_percent():
    bottom, top, bottom_side, top_side = model_bench.compliance_window(*sweep(), VMID)
    assert bottom == pytest.approx(0.3 + KNEE_V * math.log(100), abs=1e-3)
    assert top == pytest.approx(1.4 - KNEE_V * math.log(100), abs=1e-3)
    assert (bottom_side, top_side) == ("sink", "source")


def test_window_ends_follow_the_side_that_fails_first_in_both_orders():
    volts, sink, source = sweep()
    both = SINK_UA * 1e-6 * knee(volts, 0.3, False) * knee(volts, 1.4, True)
    late = SOURCE_UA * 1e-6 * knee(volts, 0.36, False) * knee(volts, 1.3, True)
    bottom, top, bottom_side, top_side = model_bench.compliance_window(volts, both, late, VMID, share=0.9)
    assert bottom == pytest.approx(0.36 + KNEE_V * math.log(10), abs=1e-3)
    assert top == pytest.approx(1.3 - KNEE_V * math.log(10), abs=1e-3)
    assert (bottom_side, top_side) == ("source", "source")
    bottom, top, bottom_side, top_side = model_bench.compliance_window(volts, late, both, VMID, share=0.9)
    assert bottom == pytest.approx(0.36 + KNEE_V * math.log(10), abs=1e-3)
    assert top == pytest.approx(1.3 - KNEE_V * math.log(10), abs=1e-3)
    assert (bottom_side, top_side) == ("sink", "sink")


def test_window_share_is_taken_of_the_current_at_vmid():
    volts, sink, source = sweep()
    doubled = model_bench.compliance_window(volts, 2 * sink, source, VMID)
    assert doubled[:2] == pytest.approx(model_bench.compliance_window(volts, sink, source, VMID)[:2], abs=1e-9)
    half = model_bench.compliance_window(volts, sink, source, VMID, share=0.5)
    assert half[0] == pytest.approx(0.3 + KNEE_V * math.log(2), abs=1e-3)


def test_window_refuses_a_pump_that_pulls_the_wrong_way():
    volts, sink, source = sweep()
    with pytest.raises(MeasurementError, match="sink"):
        model_bench.compliance_window(volts, -sink, source, VMID)
    with pytest.raises(MeasurementError, match="source"):
        model_bench.compliance_window(volts, sink, -source, VMID)


def test_window_refuses_a_sweep_that_never_shows_the_compliance():
    volts, sink, source = sweep()
    with pytest.raises(MeasurementError, match="sweep's end"):
        model_bench.compliance_window(volts, np.full_like(sink, 16e-6), source, VMID)
    with pytest.raises(MeasurementError, match="sweep's end"):
        model_bench.compliance_window(volts, sink, np.full_like(source, 16e-6), VMID)


@pytest.mark.parametrize("change", ["nan", "short", "falling", "vmid", "points"])
def test_window_refuses_garbled_sweeps(change):
    volts, sink, source = sweep()
    middle = VMID
    if change == "nan":
        sink = np.where(np.isclose(volts, 0.9), np.nan, sink)
    elif change == "short":
        source = source[:-1]
    elif change == "falling":
        volts, sink, source = volts[::-1], sink[::-1], source[::-1]
    elif change == "vmid":
        middle = 1.75
    else:
        volts, sink, source = volts[:2], sink[:2], source[:2]
    with pytest.raises(MeasurementError):
        model_bench.compliance_window(volts, sink, source, middle)


def test_compliance_deck_holds_each_side_on_alone():
    corner = SimpleNamespace(vdd=1.8, includes=lambda: "* includes")
    ranges = [(0.1, 0.4, 0.005), (1.3, 1.6, 0.005)]
    sink = model_bench.compliance_deck(corner, 1, 0, "sink", ranges)
    source = model_bench.compliance_deck(corner, 0, 1, "source", ranges)
    assert "vup up_drive 0 dc 1.8" in sink and "vdn dn_drive 0 dc 0.0" in sink
    assert "vupb upb_drive 0 dc 0.0" in sink and "vdnb dnb_drive 0 dc 1.8" in sink
    assert "vup up_drive 0 dc 0.0" in source and "vdn dn_drive 0 dc 1.8" in source
    assert "dc vforce 0.1000 0.4000 0.0050\nwrdata sink_0.txt" in sink
    assert "dc vforce 1.3000 1.6000 0.0050\nwrdata sink_1.txt" in sink
    assert "xpump up upb dn dnb vctl ibias_cp vdd vss charge_pump" in sink


def test_merged_sweeps_keep_each_vctl_once_in_order():
    coarse = (np.array([0.1, 0.15, 0.2, 0.25]), np.array([1.0, 2.0, 3.0, 4.0]), np.array([5.0, 6.0, 7.0, 8.0]))
    fine = (np.array([0.14, 0.15, 0.16]), np.array([1.9, 2.0, 2.1]), np.array([5.9, 6.0, 6.1]))
    # either order of the sweeps gives the same table
    for sweeps in ((coarse, fine), (fine, coarse)):
        vctl, sink, source = model_bench.merged_sweeps(*sweeps)
        assert vctl == pytest.approx([0.1, 0.14, 0.15, 0.16, 0.2, 0.25])
        assert sink == pytest.approx([1.0, 1.9, 2.0, 2.1, 3.0, 4.0])
        assert source == pytest.approx([5.0, 5.9, 6.0, 6.1, 7.0, 8.0])


def test_compliance_runs_fine_steps_about_the_coarse_ends(monkeypatch):
    volts, sink, source = sweep()
    ran = []

    def fake_sweeps(corner, folder, ranges, label):
        ran.append((label, ranges))
        grid = np.concatenate([np.arange(start, stop + step / 2, step) for start, stop, step in ranges])
        return grid, np.interp(grid, volts, sink), np.interp(grid, volts, source), 1.0

    monkeypatch.setattr(model_bench, "compliance_sweeps", fake_sweeps)
    vctl, _, _, cpu = model_bench.pump_compliance(SimpleNamespace(vdd=1.8), None, VMID)
    bottom, top, _, _ = model_bench.compliance_window(volts, sink, source, VMID)
    assert ran[0] == ("model_compliance", [(0.1, 1.7, model_bench.COMPLIANCE_COARSE_V)])
    label, ranges = ran[1]
    assert label == "model_compliance_fine" and len(ranges) == 2
    for (start, stop, step), end in zip(ranges, (bottom, top)):
        assert start < end < stop and step == model_bench.COMPLIANCE_STEP_V
    assert cpu == 2.0 and np.all(np.diff(vctl) > 0)


def test_compliance_columns_are_read_by_name(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("v-sweep v(vctl) i(vforce)\n0.1 0.1 -1e-6\n0.2 0.2 -2e-6\n")
    table = model_bench.read_columns(path, model_bench.COMPLIANCE_SAVED)
    assert table["v(vctl)"] == pytest.approx([0.1, 0.2])
    assert table["i(vforce)"] == pytest.approx([-1e-6, -2e-6])
    for text in ("v-sweep v(vctl)\n0.1 0.1\n", "v-sweep v(vctl) i(vforce)\n0.1 0.1 nan\n",
                 "v-sweep v(vctl) i(vforce)\n0.1 0.1\n", ""):
        path.write_text(text)
        with pytest.raises(MeasurementError):
            model_bench.read_columns(path, model_bench.COMPLIANCE_SAVED)
    with pytest.raises(MeasurementError):
        model_bench.read_columns(tmp_path / "missing.txt", model_bench.COMPLIANCE_SAVED)


# lock points
def test_lock_line_gives_the_crossing_and_the_slope():
    volts = np.array([0.98, 1.02])
    hz = 500e6 - 1.3e9 * (volts - 1.0)
    vctl, gain, bracketed = model_bench.lock_line(volts, hz, 513e6)
    assert vctl == pytest.approx(1.0 - 13e6 / 1.3e9, abs=1e-9)
    assert gain == pytest.approx(-1.3e9, rel=1e-9)
    assert bracketed
    assert model_bench.lock_line(volts[::-1], hz[::-1], 513e6) == pytest.approx((vctl, gain, True))


def test_lock_line_outside_its_points_extends_the_line_and_says_so():
    volts = np.array([0.98, 1.02])
    hz = 500e6 - 1.3e9 * (volts - 1.0)
    for target in (540e6, 460e6):
        vctl, gain, bracketed = model_bench.lock_line(volts, hz, target)
        assert vctl == pytest.approx(1.0 - (target - 500e6) / 1.3e9, abs=1e-9)
        assert not bracketed


def test_lock_line_refuses_a_ring_that_speeds_up_with_vctl_and_garbage():
    volts = np.array([0.98, 1.02])
    with pytest.raises(MeasurementError, match="not slower"):
        model_bench.lock_line(volts, 500e6 + 1.3e9 * (volts - 1.0), 500e6)
    for arguments in ((volts, [500e6, np.nan], 500e6), ([1.0, 1.0], [510e6, 490e6], 500e6),
                      (volts, [510e6, 490e6, 480e6], 500e6), (volts, [510e6, 490e6], 0.0),
                      ([0.98], [510e6], 500e6)):
        with pytest.raises(MeasurementError):
            model_bench.lock_line(*arguments)


def test_lock_tuning_runs_twenty_millivolts_either_side_after_the_drift(monkeypatch, tmp_path):
    calls = []

    def fixed_vctl(corner, folder, volts, bands, windows, name, start):
        calls.append((volts, bands, windows, name, start))
        return np.array([600e6 - 1.3e9 * (volts - 1.0)]), 2.0

    monkeypatch.setattr(characterise, "fixed_vctl", fixed_vctl)
    volts, hz, cpu = model_bench.lock_tuning(None, tmp_path, 7, 1.0, 500e6, "lock")
    assert volts == pytest.approx([0.98, 1.02])
    assert hz == pytest.approx([626e6, 574e6])
    assert cpu == 4.0
    assert sorted(call[0] for call in calls) == pytest.approx([0.98, 1.02])
    assert {call[3] for call in calls} == {"lock_below", "lock_above"}
    assert all(call[1] == [7] and call[4] == characterise.SETTLED_START_S for call in calls)
    assert all(call[2] == [pytest.approx(8e-9)] for call in calls)


def test_lock_values_take_the_thirty_picosecond_slope_and_the_one_nanosecond_current():
    offsets = np.array(model_bench.LOCK_CHARGE_OFFSETS_S)
    charges = 16e-6 * offsets * np.array([1.2, 1.2, 1.0])
    fit = {"lag_s": 6e-9, "direct_share": 0.6}
    values = model_bench.lock_values(offsets[::-1], charges[::-1], fit)
    icp = (16e-6 * 1e-9 + 1.2 * 16e-6 * 30e-12) / (1e-9 + 30e-12)
    assert values["icp"] == pytest.approx(icp, rel=1e-9)
    assert values["charge_gain"] == pytest.approx(1.2 * 16e-6 / icp, rel=1e-9)
    assert (values["lag_s"], values["direct_share"]) == (6e-9, 0.6)
    with pytest.raises(MeasurementError):
        model_bench.lock_values(offsets, -charges, fit)
    with pytest.raises(MeasurementError):
        model_bench.lock_values(offsets[:2], charges[:2], fit)


# measured window in the model
def bands():
    vctl = np.array([0.4, 0.75, 1.3])
    return [(vctl, 800e6 * 1.1 ** -code * (1 - 1.4 * (vctl - 0.75))) for code in range(8)]


def test_measured_window_ends_replace_vmid_plus_and_minus_the_window():
    p = LoopParameters(icp=16e-6, r=5.5e3, c1=64e-12, c2=3e-12, bands=bands(), vmid=0.75, window=0.3)
    assert (p.low, p.high) == pytest.approx((0.45, 1.05))
    p = LoopParameters(icp=16e-6, r=5.5e3, c1=64e-12, c2=3e-12, bands=bands(), vmid=0.75, bottom=0.41, top=1.28)
    assert (p.low, p.high) == (0.41, 1.28)
    for ends in ((0.8, 1.28), (0.41, 0.7), (float("nan"), 1.28), (0.41, "high")):
        with pytest.raises(ValueError):
            LoopParameters(icp=16e-6, r=5.5e3, c1=64e-12, c2=3e-12, bands=bands(), vmid=0.75, bottom=ends[0],
                           top=ends[1])


def test_measured_window_reaches_the_logic_bench(tmp_path):
    voltages = np.array([0.41, 0.75, 1.28])
    curves = [800e6 * 1.1 ** -code * (1 - 1.4 * (voltages - 0.75)) for code in range(8)]
    offsets = np.array(model_bench.LOCK_CHARGE_OFFSETS_S)
    p = model_bench.parameters(0.75, voltages, curves, 5.5e3, 64e-12, 3e-12, offsets, 16e-6 * offsets, 150e-12,
                               160e-12, 530e-12, window=(0.41, 1.28), vctl_load=0.1e-12)
    loaded = load_parameters(model_bench.write_parameters(p, tmp_path / "values.json"))
    assert (loaded.low, loaded.high) == pytest.approx((0.41, 1.28))
    assert model_bench.parameters(0.75, voltages, curves, 5.5e3, 64e-12, 3e-12, offsets, 16e-6 * offsets, 150e-12,
                                  160e-12, 530e-12, vctl_load=0.1e-12).high == pytest.approx(0.75 + model_bench.WINDOW_V)


def test_top_estimate_follows_the_line_over_an_uneven_window():
    low, centre = np.array([1200e6]), np.array([1000e6])
    assert model_bench.top_estimate(low, centre) == pytest.approx(model_bench.TOP_MARGIN * 800e6)
    assert model_bench.top_estimate(low, centre, 1.5) == pytest.approx(model_bench.TOP_MARGIN * 700e6)
    assert model_bench.top_estimate(low, centre, 10.0) == pytest.approx(
        model_bench.TOP_MARGIN * model_bench.TOP_FLOOR * 1000e6)


def linear_ring(calls, above=-1.3e9):
    """lock_tuning on a ring through 600 MHz at 1 V, of -1.3 GHz/V below 1 V and above Hz/V over it."""
    def lock_tuning(corner, folder, band, vctl, target, name):
        calls.append((vctl, name))
        volts = np.array([vctl - model_bench.LOCK_STEP_V, vctl + model_bench.LOCK_STEP_V])
        return volts, 600e6 + np.where(volts < 1.0, -1.3e9, above) * (volts - 1.0), 3.0
    return lock_tuning


def test_settled_lock_takes_one_pair_about_a_good_estimate(monkeypatch):
    calls = []
    monkeypatch.setattr(model_bench, "lock_tuning", linear_ring(calls))
    found = model_bench.settled_lock(None, None, 7, 1.01, 600e6 - 1.3e9 * 0.015, "lock", report=calls.append)
    assert found["vctl"] == pytest.approx(1.015, abs=1e-9)
    assert found["gain"] == pytest.approx(-1.3e9, rel=1e-9)
    assert found["cpu"] == 3.0
    assert calls == [(1.01, "lock")]


def test_settled_lock_runs_a_second_pair_about_the_line(monkeypatch):
    calls = []
    monkeypatch.setattr(model_bench, "lock_tuning", linear_ring(calls))
    found = model_bench.settled_lock(None, None, 7, 0.95, 600e6 - 1.3e9 * 0.015, "lock", report=lambda line: None)
    assert found["vctl"] == pytest.approx(1.015, abs=1e-9)
    assert [name for _, name in calls] == ["lock", "lock_again"]
    assert calls[1][0] == pytest.approx(1.015, abs=1e-9)
    assert found["voltages"] == pytest.approx([0.995, 1.035])
    assert found["cpu"] == 6.0


def test_settled_lock_fails_when_the_second_pair_misses_too(monkeypatch):
    calls = []
    monkeypatch.setattr(model_bench, "lock_tuning", linear_ring(calls, above=-0.1e9))
    with pytest.raises(MeasurementError, match="miss"):
        model_bench.settled_lock(None, None, 7, 0.90, 590e6, "lock", report=lambda line: None)
    assert len(calls) == 2
