"""Band plate level and sweep settling tests"""

import numpy as np
import pytest

from eggtap import characterise, plates
from eggtap.waveform import MeasurementError

PERIOD_S = 1e-9


def ring_table(offsets, code=2, stop=20e-9, step=3e-12):
    """Eight ring nodes about 1.3 V and the off plates of code, each plate its node less an offset.

    offsets maps (node, bit) to volts; plates not named follow their node.
    """
    time = np.arange(0, stop, step)
    table = {"time": time}
    for node in range(plates.NODES):
        level = 1.3 + 0.5 * np.sin(2 * np.pi * time / PERIOD_S - node * np.pi / 4)
        table[f"v(xring.n{node})"] = level
        for bit in plates.off_bits(code):
            table[f"v({plates.plate(node, bit)})"] = level - offsets.get((node, bit), 0.0)
    return table


def test_off_and_opened_bits():
    print("plates test: bits held off and bits that a step turns off")
    assert plates.off_bits(2) == [0, 2]
    assert plates.off_bits(7) == []
    assert plates.opened_bits(1, 2) == [0]
    assert plates.opened_bits(3, 4) == [0, 1]
    assert plates.opened_bits(2, 1) == [1]
    assert plates.opened_bits(0, 1) == []
    with pytest.raises(MeasurementError):
        plates.off_bits(8)


def test_mean_between_known_signals():
    print("plates test: time average over whole and half periods, on an uneven grid")
    time = np.sort(np.concatenate([np.linspace(0, 4e-9, 4001), [1.23456e-9, 2.5e-9 + 1e-15]]))
    signal = 0.9 + 0.5 * np.sin(2 * np.pi * time / PERIOD_S)
    assert plates.mean_between(time, signal, 1e-9, 3e-9) == pytest.approx(0.9, abs=1e-6)
    assert plates.mean_between(time, signal, 1e-9, 1.5e-9) == pytest.approx(0.9 + 1 / np.pi, abs=1e-5)
    assert plates.mean_between(time, signal, 1.5e-9, 2e-9) == pytest.approx(0.9 - 1 / np.pi, abs=1e-5)
    with pytest.raises(MeasurementError):
        plates.mean_between(time, signal, 3e-9, 5e-9)
    with pytest.raises(MeasurementError):
        plates.mean_between(time, signal, 2e-9, 1e-9)
    with pytest.raises(MeasurementError):
        plates.mean_between(time, signal[:-1], 1e-9, 2e-9)


def test_whole_periods():
    print("plates test: the edges that bound a mean")
    edges = np.arange(0.25e-9, 10e-9, PERIOD_S)
    assert plates.whole_periods(edges, 2e-9, 6e-9) == pytest.approx((2.25e-9, 5.25e-9))
    with pytest.raises(MeasurementError):
        plates.whole_periods(edges, 2e-9, 2.5e-9)


def test_levels_pick_the_worst_plates_in_both_orders():
    print("plates test: lowest plate, complementary difference and offset, either way round")
    for low_node, high_node in ((0, 4), (4, 0)):
        offsets = {(low_node, 0): 0.6, (high_node, 0): 0.2, (6, 2): -0.3}
        found = plates.levels(ring_table(offsets), 2, 5e-9, 15e-9)
        assert sorted(found) == sorted((node, bit) for node in range(8) for bit in (0, 2))
        assert found[(low_node, 0)]["mean"] == pytest.approx(0.7, abs=1e-4)
        assert found[(low_node, 0)]["offset"] == pytest.approx(-0.6, abs=1e-4)
        key, low = plates.lowest(found)
        assert key == (low_node, 0) and low == pytest.approx(0.2, abs=1e-3)
        key, difference = plates.pair_difference(found)
        # node 0's plate less node 4's
        assert key == (0, 0)
        assert difference == pytest.approx(-0.4 if low_node == 0 else 0.4, abs=1e-4)
        key, offset = plates.largest_offset(found)
        assert key == (low_node, 0) and offset == pytest.approx(-0.6, abs=1e-4)
    # node 2's plate sits 0.3 V above node 6's, so it wins the difference with node 6 alone off
    found = plates.levels(ring_table({(6, 2): 0.3}), 2, 5e-9, 15e-9)
    assert plates.pair_difference(found)[0] == (2, 2)
    assert plates.pair_difference(found)[1] == pytest.approx(0.3, abs=1e-4)


def test_levels_refuse_missing_input():
    print("plates test: a missing plate or node, no plate off, a window outside the run")
    table = ring_table({})
    del table[f"v({plates.plate(5, 2)})"]
    with pytest.raises(MeasurementError, match="xring.c5_2"):
        plates.levels(table, 2, 5e-9, 15e-9)
    table = ring_table({})
    del table["v(xring.n3)"]
    with pytest.raises(MeasurementError, match="xring.n3"):
        plates.levels(table, 2, 5e-9, 15e-9)
    with pytest.raises(MeasurementError):
        plates.levels(ring_table({}), 7, 5e-9, 15e-9)
    with pytest.raises(MeasurementError):
        plates.levels(ring_table({}), 2, 15e-9, 25e-9)
    with pytest.raises(MeasurementError):
        plates.pair_difference({(1, 0): {"mean": 1.0, "low": 0.5, "offset": 0.0}})
    for pick in (plates.lowest, plates.largest_offset):
        with pytest.raises(MeasurementError):
            pick({})


