#!/usr/bin/env python3
"""Duty cycle bench: trim curves, detector, the RTL's trim search and the trimmed phases"""

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from eggtap import characterise, deck, ngspice, waveform  # noqa: E402
from tests.logic.detector import Averager, load_case  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TARGET_HZ = 800e6
CODES = np.arange(-16, 16)
# (balance, common, balance half step, common half step) on every pair, one run each.
# A balance step moves the pair apart and a common step moves it together, so the two
# trims share each run: the difference gives the balance curve and the mean the common one.
CURVE_CODES = [(0, 0, 0, 0), (-16, 15, 0, 0), (15, -16, 0, 0)]
HALF_CODES = [(0, 0, 1, 1)]
# Every curve run holds its codes from its own operating point, so no leg settles inside the run.
CURVE_SETTLE_S = 3e-9
CURVE_PERIODS = 3
FINAL_SETTLE_S = 3e-9
FINAL_PERIODS = 6
STEP_S = 25e-12
PERIOD_S = 1 / deck.REFERENCE_HZ
# detector run in reference cycles: settle and a step in mode 0, a ramp down in mode 0, a ramp up in mode 1
# The averager must have settled before the step and again by the last edge of the
# step, where it may move by at most SETTLED_SHARE of the step, so that its fractions
# are taken from the settled change and not from a level still moving at slow.
SETTLE_CYCLES = 4
STEP_CYCLES = 7
SETTLED_SHARE = 0.02
PAIR_RAMP_CYCLES = 3
PHASE_RAMP_CYCLES = 5
PAIR_SHARE = 0.015
PHASE_SHARE = 0.025
CHANGE_DELAY_S = 0.5e-9
DETECTOR_STEP_S = 25e-12
# the averaged input moves by about vdd/100 for each % of duty; a fit far from that is a broken run
GAIN_RANGE = (0.3, 3.0)
SEARCH_PASSES = 3
AVERAGER_NODES = ["mux_a", "mux_b", "filter_a1", "filter_a", "filter_b1", "filter_b", "ref_r1", "filter_r",
                  "pre_in_a", "pre_in_b"]
PHASES = [f"v(phase{node})" for node in range(8)]
# decision runs (EGGTAP_DUTY): the codes change a logic delay after a reference edge, and
# the RTL reads cmp on the third edge after that, which holds the second edge's decision
READ_EDGE = 3
CODE_CHANGE_S = 0.3e-9
# cmp is resolved this long after the deciding edge and must hold from then to the read
DECISION_SETTLE_S = 2e-9
# one search a bench run, so that each keeps the 20 minutes of a bench run
DECISION_RUNS = {"balance-decisions": 0, "common-decisions": 1}
# det_en rises where phase k and phase k+4, starting into the averager, add no step of
# their own: near the middle of a high half of phase k, which lags phase 0 by k eighths
# of a period. Set at typical for pair 0 from four 16 ns runs with det_en rising 60 and
# 30 ps each side of 4.112 ns, the middle of phase 0's high half after the kick, whose
# averaged difference 3 to 5.5 ns later was +0.8, -2.2, -9.1 and -12.7 mV.
RELEASE_S = 4.062e-9
DECISION_VECTORS = ["v(ref_clk)", "v(cmp)", "v(xdetector.pre_in_a)", "v(xdetector.pre_in_b)"] + PHASES
# response runs (EGGTAP_DUTY=responses): each change that the search makes, once with
# the input after it RESPONSE_CODE codes up and once down, on the real phases
RESPONSE_RUN = "responses"
RESPONSE_CODE = 8
RESPONSE_HOLD_EDGES = 3
RESPONSE_EDGES = 5
RESPONSE_KINDS = ("enable", "select", "mode", "trim")
# det_en also rises at code 0 these shares of a ring period later (EGGTAP_DUTY_KINDS=kick)
KICK_SHARES = (0.25, 0.5, 0.75)


def signed_bits(code):
    """Five-bit two's-complement pattern of a code."""
    return int(code) & 31


def curve_codes():
    """The curve runs for this phase buffer."""
    return CURVE_CODES + (HALF_CODES if "trim_half" in deck.ports("phase_buffer") else [])


def padded(codes):
    """Each pair's (balance, common, balance half, common half), the half steps off unless given."""
    return [tuple(code) + (0,) * (4 - len(code)) for code in codes]


def code_levels(corner, codes):
    """Level of every trim pin for one set of codes, keyed by pin."""
    levels = {}
    for pair, (balance, common, balance_half, common_half) in enumerate(padded(codes)):
        for bit in range(5):
            levels[f"trim{pair}_{bit}"] = (signed_bits(balance) >> bit) & 1
            levels[f"common{pair}_{bit}"] = (signed_bits(common) >> bit) & 1
        levels[f"trim{pair}_half"] = balance_half
        levels[f"common{pair}_half"] = common_half
    return {pin: deck.level(bit, corner.vdd) for pin, bit in levels.items()}


