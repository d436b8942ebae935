#!/usr/bin/env python3
"""Whole-loop lock run"""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from eggtap import characterise, deck, model_bench, ngspice, pump, waveform  # noqa: E402
from model import lock_index, phase_step  # noqa: E402

DIVIDE = 16
TARGET_HZ = 800e6
LEAD_S = 1e-9
CYCLES = 130
SHORT_CYCLES = 10
LOCK_TOLERANCE_S = 40e-12
LOCK_RUN = 20
RESET_RELEASE_S = 4e-9
PRE_RUN_S = 34e-9
POWER_CORNER = "typical"
# the first divider edge after this anchors the run, the ring having settled from its kick;
# it comes 9.7 to 10.6 ns after the start at the three corners
ANCHOR_AFTER_S = 8e-9
ENABLE_AHEAD_S = 3e-9
LOOP_STEP_S = 25e-12
PERIOD_S = 1 / deck.REFERENCE_HZ
# the pre-run stops 4 ns after the anchor's window opens, and runs on for a whole divider
# period only where no edge came by then
SHORT_EDGE_RUN_S = ANCHOR_AFTER_S + 4e-9
EDGE_RUN_S = ANCHOR_AFTER_S + PERIOD_S + 1e-9
SETTLING_EDGE_S = 5e-9
# the ring's frequency on the transistor deck is read after its start-up drift over 16 ns, because
# the tuning points' 4 ns window scatters by about 0.05% (0.4 MHz) at 800 MHz
START_WINDOW_S = 16e-9
START_READ_S = characterise.SETTLED_START_S + START_WINDOW_S
SMALL_LEAD_S = 50e-12
SMALL_CYCLES = 60
# edges each comparison with the model is made over; it refuses a run that gives fewer
COMPARED_EDGES = {"settling run": 60, "settling run from 50 ps": 60, "transistors": SHORT_CYCLES,
                  "whole transistor deck": 60, "whole transistor deck, every edge": CYCLES}
CHIP_SAVED = ["v(xchip.ref)", "v(div_out)", "v(vctl)", "v(phase0)", "i(vdd)"]
CORE_SAVED = ["v(ref)", "v(div_out)", "v(vctl)"]


def chip_deck(corner, point, reference_edge, pfd_enable, stop, output, loads="whole", guesses=None):
    """The transistor deck started at the lock point's band and vctl, divider released early.

    loads is "whole" for the whole chip with the lanes' clock-input devices, "power" for
    the whole chip with the full flip-flops, or "loop" for the loop deck: the duty
    detector, held off in every loop run, cut to its devices on the phase pins, and the
    clock-input devices lumped one instance a phase (the note on the loop deck).
    guesses are node voltages for the operating point, such as the pre-run's initial
    solution.
    """
    samplers = {"whole": "clock", "power": "full", "loop": "lumped"}[loads]
    bench = deck.Testbench(corner, f"EGGTAP loop on transistors, N = {DIVIDE}, band {point['band']}", samplers,
                           detector=loads != "loop")
    characterise.prepare(bench)
    bench.lines.clear()
    bench.reference(reference_edge, stop)
    bench.control("det_en", 0)
    bench.code("band", point["band"], 3)
    bench.code("nsel", DIVIDE - 10, 3)
    bench.step("rstb", [(0.0, 0), (RESET_RELEASE_S, 1)])
    if pfd_enable is None:
        bench.control("pfd_en", 0)
    else:
        bench.step("pfd_en", [(0.0, 0), (pfd_enable, 1)])
    for node in characterise.VCTL_NODES:
        bench.start_at(node, point["vctl"])
    bench.kick(characterise.RING_KICK)
    bench.guesses.update(guesses or {})
    bench.save(*CHIP_SAVED)
    return bench.text(stop, LOOP_STEP_S, output)


