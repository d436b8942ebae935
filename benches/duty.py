#!/usr/bin/env python3
"""Duty cycle bench: trim curves, detector, the RTL's trim search and the trimmed phases"""

import json
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from eggtap import characterise, deck, ngspice, waveform  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TARGET_HZ = 800e6
CODES = np.arange(-16, 16)
# (balance, common, balance half step, common half step) held in turn on every pair, each for one step of the
# curve run; the half steps are run where the phase buffer has them
CURVE_CODES = [(0, 0, 0, 0), (-16, 0, 0, 0), (15, 0, 0, 0), (0, -16, 0, 0), (0, 15, 0, 0)]
HALF_CODES = [(0, 0, 1, 0), (0, 0, 0, 1)]
CURVE_START_S = 12e-9
CURVE_SETTLE_S = 3e-9
CURVE_PERIODS = 4
FINAL_SETTLE_S = 16e-9
FINAL_PERIODS = 12
STEP_S = 25e-12
PERIOD_S = 1 / deck.REFERENCE_HZ
# detector run: ramps of the input up and down in each mode, then a step in mode 0
PAIR_RAMP_PCT = 2.0
PAIR_RAMP_CYCLES = 6
PHASE_RAMP_PCT = 3.0
PHASE_RAMP_CYCLES = 8
STEP_PCT = 1.0
STEP_CYCLES = 5
DETECTOR_STEP_S = 25e-12
PHASES = [f"v(phase{node})" for node in range(8)]


def signed_bits(code):
    """Five-bit two's-complement pattern of a code."""
    return int(code) & 31


def curve_codes():
    """The steps of the curve run for this phase buffer."""
    return CURVE_CODES + (HALF_CODES if "trim_half" in deck.ports("phase_buffer") else [])


def curve_run(corner, folder, point):
    """Duty of every phase at each step of curve_codes(), all four pairs at the same codes."""
    codes = curve_codes()
    bench = deck.Oscillator(corner, f"EGGTAP trim curves, band {point['band']}, vctl {point['vctl']:.4f} V")
    characterise.hold_codes(bench, band=point["band"])
    step_s = CURVE_SETTLE_S + CURVE_PERIODS / TARGET_HZ
    starts = [CURVE_START_S + index * step_s for index in range(len(codes))]
    changes = [start - CURVE_SETTLE_S for start in starts]
    for pair in range(4):
        bench.code_steps(f"trim{pair}_", 5, [(time, signed_bits(code[0])) for time, code in zip(changes, codes)])
        bench.code_steps(f"common{pair}_", 5, [(time, signed_bits(code[1])) for time, code in zip(changes, codes)])
        bench.step(f"trim{pair}_half", [(time, code[2]) for time, code in zip(changes, codes)])
        bench.step(f"common{pair}_half", [(time, code[3]) for time, code in zip(changes, codes)])
    bench.drive_vctl([(0.0, point["vctl"])])
    bench.kick(characterise.RING_KICK)
    bench.save(*PHASES)
    stop = starts[-1] + step_s
    log, cpu = ngspice.run(bench.text(stop, STEP_S, "curves.txt"), folder, "curves")
    table = waveform.read_table(folder / "curves.txt", PHASES)
    duty = np.array([[100 * waveform.duty_cycle(table["time"], table[vector], corner.vdd / 2, start,
                                                start + CURVE_PERIODS / TARGET_HZ + 0.1e-9)
                      for vector in PHASES] for start in starts])
    return duty, cpu


def pair_curves(duty, pair, codes):
    """Balance curve (phase k less phase k+4, %) at every code, the common form of phase k's duty, half steps.

    duty holds the eight phases' duty at each of codes, the steps of the curve run.
    """
    steps = {code: duty[index] for index, code in enumerate(codes)}
    balance_codes = sorted(code[0] for code in CURVE_CODES if code[1] == 0)
    common_codes = sorted(code[1] for code in CURVE_CODES if code[0] == 0)
    difference = [steps[(code, 0, 0, 0)][pair] - steps[(code, 0, 0, 0)][pair + 4] for code in balance_codes]
    phase = [steps[(0, code, 0, 0)][pair] for code in common_codes]
    balance_slope = np.polyfit(balance_codes, [steps[(code, 0, 0, 0)][pair] for code in balance_codes], 1)[0]
    common_slope = np.polyfit(common_codes, phase, 1)[0]
    curves = {"balance_curve_pct": list(np.interp(CODES, balance_codes, difference)),
              "common_curve_pct": {"base_pct": float(steps[(0, 0, 0, 0)][pair]),
                                   "balance_slope_pct": float(balance_slope),
                                   "common_slope_pct": float(common_slope)}}
    if (0, 0, 1, 0) in steps:
        base = steps[(0, 0, 0, 0)]
        curves["half_balance_pct"] = float((steps[(0, 0, 1, 0)][pair] - steps[(0, 0, 1, 0)][pair + 4])
                                           - (base[pair] - base[pair + 4]))
        curves["half_common_pct"] = float(steps[(0, 0, 0, 1)][pair] - base[pair])
    return curves


