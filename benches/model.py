#!/usr/bin/env python3
"""Loop model bench"""

import math
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from eggtap import characterise, deck, model_bench, ngspice, pump, search_rule, waveform  # noqa: E402
from model import TuningCurve, lock_index, loop_response, phase_step  # noqa: E402
from tests.logic.bench import relock_results  # noqa: E402
from tests.logic.simulation import reach_limits  # noqa: E402

DIVIDES = range(10, 17)
STEP_DIVIDE = 16
# the lock points at which the pump's charge and the ring's lag run
MEASURED_DIVIDES = (10, 16)
STEPS_S = {"50ps": 50e-12, "1ns": 1e-9}
STEP_CYCLES = 200
FAILURES = (ngspice.SimulationError, waveform.MeasurementError, ValueError)


def cpu_seconds():
    """CPU of this process and every ngspice run it started."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def filter_and_load(corner, folder, middle):
    """R, C1 and C2 of the filter and the gates on vctl at vmid, one deck after another."""
    r, c1, c2, _ = model_bench.filter_values(corner, folder)
    _, load, _ = pump.vctl_load(corner, folder, middle, "model_vctl_load")
    return r, c1, c2, load


def characterise_corner(corner, folder):
    """Every value the model takes, each from a block simulation at this corner, the band frequencies at vmid,
    and each N's lock points.

    The tuning curves run at vmid and TUNING_SPAN_V either side, because the ring stops
    short of the pump's compliance at the top. vmid runs first, and then the runs go in
    three rounds, each run of a round on its own core: the tuning points at vmid and
    below it with the pump's compliance, the filter's devices and the gates on vctl, the
    PFD and the divider; the points above vmid, whose windows the first round's points
    size; and each N's lock points, with the pump's charge and the ring's lag at the
    lock points of N = 10 and N = 16.
    """
    middle, _ = characterise.vmid(corner, folder)
    print(f"vmid_v = {middle:.4f}", flush=True)

    # tuning at vmid and below, the pump's compliance, filter, PFD and divider
    voltages = middle + model_bench.TUNING_SPAN_V * np.array([-1.0, 0.0, 1.0])
    (centre, low, cpu_tuning), (swept, sink, source, cpu_compliance), (r, c1, c2, load), (reset_s, pfd_delay_s, _), \
        (divider_delay_s, _) = ngspice.side_by_side(
            lambda: model_bench.lower_curves(corner, folder, middle, voltages[0]),
            lambda: model_bench.pump_compliance(corner, folder, middle),
            lambda: filter_and_load(corner, folder, middle),
            lambda: model_bench.pfd_timing(corner, folder, middle),
            lambda: model_bench.divider_delay(corner, folder))
    bottom, top, bottom_side, top_side = model_bench.compliance_window(swept, sink, source, middle)
    np.savetxt(folder / "model_compliance.txt", np.column_stack([swept, sink * 1e6, source * 1e6]),
               header="vctl (V), current sunk with up held (uA), current sourced with dn held (uA)")
    print(f"model: pump compliance: {np.interp(middle, swept, sink) * 1e6:.2f} uA sunk and "
          f"{np.interp(middle, swept, source) * 1e6:.2f} uA sourced at vmid; the {bottom_side} falls to "
          f"{model_bench.COMPLIANCE_SHARE:.0%} at {bottom:.3f} V and the {top_side} at {top:.3f} V, "
          f"{cpu_compliance:.0f} s", flush=True)
    print(f"window_low_v = {bottom:.4f}")
    print(f"window_high_v = {top:.4f}", flush=True)
    print(f"filter_r_kohm = {r / 1e3:.4f}")
    print(f"filter_c1_pf = {c1 * 1e12:.3f}")
    print(f"filter_c2_pf = {c2 * 1e12:.4f}")
    print(f"vctl_load_ff = {load * 1e15:.2f}", flush=True)
    print(f"reset_ps = {reset_s * 1e12:.1f}")
    print(f"pfd_delay_ps = {pfd_delay_s * 1e12:.1f}", flush=True)
    print(f"divider_delay_ps = {divider_delay_s * 1e12:.1f}", flush=True)

    # tuning above vmid
    high, cpu_high = model_bench.top_curve(corner, folder, voltages, low, centre,
                                           report=lambda line: print(line, flush=True))
    curves = np.column_stack([low, centre, high])
    np.savetxt(folder / "model_tuning.txt", curves / 1e6,
               header="MHz at vctl " + " ".join(f"{v:.3f}" for v in voltages) + " V, a band a row")
    for code, curve in enumerate(curves):
        print(f"model: band {code}: " + ", ".join(f"{f / 1e6:.1f}" for f in curve) + " MHz", flush=True)
    print(f"model: tuning sweep {cpu_tuning + cpu_high:.0f} s", flush=True)

    # lock points, charge and lag
    window = (bottom, top)
    locks, points = lock_points(corner, folder, voltages, curves, centre, window, c1, c2)
    home = next((point for point in points if point["divide"] == STEP_DIVIDE), None)
    if home is None:
        errors = [str(lock.get("error", "out of reach")) for lock in locks if lock["divide"] == STEP_DIVIDE]
        raise waveform.MeasurementError(f"no lock point at N = {STEP_DIVIDE} for the pump's charge and the lag: "
                                        + "; ".join(errors))
    parameters = model_bench.parameters(middle, voltages, curves, r, c1, c2, home["offsets"], home["charges"],
                                        reset_s, pfd_delay_s, divider_delay_s, home["lag"], window,
                                        vctl_load=load)
    print(f"model_c2_pf = {parameters.c2 * 1e12:.4f}", flush=True)
    np.savetxt(folder / "model_charge.txt", np.column_stack([home["offsets"] * 1e12, home["charges"] * 1e15]),
               header=f"div behind ref (ps), charge drawn from vctl per cycle (fC), at N = {STEP_DIVIDE}'s lock "
                      f"point, band {home['band']} at {home['vctl']:.3f} V")
    return parameters, centre, locks, points


def lock_points(corner, folder, voltages, curves, at_vmid, window, c1, c2):
    """Each N's lock points in every band that the search can end on, and the charge and lag at N = 10's and 16's.

    A lock point's vctl is first read from the band's curve through the window's ends
    and vmid, and then from tuning points either side of it. The pump's charge of
    N = 10 and N = 16 runs at that vctl once their own tuning points are done, and the
    ring's lag at the curve's estimate beside them. A lock point that fails keeps its
    error.
    """
    bottom, top = window
    locks = []
    for divide in DIVIDES:
        target = divide * deck.REFERENCE_HZ
        for band in search_rule.search_bands(at_vmid, target):
            estimate = TuningCurve(voltages, curves[band]).vctl_for(target, bottom, top)
            locks.append({"divide": divide, "band": band, "target": target, "estimate": estimate})
    reached = [lock for lock in locks if lock["estimate"] is not None]
    lines = []

    def chain(lock):
        divide, band = lock["divide"], lock["band"]
        label = f"n{divide}_band{band}"
        def settle():
            lock.update(model_bench.settled_lock(corner, folder, band, lock["estimate"], lock["target"],
                                                 f"model_lock_{label}", report=lines.append))

        def settle_and_charge():
            settle()
            return model_bench.measure_charge(
                corner, folder, lock["vctl"], c1, c2, offsets=model_bench.LOCK_CHARGE_OFFSETS_S,
                report=lambda line: lines.append(f"{line} at N = {divide}'s lock point"), name=f"model_charge_{label}")

        # The lag runs at the curves' estimate of the lock point, beside its tuning points,
        # because its two oscillator decks would otherwise set the bench's time.
        try:
            if divide not in MEASURED_DIVIDES:
                settle()
                return None
            (offsets, drawn, cpu_charge), (fit, cpu_lag) = ngspice.side_by_side(
                settle_and_charge,
                lambda: model_bench.replica_lag(corner, folder, band, lock["estimate"], name=f"model_lag_{label}"))
            point = model_bench.lock_values(offsets, drawn, fit)
        except FAILURES as error:
            lock["error"] = error
            return None
        lines.append(f"model: N = {divide}, band {band}: lag run at {lock['estimate']:.4f} V, "
                     f"{(lock['estimate'] - lock['vctl']) * 1e3:+.1f} mV from the lock point")
        point.update({"divide": divide, "band": band, "vctl": lock["vctl"], "lag_vctl": lock["estimate"],
                      "cpu": cpu_charge + cpu_lag})
        return point

    found = ngspice.side_by_side(*[lambda lock=lock: chain(lock) for lock in reached])
    for line in lines:
        print(line, flush=True)
    print(f"model: tuning at the lock points {sum(lock.get('cpu', 0.0) for lock in reached):.0f} s", flush=True)

    # charge and lag at the measured lock points
    points = [point for point in found if point is not None]
    for point in points:
        print(f"model: N = {point['divide']}, band {point['band']} at {point['vctl']:.3f} V: "
              f"{model_bench.lag_summary(point['lag'])}; pump and lag runs {point['cpu']:.0f} s", flush=True)
        print(f"icp_ua = {point['icp'] * 1e6:.3f}")
        print(f"charge_gain = {point['charge_gain']:.3f}")
        print(f"lag_ns = {point['lag_s'] * 1e9:.3f}")
        print(f"direct_share = {point['direct_share']:.3f}", flush=True)
    return locks, points


def lock_figures(parameters, lock, points):
    """A line on the values and the response of one N and band at its lock point, for each measured point it takes.

    N = 10 and N = 16 take the charge and lag measured at their own lock point in that
    band. N = 11 to 15 take each of the measured points in turn, and every result is
    printed, so that the row holds the worse of them.
    """
    divide, band = lock["divide"], lock["band"]
    if "error" in lock:
        raise lock["error"]
    if lock["estimate"] is None:
        raise ValueError(f"band {band} cannot reach {lock['target'] / 1e6:.1f} MHz within the window "
                         f"{parameters.low:.3f} to {parameters.high:.3f} V")
    if not parameters.low <= lock["vctl"] <= parameters.high:
        raise ValueError(f"band {band} reaches {lock['target'] / 1e6:.1f} MHz at {lock['vctl']:.3f} V, outside "
                         f"the window {parameters.low:.3f} to {parameters.high:.3f} V")
    own = [point for point in points if (point["divide"], point["band"]) == (divide, band)]
    taken = own if divide in MEASURED_DIVIDES else points
    if not taken:
        raise waveform.MeasurementError("no measured charge and lag for this lock point")
    figures = []
    for point in taken:
        response = loop_response(point["icp"], parameters.r, parameters.c1, parameters.c2, lock["gain"], divide,
                                 deck.REFERENCE_HZ, point["charge_gain"], point["lag_s"], point["direct_share"])
        figures.append((f"model: N = {divide}: band {band}, vctl {lock['vctl']:.3f} V, K_vco "
                        f"{lock['gain'] / 1e9:.3f} GHz/V from {lock['voltages'][0]:.3f} and "
                        f"{lock['voltages'][1]:.3f} V, I_cp {point['icp'] * 1e6:.2f} uA times "
                        f"{point['charge_gain']:.3f}, lag {point['lag_s'] * 1e9:.2f} ns with "
                        f"{point['direct_share']:.2f} at once (N = {point['divide']}'s lock point), unity gain "
                        f"{response.unity_gain_hz / 1e6:.3f} MHz", response))
    return figures


def step_figures(parameters, band, label, error_s, folder):
    """Phase errors after a phase step at N = 16, written out, with the cycles to lock and the overshoot."""
    errors = phase_step(parameters, band, STEP_DIVIDE, deck.REFERENCE_HZ, error_s, STEP_CYCLES)
    np.savetxt(folder / f"model_step_{label}.txt", errors * 1e12,
               header=f"feedback less reference edge (ps) at each reference edge, from {error_s * 1e12:.0f} ps")
    cycles = lock_index(errors)
    overshoot = max(0.0, float(np.nanmax(-np.sign(error_s) * errors)))
    return cycles, overshoot


def fourth_counts(parameters, at_vmid, limits):
    """Each N's fourth count and lock point in every band that the search can end on, from the frequencies at vmid.

    The band search counts divided edges over 64 reference cycles, so it reads the
    count below or above the exact figure. Returns rows of N, band, count, vctl (None
    where the band cannot reach its target within the window) and whether the
    logic takes the count and the loop can lock on it.
    """
    low, high = limits
    rows = []
    for divide in DIVIDES:
        target = divide * deck.REFERENCE_HZ
        for band in search_rule.search_bands(at_vmid, target):
            count = search_rule.SEARCH_WINDOW * float(at_vmid[band]) / target
            vctl = parameters.curves[band].vctl_for(target, parameters.low, parameters.high)
            good = low <= math.floor(count) and math.ceil(count) <= high and vctl is not None
            rows.append((divide, band, count, vctl, good))
    return rows


def check_fourth_counts(parameters, at_vmid):
    """Print each N's fourth count against the sequencer's limits; returns the N that fail."""
    limits = reach_limits()
    failed = []
    for divide, band, count, vctl, good in fourth_counts(parameters, at_vmid, limits):
        reach = "out of reach within the window" if vctl is None else f"locks at vctl {vctl:.3f} V"
        print(f"model: N = {divide}: fourth count {count:.1f} in band {band} (limits {limits[0]} to {limits[1]}), "
              f"{reach}{'' if good else ', FAILED'}", flush=True)
        if not good:
            failed.append(f"N = {divide} fourth count")
    return failed


def logic_failures(parameters, folder):
    """Failures of the logic's cocotb bench run against this corner's loop values, its lines passed on, and its output."""
    path = model_bench.write_parameters(parameters, folder / "model_parameters.json")
    command = [sys.executable, "-m", "tests.logic.bench", "--parameters", str(path)]
    lines = []
    with open(folder / "logic_bench.log", "w") as log, \
            subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as run:
        for line in run.stdout:
            log.write(line)
            lines.append(line.rstrip("\n"))
            if line.startswith("logic bench:"):
                print(f"model: {line.rstrip()}", flush=True)
    output = "\n".join(lines)
    return model_bench.failure_count(output, run.returncode), output


def report_relock(output):
    """Print relock_cycles for each band change in the logic bench's output, and say so where none relocked.

    Each change is one band code, written in READY as the chip's user would. Output
    without a relock line, or with one that does not read, raises MeasurementError.
    """
    try:
        results = relock_results(output)
    except ValueError as error:
        raise waveform.MeasurementError(str(error)) from None
    if not results:
        raise waveform.MeasurementError("the logic bench printed no relock after a band change")
    for divide, band, new_band, cycles, flag in results:
        change = f"model: band {band} to {new_band} at N = {divide}"
        rise = "the lock flag not raised" if flag is None else f"the lock flag {flag} cycles after the write"
        if cycles is None:
            print(f"{change}: no relock held to the end of the sequence, so no figure ({rise})", flush=True)
            continue
        print(f"{change}: relocked {cycles} reference cycles after the write, {rise}", flush=True)
        print(f"relock_cycles = {cycles}", flush=True)


def main():
    corner = ngspice.Corner()
    folder = corner.folder
    print(f"model: corner {corner.name}, vdd {corner.vdd} V, {corner.temp} C, seed '{corner.seed}'", flush=True)
    # Every deck runs at the bench's own priority: the planted zero-resistor fault reruns this
    # bench at three corners after the spec group, beside the pump and logic benches alone, and the bench at
    # fast ended that stage in the CI run of commit ad8b8c0.
    try:
        with ngspice.foreground():
            parameters, at_vmid, locks, points = characterise_corner(corner, folder)
    except FAILURES as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    failed = []

    # bandwidth and phase margin at every N and band
    bands = {}
    for lock in locks:
        divide = lock["divide"]
        try:
            for line, response in lock_figures(parameters, lock, points):
                print(line)
                print(f"bandwidth_mhz = {response.bandwidth_hz / 1e6:.4f}")
                print(f"phase_margin_deg = {response.phase_margin_deg:.2f}", flush=True)
            bands.setdefault(divide, lock["band"])
        except FAILURES as error:
            print(f"model: N = {divide}, band {lock['band']}: {error}", flush=True)
            failed.append(f"N = {divide}")

    # fourth count of the band search at every N
    try:
        failed += check_fourth_counts(parameters, at_vmid)
    except (OSError, ValueError, waveform.MeasurementError) as error:
        print(f"model: fourth counts: {error}", flush=True)
        failed.append("fourth counts")

    # phase steps at N = 16
    band = bands.get(STEP_DIVIDE)
    if band is None:
        print(f"model: error: no lock point at N = {STEP_DIVIDE}", file=sys.stderr)
        return 1
    for label, error_s in STEPS_S.items():
        cycles, overshoot = step_figures(parameters, band, label, error_s, folder)
        if cycles is None:
            # an outcome of the loop; no row holds these figures, so none is printed
            print(f"model: {label} step: no lock within {STEP_CYCLES} cycles", flush=True)
            continue
        print(f"step_{label}_lock_cycles = {cycles}")
        print(f"step_{label}_overshoot_ps = {overshoot * 1e12:.2f}", flush=True)

    # logic bench against this corner's loop values
    print(f"model: logic bench on this corner's values, {cpu_seconds():.0f} s so far", flush=True)
    output = None
    try:
        failures, output = logic_failures(parameters, folder)
        print(f"logic_failures = {failures}", flush=True)
    except (OSError, waveform.MeasurementError) as error:
        print(f"model: logic bench: {error}", flush=True)
        failed.append("logic bench")

    # relock after a change of one band code, from the logic bench
    if output is None:
        print("model: relock: no figure, because the logic bench gave no output", flush=True)
    else:
        try:
            report_relock(output)
        except waveform.MeasurementError as error:
            print(f"model: relock: {error}", flush=True)
            failed.append("relock")

    print(f"cpu_s = {cpu_seconds():.0f}")
    if failed:
        print("model: error: " + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
