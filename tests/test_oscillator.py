"""Tuning-curve figure tests"""

from types import SimpleNamespace

import numpy as np
import pytest

from eggtap import characterise, deck, oscillator
from eggtap.waveform import MeasurementError

VOLTS = [0.45, 0.65, 0.85, 1.05]


THREE_BANDS = np.array([
    [1000e6, 900e6, 800e6, 700e6],
    [800e6, 720e6, 640e6, 560e6],
    [650e6, 585e6, 520e6, 455e6],
])


def test_coverage_known_bands():
    cover = oscillator.coverage(THREE_BANDS, VOLTS)
    assert cover.low == pytest.approx(455e6)
    assert cover.high == pytest.approx(1000e6)
    assert cover.overlaps == pytest.approx([14.2857, 16.0714], abs=1e-3)


def test_coverage_refuses_the_bands_slowest_first():
    # read in code order these would give 75.8% and 78.6%
    with pytest.raises(MeasurementError) as failure:
        oscillator.coverage(THREE_BANDS[::-1], VOLTS)
    message = str(failure.value)
    assert "at vctl 0.450 V" in message
    assert "band 1 runs at 800.0 MHz against 650.0 MHz in band 0" in message
    assert "band 2 runs at 1000.0 MHz against 800.0 MHz in band 1" in message


def test_coverage_refuses_one_band_out_of_order():
    # codes 0, 2, 1: read in code order these would give -7.1% and 75.8%
    with pytest.raises(MeasurementError) as failure:
        oscillator.coverage(THREE_BANDS[[0, 2, 1]])
    message = str(failure.value)
    assert "band 2 runs at 800.0 MHz against 650.0 MHz in band 1" in message
    assert "in band 0" not in message


def test_coverage_refuses_a_dead_band_bit():
    # eight bands 12% apart; a dead bit 2 repeats codes 0 to 3 in 4 to 7, a dead bit 0
    # leaves each odd code at the even code below it, within the window's step error
    plan = 1500e6 * 0.88 ** np.arange(8)
    curves = np.outer(plan, [1.3, 1.0, 0.7])
    assert min(oscillator.coverage(curves).overlaps) == pytest.approx(100 * (1.3 * 0.88 / 0.7 - 1))
    with pytest.raises(MeasurementError, match="band 4 runs at .* in band 3$"):
        oscillator.coverage(curves[[0, 1, 2, 3, 0, 1, 2, 3]])
    dead_low = curves[[0, 0, 2, 2, 4, 4, 6, 6]] * np.array([1, 1.002, 1, 0.998, 1, 1.001, 1, 1])[:, None]
    with pytest.raises(MeasurementError) as failure:
        oscillator.coverage(dead_low)
    assert [f"band {code} runs" in str(failure.value) for code in (1, 3, 5, 7)] == [True] * 4


def test_band_order_needs_a_fall_of_one_percent():
    assert characterise.bands_out_of_order([1000e6, 995e6, 900e6]) == [(0, 1)]
    assert characterise.bands_out_of_order([1000e6, 985e6, 900e6]) == []
    assert characterise.bands_out_of_order([1000e6, 1010e6, 900e6]) == [(0, 1)]
    assert characterise.bands_out_of_order([np.nan, 1000e6, 1200e6, np.nan]) == [(1, 2)]
    assert characterise.bands_out_of_order([np.nan, 1000e6, np.nan, 1200e6]) == []


def test_coverage_gap_is_negative():
    cover = oscillator.coverage([[900e6, 800e6], [700e6, 600e6]])
    assert cover.overlaps[0] == pytest.approx(-12.5)


def test_coverage_rejects_garbage():
    for garbled in ([[900e6, 800e6]], [[900e6, np.nan], [700e6, 600e6]], [[900e6, 0.0], [700e6, 600e6]],
                    [[900e6, 800e6], [700e6]], [["900 MHz", 800e6], [700e6, 600e6]], [], None,
                    [900e6, 700e6]):
        with pytest.raises(MeasurementError):
            oscillator.coverage(garbled)
    with pytest.raises(MeasurementError):
        oscillator.coverage(THREE_BANDS, VOLTS[:3])


