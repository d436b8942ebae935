"""Loop bench measurement tests"""

import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

import model
from benches import loop
from eggtap import waveform

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
RISE_S = 100e-12
STEP_S = 50e-12


def lock_then(after):
    """131 errors that fall from 1 ns, lie within 20 ps from cycle 47 to 79, and then follow after."""
    errors = np.empty(131)
    errors[:47] = np.linspace(1000e-12, 60e-12, 47)
    errors[47:80] = 20e-12 * (-1) ** np.arange(33)
    errors[80:] = after
    return errors


def parameters():
    """Loop values with one band through 800 MHz at vmid, falling 1.3 GHz/V."""
    vctl = np.linspace(0.45, 1.05, 7)
    band = (vctl, 800e6 - 1.3e9 * (vctl - 0.75))
    return model.LoopParameters(icp=16e-6, r=5.5e3, c1=64e-12, c2=3e-12, bands=[band], vmid=0.75)


def decay(parameters, band, divide, reference_hz, error_s, cycles, start_offset_hz=0.0):
    """A stand-in for the model's phase step: the error falls by a tenth each cycle."""
    return error_s * 0.9 ** np.arange(cycles)


@pytest.fixture
def known_model(monkeypatch):
    monkeypatch.setattr(loop, "phase_step", decay)


def modelled(edges, start=1e-9):
    return decay(None, 0, loop.DIVIDE, 50e6, start, edges)


def clock(time, edges):
    """A clock from 0 to VDD with a rising edge at each of edges and half a reference period high."""
    last = np.searchsorted(edges, time, side="right") - 1
    since = time - edges[np.clip(last, 0, None)]
    high = loop.PERIOD_S / 2
    level = np.where(since < high, since / RISE_S, 1 - (since - high) / RISE_S)
    return VDD * np.where(last < 0, 0.0, np.clip(level, 0.0, 1.0))


def write_run(path, names, reference, feedback, stop):
    """An ngspice wrdata table of a reference and a divider output, vctl held."""
    time = np.arange(0.0, stop, STEP_S)
    columns = {"time": time, names[0]: clock(time, reference), "v(div_out)": clock(time, feedback),
               "v(vctl)": np.full_like(time, 0.8)}
    for name in names[1:]:
        columns.setdefault(name, np.zeros_like(time))
    header = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in header]), header=" ".join(header), comments="")


def slipped(reference, errors, at):
    """Feedback edges that lag the reference by errors, with one edge lost at cycle at."""
    feedback = reference + errors
    if at is not None:
        feedback = np.concatenate([feedback[:at], feedback[at + 1:] + loop.PERIOD_S])
    return feedback


class Corner:
    vdd = VDD


# lock
def test_bench_and_model_share_one_lock_rule():
    assert loop.lock_index is model.lock_index
    assert loop.LOCK_TOLERANCE_S == model.studies.LOCK_TOLERANCE_S
    assert loop.LOCK_RUN == model.studies.LOCK_RUN


def test_run_that_locks_and_holds_gives_its_lock_cycle(capsys):
    errors = lock_then(-15e-12)
    assert loop.report_lock(errors, "settling run") == 47
    assert "lock after 47 reference cycles, largest error after it 20.0 ps" in capsys.readouterr().out


def test_run_that_locks_holds_and_slips_gives_no_lock_figure(capsys):
    errors = lock_then(np.linspace(45e-12, 300e-12, 51))
    assert loop.report_lock(errors, "settling run") is None
    assert "no lock held to the end of the run" in capsys.readouterr().out


def test_one_excursion_moves_lock_past_it():
    errors = lock_then(-15e-12)
    errors[100] = 41e-12
    assert model.lock_index(errors) == 101
    errors[112] = -40e-12
    assert model.lock_index(errors) is None


def test_lock_needs_twenty_cycles_after_it():
    errors = np.concatenate([np.full(10, 100e-12), np.full(20, 5e-12)])
    assert model.lock_index(errors) == 10
    assert model.lock_index(errors[:-1]) is None
    assert model.lock_index(errors[::-1]) is None
    assert model.lock_index(np.full(20, -39e-12)) == 0


