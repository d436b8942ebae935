"""Loop model tests"""

import math

import numpy as np
import pytest
from scipy.linalg import expm

import model
from model import LoopParameters, Loop, loop_response
from model.__main__ import main as command
from model.filter import held, lagged, pumped, pumped_terms

ICP = 16e-6
R = 5.5e3
C1 = 64e-12
C2 = 3e-12
KVCO = -1.13e9
REFERENCE = 50e6
DIVIDE = 16
TARGET = DIVIDE * REFERENCE
VMID = 0.75


def tuning_bands(step=1.12):
    """Eight bands 12% apart, band 3 at 800 MHz at vmid with K_vco -1.13 GHz/V there."""
    vctl = np.linspace(0.35, 1.15, 9)
    bands = []
    for code in range(8):
        centre = TARGET * step ** (3 - code)
        bands.append((vctl, centre * (1 + KVCO / TARGET * (vctl - VMID) - 0.3 * (vctl - VMID) ** 2)))
    return bands


def parameters(**changes):
    values = dict(icp=ICP, r=R, c1=C1, c2=C2, bands=tuning_bands(), vmid=VMID)
    values.update(changes)
    return LoopParameters(**values)


def charge_table(gain):
    """Charge drawn against offset with gain times I_cp near lock and 1.01 times at 1 ns."""
    offsets = np.array([-1e-9, -20e-12, 20e-12, 1e-9])
    return offsets, ICP * offsets * np.array([1.01, gain, gain, 1.01])


# small-signal response
def test_type_two_loop_against_hand_values():
    response = loop_response(ICP, R, C1, 0.0, KVCO, DIVIDE, 1e15)
    gain = ICP * abs(KVCO) / (DIVIDE * C1)
    natural = math.sqrt(gain)
    damping = gain * R * C1 / (2 * natural)
    crossing = math.sqrt((gain ** 2 * (R * C1) ** 2 + math.sqrt(gain ** 4 * (R * C1) ** 4 + 4 * gain ** 2)) / 2)
    spread = 1 + 2 * damping ** 2
    corner = natural * math.sqrt(spread + math.sqrt(spread ** 2 + 1))
    assert response.unity_gain_hz == pytest.approx(crossing / (2 * math.pi), rel=1e-6)
    assert response.phase_margin_deg == pytest.approx(math.degrees(math.atan(crossing * R * C1)), rel=1e-6)
    assert response.bandwidth_hz == pytest.approx(corner / (2 * math.pi), rel=1e-6)


def test_sampling_delay_is_half_a_reference_period():
    sampled = loop_response(ICP, R, C1, C2, KVCO, DIVIDE, REFERENCE)
    continuous = loop_response(ICP, R, C1, C2, KVCO, DIVIDE, 1e15)
    assert sampled.unity_gain_hz == pytest.approx(continuous.unity_gain_hz, rel=1e-9)
    lag = 180 * sampled.unity_gain_hz / REFERENCE
    assert continuous.phase_margin_deg - sampled.phase_margin_deg == pytest.approx(lag, rel=1e-6)


def test_typical_loop_first_check():
    response = loop_response(ICP, R, C1, C2, KVCO, DIVIDE, REFERENCE, charge_gain=1.34)
    assert 1.25e6 < response.unity_gain_hz < 1.5e6
    assert 1.7e6 < response.bandwidth_hz < 3.5e6
    assert 1.5 < response.bandwidth_hz / response.unity_gain_hz < 1.75
    assert response.phase_margin_deg == pytest.approx(59, abs=1.5)
    direct = loop_response(ICP, R, C1, C2, KVCO, DIVIDE, REFERENCE)
    assert 0.95e6 < direct.unity_gain_hz < 1.1e6


def test_sign_of_kvco_does_not_matter_and_functions_agree():
    arguments = (ICP, R, C1, C2, KVCO, DIVIDE, REFERENCE, 1.34)
    response = loop_response(*arguments)
    flipped = loop_response(ICP, R, C1, C2, -KVCO, DIVIDE, REFERENCE, 1.34)
    assert model.bandwidth_hz(*arguments) == response.bandwidth_hz == flipped.bandwidth_hz
    assert model.phase_margin_deg(response) == response.phase_margin_deg == flipped.phase_margin_deg
    assert abs(response.closed_loop(1.0)) == pytest.approx(DIVIDE, rel=1e-6)


