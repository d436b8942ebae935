"""Relock measurement tests"""

import numpy as np
import pytest

import model
from benches import model as model_script
from eggtap.waveform import MeasurementError
from tests.logic.bench import relock_results, relock_text
from tests.logic.sources import nominal_parameters

PERIOD = 20e-9
EDGES = 400
WRITTEN = 50
REFERENCE = PERIOD * np.arange(1, EDGES + 1)


def divided_edges(errors):
    """Divided edges at each reference edge plus its error, none where the error is NaN."""
    errors = np.asarray(errors, dtype=float)
    kept = ~np.isnan(errors)
    return REFERENCE[kept] + errors[kept]


def relocking_errors(relock_edge=180):
    """Locked before the write, 3 ns off both ways after it, 41 ps at the edge before relock_edge and 39.9 ps from it."""
    errors = np.zeros(EDGES)
    edge = np.arange(1, EDGES + 1)
    unlocked = (edge >= WRITTEN) & (edge < relock_edge)
    errors[unlocked] = 3e-9 * (-1.0) ** edge[unlocked]
    errors[relock_edge - 2] = -41e-12
    errors[relock_edge - 1:] = 39.9e-12 * 0.95 ** np.arange(EDGES - relock_edge + 1)
    return errors


def relock(errors, written=WRITTEN):
    return model.relock_index(REFERENCE, divided_edges(errors), written * PERIOD)


# known answers
def test_relock_counts_from_the_edge_that_took_the_write():
    cycles, errors = relock(relocking_errors())
    assert cycles == 130
    assert errors.size == EDGES - WRITTEN + 1
    assert errors[130] == pytest.approx(39.9e-12, abs=1e-15)
    assert errors[129] == pytest.approx(-41e-12, abs=1e-15)
    assert errors[1] == pytest.approx(-3e-9, abs=1e-15)


def test_relock_moves_with_the_write_and_the_relock():
    assert relock(relocking_errors(), written=60)[0] == 120
    assert relock(relocking_errors(relock_edge=200))[0] == 150


def test_an_early_divided_edge_counts_as_a_late_one():
    cycles, errors = relock(-relocking_errors())
    assert cycles == 130
    assert errors[130] == pytest.approx(-39.9e-12, abs=1e-15)


def test_nearest_divided_edge_is_taken_either_side():
    errors = relocking_errors()
    edges = np.sort(np.concatenate([divided_edges(errors), REFERENCE[WRITTEN + 200:] - 0.4 * PERIOD]))
    cycles, found = model.relock_index(REFERENCE, edges, WRITTEN * PERIOD)
    assert cycles == 130
    assert np.all(np.abs(found[200:]) < 40e-12)
    edges = np.sort(np.concatenate([divided_edges(errors), REFERENCE[WRITTEN + 200:] + 0.4 * PERIOD]))
    assert model.relock_index(REFERENCE, edges, WRITTEN * PERIOD)[0] == 130


def test_relock_that_slips_again_is_no_relock():
    errors = relocking_errors()
    drift = 20e-12 + np.arange(EDGES - 299) * 200e-12
    errors[299:] = (drift + PERIOD / 2) % PERIOD - PERIOD / 2
    cycles, found = relock(errors)
    assert cycles is None
    assert np.max(np.abs(found[130:250])) < 40e-12


def test_slip_and_second_relock_gives_the_second():
    errors = relocking_errors()
    errors[249:255] = 100e-12
    errors[251] = np.nan
    assert relock(errors)[0] == 256 - WRITTEN


def test_loop_that_never_relocks():
    slipping = PERIOD * 800 / 792 * np.arange(1, EDGES)
    cycles, errors = model.relock_index(REFERENCE, slipping, WRITTEN * PERIOD)
    assert cycles is None
    assert np.isnan(errors).any()


def test_model_held_in_band_does_not_relock_before_its_release():
    parameters = nominal_parameters()
    loop = model.locked_loop(parameters, 2, 16, 1 / PERIOD)
    loop.advance((WRITTEN + 1.5) * PERIOD)
    loop.set_band(1)
    loop.set_preset(True)
    loop.set_pfd_enable(False)
    loop.advance((WRITTEN + 97.5) * PERIOD)
    loop.set_preset(False)
    loop.set_pfd_enable(True)
    loop.advance((WRITTEN + 450.5) * PERIOD)
    reference = loop.reference_edges()
    reference = reference[reference <= loop.time - PERIOD / 2]
    cycles, errors = model.relock_index(reference, loop.feedback_edges(), WRITTEN * PERIOD)
    assert cycles is not None and 97 < cycles < 400
    assert np.max(np.abs(errors[cycles:])) < 40e-12
    assert np.nanmax(np.abs(errors[2:97])) > 1e-9


