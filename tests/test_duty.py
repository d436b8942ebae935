"""Duty bench measurement tests"""

import sys
from pathlib import Path

from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import duty  # noqa: E402
from eggtap import deck  # noqa: E402
from eggtap.waveform import MeasurementError  # noqa: E402


CODES = duty.CURVE_CODES + duty.HALF_CODES


def trim_effect(code, below, above, jump):
    """A trim's move at a code: one step below zero, another above, and an extra jump at -1."""
    return above * code if code >= 0 else below * code - jump


def fake_duty(balance_steps, common_step, offset=0.0, jump=0.0):
    """Duty of eight phases at every curve deck, pairs with their own balance step."""
    rows = []
    for balance, common, balance_half, common_half in CODES:
        row = []
        for phase in range(8):
            pair, sign = phase % 4, (1 if phase < 4 else -1)
            step = balance_steps[pair]
            moved = trim_effect(balance, step, step, jump) + balance_half * step / 2
            row.append(50 + offset + sign * moved + trim_effect(common, common_step, common_step, jump)
                       + common_half * common_step / 2)
        rows.append(row)
    return np.array(rows)


def test_pair_curves_known_answer():
    print("duty test: curves of pair 1 from a known table")
    curves = duty.pair_curves(fake_duty([0.3, 0.2, 0.1, 0.4], 0.25, offset=1.0), 1, CODES)
    assert curves["base_pct"] == pytest.approx(51.0)
    assert curves["balance_curve_pct"][0] == pytest.approx(2 * 0.2 * -16)
    assert curves["balance_curve_pct"][16] == pytest.approx(0.0)
    assert curves["balance_curve_pct"][31] == pytest.approx(2 * 0.2 * 15)
    assert curves["balance_curve_pct"][20] == pytest.approx(2 * 0.2 * 4)
    assert curves["mean_curve_pct"][0] == pytest.approx(51.0 - 0.25 * 16)
    assert curves["mean_curve_pct"][31] == pytest.approx(51.0 + 0.25 * 15)
    assert curves["half_balance_pct"] == pytest.approx(0.2)
    assert curves["half_common_pct"] == pytest.approx(0.125)


def test_pair_curves_bend_at_code_0():
    print("duty test: each side of code 0 keeps its own slope")
    table = fake_duty([0.2] * 4, 0.2)
    table[1, :4] -= 0.8
    table[1, 4:] -= 0.8
    curves = duty.pair_curves(table, 0, CODES)
    mean = np.array(curves["mean_curve_pct"])
    assert mean[16] - mean[15] == pytest.approx(0.2)
    assert mean[0] == pytest.approx(50 + 0.2 * -16)
    assert mean[31] == pytest.approx(50 + 0.2 * 15 - 0.8)
    assert mean[31] - mean[30] == pytest.approx((0.2 * 15 - 0.8) / 15)
    assert curves["balance_curve_pct"][31] == pytest.approx(2 * 0.2 * 15)


def test_pair_curves_keep_each_pair_apart():
    print("duty test: each pair's curve from its own phases")
    table = fake_duty([0.3, 0.1, 0.1, 0.1], 0.25)
    assert duty.pair_curves(table, 0, CODES)["balance_curve_pct"][31] == pytest.approx(2 * 0.3 * 15)
    assert duty.pair_curves(table, 3, CODES)["balance_curve_pct"][31] == pytest.approx(2 * 0.1 * 15)
    assert "half_balance_pct" not in duty.pair_curves(table[:len(duty.CURVE_CODES)], 0, duty.CURVE_CODES)


def test_pair_curves_reject_missing_steps():
    print("duty test: curves without an end code or codes 0 fail")
    table = fake_duty([0.2] * 4, 0.2)
    with pytest.raises(MeasurementError):
        duty.pair_curves(table[[0, 1, 3]], 0, [CODES[0], CODES[1], CODES[3]])
    with pytest.raises(MeasurementError):
        duty.pair_curves(table[1:], 0, CODES[1:])


def test_phase_curve_takes_half_the_balance_move():
    print("duty test: phase k at a balance code and every common code")
    curves = duty.pair_curves(fake_duty([0.2] * 4, 0.25, offset=1.0), 2, CODES)
    phase = duty.phase_curve(curves, -8)
    assert len(phase) == 32
    assert phase[16] == pytest.approx(51.0 - 0.2 * 8)
    assert phase[20] - phase[16] == pytest.approx(0.25 * 4)
    assert duty.phase_curve(curves, 5)[16] == pytest.approx(51.0 + 0.2 * 5)


