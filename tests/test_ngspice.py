"""ngspice runner tests"""

import os
import re
import threading
from pathlib import Path

import pytest

from eggtap import ngspice

CASES = Path(__file__).parent / "cases" / "ngspice"


def corner_environment(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt inv_a a y\n.ends inv_a\n")
    cells = tmp_path / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    cells.parent.mkdir(parents=True)
    cells.write_text(".subckt inv_a a y\n.ends\n.subckt inv_b a y\nr1 a y 1\n.ends\n.subckt buf_c a x\n.ends\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
            "SIGNOFF_CORNER": "typical", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "PDK_ROOT": str(tmp_path)}


def test_corner_needs_signoff_environment(tmp_path):
    environment = corner_environment(tmp_path)
    del environment["SIGNOFF_NETLIST"]
    with pytest.raises(ngspice.SimulationError):
        ngspice.Corner(environment)


def test_corner_needs_files(tmp_path):
    environment = corner_environment(tmp_path)
    environment["SIGNOFF_HEADER"] = str(tmp_path / "absent.spice")
    with pytest.raises(ngspice.SimulationError):
        ngspice.Corner(environment)


def test_kit_cells_copies_only_missing_cells(tmp_path):
    corner = ngspice.Corner(corner_environment(tmp_path))
    text = corner.kit_cells(["inv_a", "inv_b"]).read_text()
    assert ".subckt inv_b" in text
    assert ".subckt inv_a" not in text
    assert "buf_c" not in text
    with pytest.raises(ngspice.SimulationError):
        corner.kit_cells(["nand_z"])


def test_figure_takes_last_value():
    assert ngspice.figure("x = 1\nx = 2.5e-3\n", "x") == pytest.approx(2.5e-3)
    with pytest.raises(ngspice.SimulationError):
        ngspice.figure("y = 1\n", "x")


def test_run_good_and_failing_decks(tmp_path):
    log, cpu = ngspice.run("divider check\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end\n",
                           tmp_path, "good")
    assert ngspice.figure(log, "v(b)") == pytest.approx(0.75)
    assert cpu >= 0
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("broken\nv1 a 0 1\nx1 a b nosuchcell\n.control\nop\n.endc\n.end\n", tmp_path, "broken")


def test_write_whole_replaces_a_file_and_leaves_no_scratch(tmp_path):
    path = tmp_path / "kit_cells.spice"
    ngspice.write_whole(path, "first\n")
    ngspice.write_whole(path, "second\n")
    ngspice.write_whole(path, "second\n")
    assert path.read_text() == "second\n"
    assert [item.name for item in tmp_path.iterdir()] == ["kit_cells.spice"]


SOLUTION_LOG = """\
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                       1.89
xchip.xring.n0                          1.6802
xchip.xpump.a_1#                         0.25
vref#branch                        -2.5e-05

 No. of Data Rows : 60
"""


def test_initial_solution_reads_node_voltages_only():
    volts = ngspice.initial_solution("Circuit: x\n" + SOLUTION_LOG)
    assert volts == {"vdd": 1.89, "xchip.xring.n0": 1.6802}


def test_initial_solution_fails_without_its_table_or_on_a_garbled_line():
    with pytest.raises(ngspice.SimulationError):
        ngspice.initial_solution("Circuit: x\nNo. of Data Rows : 60\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.initial_solution(SOLUTION_LOG.replace("1.6802", "1.68o2"))
    with pytest.raises(ngspice.SimulationError):
        ngspice.initial_solution("Initial Transient Solution\n\nNode Voltage\n---- -------\n\n")


def test_clean_deck_keeps_its_initial_condition(tmp_path):
    log, cpu = ngspice.run_file(CASES / "clean.sp", tmp_path)
    assert ngspice.screen(log) == []
    assert ngspice.figure(log, "v(x1.mid)[0]") == pytest.approx(0.5)

    # each deck's CPU is recorded beside it, a line a run
    ngspice.run_file(CASES / "clean.sp", tmp_path)
    lines = (tmp_path / "cpu.tsv").read_text().splitlines()
    assert [line.split("\t")[0] for line in lines] == ["clean", "clean"]
    assert float(lines[0].split("\t")[1]) == pytest.approx(cpu, abs=0.05)


@pytest.mark.parametrize("case, line", [
    ("resistor_line", "'r1 a' is not a valid resistor instance line, ignored"),
    ("capacitor_line", "'c1 a' is not a valid capacitor instance line, ignored"),
    ("ic_missing_node", "IC on non-existent node - kick, ignored"),
    ("ic_port_name", "IC on non-existent node - x1.out, ignored"),
    ("nodeset_missing_node", "Nodeset on non-existent node - x1.mid, ignored"),
    ("model_parameter", "unrecognized parameter (nosuch) - ignored"),
    ("control_command", "nodeset: no such command available"),
])
def test_deck_that_ngspice_runs_past_a_dropped_line_fails(tmp_path, case, line):
    # ngspice exits 0 on each of these and prints the figure
    with pytest.raises(ngspice.SimulationError) as failure:
        ngspice.run_file(CASES / f"{case}.sp", tmp_path)
    assert line in str(failure.value) and "exited" not in str(failure.value)
    log = (tmp_path / f"{case}.log").read_text()
    assert re.search(r"^v\(\w+\)(\[0\])? = [-+0-9.e]+$", log, re.MULTILINE)


def test_screen_reads_other_spellings_and_lists_every_line():
    # the spelling of older ngspice releases, without the word ignored
    log = ("Warning : Nodeset on non-existant node - n3\n"
           "Warning : IC on non-existant node - n4\n"
           "Error: unknown parameter on .tran - ignored\n"
           "Warning from checkvalid: vector n0 is not available or has zero length.\n"
           "v(n0) = 1.0\nNote: Simulation executed from .control section\n")
    assert ngspice.screen(log) == log.splitlines()[:4]
    clean = ("Note: Compatibility modes selected: hs a\nCircuit: ring\n"
             "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
             "Using SPARSE 1.3 as Direct Linear Solver\nv(n0) = 1.0\n")
    assert ngspice.screen(clean) == []


def test_decks_run_in_the_background_unless_in_the_foreground():
    assert ngspice.niceness() == ngspice.BACKGROUND_NICENESS > 0
    with ngspice.foreground():
        assert ngspice.niceness() == 0
        # side-by-side jobs keep the caller's priority
        assert ngspice.side_by_side(ngspice.niceness, ngspice.niceness) == [0, 0]
    assert ngspice.niceness() == ngspice.BACKGROUND_NICENESS
    assert ngspice.side_by_side(ngspice.niceness, ngspice.niceness) == [ngspice.BACKGROUND_NICENESS] * 2


@pytest.mark.parametrize("in_foreground", [False, True])
def test_deck_runs_at_its_niceness(tmp_path, in_foreground):
    # the deck's shell reads its own niceness (field 19 of /proc/self/stat), inherited from ngspice
    (tmp_path / "niceness.sh").write_text("awk '{print \"niceness = \" $19}' /proc/self/stat\n")
    deck = "niceness check\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nshell sh niceness.sh\n.endc\n.end\n"
    own = os.getpriority(os.PRIO_PROCESS, 0)
    if in_foreground:
        with ngspice.foreground():
            log, _ = ngspice.run(deck, tmp_path, "foreground")
        assert ngspice.figure(log, "niceness") == own
    else:
        log, _ = ngspice.run(deck, tmp_path, "background")
        assert ngspice.figure(log, "niceness") == min(own + ngspice.BACKGROUND_NICENESS, 19)


def test_deck_slots_hold_the_number_of_decks_at_once(monkeypatch, tmp_path):
    print("ngspice test: a third deck waits for one of two slots")
    monkeypatch.setattr(ngspice, "SLOT_FOLDER", tmp_path / "slots")
    monkeypatch.setattr(ngspice, "DECK_SLOTS", 2)
    monkeypatch.setattr(ngspice, "SLOT_WAIT_S", {True: 0.01, False: 0.01})
    held, release, taken = threading.Barrier(3), threading.Event(), {}

    def hold(name):
        with ngspice.deck_slot() as index:
            taken[name] = index
            held.wait()
            release.wait()

    def third():
        with ngspice.deck_slot() as index:
            taken["third"] = index

    first = [threading.Thread(target=hold, args=(name,)) for name in ("a", "b")]
    for thread in first:
        thread.start()
    held.wait()
    assert sorted(taken.values()) == [0, 1]

    # both slots are taken, so the third block waits until one is given back
    waiting = threading.Thread(target=third)
    waiting.start()
    waiting.join(0.3)
    assert waiting.is_alive() and "third" not in taken
    release.set()
    for thread in first:
        thread.join()
    waiting.join(2)
    assert not waiting.is_alive() and taken["third"] in (0, 1)


def test_missing_cells_come_from_the_project(tmp_path):
    cells = tmp_path / "spice"
    cells.mkdir()
    (cells / "ring.spice").write_text(".subckt ring a b\n.ends ring\n")
    (cells / "bias.spice").write_text(".subckt bias a\n.ends bias\n")
    (cells / "eggtap.spice").write_text(".subckt eggtap a\n.ends eggtap\n")
    netlist = tmp_path / "extracted.spice"
    netlist.write_text(".subckt ring a b\nc1 a b 1f\n.ends ring\n")
    combined = ngspice.with_missing_cells(netlist, tmp_path, cells)
    text = combined.read_text()
    assert text.count(".subckt ring") == 1 and "c1 a b 1f" in text
    assert ".subckt bias" in text and "eggtap" not in text
    whole = tmp_path / "whole.spice"
    whole.write_text(".subckt ring a b\n.ends\n.subckt bias a\n.ends\n")
    assert ngspice.with_missing_cells(whole, tmp_path, cells) == whole


@pytest.mark.parametrize("case, line", [
    ("extracted_kick_renamed", "IC on non-existent node - xring.n0, ignored"),
    ("extracted_probe_renamed", "vector xring.n0 is not available or has zero length"),
])
def test_deck_on_an_extraction_that_renamed_its_node_fails(tmp_path, case, line):
    # the same deck reads its other node and exits 0
    with pytest.raises(ngspice.SimulationError) as failure:
        ngspice.run_file(CASES / f"{case}.sp", tmp_path)
    assert line in str(failure.value)
    assert re.search(r"^v\(n4\)(\[0\])? = [-+0-9.e]+$", (tmp_path / f"{case}.log").read_text(), re.MULTILINE)
