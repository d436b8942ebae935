"""Pump measurement tests"""

import math
from types import SimpleNamespace

import numpy as np
import pytest

from eggtap import deck, pump
from eggtap.waveform import MeasurementError

ICP = 16e-6
ZERO_S = 3e-12


def into_vctl(offsets, zero=ZERO_S, gain=ICP):
    """Charge into vctl of a pump that sinks gain times the feedback edge's lag beyond zero."""
    return -gain * (np.asarray(offsets, dtype=float) - zero)


# balance
@pytest.mark.parametrize("offsets", [[-30e-12, 50e-12], [50e-12, -30e-12], [-10e-12, 1e-9], [1e-9, -10e-12]])
def test_balance_of_unequal_probes_in_either_order(offsets):
    print(f"balance: probes at {[offset * 1e12 for offset in offsets]} ps")
    zero, gain = pump.balance(offsets, into_vctl(offsets))
    assert zero == pytest.approx(ZERO_S, rel=1e-9, abs=0)
    assert gain == pytest.approx(ICP, rel=1e-9, abs=0)


def test_balance_of_a_zero_outside_the_probes():
    offsets = [-30e-12, 30e-12]
    zero, gain = pump.balance(offsets, into_vctl(offsets, zero=-1e-9))
    assert zero == pytest.approx(-1e-9, rel=1e-9, abs=0)
    assert gain == pytest.approx(ICP, rel=1e-9, abs=0)


def test_balance_slope_off_by_two_shows_in_the_gain_alone():
    offsets = [-30e-12, 30e-12]
    zero, gain = pump.balance(offsets, into_vctl(offsets, gain=2 * ICP))
    assert gain == pytest.approx(2 * ICP, rel=1e-9, abs=0)
    assert gain != pytest.approx(ICP, rel=0.1)
    assert zero == pytest.approx(ZERO_S, rel=1e-9, abs=0)


@pytest.mark.parametrize("offsets", [[-30e-12, 30e-12], [30e-12, -30e-12], [-30e-12, 0.0, 30e-12]])
def test_balance_of_a_pump_that_corrects_the_wrong_way_fails(offsets):
    flipped = -into_vctl(offsets)
    with pytest.raises(MeasurementError, match="wrong way"):
        pump.balance(offsets, flipped)


def test_balance_with_a_flat_or_kinked_charge_fails():
    with pytest.raises(MeasurementError, match="wrong way"):
        pump.balance([-30e-12, 30e-12], [1e-15, 1e-15])
    kinked = into_vctl([-30e-12, 0.0, 30e-12])
    kinked[2] = kinked[1] + 1e-18
    with pytest.raises(MeasurementError, match="wrong way"):
        pump.balance([-30e-12, 0.0, 30e-12], kinked)


@pytest.mark.parametrize("offsets, charges", [
    ([-30e-12], [1e-15]),
    ([-30e-12, 30e-12], [1e-15]),
    ([-30e-12, 30e-12], [1e-15, float("nan")]),
    ([-30e-12, float("inf")], [1e-15, -1e-15]),
    ([30e-12, 30e-12], [1e-15, -1e-15]),
    ([-30e-12, 30e-12], ["a", "b"]),
    ([], []),
])
def test_balance_refuses_missing_or_garbled_probes(offsets, charges):
    with pytest.raises(MeasurementError):
        pump.balance(offsets, charges)


# spur
def test_spur_of_a_known_ripple_and_gain():
    # 1 GHz/V times 1 mV over 50 MHz is a modulation index of 0.02, so each sideband is 0.01
    assert pump.spur_dbc(-1e9, 1e-3, 50e6) == pytest.approx(-40.0, abs=1e-9)
    assert pump.spur_dbc(1e9, 1e-3, 50e6) == pytest.approx(-40.0, abs=1e-9)


def test_spur_moves_six_db_for_a_factor_of_two_in_either_input():
    base = pump.spur_dbc(-1.36e9, 0.5e-6)
    doubled = 20 * math.log10(2)
    assert pump.spur_dbc(-2.72e9, 0.5e-6) == pytest.approx(base + doubled, abs=1e-9)
    assert pump.spur_dbc(-1.36e9, 1e-6) == pytest.approx(base + doubled, abs=1e-9)
    assert pump.spur_dbc(-1.36e9, 0.25e-6) == pytest.approx(base - doubled, abs=1e-9)