def test_search_case_fields():
    print("duty test: the search input carries every pair's curves, trips and halves")
    curves = [duty.pair_curves(fake_duty([0.2] * 4, 0.25), pair, CODES) for pair in range(4)]
    case = duty.search_case(curves, [0.1, 0.6], [0.6, 0.9, 1.0], [0, -3, 2, 0])
    assert len(case["pairs"]) == 4
    assert case["pairs"][1]["trip_offset_pct"] == [0.1, 0.6]
    assert case["pairs"][1]["common_curve_pct"][16] == pytest.approx(50 - 0.2 * 3)
    assert case["pairs"][3]["half_common_pct"] == pytest.approx(0.125)
    assert case["step_response"] == [0.6, 0.9, 1.0]
    assert case["start_difference_pct"] == 0.0


SETTLING = [0.6, 0.9, 0.97, 0.993, 0.999, 1.0]


def test_step_response_known_answer():
    print("duty test: step response of a known averager behind a clean step")
    edges = np.arange(8) * 20e-9
    values = np.array([-3.0, -3.0] + [3.0] * 6)
    levels = 0.018 * duty.lagged(values, SETTLING) + 0.004
    response = duty.step_response(edges, levels, values, 25e-9, 6)
    assert response == pytest.approx(SETTLING)
    falling = duty.step_response(edges, -levels, -values, 25e-9, 6)
    assert falling == pytest.approx(SETTLING)


def test_step_response_removes_an_uneven_step():
    print("duty test: a duty that overshoots after the step leaves the averager's own response")
    edges = np.arange(8) * 20e-9
    values = np.array([-5.0, -5.0, 3.8, 1.3, 1.3, 1.3, 1.3, 1.3])
    levels = 0.018 * duty.lagged(values, SETTLING)
    response = duty.step_response(edges, levels, values, 25e-9, 6)
    assert response == pytest.approx(SETTLING)
    apparent = (levels[2:8] - levels[1]) / (levels[7] - levels[1])
    assert apparent[0] > 0.75


def test_step_response_refuses_an_averager_still_moving():
    print("duty test: a response that still moves at its last edge is refused, not taken as settled")
    edges = np.arange(6) * 20e-9
    values = np.array([-3.0, -3.0] + [3.0] * 4)
    slow = [0.68, 0.92, 0.98, 1.0]
    levels = 0.018 * duty.lagged(values, slow)
    with pytest.raises(MeasurementError, match="not settled"):
        duty.step_response(edges, levels, values, 25e-9, 3)
    settled = duty.step_response(edges, levels, values, 25e-9, 4)
    assert settled == pytest.approx(slow)


def test_step_response_rejects_bad_runs():
    print("duty test: a flat, short or wild step fails")
    edges = np.arange(6) * 20e-9
    values = np.array([-3.0, -3.0, 3.0, 3.0, 3.0, 3.0])
    with pytest.raises(MeasurementError):
        duty.step_response(edges, np.full(6, 0.1), values, 25e-9, 4)
    with pytest.raises(MeasurementError):
        duty.step_response(edges, np.linspace(0.1, 0.2, 6), values, 85e-9, 4)
    with pytest.raises(MeasurementError):
        duty.step_response(edges, np.array([0.1, 0.1, 0.5, 0.1, 0.2, 0.2]), values, 25e-9, 4)
    with pytest.raises(MeasurementError):
        duty.step_response(edges, np.linspace(0.1, 0.2, 6), np.zeros(6), 25e-9, 4)


def test_response_fractions_known_answer():
    print("duty test: fractions of a change from two runs that share a kick")
    fractions = np.array([0.55, 0.85, 0.96, 0.99, 1.0])
    kick = np.array([6.0, 2.0, 0.5, 0.1, 0.0])
    up = 1.5 + kick + 40.0 * fractions
    down = 1.5 + kick - 40.0 * fractions
    found, shared, last = duty.response_fractions(up, down)
    assert found == pytest.approx(fractions)
    assert shared == pytest.approx(kick)
    assert last == pytest.approx(0.01)

    # unequal changes either way give the same fractions
    found, _, _ = duty.response_fractions(1.5 + 70.0 * fractions, 1.5 - 10.0 * fractions)
    assert found == pytest.approx(fractions)


def test_response_fractions_refuse_swapped_or_broken_runs():
    print("duty test: swapped runs, unequal lengths, too few edges and a missing level fail")
    up, down = np.array([20.0, 35.0, 40.0]), np.array([-20.0, -35.0, -40.0])
    with pytest.raises(MeasurementError, match="wrong way round"):
        duty.response_fractions(down, up)
    with pytest.raises(MeasurementError):
        duty.response_fractions(up, down[:2])
    with pytest.raises(MeasurementError):
        duty.response_fractions(up[:2], down[:2])
    with pytest.raises(MeasurementError):
        duty.response_fractions(np.array([20.0, np.nan, 40.0]), down)


