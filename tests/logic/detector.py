"""Duty detector as the trim search sees it"""

import json
import math

CODES = 32
LOWEST_CODE = -16


class InputError(ValueError):
    """A trim search input that is missing or garbled."""


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(f"{where}: expected a finite number, got {value!r}")
    return float(value)


def _curve(value, where):
    if not isinstance(value, list) or len(value) != CODES:
        raise InputError(f"{where}: expected {CODES} values, one for each code from -16 to 15")
    return [_number(item, f"{where}[{index}]") for index, item in enumerate(value)]


def signed(code):
    """Two's-complement value of a 5-bit code."""
    code = int(code) & 0x1F
    return code - 32 if code & 0x10 else code


class Pair:
    """Trim curves and trip offsets of one pair, in % of duty."""

    def __init__(self, data, where):
        if not isinstance(data, dict):
            raise InputError(f"{where}: expected an object")
        for key in ("balance_curve_pct", "common_curve_pct", "trip_offset_pct"):
            if key not in data:
                raise InputError(f"{where}: missing {key}")
        self.balance_curve = _curve(data["balance_curve_pct"], f"{where}.balance_curve_pct")

        common = data["common_curve_pct"]
        if isinstance(common, dict):
            for key in ("base_pct", "balance_slope_pct", "common_slope_pct"):
                if key not in common:
                    raise InputError(f"{where}.common_curve_pct: missing {key}")
            self.common_linear = [_number(common[key], f"{where}.common_curve_pct.{key}")
                                  for key in ("base_pct", "balance_slope_pct", "common_slope_pct")]
            self.common_curve = None
        else:
            self.common_curve = _curve(common, f"{where}.common_curve_pct")
            self.common_linear = None

        offsets = data["trip_offset_pct"]
        if not isinstance(offsets, list) or len(offsets) != 2:
            raise InputError(f"{where}.trip_offset_pct: expected [mode 0, mode 1]")
        self.trip_offset = [_number(item, f"{where}.trip_offset_pct") for item in offsets]

        # measured half steps, or half the local slope when left out
        self.half_balance = None
        self.half_common = None
        if "half_balance_pct" in data:
            self.half_balance = _number(data["half_balance_pct"], f"{where}.half_balance_pct")
        if "half_common_pct" in data:
            self.half_common = _number(data["half_common_pct"], f"{where}.half_common_pct")

    def difference(self, balance):
        """Phase k's duty less phase k+4's at a balance code."""
        return self.balance_curve[balance - LOWEST_CODE]

    def duty(self, balance, common):
        """Phase k's duty at both codes."""
        if self.common_curve is not None:
            return self.common_curve[common - LOWEST_CODE]
        base, balance_slope, common_slope = self.common_linear
        return base + balance_slope * balance + common_slope * common

    def balance_half_step(self, balance):
        """Change of the difference when trim_half is set at a balance code."""
        if self.half_balance is not None:
            return self.half_balance
        lower = min(balance, LOWEST_CODE + CODES - 2)
        return (self.difference(lower + 1) - self.difference(lower)) / 2

    def common_half_step(self, balance, common):
        """Change of phase k's duty when common_half is set at a common code."""
        if self.half_common is not None:
            return self.half_common
        lower = min(common, LOWEST_CODE + CODES - 2)
        return (self.duty(balance, lower + 1) - self.duty(balance, lower)) / 2

    def detector_input(self, mode, balance, common, trim_half=0, common_half=0):
        """What the comparator weighs, less its trip offset in that mode.

        trim_half moves phase k and phase k+4 apart by equal amounts, so phase k's
        duty takes half of its change of the difference.
        """
        half_difference = self.balance_half_step(balance) if trim_half else 0.0
        if mode:
            duty = self.duty(balance, common) + half_difference / 2
            if common_half:
                duty += self.common_half_step(balance, common)
            return duty - 50.0 - self.trip_offset[1]
        return self.difference(balance) + half_difference - self.trip_offset[0]


KINDS = ("step", "enable", "select", "mode")