def test_gain_at_picks_band_nearest_middle_and_sign():
    curves = np.array([
        [1100e6, 1000e6, 900e6, 800e6],
        [950e6, 850e6, 750e6, 650e6],
    ])
    band, volts, gain = oscillator.gain_at(VOLTS, curves, 800e6)
    assert band == 1
    assert volts == pytest.approx(0.75)
    assert gain == pytest.approx(-0.5e9)
    band, volts, gain = oscillator.gain_at(VOLTS, curves[::-1], 800e6)
    assert band == 0


def test_gain_at_unreachable():
    with pytest.raises(MeasurementError):
        oscillator.gain_at(VOLTS, [[700e6, 650e6, 600e6, 550e6]], 800e6)


def test_voltage_for_known_line():
    volts, gain = characterise.voltage_for([0.6, 0.75, 0.9], [900e6, 800e6, 700e6], 850e6)
    assert volts == pytest.approx(0.675)
    assert gain == pytest.approx(-100e6 / 0.15)
    with pytest.raises(MeasurementError):
        characterise.voltage_for([0.6, 0.75, 0.9], [900e6, 800e6, 700e6], 950e6)


def test_voltage_for_follows_curvature():
    voltages = np.array([0.6, 0.75, 0.9])
    curve = 1.2e9 - 1.0e9 * voltages - 0.8e9 * (voltages - 0.6) ** 2
    target = 1.2e9 - 1.0e9 * 0.8 - 0.8e9 * 0.2 ** 2
    volts, gain = characterise.voltage_for(voltages, curve, target)
    assert volts == pytest.approx(0.8, abs=1e-6)
    assert gain == pytest.approx(-1.0e9 - 1.6e9 * 0.2, rel=1e-6)


def test_voltage_for_needs_three_points():
    with pytest.raises(MeasurementError):
        characterise.voltage_for([0.6, 0.9], [900e6, 700e6], 800e6)


def test_window_frequencies_known_steps():
    time = np.arange(0, 40e-9, 2e-12)
    frequency = np.where(time < 20e-9, 800e6, 500e6)
    phase = np.cumsum(frequency) * 2e-12
    table = {"time": time, "v(ring0)": 0.9 * (1 + np.sin(2 * np.pi * phase)),
             "v(ring4)": 0.9 * (1 - np.sin(2 * np.pi * phase))}
    signal = characterise.pair_difference(table, ("ring0", "ring4"))
    found = characterise.window_frequencies(time, signal, [20e-9, 40e-9], [8e-9, 12e-9])
    assert found == pytest.approx([800e6, 500e6], rel=1e-3)
    # the windows in the other order
    found = characterise.window_frequencies(time, signal, [40e-9, 20e-9], [12e-9, 8e-9])
    assert found == pytest.approx([500e6, 800e6], rel=1e-3)
    with pytest.raises(MeasurementError):
        characterise.window_frequencies(time, signal, [40e-9], [1e-9])
    with pytest.raises(MeasurementError):
        characterise.window_frequencies(time, np.zeros_like(time), [20e-9], [8e-9])


BAND_FREQUENCIES = np.array([1500e6, 1250e6, 1030e6, 850e6, 700e6, 580e6, 480e6, 400e6])


def search_with(monkeypatch, target, table=BAND_FREQUENCIES):
    """band_search on a made-up band table; returns its result and each deck's vctl, bands, windows and start."""
    runs = []

    def fake_run(corner, folder, volts, bands, windows, name, start):
        runs.append((volts, list(bands), list(windows), start))
        return table[list(bands)], 10.0

    monkeypatch.setattr(characterise, "fixed_vctl", fake_run)
    return characterise.band_search(None, None, 0.7, target), sorted(runs, key=lambda run: run[1])


def test_band_search_reads_every_band_after_the_drift(monkeypatch):
    (band, codes, frequencies, cpu), runs = search_with(monkeypatch, 800e6)
    settled = characterise.SETTLED_START_S
    assert runs == [(0.7, [0, 1, 3, 7], [6e-9] * 3 + [11e-9], settled), (0.7, [2, 6], [6e-9, 11e-9], settled),
                    (0.7, [4, 5], [11e-9] * 2, settled)]
    assert frequencies == pytest.approx(BAND_FREQUENCIES)
    assert cpu == pytest.approx(30.0)
    # no deck steps a band bit off, so none waits for the off plates
    assert all(characterise.settle_times(bands) == [characterise.SETTLE_S] * len(bands) for _, bands, _, _ in runs)
    assert band == 3 and codes == [3]