def oscillator_duty(corner, folder, point, code_sets, name, settle, periods):
    """Duty of every phase and its rising edges for each set of codes, every pair held at its codes from the start.

    The sets run as transients of one deck, each from its own operating point, so
    the models are read once. Returns a list of (duty, edges) and the CPU.
    """
    first = padded(code_sets[0])
    bench = deck.Oscillator(corner, f"EGGTAP phases at {len(code_sets)} sets of codes, band {point['band']}")
    characterise.hold_codes(bench, band=point["band"], trims=[code[0] for code in first],
                            commons=[code[1] for code in first])
    for pair, code in enumerate(first):
        bench.control(f"trim{pair}_half", code[2])
        bench.control(f"common{pair}_half", code[3])
    bench.drive_vctl([(0.0, point["vctl"])])
    bench.kick(characterise.RING_KICK)
    stop = settle + (periods + 1) / TARGET_HZ
    lines = deck.transient(bench.initial, PHASES, stop, STEP_S, f"{name}0.txt")
    control = lines.index(".control")
    runs = [f"{name}0.txt"]
    extra = []
    for index, codes in enumerate(code_sets[1:], start=1):
        extra += [f"alter v{pin} dc = {volts}" for pin, volts in code_levels(corner, codes).items()]
        extra += [f"tran {STEP_S / 5:.3e} {stop:.6e} 0 {STEP_S:.3e}",
                  f"wrdata {name}{index}.txt " + " ".join(PHASES)]
        runs.append(f"{name}{index}.txt")
    end = lines.index(".endc")
    lines = lines[:end] + extra + lines[end:]
    if lines[control + 1] != "run":
        raise ngspice.SimulationError("unexpected control section from deck.transient")
    text = "\n".join(bench.netlist() + lines) + "\n"
    log, cpu = ngspice.run(text, folder, name)
    results = []
    for run in runs:
        table = waveform.read_table(folder / run, PHASES)
        duty = [100 * waveform.duty_cycle(table["time"], table[vector], corner.vdd / 2, settle, stop)
                for vector in PHASES]
        edges = []
        for vector in PHASES:
            found = waveform.rising_edges(table["time"], table[vector], corner.vdd / 2)
            edges.append(found[found > settle])
        results.append((np.array(duty), edges))
    return results, cpu


def curve_run(corner, folder, point):
    """Duty of every phase at each of curve_codes(); rows follow curve_codes()."""
    sets = [[code] * 4 for code in curve_codes()]
    results, cpu = oscillator_duty(corner, folder, point, sets, "curves", CURVE_SETTLE_S, CURVE_PERIODS)
    for code, (duty, _) in zip(curve_codes(), results):
        print(f"duty: curve codes {code}: " + " ".join(f"{value:.2f}" for value in duty), flush=True)
    print(f"duty: curve deck, {len(sets)} runs ({cpu:.0f} s)", flush=True)
    return np.array([duty for duty, _ in results]), cpu


def pair_curves(duty, pair, codes):
    """Balance curve (phase k less phase k+4, %), common curve of the pair's mean and half steps.

    duty holds the eight phases' duty at each of codes. Each curve is piecewise linear
    through the codes measured, so each side of code 0 keeps its own slope.
    """
    steps = {tuple(code): duty[index] for index, code in enumerate(codes)}
    if (0, 0, 0, 0) not in steps:
        raise waveform.MeasurementError("the curve runs hold no step at codes 0")
    difference = {code[0]: row[pair] - row[pair + 4] for code, row in steps.items() if code[2:] == (0, 0)}
    mean = {code[1]: (row[pair] + row[pair + 4]) / 2 for code, row in steps.items() if code[2:] == (0, 0)}
    for name, points in (("balance", difference), ("common", mean)):
        if min(points) != CODES[0] or max(points) != CODES[-1]:
            raise waveform.MeasurementError(f"the {name} curve of pair {pair} does not reach both end codes")
    balance_codes = sorted(difference)
    common_codes = sorted(mean)
    base = steps[(0, 0, 0, 0)]
    curves = {"base_pct": float(base[pair]),
              "balance_curve_pct": [float(value) for value in
                                    np.interp(CODES, balance_codes, [difference[code] for code in balance_codes])],
              "mean_curve_pct": [float(value) for value in
                                 np.interp(CODES, common_codes, [mean[code] for code in common_codes])]}
    if (0, 0, 1, 1) in steps:
        half = steps[(0, 0, 1, 1)]
        curves["half_balance_pct"] = float((half[pair] - half[pair + 4]) - (base[pair] - base[pair + 4]))
        curves["half_common_pct"] = float((half[pair] + half[pair + 4] - base[pair] - base[pair + 4]) / 2)
    return curves


def phase_curve(curves, balance):
    """Phase k's duty at every common code with the balance code held.

    The balance trim moves phase k by half its change of the difference, and the
    common trim moves it with the pair's mean.
    """
    offset = CODES[0]
    shift = (curves["balance_curve_pct"][balance - offset] - curves["balance_curve_pct"][-offset]) / 2
    mean = np.asarray(curves["mean_curve_pct"])
    return [float(value) for value in curves["base_pct"] + shift + mean - mean[-offset]]


def search_case(curves, trips, response, balances):
    """Input of the RTL's trim search, each pair's common curve taken at its given balance code.

    The averager starts from a zero difference when det_en rises, as both sides start
    alike in every detector run, and not from the first trial's settled level.
    """
    pairs = []
    for curve, balance in zip(curves, balances):
        pair = {"balance_curve_pct": curve["balance_curve_pct"], "common_curve_pct": phase_curve(curve, balance),
                "trip_offset_pct": list(trips)}
        for key in ("half_balance_pct", "half_common_pct"):
            if key in curve:
                pair[key] = curve[key]
        pairs.append(pair)
    return {"pairs": pairs, "step_response": list(response), "start_difference_pct": 0.0}