@pytest.mark.parametrize("gain, ripple", [(0.0, 1e-6), (-1e9, 0.0), (-1e9, -1e-6), (float("nan"), 1e-6),
                                          (-1e9, float("inf")), (None, 1e-6), (-1e9, "1e-6")])
def test_spur_refuses_missing_or_garbled_inputs(gain, ripple):
    with pytest.raises(MeasurementError):
        pump.spur_dbc(gain, ripple)


# charge count
def ramp_table(vctl_slope, zero_slope, ripple=0.0, stop=71e-9, vdd=1.8):
    """A charge run's table: reference edges every 20 ns from 10 ns, vctl and the zero node on ramps."""
    time = np.linspace(0.0, stop, 71001)
    phase = 2 * np.pi * deck.REFERENCE_HZ * (time - pump.FIRST_EDGE_S)
    return {"time": time, "v(ref)": vdd / 2 * (1 + np.tanh(50 * np.sin(phase))),
            "v(div_out)": vdd / 2 * (1 + np.tanh(50 * np.sin(phase))),
            "v(vctl)": 0.7 + vctl_slope * time + ripple * np.cos(phase),
            "v(xfilter.rz)": 0.7 + zero_slope * time, pump.LOAD_CURRENT: 0 * time}


def test_filter_charge_counts_both_capacitors_with_their_own_values():
    # vctl rises 1 mV and the zero node 0.5 mV: 3.4 pF x 1 mV + 71.8 pF x 0.5 mV = 39.3 fC
    time = np.linspace(0, 40e-9, 401)
    table = {"time": time, "v(vctl)": 0.7 + 1e-3 * time / 40e-9, "v(xfilter.rz)": 0.7 + 0.5e-3 * time / 40e-9}
    charge = pump.filter_charge(table, np.array([0.0, 20e-9, 40e-9]), 71.8e-12, 3.4e-12)
    assert charge == pytest.approx(39.3e-15, rel=1e-9, abs=0)
    swapped = pump.filter_charge(table, np.array([0.0, 40e-9]), 3.4e-12, 71.8e-12)
    assert swapped == pytest.approx(73.5e-15, rel=1e-9, abs=0)

    # falling levels give a charge of the other sign
    table = {"time": time, "v(vctl)": 0.7 - 1e-3 * time / 40e-9, "v(xfilter.rz)": 0.7 - 0.5e-3 * time / 40e-9}
    falling = pump.filter_charge(table, np.array([0.0, 40e-9]), 71.8e-12, 3.4e-12)
    assert falling == pytest.approx(-39.3e-15, rel=1e-9, abs=0)


def test_filter_charge_refuses_missing_or_garbled_inputs():
    time = np.linspace(0, 40e-9, 401)
    table = {"time": time, "v(vctl)": 0.7 + 0 * time, "v(xfilter.rz)": 0.7 + 0 * time}
    with pytest.raises(KeyError):
        pump.filter_charge({"time": time, "v(vctl)": table["v(vctl)"]}, np.array([0.0, 40e-9]), 64e-12, 3e-12)
    with pytest.raises(MeasurementError):
        pump.filter_charge(table, np.array([0.0, 50e-9]), 64e-12, 3e-12)
    for c1, c2 in ((0.0, 3e-12), (64e-12, -3e-12), (float("nan"), 3e-12), (None, 3e-12), ("64p", 3e-12)):
        with pytest.raises(MeasurementError):
            pump.filter_charge(table, np.array([0.0, 40e-9]), c1, c2)


def test_cycle_charge_counts_the_third_cycle_and_its_ripple():
    table = ramp_table(1e-3 / 20e-9, 0.25e-3 / 20e-9, ripple=2e-6)
    charge, ripple = pump.cycle_charge(table, 1.8, 56.6e-12, 2.65e-12)
    assert charge == pytest.approx(2.65e-12 * 1e-3 + 56.6e-12 * 0.25e-3, rel=1e-6, abs=0)
    assert ripple == pytest.approx(2e-6, rel=1e-3)