@pytest.mark.parametrize("target, expected", [
    # the nearest band would be 4 (60 MHz off) and 2 (70 MHz off) for the first two
    (760e6, 3), (1100e6, 1), (800e6, 3), (1300e6, 0), (680e6, 4), (2000e6, 0), (300e6, 7),
])
def test_band_search_ends_on_the_slowest_band_that_counts_65(monkeypatch, target, expected):
    (band, codes, _, _), _ = search_with(monkeypatch, target)
    assert band == expected and codes == [expected]


@pytest.mark.parametrize("count, expected", [(64.3, 2), (64.7, 3)])
def test_band_search_between_two_bands_takes_the_one_read_more_often(monkeypatch, count, expected):
    # band 3 counts between 64 and 65, so the search ends on band 3 or band 2
    target = 64 * BAND_FREQUENCIES[3] / count
    (band, codes, _, _), _ = search_with(monkeypatch, target)
    assert codes == [2, 3] and band == expected
    assert characterise.search_end(BAND_FREQUENCIES, target) == (expected, [2, 3])


def test_search_end_refuses_what_the_count_cannot_rank():
    # bands 2 and 3 only 1.2% apart, both counting between 64 and 65
    frequencies = BAND_FREQUENCIES.copy()
    frequencies[2] = 1.012 * frequencies[3]
    target = 64 * frequencies[3] / 64.2
    with pytest.raises(MeasurementError, match=r"can end on bands \[1, 2, 3\]"):
        characterise.search_end(frequencies, target)


def test_search_summary_names_every_possible_band():
    one = characterise.search_summary(3, [3], BAND_FREQUENCIES, 800e6)
    assert one == "the logic's search ends on band 3 (count at vmid: band 3 68.00)"
    two = characterise.search_summary(2, [2, 3], BAND_FREQUENCIES, 64 * 850e6 / 64.3)
    assert "can end on bands 2 and 3" in two and "band 3 64.30" in two and "band 2 is taken" in two


def test_band_search_refuses_bands_that_do_not_fall(monkeypatch):
    # a dead bit 2 repeats codes 0 to 3 in 4 to 7
    dead_high = BAND_FREQUENCIES[[0, 1, 2, 3, 0, 1, 2, 3]]
    with pytest.raises(MeasurementError, match="band 4 runs at 1500.0 MHz against 850.0 MHz in band 3"):
        search_with(monkeypatch, 800e6, dead_high)
    with pytest.raises(MeasurementError, match="band 1 runs at 480.0 MHz against 400.0 MHz in band 0"):
        search_with(monkeypatch, 800e6, BAND_FREQUENCIES[::-1])
    # a dead bit 0 leaves each odd code at the even code below it
    dead_low = BAND_FREQUENCIES[[0, 0, 2, 2, 4, 4, 6, 6]]
    with pytest.raises(MeasurementError, match="band 1 runs at 1500.0 MHz against 1500.0 MHz in band 0"):
        search_with(monkeypatch, 1600e6, dead_low)


def test_band_search_fails_with_a_deck_that_fails(monkeypatch):
    def fake_run(corner, folder, volts, bands, windows, name, start):
        if 5 in bands:
            raise MeasurementError("the ring has 1 edges in the window ending at 6.6e-08 s")
        return BAND_FREQUENCIES[list(bands)], 10.0

    monkeypatch.setattr(characterise, "fixed_vctl", fake_run)
    with pytest.raises(MeasurementError, match="1 edges"):
        characterise.band_search(None, None, 0.7, 800e6)


def linear_bands(bands, volts):
    """Each band falling 1.5 times its vmid frequency a volt about 0.7 V."""
    return BAND_FREQUENCIES[list(bands)] * (1 - 1.5 * (volts - 0.7))


