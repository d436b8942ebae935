"""Bench loads read from a cell's netlist"""

from types import SimpleNamespace

import pytest

from eggtap import deck, loads
from eggtap.ngspice import SimulationError

BUFFER = """\
.subckt buffer in_p in_n out_p bias vdd vss
XM1 mid_p in_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 $ input, kept
XM2 mid_p in_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
XM3 mid_n in_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XM4 mid_p mid_n vss vss sky130_fd_pr__nfet_01v8 w=1
+ l=0.15
XM5 out_p mid_p vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 $ second stage, left out
XM6 mid_n bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 $ gated from elsewhere, left out
.ends
"""


def kept_devices(text):
    return [line.split()[0] for line in text.splitlines() if line.startswith("XM")]


def test_input_stage_keeps_the_inputs_and_the_nets_they_drive():
    text = loads.input_stage(BUFFER, "buffer", ("in_p", "in_n"), "stage")
    assert text.splitlines()[0] == ".subckt stage in_p in_n vdd vss"
    assert kept_devices(text) == ["XM1", "XM2", "XM3", "XM4"]
    assert "XM4 mid_p mid_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15" in text
    assert text.rstrip().endswith(".ends stage")


def test_input_stage_of_one_pin_leaves_the_other_side_out():
    assert kept_devices(loads.input_stage(BUFFER, "buffer", ("in_n",), "stage")) == ["XM3"]


def test_input_stage_fails_without_its_pin_or_devices():
    with pytest.raises(SimulationError):
        loads.input_stage(BUFFER, "buffer", ("in_q",), "stage")
    with pytest.raises(SimulationError):
        loads.input_stage(BUFFER, "buffer", ("out_p",), "stage")
    with pytest.raises(SimulationError):
        loads.input_stage(BUFFER, "other", ("in_p",), "stage")
    with pytest.raises(SimulationError):
        loads.input_stage(BUFFER.replace("mid_p in_p vss vss", "mid_p in_p vss well"), "buffer", ("in_p",), "stage")


CELLS = """\
.subckt ring vctl vbn ph0 vdd vss
XML0d n0 n0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.35
XML0c n0 vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.72
+ l=0.35 $ continuation kept
XML4c n4 vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.35
XMT0 t0 vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.6
.ends
.subckt replica_bias vctl vbn vdd vss
XMRc rep vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35
XMAp mirror rep atail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5
XMAn vbn vctl atail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5
.ends
"""


def test_vctl_load_keeps_the_gates_on_vctl_with_their_nets_held():
    text, held = loads.vctl_load(CELLS)
    lines = text.splitlines()
    assert lines[0] == ".subckt vctl_load vctl vdd vss ring_n0 ring_n4 replica_bias_rep replica_bias_vbn " \
                       "replica_bias_atail"
    assert [line.split()[0] for line in lines if line.startswith("X")] == \
        ["Xring_ML0c", "Xring_ML4c", "Xreplica_bias_MRc", "Xreplica_bias_MAn"]
    assert "Xring_ML0c ring_n0 vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.35" in lines

    # drain and source keep their places
    assert "Xreplica_bias_MAn replica_bias_vbn vctl replica_bias_atail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5" \
        in lines
    assert held == [("ring", "n0", "ring_n0"), ("ring", "n4", "ring_n4"), ("replica_bias", "rep", "replica_bias_rep"),
                    ("replica_bias", "vbn", "replica_bias_vbn"), ("replica_bias", "atail", "replica_bias_atail")]
    assert lines[-1] == ".ends vctl_load"


def test_vctl_load_fails_on_a_cell_without_a_gate_on_vctl():
    without = "\n".join(line for line in CELLS.splitlines() if "vctl vdd vdd" not in line and not line.startswith("+"))
    with pytest.raises(SimulationError, match="ring: no device gated by vctl"):
        loads.vctl_load(without)


def test_vctl_load_fails_on_a_missing_cell_pin_or_an_unheld_device():
    with pytest.raises(SimulationError, match="no subcircuit replica_bias"):
        loads.vctl_load(CELLS.split(".subckt replica_bias")[0])
    with pytest.raises(SimulationError, match="has no pin vctl"):
        loads.vctl_load(CELLS.replace(".subckt ring vctl", ".subckt ring vc"))
    with pytest.raises(SimulationError, match="body on"):
        loads.vctl_load(CELLS.replace("XMRc rep vctl vdd vdd", "XMRc rep vctl vdd well"))
    with pytest.raises(SimulationError, match="conducts onto vctl"):
        loads.vctl_load(CELLS.replace("XMRc rep vctl", "XMRc vctl vctl"))
    with pytest.raises(SimulationError, match="unreadable"):
        loads.vctl_load(CELLS.replace("XMRc rep vctl vdd vdd", "XMRc rep vctl"))


def corner_with(tmp_path, cells):
    (tmp_path / "cells.spice").write_text(cells)
    return SimpleNamespace(netlist=tmp_path / "cells.spice", folder=tmp_path, vdd=1.8, includes=lambda top=None: "")


def test_loop_core_puts_the_gates_on_vctl_last_through_their_probe(tmp_path):
    core = deck.LoopCore(corner_with(tmp_path, CELLS), "EGGTAP core")
    with pytest.raises(SimulationError, match="no levels"):
        core.netlist()
    _, held = loads.vctl_load(CELLS)
    levels = {port: 1.0 + index / 100 for index, (_, _, port) in enumerate(held)}
    core.hold_vctl_load({port: volts for port, volts in levels.items() if port != "replica_bias_atail"})
    with pytest.raises(SimulationError, match="replica_bias_atail"):
        core.netlist()
    core.hold_vctl_load(levels)
    lines = [line for line in core.netlist() if line]
    assert lines[-1].split()[0] == "xvctl_load"
    assert lines[-1].split()[1:4] == ["vctl_gates", "vdd", "vss"]
    assert lines[-2] == f"{core.LOAD_PROBE} vctl vctl_gates 0"
    assert "vhold_replica_bias_atail hold_replica_bias_atail 0 1.040000" in lines
    assert lines.index("xfilter vctl vmid vss vdd vss loop_filter") < lines.index(lines[-1])
    assert not any("vctl_load" in line for line in core.netlist(preset=True, gates=False))


def test_levels_deck_prints_every_held_net_at_its_node(tmp_path):
    corner = corner_with(tmp_path, CELLS)
    _, held = loads.vctl_load(CELLS)
    text = deck.vctl_levels_deck(corner, 0.8, held)
    assert "vvctl vctl 0 0.800000" in text
    printed = [line.split()[1] for line in text.splitlines() if line.startswith("print")]
    assert printed == ["v(xring.n0)", "v(xring.n4)", "v(xreplica_bias.rep)", "v(vbn)", "v(xreplica_bias.atail)"]