@pytest.mark.parametrize("kind", duty.RESPONSE_KINDS)
def test_response_states_differ_only_after_the_change(kind):
    print(f"duty test: the two runs of the {kind} response start alike and part after the change")
    before_up, after_up = duty.response_states(kind, 1)
    before_down, after_down = duty.response_states(kind, -1)
    changed = {key for key in before_up if before_up[key] != after_up[key]}
    expected = {"enable": {"det_en"}, "trim": {"codes"}, "mode": {"mode"}, "select": {"sel", "mode"}}
    assert changed == expected[kind]
    if kind == "enable":
        assert before_up["det_en"] == before_down["det_en"] == 0
    else:
        # The pair selected before the change holds the same balance code in both
        # runs, and a common code, which mode 0 does not see, only in the mode runs.
        up_codes, down_codes = before_up["codes"][before_up["sel"]], before_down["codes"][before_down["sel"]]
        assert up_codes[0] == down_codes[0]
        assert (up_codes[1] != down_codes[1]) == (kind == "mode")
        assert before_up["mode"] == before_down["mode"]
    assert after_up["det_en"] == 1
    code = after_up["codes"][after_up["sel"]][0 if kind != "mode" else 1]
    assert code == duty.RESPONSE_CODE
    assert after_down["codes"][after_down["sel"]][0 if kind != "mode" else 1] == -duty.RESPONSE_CODE


def test_response_times_read_after_the_change():
    print("duty test: each response run reads its edges after the change, the first one a period on")
    for kind in duty.RESPONSE_KINDS:
        start, first, change, edges, stop = duty.response_times(kind)
        assert len(edges) == duty.RESPONSE_EDGES
        assert edges[0] - change == pytest.approx(duty.PERIOD_S - duty.CODE_CHANGE_S)
        assert stop > edges[-1] + duty.DECISION_SETTLE_S
        assert (change == start) == (kind == "enable")


def test_lagged_follows_the_step_response():
    print("duty test: lagged values of a single step and of two steps")
    lagged = duty.lagged([1, 1, 2, 2, 2, 2], [0.5, 0.75, 1.0])
    assert lagged == pytest.approx([1, 1, 1.5, 1.75, 2, 2])
    lagged = duty.lagged([0, 1, 1, 3, 3], [0.5, 1.0])
    assert lagged == pytest.approx([0, 0.5, 1, 2, 3])


def detector_edges(trip, threshold, gain=0.018, offset=0.0):
    """A ramp up and down of a settled averager, the latch calling 1 above its threshold."""
    values = np.concatenate([np.linspace(-2, 2, 9), np.linspace(2, -2, 9)]) + offset
    pre = gain * (values - trip) + threshold
    return values, pre, pre > threshold


def test_trip_point_known_answer():
    print("duty test: trip point of a known detector, both ways of the ramp")
    values, pre, decisions = detector_edges(0.3, 0.002)
    window = np.ones(values.size, bool)
    trip = duty.trip_point(values, pre, decisions, window, [1.0], 1.8)
    assert trip == pytest.approx(0.3, abs=0.25)
    assert trip != pytest.approx(-0.3, abs=0.25)
    reverse = duty.trip_point(values[::-1], pre[::-1], decisions[::-1], window, [1.0], 1.8)
    assert reverse == pytest.approx(trip)
    later = duty.trip_point(values, pre, decisions, np.arange(values.size) >= 4, [1.0], 1.8)
    assert later == pytest.approx(0.3, abs=0.25)


def test_trip_point_follows_the_latch_threshold():
    print("duty test: the trip moves with the latch threshold over the gain")
    values = np.linspace(-2, 2, 41)
    pre = 0.018 * values
    trip = duty.trip_point(values, pre, pre > 0.009, np.ones(41, bool), [1.0], 1.8)
    assert trip == pytest.approx(0.5, abs=0.11)
    trip = duty.trip_point(values, pre, pre > -0.009, np.ones(41, bool), [1.0], 1.8)
    assert trip == pytest.approx(-0.5, abs=0.11)


def test_trip_point_takes_the_bracket_point_nearest_zero():
    print("duty test: a wide bracket gives its end nearest 0 V, on either side")
    values = np.array([-2.0, -1.0, 0.5, 2.0])
    pre = 0.018 * values
    assert duty.trip_point(values, pre, pre > 0.012, np.ones(4, bool), [1.0], 1.8) == pytest.approx(0.5)
    assert duty.trip_point(values, pre, pre > -0.030, np.ones(4, bool), [1.0], 1.8) == pytest.approx(-1.0)
    assert duty.trip_point(values, pre, pre > -0.010, np.ones(4, bool), [1.0], 1.8) == pytest.approx(0.0)


