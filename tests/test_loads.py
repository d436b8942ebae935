"""Bench loads read from a cell's netlist"""

import pytest

from eggtap import loads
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
