"""Model bench measurement tests"""

from types import SimpleNamespace

import numpy as np
import pytest

from eggtap import deck, model_bench, ngspice, pump, search_rule
from eggtap.ngspice import SimulationError
from eggtap.waveform import MeasurementError

# eight bands at vmid, 10% apart, falling with the code
AT_VMID = 1000e6 * 0.9 ** np.arange(8)
ICP = 16e-6
OFFSETS = np.array([-1e-9, -30e-12, -10e-12, 10e-12, 30e-12, 1e-9])
GAIN = np.array([1.01, 1.3, 1.34, 1.34, 1.3, 1.01])


# band choice
def slowest_band_above(frequencies, target):
    """The slowest band that runs above the target, or code 0 where none does."""
    above = np.nonzero(np.asarray(frequencies) > target)[0]
    return int(above[-1]) if above.size else 0


def test_band_is_the_faster_of_the_two_around_the_target():
    assert search_rule.search_bands(AT_VMID, 850e6) == [1]
    assert search_rule.search_bands(AT_VMID, 500e6) == [6]


def test_band_beyond_the_table_ends_at_its_edges():
    assert search_rule.search_bands(AT_VMID, 2e9) == [0]
    assert search_rule.search_bands(AT_VMID, 100e6) == [7]


def test_band_equal_to_the_target_counts_as_not_above():
    assert search_rule.search_bands(AT_VMID, AT_VMID[3]) == [2]


def test_band_choice_rejects_garbage():
    for frequencies in (AT_VMID[::-1], AT_VMID[:7], np.where(np.arange(8) == 4, np.nan, AT_VMID),
                        -AT_VMID, [[1e9] * 8]):
        with pytest.raises(MeasurementError):
            search_rule.search_bands(frequencies, 800e6)
    with pytest.raises(MeasurementError):
        search_rule.search_bands(AT_VMID, float("nan"))


def test_sixteen_times_the_reference_reads_either_way_at_a_count_of_64_8():
    assert 64 < 64 * AT_VMID[2] / (16 * deck.REFERENCE_HZ) < 65
    assert search_rule.search_bands(AT_VMID, 16 * deck.REFERENCE_HZ) == [1, 2]


def test_search_bands_follow_the_logic_s_count_of_65():
    # band 2 runs 1.5% above the target: a count of 64.96, which reads 64 or 65, so both ends
    target = AT_VMID[2] / 1.015
    assert search_rule.search_bands(AT_VMID, target) == [1, 2]
    # 2% above: a count of 65.28 always keeps the bit; 0.5% above: 64.32 reads 64 or 65
    assert search_rule.search_bands(AT_VMID, AT_VMID[2] / 1.02) == [2]
    assert search_rule.search_bands(AT_VMID, AT_VMID[2] / 1.005) == [1, 2]
    # just below the target the count is under 64 and the bit is never kept
    assert search_rule.search_bands(AT_VMID, AT_VMID[2] / 0.999) == [1]


def test_search_bands_where_no_count_is_in_between_match_the_frequency_rule():
    for target in np.linspace(400e6, 1100e6, 141):
        counts = 64 * AT_VMID / target
        if np.any((counts > 64) & (counts < 65)):
            continue
        assert search_rule.search_bands(AT_VMID, target) == [slowest_band_above(AT_VMID, target)]


def test_search_bands_follow_the_trial_order_not_the_nearest_band():
    # code 4 is tried first: with band 4 in between, both halves of the search stay open
    frequencies = 1000e6 * 0.9 ** np.arange(8)
    target = frequencies[4] / 1.008
    assert search_rule.search_bands(frequencies, target) == [3, 4]


def test_search_bands_reject_garbage():
    for frequencies in (AT_VMID[::-1], AT_VMID[:7], np.where(np.arange(8) == 4, np.nan, AT_VMID)):
        with pytest.raises(MeasurementError):
            search_rule.search_bands(frequencies, 800e6)
    with pytest.raises(MeasurementError):
        search_rule.search_bands(AT_VMID, 0.0)


# charge table
def test_drawn_charge_is_the_negated_charge_into_vctl():
    assert model_bench.drawn_charge(10e-15) == pytest.approx(-10e-15, rel=1e-12, abs=0)
    assert model_bench.drawn_charge([-3e-15, 2e-15]) == pytest.approx([3e-15, -2e-15], rel=1e-12, abs=0)