def test_zero_resistor_at_a_tenth_loses_the_margin():
    good = loop_response(ICP, R, C1, C2, KVCO, DIVIDE, REFERENCE, 1.34)
    fault = loop_response(ICP, R / 10, C1, C2, KVCO, DIVIDE, REFERENCE, 1.34)
    assert good.phase_margin_deg > 55
    assert fault.phase_margin_deg < 25


def test_response_at_the_lock_point_uses_the_curve_and_the_table():
    response = model.response_at_lock(parameters(charge=charge_table(1.34)), 3, DIVIDE, REFERENCE)
    expected = loop_response(ICP, R, C1, C2, KVCO, DIVIDE, REFERENCE, 1.34)
    assert response.kvco_hz_per_v == pytest.approx(KVCO, rel=0.02)
    assert response.charge_gain == pytest.approx(1.34)
    assert response.phase_margin_deg == pytest.approx(expected.phase_margin_deg, abs=0.5)


def test_small_lag_costs_the_crossover_times_the_lag():
    base = loop_response(ICP, R, C1, C2, KVCO, DIVIDE, REFERENCE, 1.34)
    for lag in (0.5e-9, 2e-9):
        slowed = loop_response(ICP, R, C1, C2, KVCO, DIVIDE, REFERENCE, 1.34, lag_s=lag)
        expected = 360 * base.unity_gain_hz * lag
        assert base.phase_margin_deg - slowed.phase_margin_deg == pytest.approx(expected, rel=0.03)
        assert slowed.unity_gain_hz == pytest.approx(base.unity_gain_hz, rel=0.01)


def test_lag_adds_one_pole_to_the_open_loop():
    lag = 20e-9
    base = loop_response(ICP, R, C1, C2, KVCO, DIVIDE, REFERENCE)
    slowed = loop_response(ICP, R, C1, C2, KVCO, DIVIDE, REFERENCE, lag_s=lag)
    for hz in (1e5, 1.3e6, 8e6):
        ratio = slowed.open_loop(hz) / base.open_loop(hz)
        assert ratio == pytest.approx(1 / (1 + 2j * math.pi * hz * lag), rel=1e-12)
    crossing = slowed.unity_gain_hz
    angle = math.degrees(np.angle(base.open_loop(crossing))) - math.degrees(math.atan(2 * math.pi * crossing * lag))
    assert slowed.phase_margin_deg == pytest.approx(180 + angle, abs=1e-9)


def test_direct_share_adds_a_zero_at_the_lag_over_the_share():
    lag, direct = 20e-9, 0.5
    base = loop_response(ICP, R, C1, C2, KVCO, DIVIDE, REFERENCE)
    slowed = loop_response(ICP, R, C1, C2, KVCO, DIVIDE, REFERENCE, lag_s=lag, direct_share=direct)
    for hz in (1e5, 1.3e6, 8e6):
        s = 2j * math.pi * hz
        ratio = slowed.open_loop(hz) / base.open_loop(hz)
        assert ratio == pytest.approx((1 + s * direct * lag) / (1 + s * lag), rel=1e-12)
    pole = loop_response(ICP, R, C1, C2, KVCO, DIVIDE, REFERENCE, lag_s=lag)
    assert base.phase_margin_deg > slowed.phase_margin_deg > pole.phase_margin_deg


def test_response_at_the_lock_point_takes_the_lag():
    slowed = model.response_at_lock(parameters(lag_s=5e-9, direct_share=0.4), 3, DIVIDE, REFERENCE)
    assert slowed.lag_s == 5e-9
    assert slowed.direct_share == 0.4
    assert model.response_at_lock(parameters(), 3, DIVIDE, REFERENCE).lag_s == 0.0