def lock_point_with(monkeypatch, corner, settled):
    """lock_point on linear made-up bands; returns the point, each tuning deck's band, vctl and start, and the report."""
    tuning, lines = [], []

    def fake_run(corner, folder, volts, bands, windows, name, start):
        if name.startswith("tuning"):
            tuning.append((bands[0], round(volts, 6), start))
        return linear_bands(bands, volts), 10.0

    monkeypatch.setattr(characterise, "fixed_vctl", fake_run)
    point = characterise.lock_point(corner, None, 800e6, settled=settled, middle=0.7, report=lines.append)
    return point, sorted(tuning), lines


@pytest.mark.parametrize("settled", [True, False])
def test_lock_point_in_the_search_s_band_at_a_known_vctl(monkeypatch, settled):
    monkeypatch.setitem(characterise.LIKELY_BANDS, "typical", 3)
    point, tuning, lines = lock_point_with(monkeypatch, SimpleNamespace(name="typical"), settled)
    assert point["band"] == 3 and point["codes"] == [3]
    # 850 MHz at vmid falling 1275 MHz/V reaches 800 MHz 39.2 mV above vmid
    assert point["vctl"] == pytest.approx(0.7 + 50 / 1275, abs=1e-6)
    assert point["gain"] == pytest.approx(-1275e6, rel=1e-6)
    points = [(3, 0.55), (3, 0.7), (3, 0.85)] if settled else [(3, 0.85)]
    assert tuning == [(band, volts, characterise.SETTLED_START_S) for band, volts in points]
    assert lines == ["lock point: the logic's search ends on band 3 (count at vmid: band 3 68.00)"]


def test_lock_point_runs_the_search_s_band_again_when_the_likely_one_is_wrong(monkeypatch):
    point, tuning, _ = lock_point_with(monkeypatch, SimpleNamespace(name="slow"), True)
    assert characterise.LIKELY_BANDS["slow"] != 3
    assert point["band"] == 3
    assert [band for band, _, _ in tuning].count(3) == 3
    assert [band for band, _, _ in tuning].count(characterise.LIKELY_BANDS["slow"]) == 3
    assert point["tuning"] == pytest.approx(linear_bands([3], np.array([0.55, 0.7, 0.85])))


def test_voltage_on_line_known_answer_in_both_orders():
    volts, gain = characterise.voltage_on_line([0.75, 0.9], [850e6, 700e6], 800e6)
    assert volts == pytest.approx(0.8)
    assert gain == pytest.approx(-1e9)
    volts, gain = characterise.voltage_on_line([0.9, 0.75], [700e6, 850e6], 800e6)
    assert volts == pytest.approx(0.8)
    assert gain == pytest.approx(-1e9)
    volts, _ = characterise.voltage_on_line([0.6, 0.75], [900e6, 850e6], 890e6)
    assert volts == pytest.approx(0.63)


def test_voltage_on_line_refuses_a_target_outside_or_a_garbled_line():
    with pytest.raises(MeasurementError):
        characterise.voltage_on_line([0.75, 0.9], [850e6, 700e6], 900e6)
    with pytest.raises(MeasurementError):
        characterise.voltage_on_line([0.75, 0.75], [850e6, 700e6], 800e6)
    with pytest.raises(MeasurementError):
        characterise.voltage_on_line([0.6, 0.75, 0.9], [900e6, 850e6, 700e6], 800e6)
    with pytest.raises(MeasurementError):
        characterise.voltage_on_line([0.75, 0.9], [800e6, 800e6], 800e6)


def instance_lines(bench, monkeypatch, tmp_path):
    """The device and block instance lines of a deck's netlist, in order."""
    monkeypatch.setattr(deck, "bench_loads", lambda corner: tmp_path / "bench_loads.spice")
    return [line.split()[0] for line in bench.netlist() if line[:1] in ("x", "X")]


def test_ring_deck_builds_the_ring_as_the_oscillator_deck_does(monkeypatch, tmp_path):
    # a mismatch sample draws each device in the order of building, so the blocks up to
    # the ring must come in the oscillator deck's order
    corner = SimpleNamespace(vdd=1.8, includes=lambda top=None: "* includes")
    ring = instance_lines(deck.Ring(corner, "ring"), monkeypatch, tmp_path)
    whole = instance_lines(deck.Oscillator(corner, "oscillator"), monkeypatch, tmp_path)
    end = whole.index("xring") + 1
    assert whole[:end] == ["xbias", "xreplica", "xring"]
    assert ring[:end] == whole[:end]
    assert ring[end:end + 4] == [f"xinput{pair}" for pair in range(4)]
    assert "xpair0" in whole and "xpair0" not in ring