def test_charge_table_from_bench_charges_rises_and_gives_the_pump_current():
    into_vctl = -ICP * GAIN * OFFSETS
    charges = model_bench.drawn_charge(into_vctl)
    offsets, table = model_bench.charge_table(OFFSETS[::-1], charges[::-1])
    assert offsets == pytest.approx(OFFSETS, rel=1e-9, abs=0)
    assert table == pytest.approx(ICP * GAIN * OFFSETS, rel=1e-9, abs=0)
    assert model_bench.pump_current(offsets, table) == pytest.approx(1.01 * ICP)


def test_bench_charges_left_unnegated_are_refused():
    with pytest.raises(MeasurementError):
        model_bench.charge_table(OFFSETS, -ICP * OFFSETS)


def test_parameters_carry_the_near_lock_gain():
    voltages = np.array([0.45, 0.75, 1.05])
    curves = [f * (1 - 1.4 * (voltages - 0.75)) for f in AT_VMID]
    p = model_bench.parameters(0.75, voltages, curves, 5.5e3, 64e-12, 3e-12, OFFSETS, ICP * GAIN * OFFSETS,
                               150e-12, 160e-12, 530e-12, vctl_load=0.1e-12)
    assert p.icp == pytest.approx(1.01 * ICP)
    assert p.charge_gain() == pytest.approx(1.34 / 1.01)
    assert p.vmid - p.window == pytest.approx(0.45)


def test_charge_table_rejects_garbage():
    cases = [
        (OFFSETS[2:4], ICP * OFFSETS[2:4]),
        (OFFSETS, ICP * OFFSETS[:5]),
        (OFFSETS, np.where(OFFSETS > 0.5e-9, np.nan, ICP * OFFSETS)),
        (np.abs(OFFSETS) + 1e-12, ICP * (np.abs(OFFSETS) + 1e-12)),
        (np.array([-1e-9, -1e-9, 1e-11, 1e-9]), np.array([-1.0, -0.5, 0.1, 1.0]) * 1e-14),
        (OFFSETS, ["a"] * 6),
    ]
    for offsets, charges in cases:
        with pytest.raises(MeasurementError):
            model_bench.charge_table(offsets, charges)



# tuning windows and the fitted band
def test_sized_windows_hold_the_periods():
    assert model_bench.sized_windows([1e9, 500e6]) == pytest.approx([2.2e-9, 4.4e-9], rel=1e-9, abs=0)
    for frequencies in ([1e9, 0.0], [float("nan")], [-1e9]):
        with pytest.raises(MeasurementError):
            model_bench.sized_windows(frequencies)


def test_top_estimate_follows_the_line_with_its_margin_and_floor():
    estimate = model_bench.top_estimate([800e6, 1000e6], [550e6, 300e6])
    assert estimate == pytest.approx([0.75 * 300e6, 0.75 * 0.25 * 300e6])
    assert model_bench.top_estimate([800e6], [550e6])[0] < 550e6


def test_fitted_band_follows_the_quadratic_through_its_points():
    voltages = [0.6, 0.75, 0.9]
    frequencies = [1000e6, 800e6, 560e6]
    grid, fitted = model_bench.fitted_band(voltages, frequencies, 0.7, points=7)
    assert grid == pytest.approx(np.linspace(0.6, 0.9, 7))
    assert fitted[[0, 3, 6]] == pytest.approx(frequencies, rel=1e-9)
    assert fitted[1] == pytest.approx(1000e6 - 1200e6 * 0.05 - 8000e6 / 9 * 0.05 ** 2, rel=1e-9)


# ring lag behind vctl
def drawn_edges(before, change, lag, direct, step, drift=0.0, stop=66e-9):
    """Rising edges of a ring whose frequency drifts and steps by change at step, a share direct at once."""
    time = np.linspace(0.0, stop, 400001)
    after = np.clip(time - step, 0.0, None)
    response = np.where(time > step, direct + (1 - direct) * (1 - np.exp(-after / lag)), 0.0)
    frequency = before + drift * time + change * response
    cycles = np.concatenate([[0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))])
    return np.interp(np.arange(1, int(cycles[-1]) + 1), cycles, time)