def settling_deck(corner, point, stop, output, levels, lead=LEAD_S):
    """Transistor bias, PFD, pump and filter around a ring and divider fitted to this corner's tuning curve.

    levels holds the nets of the stand-in for the ring's gates on vctl.
    """
    core = deck.LoopCore(corner, f"EGGTAP settling run, N = {DIVIDE}, behavioural ring and divider")
    core.hold_vctl_load(levels)
    core.clock("reference", "ref", SETTLING_EDGE_S)
    core.enable_pfd(SETTLING_EDGE_S - ENABLE_AHEAD_S)
    second, first, constant = model_bench.lock_fit(point["voltages"], point["tuning"], point["vctl"])
    vdd = corner.vdd
    offset = point["vctl"]
    start_phase = DIVIDE - TARGET_HZ * (SETTLING_EDGE_S + lead)
    core.lines += [
        "* ring fitted to this corner's tuning curve, phase in cycles",
        f"bfrequency frequency 0 v = max({constant:.6e} + {first:.6e}*(v(vctl)-{offset:.5f})"
        f" + {second:.6e}*(v(vctl)-{offset:.5f})^2, 1e8)",
        "gphase 0 phase value = {v(frequency)}",
        "cphase phase 0 1",
        "* divider: one rising edge each N cycles, then the reference's buffer for real edges",
        f"bdivider divider 0 v = {vdd / 2} * (1 + tanh(40 * sin(2 * pi * v(phase) / {DIVIDE})))",
        "xfeedback1 divider vss vss vdd vdd divider_bar sky130_fd_sc_hd__inv_2",
        "xfeedback2 divider_bar vss vss vdd vdd div_out sky130_fd_sc_hd__inv_4",
    ]
    core.initial.update({"vctl": point["vctl"], "xfilter.rz": point["vctl"], "phase": start_phase})
    return core.text(stop, LOOP_STEP_S, CORE_SAVED, output)


def settling_run(corner, folder, point, cycles, name, lead=LEAD_S):
    """Run the settling deck for cycles from a lead of the reference and return its phase errors and CPU."""
    stop = SETTLING_EDGE_S + cycles * PERIOD_S + 1e-9
    levels, cpu_levels = pump.vctl_levels(corner, folder, point["vctl"], f"{name}_levels")
    log, cpu = ngspice.run(settling_deck(corner, point, stop, f"{name}.txt", levels, lead), folder, name)
    print(f"loop: {name} run took {cpu:.0f} s", flush=True)
    _, _, _, errors = read_errors(folder, name, "v(ref)", corner.vdd, SETTLING_EDGE_S - PERIOD_S / 2, CORE_SAVED)
    return waveform.whole_run(errors, cycles + 1, f"{name} run"), cpu_levels + cpu


def model_parameters(corner, folder, point):
    """Loop model values from this corner's blocks, the ring as the settling run's fit of the lock band.

    The filter and the pump's charge, the PFD, and the ring's two lag decks run as
    three jobs beside the transistor run, each job's decks one after another. The divider
    delay is left out, because the model starts from the first measured edge and a
    fixed delay then only adds a latency of a fraction of a nanosecond.
    """
    voltages, tuning = model_bench.fitted_band(point["voltages"], point["tuning"], point["vctl"])
    lines = []

    def filter_and_charge():
        r, c1, c2, cpu_filter = model_bench.filter_values(corner, folder)
        _, load, cpu_load = pump.vctl_load(corner, folder, point["vctl"], "model_vctl_load")
        offsets, charges, cpu_charge = model_bench.measure_charge(corner, folder, point["vctl"], c1, c2,
                                                                  report=lines.append, at_once=False)
        return r, c1, c2, load, offsets, charges, cpu_filter + cpu_load + cpu_charge

    (r, c1, c2, load, offsets, charges, cpu_charge), (reset_s, pfd_delay_s, cpu_pfd), (lag, cpu_lag) = \
        ngspice.side_by_side(
            filter_and_charge, lambda: model_bench.pfd_timing(corner, folder, point["vctl"]),
            lambda: model_bench.replica_lag(corner, folder, point["band"], point["vctl"], at_once=False))
    cpu_total = cpu_charge + cpu_pfd + cpu_lag
    for line in lines:
        print(f"loop: {line}", flush=True)
    print(f"loop: model: {model_bench.lag_summary(lag)}, {cpu_lag:.0f} s", flush=True)
    parameters = model_bench.parameters(point["vmid"], voltages, [tuning], r, c1, c2, offsets, charges,
                                        reset_s, pfd_delay_s, 0.0, lag, vctl_load=load)
    print(f"loop: model: R {r / 1e3:.3f} kOhm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF "
          f"with {load * 1e15:.1f} fF of gates on vctl, "
          f"I_cp {parameters.icp * 1e6:.2f} uA, near-lock gain {parameters.charge_gain():.3f}, "
          f"reset {reset_s * 1e12:.0f} ps, PFD delay {pfd_delay_s * 1e12:.0f} ps, {cpu_total:.0f} s", flush=True)
    return parameters, cpu_total


