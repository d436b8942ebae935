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

from eggtap import characterise, deck, model_bench, ngspice, pump, waveform  # noqa: E402
from model import TuningCurve, lock_index, lock_vctl, phase_step, relock_cycles, response_at_lock  # noqa: E402
from tests.logic.simulation import reach_limits  # noqa: E402

DIVIDES = range(10, 17)
STEP_DIVIDE = 16
STEPS_S = {"50ps": 50e-12, "1ns": 1e-9}
STEP_CYCLES = 200
# modelled cycles after a band change; a loop that has not relocked by then is printed one past it
RELOCK_CYCLES = 300
FAILURES = (ngspice.SimulationError, waveform.MeasurementError, ValueError)


def cpu_seconds():
    """CPU of this process and every ngspice run it started."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def characterise_corner(corner, folder):
    """Every value the model takes, each from a block simulation at this corner, and the band frequencies at vmid.

    The runs go in two rounds, each run of a round on its own core. The first holds
    the tuning points at vmid and at the bottom of the window, the filter's devices,
    the divider, and the pump's charge and the PFD at vmid. The second holds the
    top of the window and the ring's lag at vmid in the band that N = 16 locks in,
    which the first round's points at vmid give. The lock point for N = 16 lies
    at most one band step (about 60 mV) above vmid.
    """
    middle, _ = characterise.vmid(corner, folder)
    print(f"vmid_v = {middle:.4f}", flush=True)
    lines = []

    def filter_and_charge():
        r, c1, c2, _ = model_bench.filter_values(corner, folder)
        _, load, _ = pump.vctl_load(corner, folder, middle, "model_vctl_load")
        offsets, charges, cpu = model_bench.measure_charge(corner, folder, middle, c1, c2, report=lines.append)
        return r, c1, c2, load, offsets, charges, cpu

    (centre, low, cpu_tuning), (r, c1, c2, load, offsets, charges, cpu_charge), (reset_s, pfd_delay_s, _), \
        (divider_delay_s, _) = ngspice.side_by_side(
            lambda: model_bench.lower_curves(corner, folder, middle),
            filter_and_charge,
            lambda: model_bench.pfd_timing(corner, folder, middle),
            lambda: model_bench.divider_delay(corner, folder))
    print(f"filter_r_kohm = {r / 1e3:.4f}")
    print(f"filter_c1_pf = {c1 * 1e12:.3f}")
    print(f"filter_c2_pf = {c2 * 1e12:.4f}")
    print(f"vctl_load_ff = {load * 1e15:.2f}", flush=True)
    for line in lines:
        print(line, flush=True)
    np.savetxt(folder / "model_charge.txt", np.column_stack([offsets * 1e12, charges * 1e15]),
               header="div behind ref (ps), charge drawn from vctl per cycle (fC), at vmid")
    print(f"model: pump runs {cpu_charge:.0f} s", flush=True)
    print(f"reset_ps = {reset_s * 1e12:.1f}")
    print(f"pfd_delay_ps = {pfd_delay_s * 1e12:.1f}", flush=True)
    print(f"divider_delay_ps = {divider_delay_s * 1e12:.1f}", flush=True)

    # the top of the window, and the ring's lag in the band for N = 16
    band = model_bench.choose_band(centre, STEP_DIVIDE * deck.REFERENCE_HZ)
    (high, cpu_high), (lag, cpu_lag) = ngspice.side_by_side(
        lambda: model_bench.top_curve(corner, folder, middle, low, centre,
                                      report=lambda line: print(line, flush=True)),
        lambda: model_bench.replica_lag(corner, folder, band, middle))
    voltages = np.array([middle - model_bench.WINDOW_V, middle, middle + model_bench.WINDOW_V])
    curves = np.column_stack([low, centre, high])
    np.savetxt(folder / "model_tuning.txt", curves / 1e6,
               header="MHz at vctl " + " ".join(f"{v:.3f}" for v in voltages) + " V, a band a row")
    for code, curve in enumerate(curves):
        print(f"model: band {code}: " + ", ".join(f"{f / 1e6:.1f}" for f in curve) + " MHz", flush=True)
    print(f"model: tuning sweep {cpu_tuning + cpu_high:.0f} s", flush=True)
    print(f"model: {model_bench.lag_summary(lag)}, band {band} at vmid, {cpu_lag:.0f} s", flush=True)
    print(f"lag_ns = {lag['lag_s'] * 1e9:.3f}")
    print(f"direct_share = {lag['direct_share']:.3f}", flush=True)
    vctl = TuningCurve(voltages, curves[band]).vctl_for(
        STEP_DIVIDE * deck.REFERENCE_HZ, middle - model_bench.WINDOW_V, middle + model_bench.WINDOW_V)
    if vctl is None:
        raise waveform.MeasurementError(f"band {band} cannot reach N = {STEP_DIVIDE} within the window")
    print(f"model: N = {STEP_DIVIDE} locks in band {band} at vctl {vctl:.3f} V, "
          f"{(vctl - middle) * 1e3:+.0f} mV from where the pump, PFD and lag were run", flush=True)

    parameters = model_bench.parameters(middle, voltages, curves, r, c1, c2, offsets, charges,
                                        reset_s, pfd_delay_s, divider_delay_s, lag, vctl_load=load)
    print(f"model_c2_pf = {parameters.c2 * 1e12:.4f}")
    print(f"icp_ua = {parameters.icp * 1e6:.3f}")
    print(f"charge_gain = {parameters.charge_gain():.3f}", flush=True)
    return parameters, centre


def dynamics(parameters, at_vmid, divide):
    """Band, lock point and small-signal response at N, the band as the logic's search picks it at vmid."""
    target = divide * deck.REFERENCE_HZ
    band = model_bench.choose_band(at_vmid, target)
    vctl = lock_vctl(parameters, band, divide, deck.REFERENCE_HZ)
    response = response_at_lock(parameters, band, divide, deck.REFERENCE_HZ)
    print(f"model: N = {divide}: band {band}, vctl {vctl:.3f} V, K_vco {response.kvco_hz_per_v / 1e9:.3f} GHz/V, "
          f"unity gain {response.unity_gain_hz / 1e6:.3f} MHz", flush=True)
    return band, response