def test_trip_point_rejects_an_unbracketed_trip():
    print("duty test: a detector that never turns over fails")
    values, pre, _ = detector_edges(0.3, 0.0)
    window = np.ones(values.size, bool)
    with pytest.raises(MeasurementError):
        duty.trip_point(values, pre, np.ones(values.size, bool), window, [1.0], 1.8)
    with pytest.raises(MeasurementError):
        duty.trip_point(values, pre, np.zeros(values.size, bool), window, [1.0], 1.8)
    with pytest.raises(MeasurementError):
        duty.trip_point(values, pre, pre > 0, np.arange(values.size) < 2, [1.0], 1.8)


def test_trip_point_rejects_a_dead_averager():
    print("duty test: an averaged input that does not follow the duty fails")
    values, pre, decisions = detector_edges(0.3, 0.0, gain=0.0005)
    with pytest.raises(MeasurementError):
        duty.trip_point(values, pre, decisions, np.ones(values.size, bool), [1.0], 1.8)
    with pytest.raises(MeasurementError):
        duty.trip_point(values, -pre, decisions, np.ones(values.size, bool), [1.0], 1.8)


def test_detector_program_order():
    print("duty test: the detector run's program rises in time and spans both trips")
    edges, program, step, phase_ramp = duty.detector_program(5e-9)
    times = [time for time, _ in program]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert edges[duty.SETTLE_CYCLES] < step < edges[duty.SETTLE_CYCLES + 1]
    assert step < phase_ramp < edges[-1]
    shares = [share for _, share in program]
    assert min(shares) == pytest.approx(0.5 - duty.PHASE_SHARE)
    assert max(shares) == pytest.approx(0.5 + duty.PHASE_SHARE)


def test_code_levels_two_complement_bits():
    print("duty test: trim pin levels of a negative and a positive code")

    class Corner:
        vdd = 1.8

    levels = duty.code_levels(Corner, [(0, 0), (0, 0), (-3, 5, 1, 0), (0, 0)])
    assert [levels[f"trim2_{bit}"] for bit in range(5)] == [1.8, 0.0, 1.8, 1.8, 1.8]
    assert [levels[f"common2_{bit}"] for bit in range(5)] == [1.8, 0.0, 1.8, 0.0, 0.0]
    assert levels["trim2_half"] == 1.8
    assert levels["common2_half"] == 0.0
    assert levels["trim0_4"] == 0.0


def square(time, period, first_rise, share, vdd=1.8, edge=50e-12):
    """A clock of the given period and duty with linear edges, crossing half way up at first_rise."""
    phase = np.mod(time - first_rise + edge / 2, period)
    high = share * period
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - high) / edge, 0, 1)
    return vdd * (rising - falling)


def cmp_wave(time, edges, decisions, delay=300e-12, start=0, vdd=1.8, edge=50e-12):
    """cmp that moves to each decision a latch delay after its edge."""
    level = np.full(time.size, float(start))
    for instant, decision in zip(edges, decisions):
        level = np.where(time >= instant + delay, float(decision), level)
    # real edges, not steps, so the sampling interpolates
    smooth = np.convolve(level, np.ones(10) / 10, mode="same")
    smooth[:10] = level[:10]
    return vdd * smooth


def decision_table(decisions, vdd=1.8, shares=(0.52, 0.48), stop=None):
    """A decision run's vectors: the reference, cmp moving after each edge and a pair of known duty."""
    _, first, end = duty.decision_stop(0)
    time = np.arange(0, end if stop is None else stop, 5e-12)
    edges = first + np.arange(3) * duty.PERIOD_S
    # the reference source starts with its first edge
    ref_clk = square(time, duty.PERIOD_S, first, 0.5, vdd, edge=100e-12)
    ref_clk[time < first - duty.PERIOD_S / 4] = 0.0
    table = {"time": time, "v(ref_clk)": ref_clk, "v(cmp)": cmp_wave(time, edges, decisions, vdd=vdd),
             "v(xdetector.pre_in_a)": np.full(time.size, 0.9031), "v(xdetector.pre_in_b)": np.full(time.size, 0.9)}
    for phase in range(8):
        share = shares[0] if phase < 4 else shares[1]
        table[f"v(phase{phase})"] = square(time, 1.25e-9, 0.3e-9 + phase * 156.25e-12, share, vdd)
    return table, edges


def write_table(path, table):
    names = list(table)
    path.write_text(" ".join(names) + "\n" + "\n".join(
        " ".join(f"{table[name][row]:.9e}" for name in names) for row in range(table["time"].size)) + "\n")