def test_lock_takes_nan_as_outside():
    errors = np.full(40, 1e-12)
    errors[5] = np.nan
    assert model.lock_index(errors) == 6


@pytest.mark.parametrize("errors", [[], [[1e-12] * 30], ["1 ps"] * 30, None])
def test_lock_refuses_garbled_errors(errors):
    with pytest.raises(ValueError):
        model.lock_index(errors)


@pytest.mark.parametrize("tolerance, run", [(0.0, 20), (-40e-12, 20), (40e-12, 0), (40e-12, 2.5)])
def test_lock_refuses_garbled_limits(tolerance, run):
    with pytest.raises(ValueError):
        model.lock_index(np.zeros(30), tolerance, run)


# edge counts
def test_settling_run_gives_every_edge(tmp_path, monkeypatch):
    reference = loop.SETTLING_EDGE_S + loop.PERIOD_S * np.arange(loop.CYCLES + 1)
    errors = lock_then(-15e-12)
    stop = loop.SETTLING_EDGE_S + loop.CYCLES * loop.PERIOD_S + 1e-9

    def run(deck, folder, name):
        write_run(tmp_path / f"{name}.txt", loop.CORE_SAVED, reference, slipped(reference, errors, None), stop)
        return "", 1.0

    monkeypatch.setattr(loop, "settling_deck", lambda *arguments, **keywords: "")
    monkeypatch.setattr(loop.pump, "vctl_levels", lambda corner, folder, vctl, name: ({}, 0.0))
    monkeypatch.setattr(loop.ngspice, "run", run)
    found, _ = loop.settling_run(Corner(), tmp_path, {"vctl": 0.75}, loop.CYCLES, "settling")
    assert found.size == loop.CYCLES + 1
    assert found == pytest.approx(errors, abs=0.1e-12)


def test_settling_run_that_slips_a_cycle_fails(tmp_path, monkeypatch):
    reference = loop.SETTLING_EDGE_S + loop.PERIOD_S * np.arange(loop.CYCLES + 1)
    stop = loop.SETTLING_EDGE_S + loop.CYCLES * loop.PERIOD_S + 1e-9

    def run(deck, folder, name):
        write_run(tmp_path / f"{name}.txt", loop.CORE_SAVED, reference, slipped(reference, lock_then(-15e-12), 114),
                  stop)
        return "", 1.0

    monkeypatch.setattr(loop, "settling_deck", lambda *arguments, **keywords: "")
    monkeypatch.setattr(loop.pump, "vctl_levels", lambda corner, folder, vctl, name: ({}, 0.0))
    monkeypatch.setattr(loop.ngspice, "run", run)
    with pytest.raises(waveform.MeasurementError, match="114 phase errors from a run made for 131"):
        loop.settling_run(Corner(), tmp_path, {"vctl": 0.75}, loop.CYCLES, "settling")


@pytest.mark.parametrize("lost", [None, 9])
def test_transistor_run_gives_its_ten_edges_or_fails(tmp_path, monkeypatch, lost):
    pre = {"trial": 6e-9, "reference": 6.1e-9, "anchor": 10.2e-9, "solution": {}}
    start = pre["anchor"] - loop.LEAD_S
    reference = start + loop.PERIOD_S * np.arange(loop.SHORT_CYCLES)
    errors = np.linspace(1000e-12, -20e-12, loop.SHORT_CYCLES)
    stop = start + (loop.SHORT_CYCLES - 1) * loop.PERIOD_S + loop.LEAD_S + 0.5e-9

    def run(deck, folder, name):
        write_run(tmp_path / f"{name}.txt", loop.CHIP_SAVED, reference, slipped(reference, errors, lost), stop)
        return "", 1.0

    monkeypatch.setattr(loop, "chip_deck", lambda *arguments, **keywords: "")
    monkeypatch.setattr(loop.ngspice, "run", run)
    if lost is None:
        found = loop.transistor_run(Corner(), tmp_path, {}, loop.SHORT_CYCLES, "transistors", pre, "loop")[3]
        assert found == pytest.approx(errors, abs=0.1e-12)
    else:
        with pytest.raises(waveform.MeasurementError, match="9 phase errors from a run made for 10"):
            loop.transistor_run(Corner(), tmp_path, {}, loop.SHORT_CYCLES, "transistors", pre, "loop")