def ramp(start, cycles, low, high):
    """Up and down ramp of a value over whole reference cycles, as (time, value) points."""
    middle = start + cycles * PERIOD_S
    return [(start, low), (middle, high), (middle + cycles * PERIOD_S, low)]


def detector_run(corner, folder):
    """Trip point of the detector in each mode and its step response, with pair 0 selected.

    The duty of pair 0 is ramped up and then down in each mode, so the averager's
    lag cancels in the mean of the two trips. Each trip is read against the duty
    measured at the detector's inputs.
    """
    bench = deck.Detector(corner, "EGGTAP duty detector trip and step", TARGET_HZ)
    first_edge = 5e-9
    bench.reference(first_edge)
    bench.control("en", 1)
    bench.control("det_en", 1)
    bench.code("sel", 0, 2)
    begin = first_edge + 2 * PERIOD_S
    mode_one = begin + 2 * (PAIR_RAMP_CYCLES + 1) * PERIOD_S
    step = mode_one + 2 * (PHASE_RAMP_CYCLES + 1) * PERIOD_S + 0.5e-9
    stop = step + STEP_CYCLES * PERIOD_S + 1e-9
    bench.step("mode", [(0.0, 0), (mode_one - PERIOD_S, 1), (step - 2 * PERIOD_S, 0)])
    up = ramp(begin, PAIR_RAMP_CYCLES, 0.5 - PAIR_RAMP_PCT / 400, 0.5 + PAIR_RAMP_PCT / 400)
    single = ramp(mode_one, PHASE_RAMP_CYCLES, 0.5 - PHASE_RAMP_PCT / 200, 0.5 + PHASE_RAMP_PCT / 200)
    low, high = 0.5 - STEP_PCT / 400, 0.5 + STEP_PCT / 400
    bench.duty([(0.0, up[0][1])] + up + single + [(step - 2 * PERIOD_S, low), (step, low), (step + 0.05e-9, high)])
    saved = ["v(ref)", "v(cmp)", "v(phase0)", "v(phase4)", "v(xdetector.pre_in_a)", "v(xdetector.pre_in_b)"]
    bench.save(*saved)
    log, cpu = ngspice.run(bench.text(stop, DETECTOR_STEP_S, "detector.txt"), folder, "detector")
    table = waveform.read_table(folder / "detector.txt", saved)
    time = table["time"]
    edges = waveform.rising_edges(time, table["v(ref)"], corner.vdd / 2)
    edges = edges[(edges > PERIOD_S) & (edges < time[-1] - 2e-9)]
    decisions = waveform.samples_at(time, table["v(cmp)"], edges + 2e-9) > corner.vdd / 2

    # trip of each mode from the ramps, against the duty measured at the detector's inputs
    held = {vector: np.array([100 * waveform.duty_cycle(time, table[vector], corner.vdd / 2, edge - PERIOD_S, edge)
                              for edge in edges]) for vector in ("v(phase0)", "v(phase4)")}
    inputs = (held["v(phase0)"] - held["v(phase4)"], held["v(phase0)"] - 50)
    trips = []
    for points, values in zip((up, single), inputs):
        start, middle, end = (time for time, _ in points)
        inside = (edges > start) & (edges <= end)
        rising = edges <= middle
        trips.append(trip_from_ramp(values[inside & rising], decisions[inside & rising],
                                    values[inside & ~rising], decisions[inside & ~rising]))

    # step response at the edges after the step
    difference = table["v(xdetector.pre_in_a)"] - table["v(xdetector.pre_in_b)"]
    after = edges[edges > step][:STEP_CYCLES]
    levels = waveform.samples_at(time, difference, np.concatenate([[step], after]))
    settled = levels[-1]
    if abs(settled - levels[0]) < 1e-4:
        raise waveform.MeasurementError("the averager did not move with the duty step")
    response = list((levels[1:] - levels[0]) / (settled - levels[0]))
    return trips, response, cpu