def detector_program(first_edge):
    """Edge times, the duty program of in_p and the mode steps of the detector run."""
    edge = [first_edge + index * PERIOD_S for index in range(SETTLE_CYCLES + STEP_CYCLES + PAIR_RAMP_CYCLES
                                                             + PHASE_RAMP_CYCLES + 1)]
    step = edge[SETTLE_CYCLES] + CHANGE_DELAY_S
    pair_ramp = edge[SETTLE_CYCLES + STEP_CYCLES] + CHANGE_DELAY_S
    phase_ramp = edge[SETTLE_CYCLES + STEP_CYCLES + PAIR_RAMP_CYCLES] + CHANGE_DELAY_S
    low, high = 0.5 - PAIR_SHARE, 0.5 + PAIR_SHARE
    program = [(0.0, low), (step, low), (step + 0.05e-9, high), (pair_ramp, high),
               (pair_ramp + PAIR_RAMP_CYCLES * PERIOD_S - CHANGE_DELAY_S, low),
               (phase_ramp, 0.5 - PHASE_SHARE),
               (phase_ramp + PHASE_RAMP_CYCLES * PERIOD_S - CHANGE_DELAY_S, 0.5 + PHASE_SHARE)]
    return edge, program, step, phase_ramp


def detector_run(corner, folder):
    """Trip point of the detector in each mode and its step response, with pair 0 selected.

    In mode 0 the duty of pair 0 is stepped up, which gives the step response, and
    then ramped down. In mode 1 it is ramped up.
    """
    bench = deck.Detector(corner, "EGGTAP duty detector trip and step", TARGET_HZ)
    first_edge = 5e-9
    edge, program, step, phase_ramp = detector_program(first_edge)
    bench.reference(first_edge)
    bench.control("en", 1)
    bench.control("det_en", 1)
    bench.code("sel", 0, 2)
    bench.step("mode", [(0.0, 0), (phase_ramp - CHANGE_DELAY_S / 2, 1)])
    bench.duty(program)
    for node in AVERAGER_NODES:
        bench.start_at(f"xdetector.{node}", corner.vdd / 2)
    saved = ["v(ref)", "v(cmp)", "v(phase0)", "v(phase4)", "v(xdetector.pre_in_a)", "v(xdetector.pre_in_b)"]
    bench.save(*saved)
    stop = edge[-1] + 2.5e-9
    log, cpu = ngspice.run(bench.text(stop, DETECTOR_STEP_S, "detector.txt"), folder, "detector")
    table = waveform.read_table(folder / "detector.txt", saved)
    record = detector_record(table, corner.vdd, step, phase_ramp)
    response = step_response(record["edges"], record["pre"], record["inputs"][0], step, STEP_CYCLES)
    trips = []
    for mode in (0, 1):
        trips.append(trip_point(record["inputs"][mode], record["pre"], record["decisions"],
                                record["window"][mode], response, corner.vdd))
    return trips, response, cpu


def detector_record(table, vdd, step, phase_ramp):
    """Per reference edge: the duty quantity of each mode, the preamp input and the decision."""
    time = table["time"]
    edges = waveform.rising_edges(time, table["v(ref)"], vdd / 2)
    edges = edges[(edges > PERIOD_S) & (edges < time[-1] - 2.1e-9)]
    if edges.size < SETTLE_CYCLES + STEP_CYCLES + PAIR_RAMP_CYCLES + PHASE_RAMP_CYCLES:
        raise waveform.MeasurementError(f"the detector run holds {edges.size} reference edges")
    decisions = waveform.samples_at(time, table["v(cmp)"], edges + 2e-9) > vdd / 2
    pre = waveform.samples_at(time, table["v(xdetector.pre_in_a)"] - table["v(xdetector.pre_in_b)"], edges)
    held = {vector: np.array([100 * waveform.duty_cycle(time, table[vector], vdd / 2, edge - PERIOD_S, edge)
                              for edge in edges]) for vector in ("v(phase0)", "v(phase4)")}
    inputs = (held["v(phase0)"] - held["v(phase4)"], held["v(phase0)"] - 50)
    # Leave out the edges that settle from the initial conditions
    settled = edges > edges[0] + (SETTLE_CYCLES - 0.5) * PERIOD_S
    window = (settled & (edges < phase_ramp), edges > phase_ramp + PERIOD_S / 2)
    return {"edges": edges, "decisions": decisions, "pre": pre, "inputs": inputs, "window": window}


def step_response(edges, levels_at_edges, values, step, count):
    """Fraction of a duty step that the averaged input reaches at each of count edges after it.

    values holds the duty over the cycle before each edge. The phases do not hold a
    clean step at the detector's inputs, so the response is solved edge by edge from
    the duty changes of every cycle since the step. The last edge is the settled
    change, and the run is refused when the response still moves by more than
    SETTLED_SHARE over that edge.
    """
    after = np.nonzero(edges > step)[0][:count]
    before = np.nonzero(edges < step)[0]
    if after.size < count or before.size == 0:
        raise waveform.MeasurementError("the run holds too few edges around the step")
    first = before[-1]
    levels = np.asarray(levels_at_edges)[after] - levels_at_edges[first]
    changes = np.diff(np.asarray(values)[first:after[-1] + 1])
    if abs(changes[0]) < 0.5:
        raise waveform.MeasurementError(f"the duty moved only {changes[0]:+.3f}% in the cycle of the step")

    # weight of a change of age k at an edge, the last also for every older change
    weights = []
    for index in range(count):
        known = sum(changes[age] * weights[index - age] for age in range(1, index + 1))
        weights.append((levels[index] - known) / changes[0])
    if abs(weights[-1]) < 1e-4:
        raise waveform.MeasurementError("the averager did not move with the duty step")
    response = np.array(weights) / weights[-1]
    if count < 2 or abs(1 - response[-2]) > SETTLED_SHARE:
        raise waveform.MeasurementError(f"the averager has not settled by edge {count} of the step: "
                                        + " ".join(f"{value:.3f}" for value in response))
    if np.any(response < 0) or np.any(response > 1.5):
        raise waveform.MeasurementError("the step response leaves 0 to 1.5 of the step: "
                                        + " ".join(f"{value:.3f}" for value in response))
    return [float(value) for value in response]


