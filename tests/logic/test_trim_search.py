"""Trim search harness tests"""

import json
import re
from pathlib import Path

import pytest

from tests.logic import trim_search
from tests.logic.detector import Averager, Detector, InputError, Pair, load_case
from tests.logic.simulation import patched_rtl

FAULTS = Path(__file__).resolve().parents[1] / "faults"
TRIM_RTL = Path(__file__).resolve().parents[2] / "rtl" / "trim_search.sv"
REALISTIC_STEP = [0.82, 0.999]

# An averager with a 14 ns time constant, as the detector's first cut had
SLOW_STEP = [0.76, 0.943, 0.986, 0.997]

# The present detector's response at typical, from `make duty` on commit d4a2132
PRESENT_STEP = [0.787, 0.959, 0.993, 1.0]

# An 8-code balance step on the real phases at slow (response runs of the duty bench, commit ab774d4)
SLOW_TRIM_STEP = [0.505, 0.852, 0.961, 0.991, 1.0]


def pair(duty_k, duty_k4, step=0.3, offsets=(0.0, 0.0)):
    """A pair whose outputs move by step per code in each trim."""
    return {
        "balance_curve_pct": [(duty_k - duty_k4) + 2 * step * code for code in range(-16, 16)],
        "common_curve_pct": {"base_pct": duty_k, "balance_slope_pct": step, "common_slope_pct": step},
        "trip_offset_pct": list(offsets),
    }


def pair_at(balance_point, common_point, step=0.3, **half):
    """A pair whose balance and common trims reach the detector's trip point at the given codes."""
    data = {
        "balance_curve_pct": [2 * step * (code - balance_point) for code in range(-16, 16)],
        "common_curve_pct": {"base_pct": 50.0 - step * common_point, "balance_slope_pct": 0.0,
                             "common_slope_pct": step},
        "trip_offset_pct": [0.0, 0.0],
    }
    data.update(half)
    return data


def write_case(folder, pairs, step_response=REALISTIC_STEP, **extra):
    path = Path(folder) / "case.json"
    path.write_text(json.dumps({"step_response": step_response, "pairs": pairs, **extra}))
    return path


def read_edges():
    """READ_EDGE and FIRST_READ_EDGE, the defaults of the trim search's parameters."""
    text = TRIM_RTL.read_text()
    edges = []
    for name in ("READ_EDGE", "FIRST_READ_EDGE"):
        found = re.findall(rf"parameter\s+int\s+unsigned\s+{name}\s*=\s*(\d+)", text)
        assert len(found) == 1, f"{TRIM_RTL}: {len(found)} defaults of {name}"
        edges.append(int(found[0]))
    return tuple(edges)


def test_averager_follows_step_response():
    averager = Averager([0.82, 0.999])
    assert averager.edge(1.0) == pytest.approx(1.0)
    assert averager.edge(-1.0) == pytest.approx(1.0 - 2 * 0.82)
    assert averager.edge(-1.0) == pytest.approx(1.0 - 2 * 0.999)
    assert averager.edge(-1.0) == pytest.approx(-1.0)


def test_averager_starts_from_the_given_level():
    # from a zero difference, not settled at the first input
    averager = Averager([0.5, 0.9], start=0.0)
    assert [averager.edge(2.0) for _ in range(3)] == pytest.approx([1.0, 1.8, 2.0])
    settled = Averager([0.5, 0.9])
    assert settled.edge(2.0) == pytest.approx(2.0)


def test_averager_keeps_each_kind_of_change_apart():
    averager = Averager([0.8], responses={"select": [0.3, 0.6, 0.95]})
    assert averager.edge(1.0) == pytest.approx(1.0)
    assert averager.edge(-1.0, "select") == pytest.approx(1.0 - 2 * 0.3)
    # a code step on top of the select change, each at its own age
    assert averager.edge(0.0, "step") == pytest.approx(1.0 - 2 * 0.6 + 0.8)
    assert averager.edge(0.0) == pytest.approx(1.0 - 2 * 0.95 + 1.0)
    assert averager.edge(0.0) == pytest.approx(0.0)


def test_averager_enable_response_from_the_start():
    averager = Averager([0.9, 1.0], responses={"enable": [0.2, 0.7]}, start=-0.3)
    assert averager.edge(0.5) == pytest.approx(-0.3 + 0.8 * 0.2)
    assert averager.edge(0.5) == pytest.approx(-0.3 + 0.8 * 0.7)
    assert averager.edge(0.5) == pytest.approx(0.5)


@pytest.mark.parametrize("responses", [{"slow": [0.5]}, {"mode": []}, {"mode": [0.5, "0.9"]}, {"enable": [2.0]}])
def test_averager_refuses_garbled_responses(responses):
    with pytest.raises(InputError):
        Averager([0.8], responses=responses)