# loop filter
def test_filter_step_against_matrix_exponential():
    total = C1 + C2
    system = np.array([
        [-1 / (R * C2), 1 / (R * C2), 1 / C2],
        [1 / (R * C1), -1 / (R * C1), 0.0],
        [0.0, 0.0, 0.0],
    ])
    for current, vctl, node in [(ICP, 0.75, 0.75), (-ICP, 0.80, 0.70), (3e-6, 0.6, 0.9)]:
        for elapsed in [10e-12, 1e-9, 16e-9, 200e-9]:
            expected = expm(system * elapsed) @ np.array([vctl, node, current])
            result = pumped(vctl, node, current, elapsed, R, C1, C2)
            assert result[0] == pytest.approx(expected[0], abs=1e-12)
            assert result[1] == pytest.approx(expected[1], abs=1e-12)
            charge = C1 * result[1] + C2 * result[0]
            assert charge == pytest.approx(C1 * node + C2 * vctl + current * elapsed, rel=1e-12, abs=0)
    level, node = held(0.45, 0.6, 352e-9, R, C1)
    assert level == 0.45
    assert node == pytest.approx(0.45 + 0.15 * math.exp(-352e-9 / (R * C1)), abs=1e-12)
    late = pumped(VMID, VMID, ICP, 1e-6, R, C1, C2)
    assert late[0] - late[1] == pytest.approx(ICP * R * C1 / total, rel=1e-9)


@pytest.mark.parametrize("lag", [5e-9, 40e-9, R * C1 * C2 / (C1 + C2), R * C1 * C2 / (C1 + C2) * (1 + 1e-6)])
def test_lagged_vctl_against_matrix_exponential(lag):
    system = np.array([
        [-1 / (R * C2), 1 / (R * C2), 0.0, 1 / C2],
        [1 / (R * C1), -1 / (R * C1), 0.0, 0.0],
        [1 / lag, 0.0, -1 / lag, 0.0],
        [0.0, 0.0, 0.0, 0.0],
    ])
    for current, vctl, node, seen in [(ICP, 0.75, 0.75, 0.70), (-ICP, 0.80, 0.70, 0.80), (0.0, 0.6, 0.9, 0.75)]:
        terms = pumped_terms(vctl, node, current, R, C1, C2)
        for elapsed in [10e-12, 1e-9, 16e-9, 200e-9]:
            expected = expm(system * elapsed) @ np.array([vctl, node, seen, current])
            assert float(lagged(seen, terms, lag, elapsed)) == pytest.approx(expected[2], abs=1e-12)


@pytest.mark.parametrize("direct", [0.0, 0.5])
def test_step_of_vctl_with_the_pump_off_gives_the_lagged_frequency(direct):
    lag = 20e-9
    line = [([0.35, 1.15], [TARGET - KVCO * 0.4, TARGET + KVCO * 0.4])]
    loop = Loop(parameters(bands=line, lag_s=lag, direct_share=direct), REFERENCE, 1, 0, VMID, phase_cycles=0.0)
    loop.set_pfd_enable(False)

    # step vctl and the C1 node together, so that only the lag moves the ring
    loop.vctl = loop.node = VMID - 0.01
    assert loop.frequency() == pytest.approx(TARGET - KVCO * 0.01 * direct, rel=1e-12)
    edges = loop.advance(100e-9)
    for elapsed in (30e-9, 60e-9):
        loop.advance(100e-9 + elapsed)
        seen = VMID - 0.01 + (1 - direct) * 0.01 * math.exp(-(100e-9 + elapsed) / lag)
        assert loop.frequency() == pytest.approx(TARGET + KVCO * (seen - VMID), rel=1e-12)

    # edge k comes where the integral of the lagged frequency reaches k cycles
    def cycles(time):
        return (TARGET - KVCO * 0.01) * time + (1 - direct) * KVCO * 0.01 * lag * (1 - math.exp(-time / lag))

    assert edges.size == int(cycles(100e-9))
    assert [cycles(edge) for edge in edges] == pytest.approx(np.arange(1, edges.size + 1), abs=1e-9)


def test_no_lag_keeps_the_former_edges():
    errors = model.phase_step(parameters(), 3, DIVIDE, REFERENCE, 1e-9, 40)
    unlagged = model.phase_step(parameters(lag_s=0.0), 3, DIVIDE, REFERENCE, 1e-9, 40)
    slowed = model.phase_step(parameters(lag_s=10e-9), 3, DIVIDE, REFERENCE, 1e-9, 40)
    assert np.array_equal(errors, unlagged)
    assert not np.allclose(errors, slowed, atol=1e-12, rtol=0)