def test_cycle_charge_without_enough_reference_edges_fails():
    table = ramp_table(1e-3 / 20e-9, 0.25e-3 / 20e-9, stop=45e-9)
    with pytest.raises(MeasurementError, match="reference edges"):
        pump.cycle_charge(table, 1.8, 64e-12, 3e-12)


# correction with the reference ahead
def test_lead_step_keeps_its_sign_and_size():
    assert pump.lead_step(ramp_table(-1e-3 / 20e-9, 0.0), 1.8) == pytest.approx(-0.16e-3, rel=1e-6, abs=0)
    assert pump.lead_step(ramp_table(2e-3 / 20e-9, 0.0), 1.8) == pytest.approx(0.32e-3, rel=1e-6, abs=0)


def test_lead_step_without_a_reference_edge_fails():
    flat = ramp_table(0.0, 0.0)
    flat["v(ref)"] = 0 * flat["time"]
    with pytest.raises(MeasurementError):
        pump.lead_step(flat, 1.8)


# charge into the gates on vctl
def test_load_charge_integrates_the_probe_current_between_the_instants():
    time = np.linspace(0.0, 40e-9, 4001)
    table = {"time": time, pump.LOAD_CURRENT: np.where((time > 12e-9) & (time < 14e-9), 3e-6, 0.0) - 0.1e-6}
    # 3 uA for 2 ns less 0.1 uA for 20 ns is 4 fC
    assert pump.load_charge(table, np.array([10e-9, 30e-9])) == pytest.approx(4e-15, rel=2e-3)
    assert pump.load_charge(table, np.array([10e-9, 20e-9, 30e-9])) == pytest.approx(4e-15, rel=2e-3)
    assert pump.load_charge(table, np.array([15e-9, 35e-9])) == pytest.approx(-2e-15, rel=1e-6)


def test_load_charge_refuses_a_missing_probe_or_instants_outside_the_run():
    time = np.linspace(0.0, 40e-9, 401)
    with pytest.raises(KeyError):
        pump.load_charge({"time": time}, np.array([10e-9, 30e-9]))
    for instants in ([10e-9, 50e-9], [-1e-9, 30e-9], [30e-9, 10e-9]):
        with pytest.raises(MeasurementError):
            pump.load_charge({"time": time, pump.LOAD_CURRENT: 0 * time}, np.array(instants))


def test_vctl_levels_run_once_for_each_netlist_and_vctl(tmp_path, monkeypatch):
    runs = []

    def run(text, folder, name):
        runs.append(name)
        return f"v(xring.n0) = {0.5 + 0.1 * len(runs)}\n", 2.0

    monkeypatch.setattr(pump, "_LEVELS", {})
    monkeypatch.setattr(pump.deck, "vctl_load_file", lambda corner: (None, [("ring", "n0", "ring_n0")]))
    monkeypatch.setattr(pump.deck, "vctl_levels_deck", lambda corner, vctl, held: "deck")
    monkeypatch.setattr(pump.deck, "held_node", lambda cell, net: f"x{cell}.{net}")
    monkeypatch.setattr(pump.ngspice, "run", run)
    corner = SimpleNamespace(netlist=tmp_path / "a.spice", header=tmp_path / "h.spice", vdd=1.8, temp=27.0)
    first = pump.vctl_levels(corner, tmp_path, 0.8, "first")
    again = pump.vctl_levels(corner, tmp_path, 0.8, "again")
    other = pump.vctl_levels(corner, tmp_path, 0.9, "other")
    elsewhere = pump.vctl_levels(SimpleNamespace(**{**vars(corner), "netlist": tmp_path / "b.spice"}), tmp_path, 0.8,
                                 "elsewhere")
    assert runs == ["first", "other", "elsewhere"]
    assert first == ({"ring_n0": pytest.approx(0.6)}, 2.0)
    assert again == ({"ring_n0": pytest.approx(0.6)}, 0.0)
    assert other[0]["ring_n0"] == pytest.approx(0.7)
    assert elsewhere[0]["ring_n0"] == pytest.approx(0.8)