def lagged(values, response):
    """What a linear averager with this step response holds at each edge, for values held over the cycle before it."""
    values = np.asarray(values, dtype=float)
    result = np.full(values.size, values[0])
    for index in range(1, values.size):
        change = values[index] - values[index - 1]
        for age in range(values.size - index):
            result[index + age] += change * (response[age] if age < len(response) else 1.0)
    return result


def trip_point(values, pre, decisions, window, response, vdd):
    """Duty quantity at which the detector turns over, from one mode's edges.

    The averaged input is fitted against the lagged duty. The latch's threshold lies
    between the highest input it called 0 and the lowest it called 1, and the point of
    that bracket nearest 0 V is taken, because the comparator's own offset is a few
    millivolts while one ramp step moves the input by 10 to 30 mV.
    """
    values = lagged(values, response)[window]
    pre = np.asarray(pre)[window]
    decisions = np.asarray(decisions)[window]
    if values.size < 3:
        raise waveform.MeasurementError(f"{values.size} decisions are too few for a trip point")
    if decisions.all() or not decisions.any():
        raise waveform.MeasurementError(f"the detector decided {int(decisions[0])} at every edge, so its trip "
                                        f"lies outside {values.min():+.2f}% to {values.max():+.2f}%")
    gain, offset = np.polyfit(values, pre, 1)
    nominal = vdd / 100
    if not GAIN_RANGE[0] * nominal < gain < GAIN_RANGE[1] * nominal:
        raise waveform.MeasurementError(f"the averaged input moves {gain * 1e3:.2f} mV a % of duty, "
                                        f"against about {nominal * 1e3:.1f} mV")
    low, high = pre[~decisions].max(), pre[decisions].min()
    threshold = min(max(0.0, low), high) if low < high else (low + high) / 2
    return float((threshold - offset) / gain)


def trim_search(folder, curves, trips, response):
    """Run the RTL's own trim search in Icarus on the measured curves; returns the final codes and its output.

    The common curve handed to the search is phase k's duty at the balance code the
    search settles on, which is not known beforehand. The search is therefore rerun with
    the last run's balance codes until they repeat.
    """
    balances = [0, 0, 0, 0]
    for attempt in range(SEARCH_PASSES):
        case = search_case(curves, trips, response, balances)
        (folder / "trim_input.json").write_text(json.dumps(case, indent=1) + "\n")
        result = subprocess.run([sys.executable, "-m", "tests.logic.trim_search", str(folder / "trim_input.json"),
                                 str(folder / "trim_output.json")], cwd=ROOT, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, check=False)
        print(result.stdout, end="", flush=True)
        if result.returncode != 0:
            raise RuntimeError(f"the trim search failed with exit code {result.returncode}")
        found = json.loads((folder / "trim_output.json").read_text())
        codes = [(pair["balance"], pair["common"]) for pair in found["pairs"]]
        if [balance for balance, _ in codes] == balances:
            return codes, found
        balances = [balance for balance, _ in codes]
        print(f"duty: search pass {attempt + 1} moved the balance codes to {balances}; running again", flush=True)
    raise RuntimeError(f"the balance codes did not repeat in {SEARCH_PASSES} passes of the trim search")


def decision_trials(codes, found, mode, half=False):
    """Codes of the decision runs of one search: each final code and one each side, with half the rounding step.

    The pairs searched before hold their final codes and those after it code 0, as in
    the search. The balance search (mode 0) runs at common code 0, and the common search
    (mode 1) at the final balance code. The half step is set at the code where the
    search set it.
    """
    trials = []
    for pair, (balance, common) in enumerate(codes):
        final = common if mode else balance
        tried = [(code, 0) for code in (final - 1, final, final + 1) if CODES[0] <= code <= CODES[-1]]
        if half:
            listed = found["pairs"][pair]["common_trials" if mode else "balance_trials"]
            if not listed or listed[-1] % 1 != 0.5:
                raise waveform.MeasurementError(f"the search lists no rounding trial for pair {pair} in mode {mode}")
            tried.append((int(listed[-1] - 0.5), 1))
        for code, step in tried:
            pairs = [codes[index] + (0, 0) if index < pair else (0, 0, 0, 0) for index in range(4)]
            pairs[pair] = (balance, code, 0, step) if mode else (code, 0, step, 0)
            trials.append({"pair": pair, "mode": mode, "code": code, "half": step, "final": final, "codes": pairs})
    return trials


def decision_levels(corner, trial):
    """Level of every pin that a decision run sets."""
    levels = code_levels(corner, trial["codes"])
    for pin, bit in (("sel1", trial["pair"] >> 1), ("sel0", trial["pair"] & 1), ("mode", trial["mode"])):
        levels[pin] = deck.level(bit, corner.vdd)
    return levels


