#!/usr/bin/env python3
"""PFD and charge pump bench with the oscillator's gain"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from eggtap import characterise, model_bench, ngspice, pump, waveform  # noqa: E402

OFFSETS_V = [-0.3, -0.15, 0.0, 0.15, 0.3]
# a mismatch sample runs the window's ends and middle: over the ten samples of the CI run
# of commit 3c9c6b1 the worst error of the five points lay at an end or within 0.2 ps of it
SAMPLE_OFFSETS_V = [-0.3, 0.0, 0.3]
PROBE_S = 30e-12
LEAD_S = 1e-9
FAILURES = (ngspice.SimulationError, waveform.MeasurementError)


def balance(corner, folder, vctl, label, filter_c):
    """Offset of div behind ref at which the net charge is zero, and the gain of PFD and pump together."""
    (early, _, _, cpu_early), (late, _, _, cpu_late) = ngspice.side_by_side(
        lambda: pump.charge_run(corner, folder, vctl, -PROBE_S, f"pump_{label}_early", *filter_c),
        lambda: pump.charge_run(corner, folder, vctl, PROBE_S, f"pump_{label}_late", *filter_c))
    try:
        zero, gain = pump.balance([-PROBE_S, PROBE_S], [early, late])
    except waveform.MeasurementError as error:
        raise waveform.MeasurementError(f"vctl {label} V: {error}") from None
    return zero, gain, cpu_early + cpu_late


def lock_chain(corner, folder, vmid, filter_c):
    """Lock point at 800 MHz, the balance there, the charge left at it and the gates on vctl there."""
    point = characterise.lock_point(corner, folder, 800e6, middle=vmid)
    zero, gain, cpu = balance(corner, folder, point["vctl"], "lock", filter_c)
    left, ripple, _, cpu_zero = pump.charge_run(corner, folder, point["vctl"], zero, "pump_lock_zero", *filter_c)
    _, load, cpu_load = pump.vctl_load(corner, folder, point["vctl"], "pump_vctl_load_lock")
    return point, zero, gain, left, ripple, load, point["cpu"] + cpu + cpu_zero + cpu_load


def lead_run(corner, folder, vmid, filter_c):
    """vctl change in mV across the first reference edge with the reference 1 ns ahead."""
    _, _, table, cpu = pump.charge_run(corner, folder, vmid, LEAD_S, "pump_lead", *filter_c)
    return pump.lead_step(table, corner.vdd) * 1e3, cpu


def measure(corner):
    """Print every figure of the bench at this corner and return the exit status."""
    folder = corner.folder

    # vmid and the filter's own R, C1 and C2, which every charge count takes
    (vmid, cpu_vmid), (r, c1, c2, cpu_filter) = ngspice.side_by_side(
        lambda: characterise.vmid(corner, folder),
        lambda: model_bench.filter_values(corner, folder, "pump_filter"))
    cpu_total = cpu_vmid + cpu_filter
    filter_c = (c1, c2)
    print(f"vmid_v = {vmid:.4f}")
    print(f"filter_r_kohm = {r / 1e3:.4f}")
    print(f"filter_c1_pf = {c1 * 1e12:.3f}")
    print(f"filter_c2_pf = {c2 * 1e12:.4f}", flush=True)

    # gates that the ring and the replica bias put on vctl, at vmid
    levels, load, cpu = pump.vctl_load(corner, folder, vmid, "pump_vctl_load")
    cpu_total += cpu
    print("pump: held nets of the gates on vctl at vmid: "
          + ", ".join(f"{port} {volts:.3f} V" for port, volts in levels.items()))
    print(f"vctl_load_ff = {load * 1e15:.2f}", flush=True)

    # static phase error across the window, one point after another with its early and late
    # decks side by side; at corners the 800 MHz point and the lead run go beside them
    if corner.seed:
        print("pump: mismatch sample, so only the window's ends and middle are run; the spur and the "
              "lead run are judged at the corners", flush=True)
    offsets = SAMPLE_OFFSETS_V if corner.seed else OFFSETS_V

    def window():
        return [balance(corner, folder, vmid + offset, f"{vmid + offset:.3f}", filter_c) for offset in offsets]

    jobs = [window]
    if not corner.seed:
        jobs += [lambda: lock_chain(corner, folder, vmid, filter_c), lambda: lead_run(corner, folder, vmid, filter_c)]
    results = ngspice.side_by_side(*jobs)
    for offset, (zero, gain, cpu) in zip(offsets, results[0]):
        cpu_total += cpu
        print(f"pump: vctl {vmid + offset:.3f} V: error {zero * 1e12:.2f} ps, pump {gain * 1e6:.2f} uA",
              flush=True)
        print(f"static_phase_error_ps = {zero * 1e12:.2f}")
        print(f"pump_current_ua = {gain * 1e6:.3f}")
    if corner.seed:
        print(f"cpu_s = {cpu_total:.0f}")
        return 0

    # spur at the 800 MHz point
    point, zero, gain, left, ripple, load, cpu = results[1]
    cpu_total += cpu
    print(f"vctl_800_v = {point['vctl']:.4f}")
    print(f"vctl_load_800_ff = {load * 1e15:.2f}")
    print(f"kvco_ghz_per_v = {point['gain'] / 1e9:.3f}")
    print(f"pump: 800 MHz point: {left * 1e15:.3f} fC left a cycle at the balance")
    print(f"static_phase_error_ps = {zero * 1e12:.2f}")
    print(f"ripple_uv = {ripple * 1e6:.2f}")
    print(f"spur_dbc = {pump.spur_dbc(point['gain'], ripple):.2f}")
    print(f"pump_gain_ua = {gain * 1e6:.3f}")
    print(f"icp_r_v = {gain * r:.4f}")

    # sign of the correction with the reference 1 ns ahead
    step_mv, cpu = results[2]
    cpu_total += cpu
    print(f"vctl_step_mv = {step_mv:.3f}")
    print(f"correction_sign = {int(np.sign(step_mv))}")
    print(f"cpu_s = {cpu_total:.0f}")
    return 0


def main():
    corner = ngspice.Corner()
    print(f"pump: corner {corner.name}, vdd {corner.vdd} V, {corner.temp} C, seed '{corner.seed}'", flush=True)
    try:
        return measure(corner)
    except FAILURES as error:
        print(f"pump: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