def test_lag_overshoots_more_after_a_step():
    overshoots = []
    for lag in (0.0, 20e-9):
        errors = model.phase_step(parameters(lag_s=lag), 3, DIVIDE, REFERENCE, 1e-9, 150)
        overshoots.append(-np.nanmin(errors))
        assert abs(errors[-1]) < 40e-12
    assert overshoots[1] > overshoots[0]


# divider
def test_divider_edges_at_constant_frequency():
    loop = Loop(parameters(divider_delay_s=0.2e-9), REFERENCE, DIVIDE, 3, VMID, phase_cycles=4.0)
    loop.set_preset(True)
    frequency = loop.frequency()
    assert frequency == pytest.approx(TARGET, rel=1e-12)
    period = DIVIDE / frequency
    first = loop.advance(50e-9)
    second = loop.advance(100e-9)
    expected = 12 / frequency + 0.2e-9 + period * np.arange(5)
    assert np.concatenate([first, second]) == pytest.approx(expected, abs=1e-15)
    assert first.size == 2
    loop.set_divide(10)
    edges = loop.advance(150e-9)
    assert np.diff(np.concatenate([second[-1:], edges])) == pytest.approx([period, 10 / frequency,
                                                                          10 / frequency], abs=1e-15)



def test_edge_on_a_stop_time_is_returned_once():
    loop = Loop(parameters(), REFERENCE, DIVIDE, 3, VMID)
    loop.set_preset(True)
    returned = []
    for index in range(1, 301):
        returned += list(loop.advance(index / REFERENCE))
    assert len(returned) == len(loop.feedback) >= 299
    assert returned == loop.feedback
    assert np.diff(returned) == pytest.approx(DIVIDE / loop.frequency(), rel=1e-9)

def test_reference_offset_moves_the_reference_edges():
    loop = Loop(parameters(), REFERENCE, DIVIDE, 3, VMID, reference_offset_s=5e-9)
    loop.set_pfd_enable(False)
    loop.advance(70e-9)
    assert loop.reference_edges() == pytest.approx([5e-9, 25e-9, 45e-9, 65e-9], abs=1e-18)
    errors = loop.phase_errors()
    assert np.isnan(errors[0])
    assert errors[1:] == pytest.approx([-5e-9, -5e-9], abs=1e-15)


# lock and sign
def test_lock_from_one_nanosecond_settles():
    errors = model.phase_step(parameters(), 3, DIVIDE, REFERENCE, 1e-9, 150)
    assert errors[0] == pytest.approx(1e-9, abs=10e-12)
    assert np.all(np.diff(errors[:10]) < 0)
    index = model.lock_index(errors)
    assert index is not None and 30 < index < 100
    assert abs(errors[-1]) < 1e-12


@pytest.mark.parametrize("error", [1e-9, -1e-9])
def test_correction_pulls_vctl_against_the_error(error):
    loop = model.locked_loop(parameters(), 3, DIVIDE, REFERENCE, error)
    start = loop.vctl
    loop.advance(1 / REFERENCE + abs(error) + 0.5e-9)
    assert np.sign(loop.vctl - start) == -np.sign(error)
    assert abs(loop.vctl - start) > 1e-3


@pytest.mark.parametrize("lag", [0.0, 10e-9])
@pytest.mark.parametrize("offset", [1e6, -1e6])
def test_start_offset_runs_the_open_loop_that_far_from_the_lock_frequency(lag, offset):
    loop = model.locked_loop(parameters(lag_s=lag), 3, DIVIDE, REFERENCE, 200e-12, start_offset_hz=offset)
    assert loop.frequency() == pytest.approx(TARGET + offset, rel=1e-12)
    assert loop.vctl == pytest.approx(VMID + offset / KVCO, rel=1e-5)
    assert loop.node == loop.vctl == loop.lagged

    # with the pump off the feedback edge moves by T times the offset over the frequency each cycle
    loop.set_pfd_enable(False)
    loop.advance(10.5 / REFERENCE)
    errors = loop.phase_errors()
    step = offset / (TARGET + offset) / REFERENCE
    assert errors.size == 10
    assert errors == pytest.approx(200e-12 - step * np.arange(10), abs=1e-15)
    assert abs(step) == pytest.approx(24.97e-12, rel=1e-3)