def decision_stop(pair, release=RELEASE_S):
    """det_en's rise, the first reference edge and the end of a decision run of a pair."""
    start = release + pair / (8 * TARGET_HZ)
    first = start + PERIOD_S - CODE_CHANGE_S
    return start, first, first + (READ_EDGE - 1) * PERIOD_S + 0.5e-9


def read_decision(time, ref_clk, cmp, vdd, read_edge=READ_EDGE):
    """cmp as the logic samples it on the read edge of ref_clk, and cmp after each earlier edge.

    The deciding edge's level must hold at a logic level from DECISION_SETTLE_S after
    that edge to the read, or the read is refused.
    """
    time = np.asarray(time, dtype=float)
    cmp = np.asarray(cmp, dtype=float)
    edges = waveform.rising_edges(time, ref_clk, vdd / 2)
    if edges.size < read_edge:
        raise waveform.MeasurementError(f"the run holds {edges.size} reference edges, not {read_edge}")
    edges = edges[:read_edge]
    held = [int(level > vdd / 2) for level in waveform.samples_at(time, cmp, edges[:-1] + DECISION_SETTLE_S)]

    # the deciding edge's level up to the read
    start, stop = edges[-2] + DECISION_SETTLE_S, edges[-1]
    inside = (time > start) & (time < stop)
    levels = np.concatenate([cmp[inside], waveform.samples_at(time, cmp, [start, stop])])
    if not ((levels > 0.8 * vdd).all() or (levels < 0.2 * vdd).all()):
        raise waveform.MeasurementError(f"cmp does not hold a logic level from {start * 1e9:.2f} to "
                                        f"{stop * 1e9:.2f} ns, between the deciding edge and the read")
    return {"decision": int(levels[-1] > vdd / 2), "held": held, "edges": edges}


def model_decision(pair, response, trial):
    """cmp of the search's model for a decision run's input, the averager started at the trip point.

    Returns the decision read on READ_EDGE and the input less the trip, in % of duty.
    """
    balance, common, trim_half, common_half = trial["codes"][trial["pair"]]
    value = pair.detector_input(trial["mode"], balance, common, trim_half, common_half)
    averager = Averager(list(response))
    averager.edge(0.0)
    for _ in range(READ_EDGE - 1):
        state = averager.edge(value)
    return int(state > 0.0), value


def decision_run(corner, folder, point, trials, name, release=RELEASE_S):
    """cmp on transistors for each trial of one pair, each run from its own operating point in one deck.

    The detector is held off while the ring starts, and det_en rises as the codes would
    change. Returns the readings and the CPU.
    """
    bench = deck.DetectorOscillator(corner, f"EGGTAP detector decisions, {len(trials)} runs, band {point['band']}")
    characterise.hold_codes(bench, band=point["band"])
    for pin, volts in decision_levels(corner, trials[0]).items():
        bench.controls[pin] = f"dc {volts}"
    bench.drive_vctl([(0.0, point["vctl"])])
    bench.kick(characterise.RING_KICK)
    for node in AVERAGER_NODES:
        bench.start_at(f"xdetector.{node}", corner.vdd / 2)
    start, first, stop = decision_stop(trials[0]["pair"], release)
    bench.step("det_en", [(0.0, 0), (start - deck.EDGE_S / 2, 1)])
    bench.reference(first)
    lines = deck.transient(bench.initial, DECISION_VECTORS, stop, STEP_S, f"{name}0.txt")
    extra = []
    for index, trial in enumerate(trials[1:], start=1):
        extra += [f"alter v{pin} dc = {volts}" for pin, volts in decision_levels(corner, trial).items()]
        extra += [f"tran {STEP_S / 5:.3e} {stop:.6e} 0 {STEP_S:.3e}",
                  f"wrdata {name}{index}.txt " + " ".join(DECISION_VECTORS)]
    end = lines.index(".endc")
    lines = lines[:end] + extra + lines[end:]
    log, cpu = ngspice.run("\n".join(bench.netlist() + lines) + "\n", folder, name)
    readings = [decision_reading(folder / f"{name}{index}.txt", trial, corner.vdd, start)
                for index, trial in enumerate(trials)]
    return readings, cpu


def decision_reading(path, trial, vdd, start=0.0):
    """cmp of one decision run, the averaged input (mV) and the duty input of the run's mode (%).

    The averaged input is the preamp inputs' difference at the deciding edge, and its
    mean over the ring period before that edge, without the 800 MHz ripple.
    """
    table = waveform.read_table(path, DECISION_VECTORS)
    time = table["time"]
    reading = read_decision(time, table["v(ref_clk)"], table["v(cmp)"], vdd)
    deciding = reading["edges"][READ_EDGE - 2]
    difference = table["v(xdetector.pre_in_a)"] - table["v(xdetector.pre_in_b)"]
    reading["averaged_mv"] = 1e3 * float(waveform.samples_at(time, difference, [deciding])[0])
    grid = np.linspace(deciding - 1 / TARGET_HZ, deciding, 401)
    reading["averaged_mean_mv"] = 1e3 * float(np.mean(waveform.samples_at(time, difference, grid)[:-1]))
    pair = trial["pair"]
    duty = [100 * waveform.duty_cycle(time, table[f"v(phase{phase})"], vdd / 2, start, deciding)
            for phase in (pair, pair + 4)]
    reading["input_pct"] = duty[0] - 50 if trial["mode"] else duty[0] - duty[1]
    return reading