# garbled and missing inputs
@pytest.mark.parametrize("reference, feedback, written", [
    (None, REFERENCE, WRITTEN * PERIOD),
    (REFERENCE, None, WRITTEN * PERIOD),
    (REFERENCE, [], WRITTEN * PERIOD),
    ([], REFERENCE, WRITTEN * PERIOD),
    (REFERENCE[:1], REFERENCE, PERIOD),
    (REFERENCE, REFERENCE, None),
    (REFERENCE, REFERENCE, "soon"),
    (np.where(np.arange(EDGES) == 10, np.nan, REFERENCE), REFERENCE, WRITTEN * PERIOD),
    (REFERENCE, REFERENCE[::-1], WRITTEN * PERIOD),
    (REFERENCE.reshape(2, -1), REFERENCE, WRITTEN * PERIOD),
    (np.concatenate([REFERENCE[:100], REFERENCE[101:]]), REFERENCE, WRITTEN * PERIOD),
    (["a", "b"], REFERENCE, WRITTEN * PERIOD),
    (REFERENCE, REFERENCE, (WRITTEN + 0.5) * PERIOD),
    (REFERENCE, REFERENCE, (EDGES + 5) * PERIOD),
    (REFERENCE, REFERENCE, (EDGES - 10) * PERIOD),
])
def test_garbled_edges_are_refused(reference, feedback, written):
    with pytest.raises(ValueError):
        model.relock_index(reference, feedback, written)


def test_divided_edges_given_as_reference_are_refused():
    feedback = divided_edges(relocking_errors())
    with pytest.raises(ValueError):
        model.relock_index(feedback, REFERENCE, WRITTEN * PERIOD)


# the logic bench's relock lines
def bench_output(*lines):
    return "\n".join(["logic bench: case band_override_restart"] + [f"logic bench:     {line}" for line in lines]
                     + ["logic bench:     band_override_restart pass", "failures = 0"])


def test_relock_lines_read_back_in_order():
    output = bench_output(relock_text(16, 2, 1, 192, 566, 417), relock_text(16, 1, 2, None, 502, None),
                          relock_text(12, 5, 6, 139, 480, 353))
    assert relock_results(output) == [(16, 2, 1, 192, 417), (16, 1, 2, None, None), (12, 5, 6, 139, 353)]


def test_no_relock_lines_give_none():
    assert relock_results(bench_output()) == []


@pytest.mark.parametrize("line", [
    "relock at N = 16 from band 2 to band 1: 1.9e2 reference cycles from the write to lock, lock flag 417 cycles "
    "after the write",
    "relock at N = 16 from band 2 to band 1: 192 reference cycles from the write to lock",
    "relock at N = 16 from band 2 to band 1: -192 reference cycles from the write to lock, lock flag not raised",
    "relock at N = 16 from band 2 to band 1: nan reference cycles from the write to lock, lock flag not raised",
    "relock from band 2 to band 1: 192 reference cycles from the write to lock, lock flag not raised",
    "relock",
])
def test_garbled_relock_line_is_refused(line):
    with pytest.raises(ValueError):
        relock_results(bench_output(relock_text(16, 1, 2, 168, 502, 353), line))


# the model bench's relock figures
def test_model_bench_prints_a_figure_for_each_relock(capsys):
    model_script.report_relock(bench_output(relock_text(16, 2, 1, 192, 566, 417),
                                            relock_text(16, 1, 2, 168, 502, 353)))
    lines = capsys.readouterr().out.splitlines()
    assert [line for line in lines if line.startswith("relock_cycles")] == ["relock_cycles = 192",
                                                                             "relock_cycles = 168"]
    assert "model: band 2 to 1 at N = 16: relocked 192 reference cycles after the write, the lock flag 417 " \
           "cycles after the write" in lines


def test_model_bench_prints_no_figure_without_a_relock(capsys):
    model_script.report_relock(bench_output(relock_text(16, 2, 1, None, 566, None),
                                            relock_text(16, 1, 2, 168, 502, 353)))
    out = capsys.readouterr().out
    assert [line for line in out.splitlines() if line.startswith("relock_cycles")] == ["relock_cycles = 168"]
    assert "band 2 to 1 at N = 16: no relock held" in out


@pytest.mark.parametrize("output", [
    bench_output(),
    "",
    bench_output("relock at N = 16 from band 2 to band 1: soon"),
])
def test_model_bench_refuses_missing_or_garbled_relock(output, capsys):
    with pytest.raises(MeasurementError):
        model_script.report_relock(output)
    assert "relock_cycles" not in capsys.readouterr().out