def test_detector_tells_select_and_mode_changes_from_code_steps():
    pairs = [Pair(pair_at(point, 0.0), f"pairs[{index}]") for index, point in enumerate([-2.0, 2.0, -2.0, 2.0])]
    # A select or mode change that has not moved the averager by the read leaves
    # the last decision, and a code step moves it at once.
    held = {"select": [0.0, 0.0], "mode": [0.0, 0.0]}
    detector = Detector(pairs, [1.0], held)
    assert detector.edge(0, 0, 0, 0) == 1
    assert detector.edge(1, 0, 0, 0) == 1
    assert detector.edge(1, 0, 0, 0) == 1
    assert detector.edge(1, 0, 0, 0) == 0
    assert detector.edge(1, 0, 4, 0) == 1
    assert detector.edge(1, 1, 4, 0) == 1
    assert detector.edge(1, 1, 4, -5) == 0


def test_detector_starts_at_zero_difference_less_the_trip():
    data = pair_at(-1.0, 0.0)
    data["trip_offset_pct"] = [0.3, 0.0]
    # code 0 lies 0.6% above the balance point, 0.3% above the trip
    pairs = [Pair(data, "pair") for _ in range(4)]
    slow = Detector(pairs, [0.4, 0.45], start_difference=0.0)
    assert [slow.edge(0, 0, 0, 0) for _ in range(3)] == [0, 0, 1]
    settled = Detector(pairs, [0.5, 0.9])
    assert settled.edge(0, 0, 0, 0) == 1


def test_search_finds_known_codes(tmp_path):
    # balance points at -7.17, +3.55, -0.40 and -11.65 codes, none on a code or a half code
    pairs = [pair(52.15, 47.85), pair(48.93, 51.06), pair(50.12, 49.88, offsets=(0.0, 0.1)), pair(53.32, 46.33)]
    result = trim_search.search(write_case(tmp_path, pairs), tmp_path / "out.json")
    balances = [entry["balance"] for entry in result["pairs"]]
    assert balances == [-7, 4, 0, -12]

    # five SAR trials, then the rounding trial half a code above the SAR result
    assert result["pairs"][0]["balance_trials"] == [0, -8, -4, -6, -7, -7.5]
    assert result["pairs"][1]["balance_trials"] == [0, 8, 4, 2, 3, 3.5]

    # common codes bring phase k within half a step of 50% plus the mode-1 offset
    for entry, data in zip(result["pairs"], pairs):
        duty = entry["phase_duty_pct"]
        assert abs(duty - 50.0 - data["trip_offset_pct"][1]) <= 0.15
    assert not result["trim_fail"]
    read_edge, first_read_edge = read_edges()
    assert result["cycles"] == 4 * 2 * (5 * read_edge + first_read_edge)
    assert json.loads((tmp_path / "out.json").read_text()) == result


def test_first_trial_waits_for_its_read_edge(tmp_path):
    # After det_en rises or sel or mode changes, the averager holds its old level
    # until the edge before the first trial's read edge, so only a search that
    # waits for that edge finds the codes.
    _, first_read_edge = read_edges()
    held = [0.0] * (first_read_edge - 2) + [1.0]
    pairs = [pair_at(-6.25, 2.3), pair_at(3.7, -4.7), pair_at(-0.3, 5.3), pair_at(0.4, -1.3)]
    case = write_case(tmp_path, pairs, step_response=[1.0], start_difference_pct=-3.0,
                      responses={"enable": held, "select": held, "mode": held})
    result = trim_search.search(case, tmp_path / "out.json")
    assert [entry["balance"] for entry in result["pairs"]] == [-6, 4, 0, 0]
    assert [entry["common"] for entry in result["pairs"]] == [2, -5, 5, -1]


def test_pair_apart_ends_within_half_step(tmp_path):
    offsets = (0.04, -0.083)
    pairs = [pair(52.2, 47.8, offsets=offsets), pair(47.8, 52.2, offsets=offsets),
             pair(50.1, 49.9), pair(50.1, 49.9)]
    result = trim_search.search(write_case(tmp_path, pairs), tmp_path / "out.json")
    for entry in result["pairs"][:2]:
        difference, duty_k = entry["pair_difference_pct"], entry["phase_duty_pct"]
        duty_k4 = duty_k - difference
        print(f"balance {entry['balance']:+d} common {entry['common']:+d}: {duty_k:.3f}% and {duty_k4:.3f}%")

        # each detector input within half its step of the trip point
        assert abs(difference - offsets[0]) <= 0.3
        assert abs(duty_k - 50.0 - offsets[1]) <= 0.15
        assert abs(duty_k - 50.0) <= 0.5 and abs(duty_k4 - 50.0) <= 0.5
    assert [entry["balance"] for entry in result["pairs"][:2]] == [-7, 7]