def decisions(corner, folder, point, codes, found, response, mode, half=False):
    """The detector's decisions on transistors in one search beside the search's model.

    Each pair's runs share one deck, because the ring's kick depends on the pair.
    Returns the disagreements and the CPU.
    """
    pairs = load_case(folder / "trim_input.json")[0]
    trials = decision_trials(codes, found, mode, half)
    groups = [[trial for trial in trials if trial["pair"] == pair] for pair in range(4)]
    runs = ngspice.side_by_side(*[lambda group=group, pair=pair: decision_run(
        corner, folder, point, group, f"decisions{pair}_") for pair, group in enumerate(groups)])
    cpu = sum(cpu for _, cpu in runs)
    disagreements = 0
    search = "common" if mode else "balance"
    for group, (readings, _) in zip(groups, runs):
        for trial, reading in zip(group, readings):
            model, value = model_decision(pairs[trial["pair"]], response, trial)
            agree = model == reading["decision"]
            disagreements += not agree
            code = f"{trial['code']:+d}" + (" and half" if trial["half"] else "")
            print(f"duty: pair {trial['pair']} {search} {code} (final {trial['final']:+d}): "
                  f"cmp {reading['decision']} on transistors, {model} in the model, "
                  f"{'agreeing' if agree else 'DISAGREEING'}; model input {value:+.3f}% from the trip, "
                  f"{reading['input_pct']:+.3f}% on transistors, averaged {reading['averaged_mv']:+.2f} mV at the edge "
                  f"and {reading['averaged_mean_mv']:+.2f} mV over the period before, "
                  f"cmp {reading['held'][0]} after the first edge", flush=True)
            print(f"decision_transistor_cmp = {reading['decision']}")
            print(f"decision_model_cmp = {model}")
            print(f"decision_input_pct = {reading['input_pct']:.4f}")
    print(f"duty: {disagreements} of {len(trials)} decisions of the {search} search differ from the search's model "
          f"({cpu:.0f} s in {len(groups)} decks)", flush=True)
    print(f"decision_disagreements = {disagreements}")
    print(f"decision_cpu_s = {cpu:.0f}")
    return disagreements, cpu


def response_states(kind, sign):
    """The detector's controls before and after one change of a response run.

    Each state holds det_en, sel, mode and every pair's (balance, common). The run of
    either sign starts alike, so that only the input after the change differs.
    """
    code = sign * RESPONSE_CODE
    zero = [(0, 0)] * 4
    if kind == "enable":
        codes = [(code, 0)] + zero[1:]
        return {"det_en": 0, "sel": 0, "mode": 0, "codes": codes}, {"det_en": 1, "sel": 0, "mode": 0, "codes": codes}
    if kind == "trim":
        return ({"det_en": 1, "sel": 0, "mode": 0, "codes": zero},
                {"det_en": 1, "sel": 0, "mode": 0, "codes": [(code, 0)] + zero[1:]})
    if kind == "mode":
        # the common code moves phase k and phase k+4 together, so mode 0 sees no change
        codes = [(0, code)] + zero[1:]
        return {"det_en": 1, "sel": 0, "mode": 0, "codes": codes}, {"det_en": 1, "sel": 0, "mode": 1, "codes": codes}
    if kind == "select":
        # as the search leaves a pair's common trim for the next pair's balance trim
        codes = [(0, 0), (code, 0), (0, 0), (0, 0)]
        return {"det_en": 1, "sel": 0, "mode": 1, "codes": codes}, {"det_en": 1, "sel": 1, "mode": 0, "codes": codes}
    raise ValueError(f"{kind} is not a kind of change")


def response_times(kind, shift=0.0):
    """det_en's rise, the first reference edge, the change, the edges read after it and the end of a response run.

    shift moves the whole run against the ring's start, which moves the change within
    the ring's cycle.
    """
    start, first, _ = decision_stop(0, RELEASE_S + shift)
    held = 0 if kind == "enable" else RESPONSE_HOLD_EDGES
    change = start + held * PERIOD_S
    edges = [first + (held + index) * PERIOD_S for index in range(RESPONSE_EDGES)]
    return start, first, change, edges, edges[-1] + DECISION_SETTLE_S + 0.1e-9


def state_levels(corner, state):
    """Bit of every control pin in one state of a response run."""
    bits = {"det_en": state["det_en"], "sel1": state["sel"] >> 1, "sel0": state["sel"] & 1, "mode": state["mode"]}
    for pair, (balance, common) in enumerate(state["codes"]):
        for bit in range(5):
            bits[f"trim{pair}_{bit}"] = (signed_bits(balance) >> bit) & 1
            bits[f"common{pair}_{bit}"] = (signed_bits(common) >> bit) & 1
        bits[f"trim{pair}_half"] = 0
        bits[f"common{pair}_half"] = 0
    return bits