def agreement(parameters, measured, label, start_offset_hz=0.0):
    """Largest difference of the model from the measured errors over the label's edges, over the first error, in %.

    A comparison with fewer measured edges than it is made over is refused. The
    model's ring starts start_offset_hz from the lock frequency.
    """
    edges = COMPARED_EDGES[label]
    measured = waveform.finite_list(measured, label)
    if measured.size < edges:
        raise waveform.MeasurementError(f"{label}: {measured.size} measured edges for a comparison over {edges}")
    measured = measured[:edges]

    # run one cycle more, because the last edge is counted only half a period after it
    modelled = phase_step(parameters, 0, DIVIDE, deck.REFERENCE_HZ, measured[0], edges + 1,
                          start_offset_hz=start_offset_hz)[:edges]
    if modelled.size < edges or not np.all(np.isfinite(modelled)):
        raise waveform.MeasurementError(f"{label}: the model slipped a cycle or stopped early")
    share, worst = waveform.agreement(modelled, measured)
    print(f"loop: model against {label}: {edges} edges from {measured[0] * 1e12:.1f} ps, largest "
          f"difference {abs(modelled[worst] - measured[worst]) * 1e12:.1f} ps at edge {worst}", flush=True)
    return 100 * share


def read_errors(folder, name, reference_vector, vdd, after, saved):
    table = waveform.read_table(folder / f"{name}.txt", saved)
    reference = waveform.rising_edges(table["time"], table[reference_vector], vdd / 2)
    feedback = waveform.rising_edges(table["time"], table["v(div_out)"], vdd / 2)
    reference = reference[reference > after]
    feedback = feedback[feedback > after]
    return table, reference, feedback, waveform.phase_errors(reference, feedback, PERIOD_S)


def report_lock(errors, label):
    """Print the lock figures of a run; None where it does not stay within the tolerance to its end."""
    index = lock_index(errors, LOCK_TOLERANCE_S, LOCK_RUN)
    print(f"loop: {label}: {errors.size} reference cycles measured, first error {errors[0] * 1e12:.1f} ps")
    if index is None:
        print(f"loop: {label}: no lock held to the end of the run; last errors {np.round(errors[-5:] * 1e12, 1)} ps",
              flush=True)
        return None
    print(f"loop: {label}: lock after {index} reference cycles, "
          f"largest error after it {np.max(np.abs(errors[index:])) * 1e12:.1f} ps", flush=True)
    return index


def correction(table, reference):
    """vctl change in mV across the first reference edge while the reference leads."""
    return waveform.change_across(table["time"], table["v(vctl)"], reference[0], 0.2e-9, 2e-9) * 1e3


def power_run(corner, folder, point, name):
    """Supply power with the full sampler flip-flops over the last reference period, PFD held in reset."""
    log, cpu = ngspice.run(chip_deck(corner, point, RESET_RELEASE_S + 2e-9, None, PRE_RUN_S, f"{name}.txt",
                                     loads="power"), folder, name)
    table = waveform.read_table(folder / f"{name}.txt", CHIP_SAVED)
    time = table["time"]
    watts = waveform.average_power(time, np.full_like(time, corner.vdd), -table["i(vdd)"], PRE_RUN_S - PERIOD_S,
                                   PRE_RUN_S)
    return watts, cpu


def start_frequency(corner, folder, point, name, loads, guesses):
    """Phase 0's frequency on a transistor deck at a lock point's band and vctl after the ring's start-up drift.

    The PFD is held in reset, as before the transistor run's first edge. Returns the
    frequency and the CPU.
    """
    log, cpu = ngspice.run(chip_deck(corner, point, RESET_RELEASE_S + 2e-9, None, START_READ_S, f"{name}.txt", loads,
                                     guesses), folder, name)
    table = waveform.read_table(folder / f"{name}.txt", CHIP_SAVED)
    frequency = characterise.window_frequencies(table["time"], table["v(phase0)"], [START_READ_S],
                                                [START_WINDOW_S], corner.vdd / 2)[0]
    return float(frequency), cpu