def test_settle_times_wait_after_a_bit_turns_off(monkeypatch):
    print("plates test: the sweep waits longer after a step that turns a band bit off")
    monkeypatch.setattr(characterise, "SETTLE_S", 3e-9)
    monkeypatch.setattr(characterise, "PLATE_SETTLE_S", 50e-9)
    waits = characterise.settle_times(list(range(8)))
    assert [index for index, wait in enumerate(waits) if wait == 50e-9] == [2, 4, 6]
    assert waits[0] == waits[1] == waits[7] == 3e-9
    waits = characterise.settle_times(list(range(7, -1, -1)))
    assert waits[0] == 3e-9 and waits[1:] == [50e-9] * 7
    assert characterise.settle_times([2, 3]) == [3e-9, 3e-9]
    assert characterise.settle_times([3, 2]) == [3e-9, 50e-9]


class FakeRing:
    """A ring deck that keeps the band steps it is given."""

    PAIR = ("ring0", "ring4")
    made = []

    def __init__(self, corner, title):
        self.steps = None
        FakeRing.made.append(self)

    def control(self, pin, value):
        pass

    def code(self, prefix, value, width):
        pass

    def code_steps(self, prefix, width, steps):
        self.steps = steps

    def drive_vctl(self, points):
        pass

    def kick(self, shares):
        pass

    def save(self, *vectors):
        pass

    def text(self, stop, step, output):
        self.stop = stop
        return ""


def test_fixed_vctl_applies_the_settle_times(monkeypatch, tmp_path):
    print("plates test: each band's window starts after its own wait")
    monkeypatch.setattr(characterise, "SETTLE_S", 3e-9)
    monkeypatch.setattr(characterise, "PLATE_SETTLE_S", 20e-9)
    monkeypatch.setattr(characterise.ngspice, "run", lambda text, folder, name: ("", 1.0))
    time = np.arange(0, 60e-9, 2e-12)
    # 1 GHz until band 2's wait, 500 MHz from within it
    frequency = np.where(time < 25e-9, 1e9, 0.5e9)
    phase = np.cumsum(frequency) * 2e-12
    table = {"time": time, "v(ring0)": np.sin(2 * np.pi * phase), "v(ring4)": -np.sin(2 * np.pi * phase)}
    monkeypatch.setattr(characterise.waveform, "read_table", lambda path, names: table)
    FakeRing.made.clear()
    found, cpu = characterise.fixed_vctl(None, tmp_path, 0.8, [1, 2], [4e-9, 8e-9], "fake", start=2e-9, kind=FakeRing)
    bench = FakeRing.made[0]
    assert bench.steps == [(2e-9, 1), (pytest.approx(9e-9), 2)]
    assert bench.stop == pytest.approx(37e-9)
    assert found == pytest.approx([1e9, 0.5e9], rel=1e-3)
    assert cpu == 1.0


def test_band_step_reads_end_after_each_delay():
    print("plates test: the band-step bench reads each window after its delay from the step")
    from benches import band_step

    step = 2e-12
    time = np.arange(0, band_step.STEP_AT_S + 700e-9, step)
    # 1 GHz until 15 ns after the step, 0.9 GHz from then on
    frequency = np.where(time < band_step.STEP_AT_S + 15e-9, 1e9, 0.9e9)
    phase = np.cumsum(frequency) * step
    table = {"time": time, "v(ring0)": np.sin(2 * np.pi * phase), "v(ring4)": -np.sin(2 * np.pi * phase)}
    found = band_step.reads(table, 2)
    assert len(found) == len(band_step.READS_S)
    expected = [1e9 if delay + 4e-9 <= 15e-9 else 0.9e9 for delay in band_step.READS_S]
    assert found == pytest.approx(expected, rel=1e-3)
    with pytest.raises(MeasurementError):
        band_step.reads({key: values[time < 300e-9] for key, values in table.items()}, 2)


def test_band_step_supply_current_sign_and_window():
    print("plates test: the supply current of the last read, drawn current positive")
    from benches import band_step

    step = 2e-12
    time = np.arange(0, band_step.STEP_AT_S + 650e-9, step)
    phase = time / PERIOD_S
    late = time >= band_step.STEP_AT_S + band_step.READS_S[-1]
    table = {"time": time, "v(ring0)": np.sin(2 * np.pi * phase), "v(ring4)": -np.sin(2 * np.pi * phase),
             "i(vdd)": np.where(late, -2e-3, -5e-3) - 1e-3 * np.sin(2 * np.pi * phase)}
    assert band_step.supply_current(table, 2) == pytest.approx(2e-3, rel=1e-3)
    del table["i(vdd)"]
    with pytest.raises(KeyError):
        band_step.supply_current(table, 2)