def response_run(corner, folder, point, kind, sign, shift=0.0, start_share=0.5):
    """Averaged difference of the preamp inputs over the ring period before each edge after one change (mV).

    A sign of 0 makes the change at code 0, as the search does. The averager's nodes
    start at start_share of vdd. Returns the levels before the change and at each edge
    after it, cmp after each of those edges and the CPU.
    """
    name = f"response_{kind}_{ {1: 'up', -1: 'down', 0: 'zero'}[sign] }"
    if shift:
        name += f"_{shift * 1e12:.0f}ps"
    if start_share != 0.5:
        name += f"_from_{start_share * 100:.0f}pct"
    before, after = response_states(kind, sign)
    start, first, change, edges, stop = response_times(kind, shift)
    bench = deck.DetectorOscillator(corner, f"EGGTAP detector response to {kind}, {name}, band {point['band']}")
    characterise.hold_codes(bench, band=point["band"])
    old, new = state_levels(corner, before), state_levels(corner, after)
    for pin in old:
        if old[pin] == new[pin]:
            bench.control(pin, old[pin])
        else:
            bench.step(pin, [(0.0, old[pin]), (change - deck.EDGE_S / 2, new[pin])])
    if kind != "enable":
        bench.step("det_en", [(0.0, 0), (start - deck.EDGE_S / 2, 1)])
    bench.drive_vctl([(0.0, point["vctl"])])
    bench.kick(characterise.RING_KICK)
    for node in AVERAGER_NODES:
        bench.start_at(f"xdetector.{node}", start_share * corner.vdd)
    bench.reference(first)
    lines = deck.transient(bench.initial, DECISION_VECTORS, stop, STEP_S, f"{name}.txt")
    log, cpu = ngspice.run("\n".join(bench.netlist() + lines) + "\n", folder, name)
    table = waveform.read_table(folder / f"{name}.txt", DECISION_VECTORS)
    time = table["time"]
    difference = table["v(xdetector.pre_in_a)"] - table["v(xdetector.pre_in_b)"]
    found = waveform.rising_edges(time, table["v(ref_clk)"], corner.vdd / 2)
    if found.size < len(edges) or np.max(np.abs(found[-len(edges):] - edges)) > 0.2e-9:
        raise waveform.MeasurementError(f"{name}: the reference edges do not fall where the run placed them")

    def mean_before(instant):
        grid = np.linspace(instant - 1 / TARGET_HZ, instant, 401)
        return 1e3 * float(np.mean(waveform.samples_at(time, difference, grid)[:-1]))

    levels = [mean_before(edge) for edge in edges]
    decisions = [int(level > corner.vdd / 2) for level in
                 waveform.samples_at(time, table["v(cmp)"], np.asarray(edges) + DECISION_SETTLE_S)]
    return {"before": mean_before(change), "levels": levels, "decisions": decisions}, cpu


def response_fractions(up, down):
    """Share of the settled change reached at each edge, from the runs that move the input up and down.

    up and down are the averaged levels at each edge after the change, the last taken
    as settled. The runs start alike, so their difference is the response to the
    change of input alone. Returns the fractions, the part of the level that both runs
    share less its settled value at each edge (the same units as the levels), and the
    change of the fraction over the last edge, which shows how well the last edge has
    settled.
    """
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    if up.ndim != 1 or up.shape != down.shape or up.size < 3:
        raise waveform.MeasurementError("a response needs the same three or more edges in both runs")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise waveform.MeasurementError("a response level is not a number")
    settled = up[-1] - down[-1]
    if settled <= 0.0:
        raise waveform.MeasurementError(f"the run that moves the input up settles {settled:+.3f} against the run "
                                        "that moves it down, so the input or the detector is the wrong way round")
    fractions = (up - down) / settled
    shared = (up + down) / 2 - (up[-1] + down[-1]) / 2
    return fractions, shared, float(fractions[-1] - fractions[-2])


def responses(corner, folder, point, kinds=RESPONSE_KINDS):
    """Each kind of change on the real phases, both ways, each run on its own core; prints every edge's fraction."""
    jobs = [lambda kind=kind, sign=sign: response_run(corner, folder, point, kind, sign)
            for kind in kinds for sign in (1, -1)]
    runs = ngspice.side_by_side(*jobs)
    cpu = sum(cpu for _, cpu in runs)
    found = {}
    for index, kind in enumerate(kinds):
        (up, _), (down, _) = runs[2 * index:2 * index + 2]
        fractions, shared, last = response_fractions(up["levels"], down["levels"])
        change = (up["levels"][-1] - down["levels"][-1]) / 2
        print(f"duty: response to {kind}: settled change {up['before']:+.2f} to {up['levels'][-1]:+.2f} mV and "
              f"{down['before']:+.2f} to {down['levels'][-1]:+.2f} mV; fractions "
              + " ".join(f"{value:.4f}" for value in fractions)
              + "; shared part " + " ".join(f"{value:+.2f}" for value in shared)
              + f" mV ({np.max(np.abs(shared)) / abs(change) * 100:.1f}% of half the change at most); "
              f"last edge moved {last * 100:+.2f}% of the change; cmp up {up['decisions']}, down {down['decisions']}",
              flush=True)
        for index, value in enumerate(fractions, start=1):
            print(f"response_{kind}_edge{index} = {value:.4f}")
        for index, value in enumerate(shared, start=1):
            print(f"response_{kind}_shared_edge{index}_mv = {value:.3f}")
        found[kind] = fractions
    print(f"duty: response runs, {len(runs)} decks ({cpu:.0f} s)", flush=True)
    return found, cpu


def enable_kicks(corner, folder, point):
    """det_en rising at code 0 at three more places in the ring's cycle, and once with the averager at 0 V.

    Each run is on its own core. Prints the level at each edge less the last edge's
    (mV), and returns the CPU.
    """
    starts = [(share / TARGET_HZ, 0.5) for share in KICK_SHARES] + [(0.0, 0.0)]
    runs = ngspice.side_by_side(*[lambda shift=shift, level=level: response_run(
        corner, folder, point, "enable", 0, shift, level) for shift, level in starts])
    for (shift, level), (reading, _) in zip(starts, runs):
        residual = np.asarray(reading["levels"]) - reading["levels"][-1]
        name = f"{shift * 1e12:.0f}ps" if level == 0.5 else f"from_{level * 100:.0f}pct"
        print(f"duty: det_en rising at code 0, {shift * 1e12:.0f} ps later in the ring's cycle, averager from "
              f"{level * corner.vdd:.3f} V: settles at {reading['levels'][-1]:+.2f} mV, less that at each edge "
              + " ".join(f"{value:+.2f}" for value in residual) + f" mV; cmp {reading['decisions']}", flush=True)
        for index, value in enumerate(residual, start=1):
            print(f"enable_kick_{name}_edge{index}_mv = {value:.3f}")
    cpu = sum(cpu for _, cpu in runs)
    print(f"duty: det_en runs at code 0, {len(runs)} decks ({cpu:.0f} s)", flush=True)
    return cpu