def fitted_frequency(point):
    """The frequency that the lock point's quadratic fit gives at its vctl."""
    return float(model_bench.lock_fit(point["voltages"], point["tuning"], point["vctl"])[-1])


def start_difference(measured, point):
    """Print the transistor deck's start frequency against the fit at the lock point; the difference in Hz."""
    fitted = fitted_frequency(point)
    difference = measured - fitted
    print(f"loop: transistors: {measured / 1e6:.3f} MHz after the start-up drift at vctl {point['vctl']:.4f} V, "
          f"the fit {fitted / 1e6:.3f} MHz there", flush=True)
    print(f"start_difference_mhz = {difference / 1e6:.3f}")
    print(f"start_difference_pct = {100 * difference / fitted:.3f}", flush=True)
    return difference


def pre_run(corner, folder, point, name, loads):
    """Reference and divider edges of a transistor deck at a lock point's band and vctl, the PFD held in reset.

    The short run stops soon after the anchor's window opens and the long one, run only
    where the short one shows no divider edge in it, a whole divider period later.
    Returns the trial reference edge, the reference's first edge, the first divider edge
    after the anchor, the CPU and the run's initial solution, which starts the main run's
    operating point near its own: from ngspice's own stepping, that point takes about
    70 s of CPU at fast, half of it with the guesses, and ends on the same solution.
    """
    trial_edge = RESET_RELEASE_S + 2e-9
    cpu_pre = 0.0
    for label, length in ((f"{name}_pre", SHORT_EDGE_RUN_S), (f"{name}_pre_long", EDGE_RUN_S)):
        log, cpu = ngspice.run(chip_deck(corner, point, trial_edge, None, length, f"{label}.txt", loads), folder,
                               label)
        cpu_pre += cpu
        table = waveform.read_table(folder / f"{label}.txt", CHIP_SAVED)
        reference = waveform.rising_edges(table["time"], table["v(xchip.ref)"], corner.vdd / 2)
        feedback = waveform.rising_edges(table["time"], table["v(div_out)"], corner.vdd / 2)
        later = feedback[feedback > ANCHOR_AFTER_S]
        if later.size and reference.size:
            return {"trial": trial_edge, "reference": reference[0], "anchor": later[0], "cpu": cpu_pre,
                    "solution": ngspice.initial_solution(log)}
        print(f"loop: {label}: no divider edge after {ANCHOR_AFTER_S * 1e9:.0f} ns by {length * 1e9:.0f} ns",
              flush=True)
    raise waveform.MeasurementError("no divider or reference edge in the pre-run")


def transistor_run(corner, folder, point, edges, name, pre, loads):
    """Place the reference 1 ns ahead of the pre-run's divider edge, then run the deck for that many edges.

    The pre-run may have run at a nearby vctl: at the lock point of the ring deck, 0.07%
    in frequency from the oscillator deck's at fast, the divider edge that anchors the
    run moved by 10 ps, and the errors are measured from the run itself.
    """
    start = pre["anchor"] - LEAD_S
    first_edge = pre["trial"] + np.mod(start - pre["reference"], PERIOD_S)
    stop = start + (edges - 1) * PERIOD_S + LEAD_S + 0.5e-9
    print(f"loop: {name}: reference edge at {start * 1e9:.3f} ns, run to {stop * 1e9:.1f} ns", flush=True)
    log, cpu = ngspice.run(chip_deck(corner, point, first_edge, start - ENABLE_AHEAD_S, stop, f"{name}.txt", loads,
                                     pre["solution"]), folder, name)
    table, reference, feedback, errors = read_errors(folder, name, "v(xchip.ref)", corner.vdd,
                                                     start - PERIOD_S / 2, CHIP_SAVED)
    return table, reference, feedback, waveform.whole_run(errors, edges, f"{name} run"), cpu