def test_rounding_picks_nearer_code(tmp_path):
    # balance and common points 0.3 and 0.7 above a code, in mixed order and both signs
    pairs = [pair_at(2.3, -4.7), pair_at(-5.3, 3.3), pair_at(3.7, -1.3), pair_at(-8.7, 6.7)]
    result = trim_search.search(write_case(tmp_path, pairs), tmp_path / "out.json")
    assert [entry["balance"] for entry in result["pairs"]] == [2, -5, 4, -9]
    assert [entry["common"] for entry in result["pairs"]] == [-5, 3, -1, 7]
    assert not result["trim_fail"]


def test_rounding_uses_measured_half_step(tmp_path):
    # A weak half leg makes c + 0.4 round up, a strong one makes c + 0.6 round
    # down, where half the slope would round the other way.
    pairs = [pair_at(1.4, 0.2), pair_at(1.4, 0.2, half_balance_pct=0.2),
             pair_at(-3.4, 0.6), pair_at(-3.4, 0.6, half_balance_pct=0.42, half_common_pct=0.21)]
    result = trim_search.search(write_case(tmp_path, pairs), tmp_path / "out.json")
    assert [entry["balance"] for entry in result["pairs"]] == [1, 2, -3, -4]
    assert [entry["common"] for entry in result["pairs"]] == [0, 0, 1, 0]


@pytest.mark.parametrize("points, codes, fail", [
    ([-20.0, 0.2, 0.2, 0.2], [-16, 0, 0, 0], True),
    ([0.2, 0.2, 15.8, 0.2], [0, 0, 15, 0], True),
    ([0.2, -15.3, 0.2, 14.7], [0, -15, 0, 15], False),
])
def test_search_flags_range_end(tmp_path, points, codes, fail):
    pairs = [pair_at(point, 0.2) for point in points]
    result = trim_search.search(write_case(tmp_path, pairs), tmp_path / "out.json")
    assert [entry["balance"] for entry in result["pairs"]] == codes
    assert result["trim_fail"] == fail


@pytest.mark.parametrize("step_response", [
    pytest.param(PRESENT_STEP, id="present", marks=pytest.mark.xfail(
        strict=True, reason="listed miss: with the present averager the patched search ends on the RTL's code for "
                           "pair 0 and misses pair 2 alone, on a first-edge level 0.004 code below the trip")),
    pytest.param(SLOW_STEP, id="first_cut"),
    pytest.param(SLOW_TRIM_STEP, id="slow_trim_step"),
])
def test_second_edge_read_is_caught(tmp_path, step_response):
    # The first-edge decision at +8 and at -8 still carries a share of the step from code 0.
    pairs = [pair_at(-6.25, 0.2), pair_at(0.4, 0.2), pair_at(6.3, -0.2), pair_at(-0.4, 0.2)]
    case = write_case(tmp_path, pairs, step_response=step_response)
    good = trim_search.search(case, tmp_path / "good.json")
    assert [entry["balance"] for entry in good["pairs"]] == [-6, 0, 6, 0]

    faulty_rtl = patched_rtl(FAULTS / "trim_cmp_second_edge.patch", tmp_path / "faulty")
    faulty = trim_search.search(case, tmp_path / "faulty.json", rtl=faulty_rtl)
    misses = [abs(bad["balance"] - right["balance"]) for bad, right in zip(faulty["pairs"], good["pairs"])]
    print(f"second-edge read: balance codes {[entry['balance'] for entry in faulty['pairs']]}, "
          f"common codes {[entry['common'] for entry in faulty['pairs']]}")
    assert misses[0] > 1 and misses[2] > 1


@pytest.mark.parametrize("damage", ["missing pairs", "short curve", "text in curve", "three pairs", "text half step",
                                    "no file", "unknown response", "text in response", "text start"])
def test_garbled_input_fails(tmp_path, damage):
    data = {"step_response": REALISTIC_STEP, "pairs": [pair(50.2, 49.8) for _ in range(4)]}
    if damage == "missing pairs":
        del data["pairs"]
    elif damage == "short curve":
        data["pairs"][2]["balance_curve_pct"] = data["pairs"][2]["balance_curve_pct"][:31]
    elif damage == "text in curve":
        data["pairs"][1]["balance_curve_pct"][4] = "0.3"
    elif damage == "three pairs":
        data["pairs"] = data["pairs"][:3]
    elif damage == "text half step":
        data["pairs"][3]["half_common_pct"] = "0.15"
    elif damage == "unknown response":
        data["responses"] = {"sel": [0.5, 0.9]}
    elif damage == "text in response":
        data["responses"] = {"select": [0.5, "0.9"]}
    elif damage == "text start":
        data["start_difference_pct"] = "0"
    path = tmp_path / "case.json"
    if damage != "no file":
        path.write_text(json.dumps(data))
    with pytest.raises(InputError):
        load_case(path)
    assert trim_search.main([str(path), str(tmp_path / "out.json")]) == 2
    assert not (tmp_path / "out.json").exists()