def test_start_offset_moves_the_closed_loop_against_its_sign():
    p = parameters()
    on_curve = model.phase_step(p, 3, DIVIDE, REFERENCE, 1e-9, 150)
    assert np.array_equal(model.phase_step(p, 3, DIVIDE, REFERENCE, 1e-9, 150, start_offset_hz=0.0), on_curve)
    faster = model.phase_step(p, 3, DIVIDE, REFERENCE, 1e-9, 150, start_offset_hz=1e6)
    slower = model.phase_step(p, 3, DIVIDE, REFERENCE, 1e-9, 150, start_offset_hz=-1e6)
    assert faster[0] == pytest.approx(on_curve[0], abs=0.1e-12)
    assert slower[0] == pytest.approx(on_curve[0], abs=0.1e-12)
    assert faster[1] - on_curve[1] == pytest.approx(-24.97e-12, rel=0.05)
    assert slower[1] - on_curve[1] == pytest.approx(24.97e-12, rel=0.05)
    for errors in (faster, slower):
        assert model.lock_index(errors) is not None
        assert abs(errors[-1]) < 1e-12


@pytest.mark.parametrize("offset", [float("nan"), "1 MHz", 500e6, -500e6])
def test_start_offset_garbled_or_out_of_reach_raises(offset):
    with pytest.raises(ValueError):
        model.phase_step(parameters(), 3, DIVIDE, REFERENCE, 1e-9, 10, start_offset_hz=offset)


@pytest.mark.parametrize("gain, error, ratio", [
    (1.34, 20e-12, 1.34), (1.34, -20e-12, 1.34), (1.34, 1e-9, 1.01), (None, 20e-12, 1.0), (None, -20e-12, 1.0),
])
def test_each_compare_draws_the_charge_of_the_table(gain, error, ratio):
    table = None if gain is None else charge_table(gain)
    p = parameters(charge=table)
    loop = model.locked_loop(p, 3, DIVIDE, REFERENCE, error)
    before = (C1 + C2) * loop.vctl
    loop.advance(1 / REFERENCE + abs(error) + 5e-9)
    (_, offset), = loop.compares
    drawn = before - (C1 * loop.node + C2 * loop.vctl)
    expected = ICP * offset if table is None else p.pump(offset)
    assert offset == pytest.approx(error, rel=0.01)
    assert drawn == pytest.approx(expected, rel=1e-9, abs=0)
    assert drawn / (ICP * offset) == pytest.approx(ratio, rel=1e-3)
    assert p.charge_gain() == pytest.approx(gain or 1.0)


def test_ideal_table_matches_the_ideal_pump():
    ideal = model.phase_step(parameters(), 3, DIVIDE, REFERENCE, 1e-9, 40)
    offsets = np.array([-1e-9, 1e-9])
    table = model.phase_step(parameters(charge=(offsets, ICP * offsets)), 3, DIVIDE, REFERENCE, 1e-9, 40)
    assert table == pytest.approx(ideal, abs=1e-16)


def test_band_out_of_reach_holds_vctl_at_the_window_edge():
    p = parameters()
    with pytest.raises(ValueError):
        model.lock_vctl(p, 7, DIVIDE, REFERENCE)
    loop = Loop(p, REFERENCE, DIVIDE, 7, VMID)
    loop.advance(300 / REFERENCE)
    assert loop.vctl == pytest.approx(p.low, abs=1e-4)
    assert loop.node == pytest.approx(p.low, abs=1e-3)
    assert model.lock_index(loop.phase_errors()) is None
    assert loop.frequency() < TARGET


def test_preset_and_pfd_enable_stop_the_pump():
    loop = model.locked_loop(parameters(), 3, DIVIDE, REFERENCE, 1e-9)
    loop.set_preset(True)
    loop.advance(10 / REFERENCE)
    assert loop.vctl == VMID and loop.node == VMID
    compares = len(loop.compares)
    assert compares >= 9
    loop.set_preset(False)
    loop.set_pfd_enable(False)
    loop.advance(20 / REFERENCE)
    assert loop.vctl == VMID and len(loop.compares) == compares


def test_acquires_from_thirty_percent_low():
    loop = Loop(parameters(), REFERENCE, DIVIDE, 3, VMID + 0.25)
    assert loop.frequency() < 0.7 * TARGET
    loop.advance(300 / REFERENCE)
    index = model.lock_index(loop.phase_errors())
    assert index is not None
    assert loop.frequency() == pytest.approx(TARGET, rel=1e-3)