def lock_points(corner, folder, name, loads):
    """The ring deck's settled lock point, then the oscillator deck's beside the transistor deck's pre-run at the first.

    The transistor deck starts at the oscillator deck's point, whose phase buffers set
    the time steps as the chip's do: one settled run of the oscillator deck at the ring
    deck's point scales the ring deck's tuning points. The pre-run, which only finds the
    divider's edges, need not wait for it.
    """
    quick = characterise.lock_point(corner, folder, TARGET_HZ, settled=True,
                                    report=lambda line: print(f"loop: {line}", flush=True))
    point, pre = ngspice.side_by_side(
        lambda: characterise.settled_point(corner, folder, TARGET_HZ, quick, deck.Oscillator),
        lambda: pre_run(corner, folder, quick, name, loads))
    print(f"loop: lock point at vctl {quick['vctl']:.4f} V on the ring deck (pre-run); the oscillator deck runs "
          f"{100 * (point['ratio'] - 1):+.3f}% from it there, so {point['vctl']:.4f} V on the oscillator deck", flush=True)
    return point, pre, quick["cpu"] + point["cpu"]


def divide_counts(table, feedback, vdd):
    """Phase 0 rising edges in each divider period."""
    clock = waveform.rising_edges(table["time"], table["v(phase0)"], vdd / 2)
    return waveform.counts_between(clock, feedback)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--full", action="store_true",
                        help="run the whole transistor deck for 130 reference cycles instead of the two-run form")
    arguments = parser.parse_args()
    try:
        return lock_run(arguments.full)
    except (waveform.MeasurementError, ngspice.SimulationError, ValueError) as error:
        print(f"loop: error: {error}", file=sys.stderr, flush=True)
        return 1