@pytest.mark.parametrize("lag, direct", [(4e-9, 0.5), (9e-9, 0.6), (6e-9, 0.0)])
def test_lag_fit_recovers_a_drawn_step_beside_a_drifting_run(lag, direct):
    step = model_bench.LAG_STEP_AT_S + deck.EDGE_S / 2
    still = drawn_edges(801e6, 0.0, 1e-9, 0.0, step, drift=2e13)
    stepped = drawn_edges(801e6, 11e6, lag, direct, step, drift=2e13)
    fit = model_bench.fit_lag(still, stepped, step)
    assert fit["change_hz"] == pytest.approx(11e6, rel=0.01)
    assert fit["lag_s"] == pytest.approx(lag, rel=0.03)
    assert fit["direct_share"] == pytest.approx(direct, abs=0.02)
    assert fit["rms"] < 0.01
    if direct > 0:
        assert fit["single_rms"] > 3 * fit["rms"]
    else:
        assert fit["single_lag_s"] == pytest.approx(lag, rel=0.03)


def test_lag_fit_without_a_step_is_refused():
    step = model_bench.LAG_STEP_AT_S + deck.EDGE_S / 2
    still = drawn_edges(801e6, 0.0, 1e-9, 0.0, step)
    with pytest.raises(MeasurementError):
        model_bench.fit_lag(still, still, step)
    with pytest.raises(MeasurementError):
        model_bench.fit_lag(still, still[still < step + 5e-9], step)


def test_lagged_mean_of_a_period_across_the_step():
    mean = model_bench.lagged_mean([0.0, 2e-9], [2e-9, 4e-9], 1e-9, 10e6, 1e-9, 0.5)
    assert mean[0] == pytest.approx(10e6 * (0.5 * 1e-9 + 0.5 * (1e-9 - 1e-9 * (1 - np.exp(-1)))) / 2e-9)
    assert mean[1] == pytest.approx(10e6 * (1 - 0.5 * (np.exp(-1) - np.exp(-3)) / 2))


# logic bench file and count
def test_parameter_file_reads_back_as_the_same_loop(tmp_path):
    from tests.logic.sources import load_parameters
    voltages = np.array([0.45, 0.75, 1.05])
    curves = [f * (1 - 1.4 * (voltages - 0.75)) for f in AT_VMID]
    p = model_bench.parameters(0.75, voltages, curves, 5.5e3, 64e-12, 3e-12, OFFSETS, ICP * GAIN * OFFSETS,
                               150e-12, 160e-12, 530e-12, vctl_load=0.1e-12)
    back = load_parameters(model_bench.write_parameters(p, tmp_path / "loop.json"))
    assert (back.icp, back.r, back.c1, back.c2, back.reset_s, back.divider_delay_s) == \
        pytest.approx((p.icp, p.r, p.c1, p.c2, p.reset_s, p.divider_delay_s), rel=1e-9, abs=0)
    assert back.curves[7](0.9) == pytest.approx(p.curves[7](0.9))
    assert back.charge_gain() == pytest.approx(p.charge_gain())
    assert (back.lag_s, back.direct_share) == (0.0, 0.0)
    lagged = model_bench.parameters(0.75, voltages, curves, 5.5e3, 64e-12, 3e-12, OFFSETS, ICP * GAIN * OFFSETS,
                                    150e-12, 160e-12, 530e-12, {"lag_s": 8e-9, "direct_share": 0.5},
                                    vctl_load=0.1e-12)
    back = load_parameters(model_bench.write_parameters(lagged, tmp_path / "lagged.json"))
    assert (back.lag_s, back.direct_share) == (8e-9, 0.5)


def test_failure_count_is_read_and_a_crash_is_never_zero():
    assert model_bench.failure_count("logic bench: 9 of 12 cases pass\nfailures = 3\n", 0) == 3
    for output, code in (("failures = 0\n", 1), ("Traceback (most recent call last):\n", 1),
                         ("logic bench: 12 of 12 cases pass\n", 0), ("failures = \n", 0)):
        with pytest.raises(MeasurementError):
            model_bench.failure_count(output, code)