def trip_from_ramp(up_values, up_decisions, down_values, down_decisions):
    """Mean of the input at the first decision of 1 on the way up and the first of 0 on the way down."""
    rising = np.nonzero(up_decisions)[0]
    falling = np.nonzero(~down_decisions)[0]
    if rising.size == 0 or falling.size == 0 or rising[0] == 0 or falling[0] == 0:
        raise waveform.MeasurementError("the detector does not trip inside its ramp")
    return float((up_values[rising[0]] + up_values[rising[0] - 1] + down_values[falling[0]]
                  + down_values[falling[0] - 1]) / 4)


def trim_search(folder, curves, trips, response):
    """Run the RTL's own trim search in Icarus on the measured curves; returns the final codes."""
    case = {"pairs": [{**curves[pair], "trip_offset_pct": trips} for pair in range(4)],
            "step_response": response}
    (folder / "trim_input.json").write_text(json.dumps(case, indent=1) + "\n")
    result = subprocess.run([sys.executable, "-m", "tests.logic.trim_search", str(folder / "trim_input.json"),
                             str(folder / "trim_output.json")], cwd=ROOT, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, check=False)
    print(result.stdout, end="", flush=True)
    if result.returncode != 0:
        raise RuntimeError(f"the trim search failed with exit code {result.returncode}")
    found = json.loads((folder / "trim_output.json").read_text())
    return [(pair["balance"], pair["common"]) for pair in found["pairs"]]


def final_run(corner, folder, point, codes):
    """Duty of every phase and the spacing at the final codes."""
    bench = deck.Oscillator(corner, f"EGGTAP trimmed phases, codes {codes}")
    characterise.hold_codes(bench, band=point["band"], trims=[balance for balance, _ in codes],
                            commons=[common for _, common in codes])
    bench.drive_vctl([(0.0, point["vctl"])])
    bench.kick(characterise.RING_KICK)
    bench.save(*PHASES)
    stop = FINAL_SETTLE_S + (FINAL_PERIODS + 1) / TARGET_HZ
    log, cpu = ngspice.run(bench.text(stop, STEP_S, "trimmed.txt"), folder, "trimmed")
    table = waveform.read_table(folder / "trimmed.txt", PHASES)
    duty = [100 * waveform.duty_cycle(table["time"], table[vector], corner.vdd / 2, FINAL_SETTLE_S, stop)
            for vector in PHASES]
    edges = []
    for vector in PHASES:
        found = waveform.rising_edges(table["time"], table[vector], corner.vdd / 2)
        edges.append(found[found > FINAL_SETTLE_S])
    return duty, waveform.spacing_errors(edges), cpu


def main():
    corner = ngspice.Corner()
    folder = corner.folder
    print(f"duty: corner {corner.name}, vdd {corner.vdd} V, {corner.temp} C, seed '{corner.seed}'", flush=True)

    # band and vctl for 800 MHz
    point = characterise.lock_point(corner, folder, TARGET_HZ)
    cpu_total = point["cpu"]
    print(f"duty: band {point['band']}, vctl {point['vctl']:.4f} V for 800 MHz", flush=True)

    # trim curves of every pair
    duty, cpu = curve_run(corner, folder, point)
    cpu_total += cpu
    curves = [pair_curves(duty, pair, curve_codes()) for pair in range(4)]
    for pair, curve in enumerate(curves):
        common = curve["common_curve_pct"]
        print(f"duty: pair {pair}: at codes 0 {duty[0][pair]:.2f}% and {duty[0][pair + 4]:.2f}%, "
              f"balance {common['balance_slope_pct']:.3f}% and common {common['common_slope_pct']:.3f}% a code",
              flush=True)
        print(f"untrimmed_duty_pct = {duty[0][pair]:.3f}")
        print(f"untrimmed_duty_pct = {duty[0][pair + 4]:.3f}")
        print(f"balance_lsb_pct = {common['balance_slope_pct']:.4f}")
        print(f"common_lsb_pct = {common['common_slope_pct']:.4f}")

    # detector trip points and step response
    trips, response, cpu = detector_run(corner, folder)
    cpu_total += cpu
    print(f"duty: detector trips at {trips[0]:+.3f}% (pair) and {trips[1]:+.3f}% (phase against reference); "
          "step response " + " ".join(f"{fraction:.3f}" for fraction in response), flush=True)
    print(f"detector_pair_trip_pct = {trips[0]:.4f}")
    print(f"detector_phase_trip_pct = {trips[1]:.4f}")
    print(f"detector_second_edge_fraction = {response[1]:.4f}")

    # the RTL's search, then the phases at its codes
    codes = trim_search(folder, curves, trips, response)
    duty, spacing, cpu = final_run(corner, folder, point, codes)
    cpu_total += cpu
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