def test_phase_zero_deck_holds_pair_zero_whole_and_the_rest_as_the_ring_deck(monkeypatch, tmp_path):
    corner = SimpleNamespace(vdd=1.8, includes=lambda top=None: "* includes")
    bench = deck.PhaseZero(corner, "phase zero")
    lines = instance_lines(bench, monkeypatch, tmp_path)
    whole = instance_lines(deck.Oscillator(corner, "oscillator"), monkeypatch, tmp_path)
    assert lines[:4] == whole[:4] == ["xbias", "xreplica", "xring", "xpair0"]
    assert [line for line in lines if line.startswith(("xinput", "xpair"))] == ["xpair0", "xinput1", "xinput2", "xinput3"]

    # phases 0 and 4 carry every load that the oscillator deck puts on them, and no other phase is built
    loaded = [line.split()[:2] for line in bench.netlist()
              if line[:1] in ("x", "c") and len(line.split()) > 1 and line.split()[1].startswith("phase")]
    for index in (0, 4):
        expected = sorted(line.split()[:2] for line in deck.Oscillator(corner, "oscillator").netlist()
                          if line[:1] in ("x", "c") and f" phase{index} " in f" {line} " and "xpair" not in line)
        assert sorted(entry for entry in loaded if entry[1] == f"phase{index}") == expected
    assert not [entry for entry in loaded if entry[1] not in ("phase0", "phase4")]
    assert deck.PhaseZero.PAIR == ("phase0", "phase4")


def test_settled_point_scales_the_curve_to_the_other_deck(monkeypatch):
    voltages, tuning = [0.6, 0.75, 0.9], np.array([900e6, 800e6, 700e6])
    volts, _ = characterise.voltage_for(voltages, tuning, 800e6)
    found = {"band": 3, "voltages": voltages, "tuning": tuning, "vctl": volts, "gain": -666e6, "cpu": 1.0}
    ran = []

    def fake_run(corner, folder, at, bands, windows, name, start, kind):
        ran.append((at, bands, start, kind))
        return np.array([804e6]), 5.0

    monkeypatch.setattr(characterise, "fixed_vctl", fake_run)
    point = characterise.settled_point(None, None, 800e6, found, deck.Oscillator)
    assert ran == [(volts, [3], characterise.SETTLED_START_S, deck.Oscillator)]
    assert point["ratio"] == pytest.approx(1.005)
    assert point["tuning"] == pytest.approx(tuning * 1.005)
    # 0.5% faster on a falling curve of about -667 MHz/V: about 6 mV higher
    assert point["vctl"] - volts == pytest.approx(4.02e6 / 667e6, rel=0.05)
    assert point["cpu"] == 5.0 and point["band"] == 3

    monkeypatch.setattr(characterise, "fixed_vctl", lambda *args: (np.array([400e6]), 5.0))
    with pytest.raises(MeasurementError):
        characterise.settled_point(None, None, 800e6, found, deck.Oscillator)


def test_top_without_detector_cuts_the_instance_and_its_continuation(monkeypatch, tmp_path):
    top = tmp_path / "eggtap.spice"
    top.write_text(".subckt eggtap a b\nxring a b ring\nxdetector phase0 phase1 ref cmp ibias_buf\n+ vdd vss duty_detector\n"
                   "cw_vctl vctl vss 20f\n.ends eggtap\n")
    monkeypatch.setattr(deck, "TOP", top)
    corner = SimpleNamespace(folder=tmp_path)
    lines = deck.top_without_detector(corner).read_text().splitlines()
    assert "xring a b ring" in lines and "cw_vctl vctl vss 20f" in lines
    assert not any(line.startswith("xdetector ") or "duty_detector" in line.split() for line in lines)
    assert not any(line.startswith("+") for line in lines)
    assert [line.split()[0] for line in lines if line.startswith("xdetector_input")] == \
        [f"xdetector_input{index}" for index in range(8)]
    top.write_text(".subckt eggtap a b\nxring a b ring\n.ends eggtap\n")
    with pytest.raises(deck.SimulationError):
        deck.top_without_detector(corner)