# filter devices
def test_filter_devices_are_grouped_by_their_nets():
    groups = model_bench.filter_devices((deck.ROOT / "spice" / "loop_filter.spice").read_text())
    assert [fields[0] for fields in groups["r"]] == ["XR1"]
    assert [fields[0] for fields in groups["c1"]] == ["XC1a", "XC1b"]
    assert [fields[0] for fields in groups["c2"]] == ["XC2a", "XC2b"]


def test_filter_probe_lines_keep_each_device_and_its_orientation():
    groups = model_bench.filter_devices((deck.ROOT / "spice" / "loop_filter.spice").read_text())
    c1 = model_bench.probe_lines("c1", groups["c1"])
    assert c1[0].startswith("xc10 probe_c1 0 sky130_fd_pr__cap_mim_m3_1 ")
    assert c1[1].startswith("xc11 0 probe_c1 sky130_fd_pr__cap_mim_m3_2 ")
    assert "m=20" in c1[0]
    r = model_bench.probe_lines("r", groups["r"])
    assert r[0].startswith("xr0 probe_r 0 0 sky130_fd_pr__res_high_po_1p41 ")


def test_filter_without_its_devices_is_refused():
    with pytest.raises(SimulationError, match="no subcircuit"):
        model_bench.filter_devices(".subckt pump a b\n.ends pump\n")
    with pytest.raises(SimulationError, match="no device for c2"):
        model_bench.filter_devices(".subckt loop_filter vctl vss\n"
                                   "XR1 vctl rz vss sky130_fd_pr__res_high_po_1p41 l=20\n"
                                   "XC1 rz vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n.ends\n")


# timing from waveforms
def square(time, edges, width, vdd=1.8, rise=20e-12):
    """Pulses of width starting at each edge, with linear edges."""
    signal = np.zeros_like(time)
    for edge in edges:
        signal += np.clip((time - edge) / rise + 0.5, 0, 1) - np.clip((time - edge - width) / rise + 0.5, 0, 1)
    return vdd * signal


def test_pulse_timing_known_answer():
    time = np.arange(0, 45e-9, 1e-12)
    ref = [10e-9, 30e-9]
    div = [10.05e-9, 30.05e-9]
    table = {"time": time, "v(ref)": square(time, ref, 10e-9), "v(div_out)": square(time, div, 10e-9),
             "v(up)": square(time, [t + 0.16e-9 for t in ref], 0.2e-9),
             "v(dn)": square(time, [t + 0.18e-9 for t in div], 0.15e-9)}
    reset, delay = model_bench.pulse_timing(table, 0.9)
    assert reset == pytest.approx(0.36e-9 - 0.23e-9, abs=2e-12)
    assert delay == pytest.approx(0.17e-9, abs=2e-12)


def test_pulse_timing_without_pulses_is_refused():
    time = np.arange(0, 45e-9, 1e-12)
    flat = np.zeros_like(time)
    table = {"time": time, "v(ref)": square(time, [10e-9], 10e-9), "v(div_out)": square(time, [10e-9], 10e-9),
             "v(up)": flat, "v(dn)": flat}
    with pytest.raises(MeasurementError):
        model_bench.pulse_timing(table, 0.9)


def test_launch_delay_known_answer():
    time = np.arange(0, 20e-9, 1e-12)
    period = 1.25e-9
    clock = square(time, np.arange(0.5e-9, 20e-9, period), period / 2)
    launch = 0.5e-9 + 9 * period
    prescale = 1.8 - square(time, [launch + 0.2e-9], 1e-9)
    table = {"time": time, "v(clk)": clock, "v(out)": square(time, [launch + 0.53e-9], 5e-9),
             "v(xdiv.prescale)": prescale}
    assert model_bench.launch_delay(table, 0.9) == pytest.approx(0.53e-9, abs=2e-12)


def test_launch_delay_without_output_is_refused():
    time = np.arange(0, 20e-9, 1e-12)
    table = {"time": time, "v(clk)": square(time, [1e-9], 0.6e-9), "v(out)": np.zeros_like(time),
             "v(xdiv.prescale)": np.zeros_like(time)}
    with pytest.raises(MeasurementError):
        model_bench.launch_delay(table, 0.9)