def test_read_decision_takes_the_second_edges_decision():
    print("duty test: cmp read on the third edge holds the second edge's decision, in both orders")
    for decisions, expected in (([0, 1, 0], 1), ([1, 0, 1], 0)):
        table, edges = decision_table(decisions)
        reading = duty.read_decision(table["time"], table["v(ref_clk)"], table["v(cmp)"], 1.8)
        assert reading["decision"] == expected
        assert reading["held"] == decisions[:2]
        assert reading["edges"] == pytest.approx(edges, abs=1e-12)
        # read one edge early, the first edge's decision shows instead
        early = duty.read_decision(table["time"], table["v(ref_clk)"], table["v(cmp)"], 1.8, read_edge=2)
        assert early["decision"] == decisions[0] != expected


def test_read_decision_refuses_a_move_before_the_read():
    print("duty test: cmp that moves between the deciding edge and the read, or sits between levels, fails")
    table, edges = decision_table([0, 1, 1])
    time = table["time"]
    # a latch that decides on the falling edge after the second rising edge
    late = cmp_wave(time, [edges[0], edges[1] + duty.PERIOD_S / 2], [0, 1])
    with pytest.raises(MeasurementError):
        duty.read_decision(time, table["v(ref_clk)"], late, 1.8)
    halfway = np.where(time > edges[1] + 1e-9, 0.9, table["v(cmp)"])
    with pytest.raises(MeasurementError):
        duty.read_decision(time, table["v(ref_clk)"], halfway, 1.8)


def test_read_decision_needs_the_read_edge():
    print("duty test: a run that stops before the third edge fails")
    _, first, _ = duty.decision_stop(0)
    table, _ = decision_table([0, 1, 0], stop=first + 2 * duty.PERIOD_S - 1e-9)
    with pytest.raises(MeasurementError):
        duty.read_decision(table["time"], table["v(ref_clk)"], table["v(cmp)"], 1.8)


def test_decision_reading_known_answer(tmp_path):
    print("duty test: a decision run's file gives cmp, the averaged input and the duty input of each mode")
    table, _ = decision_table([1, 0, 1], shares=(0.52, 0.48))
    path = tmp_path / "run.txt"
    write_table(path, table)
    trial = {"pair": 1, "mode": 0}
    reading = duty.decision_reading(path, trial, 1.8)
    assert reading["decision"] == 0
    assert reading["averaged_mv"] == pytest.approx(3.1)
    assert reading["input_pct"] == pytest.approx(4.0, abs=0.05)
    assert duty.decision_reading(path, {"pair": 1, "mode": 1}, 1.8)["input_pct"] == pytest.approx(2.0, abs=0.05)
    swapped, _ = decision_table([1, 0, 1], shares=(0.48, 0.52))
    write_table(path, swapped)
    assert duty.decision_reading(path, trial, 1.8)["input_pct"] == pytest.approx(-4.0, abs=0.05)

    # an 800 MHz ripple moves the reading at the edge but not its mean over the period
    time = swapped["time"]
    swapped["v(xdetector.pre_in_a)"] = 0.9031 + 0.004 * np.sin(2 * np.pi * 800e6 * time + 1.0)
    write_table(path, swapped)
    rippled = duty.decision_reading(path, trial, 1.8)
    assert rippled["averaged_mean_mv"] == pytest.approx(3.1, abs=0.05)
    assert abs(rippled["averaged_mv"] - 3.1) > 1.0


def test_decision_reading_missing_vector_fails(tmp_path):
    print("duty test: a decision run without cmp, or with a garbled line, fails")
    table, _ = decision_table([0, 1, 0])
    del table["v(cmp)"]
    path = tmp_path / "run.txt"
    write_table(path, table)
    with pytest.raises(MeasurementError):
        duty.decision_reading(path, {"pair": 0, "mode": 0}, 1.8)
    table, _ = decision_table([0, 1, 0])
    write_table(path, table)
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(MeasurementError):
        duty.decision_reading(path, {"pair": 0, "mode": 0}, 1.8)


def search_output(balance_trials, common_trials):
    return {"pairs": [{"balance_trials": balance, "common_trials": common}
                      for balance, common in zip(balance_trials, common_trials)]}