def test_missing_or_garbled_run_table_fails(tmp_path):
    with pytest.raises(waveform.MeasurementError):
        loop.read_errors(tmp_path, "settling", "v(ref)", VDD, 0.0, loop.CORE_SAVED)
    (tmp_path / "settling.txt").write_text("time v(ref) v(div_out) v(vctl)\n0 0 0 0.8\n1e-9 0.9 garbled 0.8\n")
    with pytest.raises(waveform.MeasurementError):
        loop.read_errors(tmp_path, "settling", "v(ref)", VDD, 0.0, loop.CORE_SAVED)


# model agreement
def test_comparisons_are_made_over_the_edges_of_their_runs():
    assert loop.COMPARED_EDGES == {"settling run": 60, "settling run from 50 ps": 60, "transistors": 10,
                                   "whole transistor deck": 60, "whole transistor deck, every edge": 130}


@pytest.mark.parametrize("label", sorted(loop.COMPARED_EDGES))
def test_each_comparison_fed_one_edge_short_is_refused(known_model, label):
    edges = loop.COMPARED_EDGES[label]
    measured = modelled(edges)
    assert loop.agreement(parameters(), measured, label) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(waveform.MeasurementError, match=f"{edges - 1} measured edges for a comparison over {edges}"):
        loop.agreement(parameters(), measured[:-1], label)


@pytest.mark.parametrize("first, second, worst", [(30e-12, -50e-12, 40), (-50e-12, 30e-12, 12)])
def test_agreement_takes_the_largest_difference_in_either_order(known_model, capsys, first, second, worst):
    measured = modelled(60)
    measured[12] += first
    measured[40] += second
    assert loop.agreement(parameters(), measured, "settling run") == pytest.approx(5.0, rel=1e-6)
    assert f"largest difference 50.0 ps at edge {worst}" in capsys.readouterr().out


def test_agreement_counts_only_the_compared_edges(known_model):
    measured = modelled(131)
    measured[60] += 500e-12
    assert loop.agreement(parameters(), measured, "settling run") == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("measured", [[], [1e-9] + [np.nan] * 59, "garbled"])
def test_agreement_refuses_garbled_errors(measured):
    with pytest.raises(waveform.MeasurementError):
        loop.agreement(parameters(), measured, "settling run")


def test_agreement_with_the_model_itself():
    measured = model.phase_step(parameters(), 0, loop.DIVIDE, 50e6, 1e-9, 61)[:60]
    assert measured[0] == pytest.approx(1e-9, abs=10e-12)
    assert loop.agreement(parameters(), measured, "settling run") < 1.0


def test_agreement_starts_the_model_at_the_measured_frequency():
    measured = model.phase_step(parameters(), 0, loop.DIVIDE, 50e6, 1e-9, 11, start_offset_hz=-1.6e6)[:10]
    matched = loop.agreement(parameters(), measured, "transistors", -1.6e6)
    on_fit = loop.agreement(parameters(), measured, "transistors")
    flipped = loop.agreement(parameters(), measured, "transistors", 1.6e6)
    assert matched < 1.0
    assert 5 < on_fit < flipped
    assert flipped == pytest.approx(2 * on_fit, rel=0.1)


# start frequency
def phase_table(path, frequencies, change_s, stop):
    """A loop deck table whose phase 0 runs at the first frequency up to change_s and at the second after it."""
    time = np.arange(0.0, stop, 2e-12)
    cycles = np.cumsum(np.where(time < change_s, frequencies[0], frequencies[1])) * 2e-12
    columns = {"time": time, "v(phase0)": VDD / 2 * (1 + np.sin(2 * np.pi * cycles))}
    for name in loop.CHIP_SAVED:
        columns.setdefault(name, np.zeros_like(time))
    np.savetxt(path, np.column_stack(list(columns.values())), header=" ".join(columns), comments="")