def lock_run(full):
    """The lock run in the two-run form, or on the whole transistor deck; the exit status."""
    began = time.monotonic()
    corner = ngspice.Corner()
    folder = corner.folder
    print(f"loop: corner {corner.name}, vdd {corner.vdd} V, {corner.temp} C", flush=True)

    # find the band and vctl for 800 MHz at N = 16, and the divider's edges on the transistor deck
    name, loads = ("loop_main", "whole") if full else ("transistors", "loop")
    # the chain up to the ten-edge run sets the bench's wall time, so its decks run at the
    # bench's own priority and every deck beside it at the lower one
    with ngspice.foreground():
        point, pre, cpu_total = lock_points(corner, folder, name, loads)
    for code, frequency in enumerate(point["bands"]):
        print(f"loop: band {code} at vmid {frequency / 1e6:.1f} MHz, count "
              f"{characterise.search_count(frequency, TARGET_HZ):.2f}")
    print(f"vmid_v = {point['vmid']:.4f}")
    for code in point["codes"]:
        print(f"search_band = {code}")
    print(f"band = {point['band']}")
    print(f"vctl_start_v = {point['vctl']:.4f}")
    print(f"kvco_ghz_per_v = {point['gain'] / 1e9:.3f}", flush=True)

    if full:
        # whole transistor deck for the full lock run, its start frequency beside it
        watts, cpu = power_run(corner, folder, point, "power")
        cpu_total += cpu
        (table, reference, feedback, errors, cpu), (started, cpu_start) = ngspice.side_by_side(
            lambda: transistor_run(corner, folder, point, CYCLES, name, pre, loads),
            lambda: start_frequency(corner, folder, point, "start_frequency", loads, pre["solution"]))
        cpu_total += cpu + pre["cpu"] + cpu_start
        np.savetxt(folder / "loop_errors.txt", errors, header="feedback less reference edge (s), a reference cycle each")
        print(f"loop_cpu_s = {cpu + pre['cpu']:.0f}")
        offset = start_difference(started, point)
        parameters, cpu = model_parameters(corner, folder, point)
        cpu_total += cpu
        print(f"agreement_pct = {agreement(parameters, errors, 'whole transistor deck', offset):.1f}",
              flush=True)
        every = agreement(parameters, errors, "whole transistor deck, every edge", offset)
        print(f"agreement_all_edges_pct = {every:.1f}", flush=True)
        index = report_lock(errors, "whole transistor deck")
        step = correction(table, reference)
        print(f"vctl_step_mv = {step:.3f}")
        print(f"correction_sign = {int(np.sign(step))}")
        counts = divide_counts(table, feedback, corner.vdd)
        print(f"count_errors = {np.count_nonzero(counts != DIVIDE)}")
        if index is None:
            return 1
        print(f"lock_cycles = {index}")
        print(f"held_error_ps = {np.max(np.abs(errors[index:])) * 1e12:.1f}")
        print(f"power_mw = {watts * 1e3:.3f}")
        print(f"cpu_s = {cpu_total:.0f}")
        return 0

    # the transistor edges; beside them the power run and the start frequency, the settling
    # run, the small step and the model's values, each job on its own core
    # The bench ends with the last of them, and signoff starts it after most other benches, so
    # every job runs at the bench's own priority: in the CI run of commit ad8b8c0 the settling run at
    # the lower one ended 38 s after the transistor edges at fast, 801 s after it started.
    def transistors():
        return transistor_run(corner, folder, point, SHORT_CYCLES, name, pre, loads)

    def power_and_start():
        watts, cpu_power = power_run(corner, folder, point, "power") if corner.name == POWER_CORNER else (None, 0.0)
        return (watts, cpu_power), start_frequency(corner, folder, point, "start_frequency", loads, pre["solution"])

    with ngspice.foreground():
        (table, reference, feedback, errors, cpu), ((watts, cpu_power), (started, cpu_start)), \
            (settling, cpu_settling), (small, cpu_small), (parameters, cpu_model) = ngspice.side_by_side(
                transistors, power_and_start, lambda: settling_run(corner, folder, point, CYCLES, "settling"),
                lambda: settling_run(corner, folder, point, SMALL_CYCLES, "small_step", SMALL_LEAD_S),
                lambda: model_parameters(corner, folder, point))
    cpu_total += pre["cpu"] + cpu + cpu_power + cpu_start + cpu_settling + cpu_small + cpu_model
    cpu += pre["cpu"]

    # settling run
    np.savetxt(folder / "loop_errors.txt", settling, header="settling run: feedback less reference edge (s)")
    index = report_lock(settling, "settling run")

    # ten edges on transistors
    print(f"loop_cpu_s = {cpu:.0f}")
    np.savetxt(folder / "transistor_errors.txt", errors, header="transistors: feedback less reference edge (s)")
    print("loop: transistors: errors " + " ".join(f"{error * 1e12:.1f}" for error in errors) + " ps")
    counts = divide_counts(table, feedback, corner.vdd)
    print("loop: transistors: phase 0 edges a divider period " + " ".join(str(count) for count in counts))
    print(f"count_errors = {np.count_nonzero(counts != DIVIDE)}")
    step = correction(table, reference)
    print(f"vctl_step_mv = {step:.3f}")
    print(f"correction_sign = {int(np.sign(step))}")
    shrink = (errors[0] - errors[-1]) / errors[0]
    print(f"error_reduction_pct = {100 * shrink:.1f}")
    difference = np.max(np.abs(errors - settling[:SHORT_CYCLES])) / abs(errors[0])
    print(f"two_run_difference_pct = {100 * difference:.1f}")
    if watts is None:
        print(f"loop: power is run at the {POWER_CORNER} corner only, where it is specified")
    else:
        print(f"power_mw = {watts * 1e3:.3f}")

    # model against the settling run, the transistor edges from their start frequency and a 50 ps step
    offset = start_difference(started, point)
    print(f"agreement_transistors_on_fit_pct = {agreement(parameters, errors, 'transistors'):.1f}")
    agreements = {"settling": agreement(parameters, settling, "settling run"),
                  "transistors": agreement(parameters, errors, "transistors", offset)}
    for label, figure in agreements.items():
        print(f"agreement_{label}_pct = {figure:.1f}")
    worst, figure = waveform.largest(agreements)
    print(f"loop: model agreement is set by the {worst} comparison")
    print(f"agreement_pct = {figure:.1f}", flush=True)
    np.savetxt(folder / "small_step_errors.txt", small, header="settling run from 50 ps: feedback less reference edge (s)")
    print(f"small_step_agreement_pct = {agreement(parameters, small, 'settling run from 50 ps'):.1f}")
    print(f"cpu_s = {cpu_total:.0f}")
    print(f"wall_s = {time.monotonic() - began:.0f}")
    if np.count_nonzero(counts != DIVIDE) or step >= 0 or shrink <= 0:
        print("loop: the transistor run does not confirm the settling run, so no lock figure is given")
        return 1
    if index is None:
        return 1
    print(f"lock_cycles = {index}")
    print(f"held_error_ps = {np.max(np.abs(settling[index:])) * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