def test_decision_trials_hold_the_search_codes():
    print("duty test: decision runs at each final code and one each side, other pairs as the search holds them")
    codes = [(1, -1), (-16, 3), (15, 0), (2, 2)]
    found = search_output([[0, 8, 4, 2, 1, 0.5], [0, -8, -12, -14, -15, -15.5], [0, 8, 12, 14, 15, 14.5],
                           [0, 8, 4, 2, 1, 1.5]], [[0, -1.5]] * 4)
    balance = duty.decision_trials(codes, found, 0)
    assert [(trial["pair"], trial["code"]) for trial in balance] == [
        (0, 0), (0, 1), (0, 2), (1, -16), (1, -15), (2, 14), (2, 15), (3, 1), (3, 2), (3, 3)]
    # pair 2 in its balance search: pairs 0 and 1 at their final codes, pair 3 at 0, its own common at 0
    assert balance[5]["codes"] == [(1, -1, 0, 0), (-16, 3, 0, 0), (14, 0, 0, 0), (0, 0, 0, 0)]
    common = duty.decision_trials(codes, found, 1)
    assert [trial["code"] for trial in common if trial["pair"] == 1] == [2, 3, 4]
    assert common[4]["codes"] == [(1, -1, 0, 0), (-16, 3, 0, 0), (0, 0, 0, 0), (0, 0, 0, 0)]
    assert all(trial["mode"] == 1 and trial["final"] == codes[trial["pair"]][1] for trial in common)

    # the rounding step at the code the search set its half bit
    halves = [trial for trial in duty.decision_trials(codes, found, 0, half=True) if trial["half"]]
    assert [(trial["pair"], trial["code"]) for trial in halves] == [(0, 0), (1, -16), (2, 14), (3, 1)]
    assert halves[3]["codes"][3] == (1, 0, 1, 0)
    assert duty.decision_trials(codes, found, 1, half=True)[3]["codes"][0] == (1, -2, 0, 1)
    with pytest.raises(MeasurementError):
        duty.decision_trials(codes, search_output([[0, 8]] * 4, [[0]] * 4), 0, half=True)


def test_decision_levels_select_the_pair_and_mode():
    print("duty test: sel and mode of a decision run")

    class Corner:
        vdd = 1.8

    trial = {"pair": 2, "mode": 1, "codes": [(1, -1, 0, 0), (1, -1, 0, 0), (1, -3, 0, 1), (0, 0, 0, 0)]}
    levels = duty.decision_levels(Corner, trial)
    assert (levels["sel1"], levels["sel0"], levels["mode"]) == (1.8, 0.0, 1.8)
    assert "det_en" not in levels
    assert levels["common2_half"] == 1.8 and levels["trim2_half"] == 0.0
    assert duty.decision_levels(Corner, {**trial, "pair": 1, "mode": 0})["sel0"] == 1.8


def test_decision_stop_follows_the_pair_and_the_read_edge():
    print("duty test: det_en of pair k rises k eighths of a ring period later, and the run ends past the third edge")
    start, first, stop = duty.decision_stop(0)
    assert start == pytest.approx(duty.RELEASE_S)
    later, later_first, _ = duty.decision_stop(3)
    assert later - start == pytest.approx(3 * 156.25e-12)
    assert later_first - later == pytest.approx(first - start)
    # the codes change a logic delay after an edge, so the first edge comes a period less that delay later
    assert first - start == pytest.approx(duty.PERIOD_S - duty.CODE_CHANGE_S)
    assert first + 2 * duty.PERIOD_S < stop < first + 2 * duty.PERIOD_S + 1e-9


def test_model_decision_follows_the_input_sign():
    print("duty test: the search's model decides on the sign of the input less the trip, in both modes")
    from tests.logic.detector import Pair
    data = {"balance_curve_pct": [0.4 * code + 0.1 for code in range(-16, 16)],
            "common_curve_pct": [50.5 + 0.25 * code for code in range(-16, 16)],
            "trip_offset_pct": [0.3, 0.6], "half_balance_pct": 0.2, "half_common_pct": 0.12}
    pair = Pair(data, "pair")
    response = [0.787, 0.959, 0.993, 1.0]

    def trial(mode, balance, common, trim_half=0, common_half=0):
        return {"pair": 0, "mode": mode, "codes": [(balance, common, trim_half, common_half)] + [(0, 0, 0, 0)] * 3}

    assert duty.model_decision(pair, response, trial(0, 0, 0)) == (0, pytest.approx(-0.2))
    assert duty.model_decision(pair, response, trial(0, 1, 0)) == (1, pytest.approx(0.2))
    assert duty.model_decision(pair, response, trial(0, 0, 0, trim_half=1))[1] == pytest.approx(0.0)
    assert duty.model_decision(pair, response, trial(1, 1, 0)) == (0, pytest.approx(-0.1))
    assert duty.model_decision(pair, response, trial(1, 1, 1)) == (1, pytest.approx(0.15))
    assert duty.model_decision(pair, response, trial(1, 1, 0, common_half=1)) == (1, pytest.approx(0.02))