def test_start_frequency_is_read_after_the_drift(tmp_path, monkeypatch):
    decks = []

    def fake_deck(corner, point, reference_edge, pfd_enable, stop, output, loads="whole", guesses=None):
        decks.append((pfd_enable, stop, loads, guesses))
        return ""

    def run(deck, folder, name):
        phase_table(tmp_path / f"{name}.txt", (796e6, 801.6e6), loop.characterise.SETTLED_START_S, loop.START_READ_S)
        return "", 7.0

    monkeypatch.setattr(loop, "chip_deck", fake_deck)
    monkeypatch.setattr(loop.ngspice, "run", run)
    frequency, cpu = loop.start_frequency(Corner(), tmp_path, {}, "start_frequency", "loop", {"vctl": 0.79})
    assert loop.START_READ_S == pytest.approx(40e-9)
    assert decks == [(None, loop.START_READ_S, "loop", {"vctl": 0.79})]
    assert frequency == pytest.approx(801.6e6, rel=2e-4)
    assert cpu == 7.0


def test_start_frequency_without_edges_fails(tmp_path, monkeypatch):
    def run(deck, folder, name):
        phase_table(tmp_path / f"{name}.txt", (800e6, 0.0), 20e-9, loop.START_READ_S)
        return "", 7.0

    monkeypatch.setattr(loop, "chip_deck", lambda *arguments, **keywords: "")
    monkeypatch.setattr(loop.ngspice, "run", run)
    with pytest.raises(waveform.MeasurementError, match="edges in the window"):
        loop.start_frequency(Corner(), tmp_path, {}, "start_frequency", "loop", {})
    (tmp_path / "start_frequency.txt").write_text("time v(phase0)\n0 0\n")
    monkeypatch.setattr(loop.ngspice, "run", lambda deck, folder, name: ("", 7.0))
    with pytest.raises(waveform.MeasurementError, match="no column"):
        loop.start_frequency(Corner(), tmp_path, {}, "start_frequency", "loop", {})


@pytest.mark.parametrize("measured, mhz, pct", [(801.6e6, "1.600", "0.200"), (798.4e6, "-1.600", "-0.200")])
def test_start_difference_is_the_measured_frequency_less_the_fit(capsys, measured, mhz, pct):
    voltages = [0.64, 0.79, 0.94]
    tuning = [1000e6, 800e6, 640e6]
    point = {"voltages": voltages, "tuning": tuning, "vctl": 0.79}
    assert loop.fitted_frequency(point) == pytest.approx(800e6, rel=1e-12)
    assert loop.fitted_frequency({**point, "vctl": 0.64}) == pytest.approx(1000e6, rel=1e-12)
    assert loop.start_difference(measured, point) == pytest.approx(measured - 800e6, rel=1e-9)
    printed = capsys.readouterr().out
    assert f"start_difference_mhz = {mhz}\n" in printed and f"start_difference_pct = {pct}\n" in printed


# plot and configuration
def test_plot_fails_on_a_missing_run_folder(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_lock.py"), str(tmp_path / "none"),
                             str(tmp_path / "lock.png")], capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert not (tmp_path / "lock.png").exists()


def test_plot_fails_on_garbled_errors(tmp_path):
    reference = loop.SETTLING_EDGE_S + loop.PERIOD_S * np.arange(3)
    write_run(tmp_path / "settling.txt", loop.CORE_SAVED, reference, reference + 1e-9, 50e-9)
    (tmp_path / "loop_errors.txt").write_text("# errors\n1e-9\ngarbled\n")
    (tmp_path / "command.log").write_text("lock_cycles = 47\n")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_lock.py"), str(tmp_path),
                             str(tmp_path / "lock.png")], capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert "plot_lock:" in result.stderr


def test_whole_deck_run_is_its_own_bench_with_its_own_time_out():
    config = tomllib.loads((ROOT / "signoff" / "eggtap.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff" / "eggtap.limits.toml").read_text())
    benches = {bench["name"]: bench for bench in config["bench"]}
    assert benches["loop"]["command"] == "python3 benches/loop.py"
    assert benches["loop"]["minutes"] <= 30
    assert benches["loop_full"]["command"] == "python3 benches/loop.py --full"
    assert benches["loop_full"]["minutes"] >= 180
    rows = config.get("spec", []) + limits.get("spec", [])
    assert rows and not [row for row in rows if row["figure"].startswith("loop_full.")]
    makefile = (ROOT / "Makefile").read_text()
    assert "scripts/lock.py --full" in makefile