# garbled inputs
@pytest.mark.parametrize("changes", [
    dict(bands=[([0.5], [800e6])]),
    dict(bands=[([0.5, 1.0], [700e6, 800e6])]),
    dict(bands=[([0.5, 1.0, 1.2], [800e6, 700e6])]),
    dict(bands=[([0.5, np.nan], [800e6, 700e6])]),
    dict(bands=[]),
    dict(c2=-3e-12),
    dict(c1=0.0),
    dict(icp=float("nan")),
    dict(r="5k5"),
    dict(window=0.0),
    dict(reset_s=-1e-12),
    dict(lag_s=-1e-9),
    dict(lag_s=float("inf")),
    dict(direct_share=1.5),
    dict(direct_share=float("nan")),
    dict(charge=([-1e-9, 1e-9], [1e-14, -1e-14])),
    dict(charge=([0.0], [0.0])),
])
def test_garbled_parameters_raise(changes):
    with pytest.raises(ValueError):
        parameters(**changes)


def test_garbled_loop_inputs_raise():
    p = parameters()
    with pytest.raises(ValueError):
        Loop(p, REFERENCE, DIVIDE, 8, VMID)
    with pytest.raises(ValueError):
        Loop(p, REFERENCE, 0, 3, VMID)
    with pytest.raises(ValueError):
        Loop(p, -REFERENCE, DIVIDE, 3, VMID)
    with pytest.raises(ValueError):
        Loop(p, REFERENCE, DIVIDE, 3, float("nan"))
    loop = Loop(p, REFERENCE, DIVIDE, 3, VMID)
    loop.advance(10e-9)
    with pytest.raises(ValueError):
        loop.advance(5e-9)
    with pytest.raises(ValueError):
        loop_response(ICP, R, C1, -C2, KVCO, DIVIDE, REFERENCE)
    with pytest.raises(ValueError):
        loop_response(ICP, R, C1, C2, 0.0, DIVIDE, REFERENCE)


# command line
def test_command_line_prints_the_figures(capsys):
    assert command(["--icp", "16e-6", "--r", "5.5e3", "--c1", "64e-12", "--c2", "3e-12", "--kvco", "-1.13e9",
                    "--divide", "16", "--reference", "50e6", "--charge-gain", "1.34"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["phase_margin_deg"]) == pytest.approx(58.9, abs=0.1)
    assert 1.7 < float(printed["bandwidth_mhz"]) < 3.5


def test_command_line_takes_a_lag(capsys):
    values = ["--icp", "16e-6", "--r", "5.5e3", "--c1", "64e-12", "--c2", "3e-12", "--kvco", "-1.13e9",
              "--divide", "16", "--reference", "50e6", "--charge-gain", "1.34"]
    margins = []
    for extra in ([], ["--lag", "20e-9"]):
        assert command(values + extra) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
        margins.append(float(printed["phase_margin_deg"]))
    expected = loop_response(ICP, R, C1, C2, KVCO, DIVIDE, REFERENCE, 1.34, lag_s=20e-9).phase_margin_deg
    assert margins[1] == pytest.approx(expected, abs=0.01)
    assert margins[0] - margins[1] > 5


@pytest.mark.parametrize("argv, message", [
    (["--icp", "16e-6", "--r", "5.5e3", "--c1", "64e-12", "--c2", "3e-12", "--divide", "16", "--reference", "50e6"],
     "--kvco"),
    (["--icp", "16e-6", "--r", "5.5e3", "--c1", "-64e-12", "--c2", "3e-12", "--kvco", "1e9", "--divide", "16",
      "--reference", "50e6"], "c1 must be above zero"),
    (["--icp", "16u", "--r", "5.5e3", "--c1", "64e-12", "--c2", "3e-12", "--kvco", "1e9", "--divide", "16",
      "--reference", "50e6"], "--icp"),
    (["--icp", "16e-6", "--r", "5.5e3", "--c1", "64e-12", "--c2", "3e-12", "--kvco", "1e9", "--divide", "16",
      "--reference", "50e6", "--lag", "-1e-9"], "lag_s must not be negative"),
])
def test_command_line_refuses_bad_values(capsys, argv, message):
    with pytest.raises(SystemExit) as stop:
        command(argv)
    assert stop.value.code == 2
    assert message in capsys.readouterr().err