# charge counted on the corner's filter
def ramp_table(offset, c1, c2, stop=71e-9, vdd=1.8):
    """A charge run's table in which each cycle draws ICP times the offset, split over C2 and C1 by their values."""
    time = np.linspace(0.0, stop, 71001)
    phase = 2 * np.pi * deck.REFERENCE_HZ * (time - pump.FIRST_EDGE_S)
    volts = -ICP * offset * deck.REFERENCE_HZ * time / (c1 + c2)
    return np.column_stack([time, 0.7 + volts, vdd / 2 * (1 + np.tanh(50 * np.sin(phase))),
                            vdd / 2 * (1 + np.tanh(50 * np.sin(phase))), 0.7 + volts, 0 * time])


@pytest.mark.parametrize("c1, c2", [(71.82e-12, 3.37e-12), (56.56e-12, 2.65e-12), (64e-12, 3e-12)])
def test_measured_charge_takes_the_filter_values_once(monkeypatch, tmp_path, c1, c2):
    # the decks' tables are drawn, so a second scaling by (C1 + C2) / 67 pF moves every charge by 12%
    print(f"charge count on C1 {c1 * 1e12:.2f} pF and C2 {c2 * 1e12:.2f} pF")

    def drawn_run(text, folder, name):
        table = ramp_table(float(text), c1, c2)
        np.savetxt(folder / f"{name}.txt", table, header=" ".join(["time"] + pump.SAVED), comments="")
        return "", 1.0

    monkeypatch.setattr(pump, "pump_deck", lambda corner, vctl, offset, output, levels: repr(offset))
    monkeypatch.setattr(pump, "vctl_levels", lambda corner, folder, vctl, name: ({}, 0.0))
    monkeypatch.setattr(ngspice, "run", drawn_run)
    offsets, charges, cpu = model_bench.measure_charge(SimpleNamespace(vdd=1.8), tmp_path, 0.7, c1, c2,
                                                       report=lambda line: None)
    assert offsets == pytest.approx(model_bench.CHARGE_OFFSETS_S, rel=1e-9, abs=0)
    assert charges == pytest.approx(ICP * np.array(model_bench.CHARGE_OFFSETS_S), rel=1e-6, abs=0)
    assert cpu == 3.0


# gates on vctl, counted once
FILTER = {"r": 5.5e3, "c1": 64e-12, "c2": 3e-12}
PULSE_S = 0.5e-9
PULSE_A = 40e-6


def loaded_run(load, stop=71e-9, vdd=1.8):
    """A charge run's table of a pump that puts PULSE_A for PULSE_S into vctl after each reference edge.

    vctl carries the filter's C2 and load in parallel, and the stand-in's probe
    current is the load's share of the current into that node.
    """
    from model.filter import pumped
    time = np.linspace(0.0, stop, 71001)
    edges = pump.FIRST_EDGE_S + np.arange(4) / deck.REFERENCE_HZ
    bounds = np.unique(np.concatenate([[0.0, stop], edges, edges + PULSE_S]))
    vctl, node = np.empty_like(time), np.empty_like(time)
    pumping = np.zeros_like(time)
    start_vctl = start_node = 0.7
    for first, last in zip(bounds[:-1], bounds[1:]):
        current = PULSE_A if np.any((edges <= first) & (first < edges + PULSE_S)) else 0.0
        inside = (time >= first) & (time <= last)
        vctl[inside], node[inside] = pumped(start_vctl, start_node, current, time[inside] - first,
                                            FILTER["r"], FILTER["c1"], FILTER["c2"] + load)
        pumping[inside & (time < last)] = current
        start_vctl, start_node = pumped(start_vctl, start_node, current, last - first, FILTER["r"], FILTER["c1"],
                                        FILTER["c2"] + load)
    into_node = pumping - (vctl - node) / FILTER["r"]
    phase = 2 * np.pi * deck.REFERENCE_HZ * (time - pump.FIRST_EDGE_S) - 0.01
    return {"time": time, "v(ref)": vdd / 2 * (1 + np.tanh(50 * np.sin(phase))), "v(div_out)": 0 * time,
            "v(vctl)": vctl, "v(xfilter.rz)": node, pump.LOAD_CURRENT: into_node * load / (FILTER["c2"] + load)}