def _response(value, where):
    if not isinstance(value, list) or not value:
        raise InputError(f"{where}: expected a list of fractions at the 1st, 2nd, ... edge")
    fractions = [_number(item, f"{where}[{index}]") for index, item in enumerate(value)]
    if any(not 0.0 <= item <= 1.5 for item in fractions):
        raise InputError(f"{where}: fractions must lie between 0 and 1.5")
    return fractions


class Averager:
    """Linear averager given by the fraction of a change reached at each rising reference edge.

    Each kind of change (a code or input step, det_en rising, a change of sel or of
    mode) has its own fractions of the settled change, and a change older than its
    list counts in full. Without a start level the averager is taken as settled at
    its first input.
    """

    def __init__(self, step_response, responses=None, start=None):
        self.step = _response(step_response, "step_response")
        self.responses = {kind: self.step for kind in KINDS}
        for kind, fractions in (responses or {}).items():
            if kind not in KINDS:
                raise InputError(f"responses: {kind!r} is not one of {', '.join(KINDS)}")
            self.responses[kind] = _response(fractions, f"responses.{kind}")
        self.start = None if start is None else _number(start, "start")
        self.settled = None
        self.changes = []

    def edge(self, value, kind="step"):
        """Averager state at a rising edge, for the input held since the previous edge."""
        if kind not in KINDS:
            raise InputError(f"{kind!r} is not a kind of change")
        if self.settled is None:
            self.settled = value if self.start is None else self.start
            self.last = self.settled
            kind = "enable"
        if value != self.last:
            self.changes.append([0, value - self.last, self.responses[kind]])
            self.last = value

        # age every change and fold the settled ones into the base
        state = self.settled
        keep = []
        for change in self.changes:
            change[0] += 1
            fractions = change[2]
            if change[0] > len(fractions):
                self.settled += change[1]
                state += change[1]
            else:
                state += change[1] * fractions[change[0] - 1]
                keep.append(change)
        self.changes = keep
        return state


class Detector:
    """Forms cmp at each rising reference edge from the pair, mode and codes held before it.

    start_difference is the averaged difference in % of duty when det_en rises, in the
    units of the pair compare before its trip offset; None takes the averager as settled
    at its first input.
    """

    def __init__(self, pairs, step_response, responses=None, start_difference=None):
        self.pairs = pairs
        self.start_difference = start_difference
        self.averager = None
        self.responses = responses
        self.step_response = step_response
        self.held = None

    def edge(self, sel, mode, balance, common, trim_half=0, common_half=0):
        pair = self.pairs[sel]
        value = pair.detector_input(mode, balance, common, trim_half, common_half)
        if self.averager is None:
            start = None
            if self.start_difference is not None:
                start = self.start_difference - pair.trip_offset[mode]
            self.averager = Averager(self.step_response, self.responses, start)
        kind = "step"
        if self.held is not None and sel != self.held[0]:
            kind = "select"
        elif self.held is not None and mode != self.held[1]:
            kind = "mode"
        self.held = (sel, mode)
        return 1 if self.averager.edge(value, kind) > 0.0 else 0


def load_case(path):
    """Read a trim search input file."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise InputError(f"{path}: {error}") from error
    if not isinstance(data, dict):
        raise InputError(f"{path}: expected an object")
    for key in ("pairs", "step_response"):
        if key not in data:
            raise InputError(f"{path}: missing {key}")
    if not isinstance(data["pairs"], list) or len(data["pairs"]) != 4:
        raise InputError(f"{path}: expected 4 pairs")
    pairs = [Pair(item, f"pairs[{index}]") for index, item in enumerate(data["pairs"])]
    responses = data.get("responses", {})
    if not isinstance(responses, dict):
        raise InputError(f"{path}: responses: expected an object of fractions for each kind of change")
    start = data.get("start_difference_pct")
    if start is not None:
        start = _number(start, "start_difference_pct")
    Averager(data["step_response"], responses, start)
    delay = _number(data.get("cmp_delay_ps", 300.0), "cmp_delay_ps")
    if not 0.0 < delay < 10000.0:
        raise InputError("cmp_delay_ps: expected a delay between 0 and 10000 ps")
    return pairs, data["step_response"], delay, responses, start