def test_detector_oscillator_deck_holds_the_detector_on_every_phase(monkeypatch, tmp_path):
    print("duty test: the decision deck builds the oscillator's blocks, then the detector itself on the eight phases")
    from types import SimpleNamespace
    from eggtap import deck
    monkeypatch.setattr(deck, "bench_loads", lambda corner: tmp_path / "bench_loads.spice")
    corner = SimpleNamespace(vdd=1.8, includes=lambda top=None: "* includes")
    bench = deck.DetectorOscillator(corner, "decisions")
    bench.reference(23.762e-9)
    lines = "\n".join(bench.netlist()).splitlines()
    names = [line.split()[0] for line in lines if line[:1] in ("x", "X")]
    oscillator = [line.split()[0] for line in deck.Oscillator(corner, "oscillator").netlist() if line[:1] in ("x", "X")]
    blocks = ["xbias", "xreplica", "xring", "xpair0", "xpair1", "xpair2", "xpair3"]
    assert [name for name in names if name in blocks] == blocks
    assert oscillator.index("xpair3") - oscillator.index("xbias") == names.index("xpair3") - names.index("xbias")
    assert not any(name.startswith("xdetector_input") or name == "xstand_in_ibias_buf" for name in names)
    detector = next(line for line in lines if line.startswith("xdetector "))
    fields = detector.split()
    assert fields[1:9] == [f"phase{index}" for index in range(8)]
    assert fields[-1] == "duty_detector" and "det_en" in fields and "ref" in fields and "ibias_buf" in fields
    assert any(line.startswith("vref ref_source 0 pulse(0 1.8 2.3712") for line in lines)
    assert "cw_ref ref vss 5f" in lines
    assert sum(name.startswith("xsampler") for name in names) == 32


def test_decisions_script_reads_each_figure():
    print("duty test: the decisions script reads every printed value of a figure and nothing else")
    import importlib.util
    path = Path(__file__).resolve().parents[1] / "scripts" / "duty_decisions.py"
    spec = importlib.util.spec_from_file_location("duty_decisions", path)
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    text = ("duty: 2 of 12 decisions differ\ndecision_disagreements = 2\ndecision_transistor_cmp = 1\n"
            "decision_transistor_cmp = 0\nold_decision_disagreements = 5\ncpu_s = 2343\n")
    assert script.figures(text, "decision_disagreements") == [2.0]
    assert script.figures(text, "decision_transistor_cmp") == [1.0, 0.0]
    assert script.figures(text, "cpu_s") == [2343.0]
    assert script.figures(text.replace("decision_disagreements = 2", "decision_disagreements = two"),
                          "decision_disagreements") == []


def fake_response_run(monkeypatch, tmp_path, kind, sign, averaged, shift=0.0):
    """response_run on a faked ngspice that writes the given averaged difference; returns the reading and the deck."""
    from eggtap import ngspice
    monkeypatch.setattr(deck, "bench_loads", lambda corner: tmp_path / "bench_loads.spice")
    corner = SimpleNamespace(vdd=1.8, includes=lambda top=None: "* includes")
    point = {"band": 2, "vctl": 0.79}
    _, first, _, edges, stop = duty.response_times(kind, shift)
    decks = []

    def run(text, folder, name):
        decks.append(text)
        time = np.arange(0, stop, 10e-12)
        columns = {"v(ref_clk)": square(time, duty.PERIOD_S, first, 0.5),
                   "v(cmp)": cmp_wave(time, edges, [1] * len(edges)),
                   "v(xdetector.pre_in_a)": 0.9 + averaged(time) / 2, "v(xdetector.pre_in_b)": 0.9 - averaged(time) / 2}
        columns.update({vector: square(time, 1 / duty.TARGET_HZ, 1e-9, 0.5) for vector in duty.PHASES})
        header = ["time"] + duty.DECISION_VECTORS
        rows = np.column_stack([time] + [columns[vector] for vector in duty.DECISION_VECTORS])
        np.savetxt(Path(folder) / f"{name}.txt", rows, header=" ".join(header), comments="")
        return "", 12.0

    monkeypatch.setattr(ngspice, "run", run)
    reading, cpu = duty.response_run(corner, tmp_path, point, kind, sign, shift)
    assert cpu == 12.0
    return reading, decks[0], edges