def step_figures(parameters, band, label, error_s, folder):
    """Phase errors after a phase step at N = 16, written out, with the cycles to lock and the overshoot."""
    errors = phase_step(parameters, band, STEP_DIVIDE, deck.REFERENCE_HZ, error_s, STEP_CYCLES)
    np.savetxt(folder / f"model_step_{label}.txt", errors * 1e12,
               header=f"feedback less reference edge (ps) at each reference edge, from {error_s * 1e12:.0f} ps")
    cycles = lock_index(errors)
    overshoot = max(0.0, float(np.nanmax(-np.sign(error_s) * errors)))
    return cycles, overshoot


def fourth_counts(parameters, at_vmid, limits):
    """Each N's band, fourth count and lock point, the band chosen from the frequencies at vmid.

    The band search counts divided edges over 64 reference cycles, so it reads the
    count below or above the exact figure. Returns rows of N, band, count, vctl (None
    where the band cannot reach its target within the window) and whether the
    logic takes the count and the loop can lock on it.
    """
    low, high = limits
    rows = []
    for divide in DIVIDES:
        target = divide * deck.REFERENCE_HZ
        band = model_bench.choose_band(at_vmid, target)
        count = 64 * float(at_vmid[band]) / target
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
    """Failures of the logic's cocotb bench run against this corner's loop values, its lines passed on."""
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
    return model_bench.failure_count("\n".join(lines), run.returncode)


def main():
    corner = ngspice.Corner()
    folder = corner.folder
    print(f"model: corner {corner.name}, vdd {corner.vdd} V, {corner.temp} C, seed '{corner.seed}'", flush=True)
    try:
        parameters, at_vmid = characterise_corner(corner, folder)
    except FAILURES as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    failed = []

    # bandwidth and phase margin at every N
    bands = {}
    for divide in DIVIDES:
        try:
            bands[divide], response = dynamics(parameters, at_vmid, divide)
            print(f"bandwidth_mhz = {response.bandwidth_hz / 1e6:.4f}")
            print(f"phase_margin_deg = {response.phase_margin_deg:.2f}", flush=True)
        except FAILURES as error:
            print(f"model: N = {divide}: {error}", flush=True)
            failed.append(f"N = {divide}")

    # fourth count of the band search at every N
    try:
        failed += check_fourth_counts(parameters, at_vmid)
    except (OSError, ValueError, waveform.MeasurementError) as error:
        print(f"model: fourth counts: {error}", flush=True)
        failed.append("fourth counts")

    # relock after a change of one band code at N = 16
    band = bands.get(STEP_DIVIDE)
    if band is None:
        print(f"model: error: no lock point at N = {STEP_DIVIDE}", file=sys.stderr)
        return 1
    for new_band in (band - 1, band + 1):
        if not 0 <= new_band < model_bench.BANDS:
            continue
        try:
            lock_vctl(parameters, new_band, STEP_DIVIDE, deck.REFERENCE_HZ)
        except ValueError:
            print(f"model: band {new_band} cannot hold N = {STEP_DIVIDE} within the window, so no relock to it")
            continue
        cycles, _ = relock_cycles(parameters, band, new_band, STEP_DIVIDE, deck.REFERENCE_HZ,
                                  cycles=RELOCK_CYCLES)
        if cycles is None:
            # a loop that does not relock is an outcome of the loop, not of the bench: the
            # row gets a bound that no limit admits, so it fails with the other figures kept
            print(f"model: band {band} to {new_band}: no relock within {RELOCK_CYCLES} modelled cycles, "
                  f"printed as {RELOCK_CYCLES + 1}", flush=True)
            print(f"relock_cycles = {RELOCK_CYCLES + 1}", flush=True)
            continue
        print(f"model: band {band} to {new_band}: relocked", flush=True)
        print(f"relock_cycles = {cycles}", flush=True)

    # phase steps at N = 16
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
    try:
        print(f"logic_failures = {logic_failures(parameters, folder)}", flush=True)
    except (OSError, waveform.MeasurementError) as error:
        print(f"model: logic bench: {error}", flush=True)
        failed.append("logic bench")

    print(f"cpu_s = {cpu_seconds():.0f}")
    if failed:
        print("model: error: " + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