def main():
    run = os.environ.get("EGGTAP_DUTY", "")
    if run not in ("", RESPONSE_RUN, *DECISION_RUNS):
        raise SystemExit(f"EGGTAP_DUTY={run} is not a run of the duty bench")
    corner = ngspice.Corner()
    folder = corner.folder
    print(f"duty: corner {corner.name}, vdd {corner.vdd} V, {corner.temp} C, seed '{corner.seed}'", flush=True)

    # The detector's response to each change, without the search. Two kinds a bench
    # run (EGGTAP_DUTY_KINDS) keep a run's four decks inside its 20 minutes.
    if run == RESPONSE_RUN:
        point = characterise.lock_point(corner, folder, TARGET_HZ)
        print(f"duty: band {point['band']}, vctl {point['vctl']:.4f} V for 800 MHz ({point['cpu']:.0f} s)",
              flush=True)
        kinds = os.environ.get("EGGTAP_DUTY_KINDS", ",".join(RESPONSE_KINDS)).split(",")
        if kinds == ["kick"]:
            cpu = enable_kicks(corner, folder, point)
        elif kinds and all(kind in RESPONSE_KINDS for kind in kinds):
            _, cpu = responses(corner, folder, point, kinds)
        else:
            raise SystemExit(f"EGGTAP_DUTY_KINDS={','.join(kinds)} names no kind of change of the response runs")
        print(f"cpu_s = {point['cpu'] + cpu:.0f}")
        return 0

    # band and vctl for 800 MHz, then the trim curves of every pair; the detector's run,
    # which needs no lock point, beside them on its own core
    def curves_at_lock_point():
        point = characterise.lock_point(corner, folder, TARGET_HZ)
        print(f"duty: band {point['band']}, vctl {point['vctl']:.4f} V for 800 MHz ({point['cpu']:.0f} s)",
              flush=True)
        duty, cpu = curve_run(corner, folder, point)
        return point, duty, point["cpu"] + cpu

    (point, duty, cpu_total), (trips, response, cpu) = ngspice.side_by_side(
        curves_at_lock_point, lambda: detector_run(corner, folder))
    cpu_total += cpu
    curves = [pair_curves(duty, pair, curve_codes()) for pair in range(4)]
    for pair, curve in enumerate(curves):
        balance = np.diff(curve["balance_curve_pct"]) / 2
        common = np.diff(curve["mean_curve_pct"])
        print(f"duty: pair {pair}: at codes 0 {duty[0][pair]:.2f}% and {duty[0][pair + 4]:.2f}%, phase k moves "
              f"{balance.mean():.3f}% (balance) and {common.mean():.3f}% (common) a code on average, "
              f"{balance[15]:.3f}% and {common[15]:.3f}% from -1 to 0", flush=True)
        print(f"untrimmed_duty_pct = {duty[0][pair]:.3f}")
        print(f"untrimmed_duty_pct = {duty[0][pair + 4]:.3f}")
        print(f"balance_lsb_pct = {balance.mean():.4f}")
        print(f"common_lsb_pct = {common.mean():.4f}")

    # detector trip points and step response
    print(f"duty: detector trips at {trips[0]:+.3f}% (pair) and {trips[1]:+.3f}% (phase against reference); "
          "step response " + " ".join(f"{fraction:.3f}" for fraction in response) + f" ({cpu:.0f} s)", flush=True)
    print(f"detector_pair_trip_pct = {trips[0]:.4f}")
    print(f"detector_phase_trip_pct = {trips[1]:.4f}")
    print(f"detector_second_edge_fraction = {response[1]:.4f}")

    # the RTL's search, then the phases at its codes
    codes, found = trim_search(folder, curves, trips, response)
    if run:
        # the rounding step's runs add one run to each deck, about 200 s of wall time
        half = os.environ.get("EGGTAP_DUTY_HALF", "0") == "1"
        _, cpu = decisions(corner, folder, point, codes, found, response, DECISION_RUNS[run], half)
        print(f"cpu_s = {cpu_total + cpu:.0f}")
        return 0
    results, cpu = oscillator_duty(corner, folder, point, [codes], "trimmed", FINAL_SETTLE_S, FINAL_PERIODS)
    duty, edges = results[0]
    cpu_total += cpu
    spacing = waveform.spacing_errors(edges)
    print(f"duty: trimmed phases ({cpu:.0f} s)", flush=True)
    for pair, (balance, common) in enumerate(codes):
        print(f"duty: pair {pair}: balance {balance:+d}, common {common:+d}: "
              f"{duty[pair]:.3f}% and {duty[pair + 4]:.3f}%")
    for value in duty:
        print(f"duty_pct = {value:.4f}")
    for error in spacing:
        print(f"trimmed_spacing_error_ps = {error * 1e12:.3f}")
    print(f"cpu_s = {cpu_total:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