def test_response_run_reads_the_mean_before_each_edge(monkeypatch, tmp_path):
    print("duty test: a response run steps only the changed pins and reads the level over the period before each edge")
    _, _, change, _, _ = duty.response_times("trim")
    settled = 0.04
    # a first-order averager with 10 ns and an 800 MHz ripple of 3 mV, which the mean removes
    averaged = lambda time: (settled * (1 - np.exp(-np.clip(time - change, 0, None) / 10e-9)) * (time > change)
                             + 0.003 * np.sin(2 * np.pi * duty.TARGET_HZ * time))
    reading, text, edges = fake_response_run(monkeypatch, tmp_path, "trim", 1, averaged)
    expected = [1e3 * settled * (1 - np.exp(-(edge - change) / 10e-9)) for edge in edges]
    mean_shift = 1e3 * settled * (np.exp(1.25e-9 / 10e-9) - 1) / (1.25e-9 / 10e-9) - 1e3 * settled
    decay = np.exp(-(np.array(edges) - change) / 10e-9)
    assert reading["levels"] == pytest.approx(np.array(expected) - mean_shift * decay, abs=0.05)
    assert abs(reading["before"]) < 0.05
    assert reading["decisions"] == [1] * len(edges)

    # only the changed bit of pair 0's balance code and det_en are stepped
    stepped = sorted(line.split()[0][1:] for line in text.splitlines() if line.startswith("v") and " pwl(" in line
                     and "_drive" in line)
    assert stepped == ["det_en", "trim0_3"]
    # code 0 then +8: bit 3 rises at the change
    line = next(line for line in text.splitlines() if line.startswith("vtrim0_3 "))
    assert f"{change + deck.EDGE_S / 2:.4e} 1.8" in line


def test_response_run_refuses_misplaced_edges(monkeypatch, tmp_path):
    print("duty test: a response run whose reference edges fall elsewhere fails")
    _, _, _, edges, _ = duty.response_times("mode")
    original = duty.response_times

    def shifted(kind, shift=0.0):
        start, first, change, edges, stop = original(kind, shift)
        return start, first, change, [edge + 1e-9 for edge in edges], stop

    monkeypatch.setattr(duty, "response_times", shifted)
    with pytest.raises(MeasurementError, match="reference edges"):
        fake_response_run(monkeypatch, tmp_path, "mode", 1, lambda time: 0.01 + 0 * time)


def test_responses_pair_each_kinds_runs(monkeypatch, capsys):
    print("duty test: the response runs pair each kind's up and down runs and print every edge")
    fractions = {"enable": [0.5, 0.9, 1.0], "mode": [0.8, 0.97, 1.0]}

    def run(corner, folder, point, kind, sign):
        levels = [sign * 30.0 * value + 2.0 for value in fractions[kind]]
        return {"before": 2.0, "levels": levels, "decisions": [int(sign > 0)] * 3}, 10.0

    monkeypatch.setattr(duty, "response_run", run)
    found, cpu = duty.responses(None, None, {"band": 0}, ("enable", "mode"))
    assert cpu == 40.0
    for kind, expected in fractions.items():
        assert found[kind] == pytest.approx(expected)
    printed = capsys.readouterr().out
    assert "response_mode_edge1 = 0.8000" in printed and "response_enable_edge2 = 0.9000" in printed


def test_enable_run_at_code_zero_moves_with_the_shift(monkeypatch, tmp_path):
    print("duty test: det_en rising at code 0 moves the whole run, reference edges included")
    shift = 0.5 / duty.TARGET_HZ
    start, _, change, _, _ = duty.response_times("enable", shift)
    assert start == pytest.approx(duty.RELEASE_S + shift) and change == start
    reading, text, edges = fake_response_run(monkeypatch, tmp_path, "enable", 0, lambda time: 0.002 + 0 * time,
                                             shift)
    assert reading["levels"] == pytest.approx([2.0] * duty.RESPONSE_EDGES)
    assert not any(line.startswith("vtrim") and "pwl(" in line for line in text.splitlines())
    assert "EGGTAP detector response to enable, response_enable_zero_625ps" in text


def test_enable_kicks_print_each_residual(monkeypatch, capsys):
    print("duty test: the det_en runs at code 0 print each edge's level less the last edge's")
    shifts = []

    def run(corner, folder, point, kind, sign, shift, start_share):
        assert (kind, sign) == ("enable", 0)
        shifts.append((shift, start_share))
        return {"before": 0.0, "levels": [9.0 + start_share, 4.0, 3.1, 3.0], "decisions": [1, 1, 1, 1]}, 5.0

    monkeypatch.setattr(duty, "response_run", run)
    assert duty.enable_kicks(SimpleNamespace(vdd=1.8), None, {"band": 0}) == 20.0
    # the runs go side by side, so they may start in any order
    expected = [(share / duty.TARGET_HZ, 0.5) for share in duty.KICK_SHARES] + [(0.0, 0.0)]
    assert np.array(sorted(shifts)) == pytest.approx(np.array(sorted(expected)))
    printed = capsys.readouterr().out
    assert "enable_kick_312ps_edge1_mv = 6.500" in printed
    assert "enable_kick_937ps_edge4_mv = 0.000" in printed
    assert "enable_kick_from_0pct_edge1_mv = 6.000" in printed