def modelled_vctl(parameters, charge, time):
    """vctl of the model's filter after the counted charge arrives as the same pulse, from rest at 0.7 V."""
    from model.filter import pumped
    during = pumped(0.7, 0.7, charge / PULSE_S, np.minimum(time, PULSE_S), parameters.r, parameters.c1,
                    parameters.c2)
    vctl, node = pumped(0.7, 0.7, charge / PULSE_S, PULSE_S, parameters.r, parameters.c1, parameters.c2)
    after = pumped(vctl, node, 0.0, np.maximum(time - PULSE_S, 0.0), parameters.r, parameters.c1, parameters.c2)
    return np.where(time <= PULSE_S, during[0], after[0])


def restated(load, count_c2, model_load):
    """The counted charge of a loaded run, and the largest difference of the model's vctl from an unloaded start."""
    table = loaded_run(load)
    charge, _ = pump.cycle_charge(table, 1.8, FILTER["c1"], count_c2)
    voltages = np.array([0.45, 0.75, 1.05])
    curves = [f * (1 - 1.4 * (voltages - 0.75)) for f in AT_VMID]
    parameters = model_bench.parameters(0.75, voltages, curves, FILTER["r"], FILTER["c1"], FILTER["c2"], OFFSETS,
                                        ICP * GAIN * OFFSETS, 150e-12, 160e-12, 530e-12, vctl_load=model_load)

    # one pulse from rest in the loaded network against the model's filter fed the counted charge
    time = np.linspace(0.0, 15e-9, 1501)
    alone = {key: value for key, value in loaded_run(load, stop=15e-9 + pump.FIRST_EDGE_S).items()}
    shifted = np.interp(time + pump.FIRST_EDGE_S, alone["time"], alone["v(vctl)"])
    return charge, parameters.c2, float(np.max(np.abs(modelled_vctl(parameters, charge, time) - shifted)))


@pytest.mark.parametrize("load", [0.3e-12, 0.05e-12])
def test_vctl_load_is_counted_once_in_the_charge_and_in_the_model(load):
    print(f"gates on vctl: {load * 1e15:.0f} fF beside C2 of {FILTER['c2'] * 1e12:.1f} pF")
    charge, c2, difference = restated(load, FILTER["c2"], load)
    assert charge == pytest.approx(PULSE_A * PULSE_S, rel=1e-4)
    assert c2 == pytest.approx(FILTER["c2"] + load, rel=1e-12)
    assert difference < 1e-7


def test_vctl_load_counted_twice_or_not_at_all_is_caught():
    load = 0.3e-12
    right = PULSE_A * PULSE_S

    # not at all: the count misses the load's charge, or the model's C2 the load
    missed = pump.filter_charge(loaded_run(load), np.array([49.5e-9, 69.5e-9]), FILTER["c1"], FILTER["c2"])
    assert abs(missed / right - 1) > 0.005
    _, c2, difference = restated(load, FILTER["c2"], 1e-21)
    assert c2 == pytest.approx(FILTER["c2"], rel=1e-6)
    assert difference > 1e-4

    # twice: the count takes the load on C2 beside its probe, or the model's C2 takes it again
    charge, _, difference = restated(load, FILTER["c2"] + load, load)
    assert abs(charge / right - 1) > 0.005
    assert difference > 1e-5
    _, c2, difference = restated(load, FILTER["c2"], 2 * load)
    assert difference > 1e-4


@pytest.mark.parametrize("load", [None, 0.0, -0.1e-12, float("nan"), "136f"])
def test_parameters_refuse_a_missing_or_garbled_vctl_load(load):
    voltages = np.array([0.45, 0.75, 1.05])
    curves = [f * (1 - 1.4 * (voltages - 0.75)) for f in AT_VMID]
    with pytest.raises(MeasurementError):
        model_bench.parameters(0.75, voltages, curves, 5.5e3, 64e-12, 3e-12, OFFSETS, ICP * GAIN * OFFSETS,
                               150e-12, 160e-12, 530e-12, vctl_load=load)
    with pytest.raises(TypeError):
        model_bench.parameters(0.75, voltages, curves, 5.5e3, 64e-12, 3e-12, OFFSETS, ICP * GAIN * OFFSETS,
                               150e-12, 160e-12, 530e-12)
