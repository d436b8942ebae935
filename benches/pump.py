#!/usr/bin/env python3
"""PFD and charge pump bench with the oscillator's gain"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from eggtap import characterise, deck, ngspice, waveform  # noqa: E402

OFFSETS_V = [-0.3, -0.15, 0.0, 0.15, 0.3]
# a mismatch sample runs the window's ends and middle: over the ten samples of the CI run
# of commit 3c9c6b1 the worst error of the five points lay at an end or within 0.2 ps of it
SAMPLE_OFFSETS_V = [-0.3, 0.0, 0.3]
PROBE_S = 30e-12
SETTLE_CYCLES = 3
MEASURE_CYCLES = 4
LEAD_S = 1e-9
FIRST_EDGE_S = 10e-9
PERIOD_S = 1 / deck.REFERENCE_HZ
FILTER_F = 64e-12 + 3e-12
STEP_S = 10e-12
SAVED = ["v(vctl)", "v(ref)", "v(div_out)"]


def pump_deck(corner, vctl, offset, output):
    """PFD, pump, filter and bias with ref and div from sources; div lags ref by offset."""
    core = deck.LoopCore(corner, f"EGGTAP PFD and pump at vctl {vctl:.3f} V, div {offset * 1e12:.1f} ps behind ref")
    core.clock("reference", "ref", FIRST_EDGE_S)
    core.clock("feedback", "div_out", FIRST_EDGE_S + offset)
    core.enable_pfd(FIRST_EDGE_S - 3e-9)
    for node in characterise.VCTL_NODES:
        core.initial[node.replace("xchip.", "")] = vctl
    stop = FIRST_EDGE_S + (SETTLE_CYCLES + MEASURE_CYCLES + 1) * PERIOD_S
    return core.text(stop, STEP_S, SAVED, output)


def charge_run(corner, folder, vctl, offset, name):
    """Net charge per reference cycle into vctl, the ripple fundamental, and the table."""
    log, cpu = ngspice.run(pump_deck(corner, vctl, offset, f"{name}.txt"), folder, name)
    table = waveform.read_table(folder / f"{name}.txt", SAVED)
    reference = waveform.rising_edges(table["time"], table["v(ref)"], corner.vdd / 2)
    if reference.size < SETTLE_CYCLES + MEASURE_CYCLES + 1:
        raise waveform.MeasurementError(f"{name}: {reference.size} reference edges")
    instants = reference[SETTLE_CYCLES:SETTLE_CYCLES + MEASURE_CYCLES + 1] - 0.5e-9
    levels = waveform.samples_at(table["time"], table["v(vctl)"], instants)
    charge = FILTER_F * (levels[-1] - levels[0]) / MEASURE_CYCLES
    ripple = waveform.fundamental(table["time"], table["v(vctl)"], deck.REFERENCE_HZ, instants[-2])
    return charge, ripple, table, cpu


def filter_resistance(corner, folder):
    """The loop filter's zero resistor at this corner, from its own device line."""
    line = next(line for line in (deck.ROOT / "spice" / "loop_filter.spice").read_text().splitlines()
                if line.upper().startswith("XR1 "))
    device = " ".join(line.split("$")[0].split()[4:])
    text = (f"EGGTAP loop filter resistor\n.include {corner.header}\nvprobe probe 0 1\n"
            f"xresistor probe 0 0 {device}\n.control\nop\nprint -i(vprobe)\n.endc\n.end\n")
    log, cpu = ngspice.run(text, folder, "filter_resistor")
    return 1 / ngspice.figure(log, "-i(vprobe)"), cpu


def balance(corner, folder, vctl, label):
    """Offset of div behind ref at which the net charge is zero, and the gain of PFD and pump together."""
    (early, _, _, cpu_early), (late, _, _, cpu_late) = ngspice.side_by_side(
        lambda: charge_run(corner, folder, vctl, -PROBE_S, f"pump_{label}_early"),
        lambda: charge_run(corner, folder, vctl, PROBE_S, f"pump_{label}_late"))
    slope = (late - early) / (2 * PROBE_S)
    if slope == 0:
        raise waveform.MeasurementError(f"{label}: no change of charge with phase")
    return PROBE_S - late / slope, slope, cpu_early + cpu_late


def main():
    corner = ngspice.Corner()
    folder = corner.folder
    print(f"pump: corner {corner.name}, vdd {corner.vdd} V, {corner.temp} C, seed '{corner.seed}'", flush=True)

    # oscillator's gain at 800 MHz, at corners only
    if corner.seed:
        vmid, cpu_total = characterise.vmid(corner, folder)
        point = None
        print("pump: mismatch sample, so only the window's ends and middle are run; the spur and the "
              "correction's sign are judged at the corners")
    else:
        point = characterise.lock_point(corner, folder, 800e6)
        cpu_total = point["cpu"]
        vmid = point["vmid"]
        print(f"vctl_800_v = {point['vctl']:.4f}")
        print(f"kvco_ghz_per_v = {point['gain'] / 1e9:.3f}")
    print(f"vmid_v = {vmid:.4f}", flush=True)

    # static phase error across the window
    for offset in SAMPLE_OFFSETS_V if corner.seed else OFFSETS_V:
        volts = vmid + offset
        zero, slope, cpu = balance(corner, folder, volts, f"{volts:.3f}")
        cpu_total += cpu
        print(f"pump: vctl {volts:.3f} V: error {zero * 1e12:.2f} ps, pump {abs(slope) * 1e6:.2f} uA", flush=True)
        print(f"static_phase_error_ps = {zero * 1e12:.2f}")
        print(f"pump_current_ua = {abs(slope) * 1e6:.3f}")

    # spur at the 800 MHz point
    if point is not None:
        zero, slope, cpu = balance(corner, folder, point["vctl"], "lock")
        left, ripple, _, cpu_zero = charge_run(corner, folder, point["vctl"], zero, "pump_lock_zero")
        cpu_total += cpu + cpu_zero
        print(f"pump: 800 MHz point: {left * 1e15:.3f} fC left a cycle at the balance")
        spur = 20 * math.log10(abs(point["gain"]) * ripple / (2 * deck.REFERENCE_HZ))
        print(f"static_phase_error_ps = {zero * 1e12:.2f}")
        print(f"ripple_uv = {ripple * 1e6:.2f}")
        print(f"spur_dbc = {spur:.2f}")
        resistance, cpu = filter_resistance(corner, folder)
        cpu_total += cpu
        print(f"filter_r_kohm = {resistance / 1e3:.4f}")
        print(f"pump_gain_ua = {abs(slope) * 1e6:.3f}")
        print(f"icp_r_v = {abs(slope) * resistance:.4f}")

    # sign of the correction with the reference 1 ns ahead, at corners only
    if corner.seed:
        print(f"cpu_s = {cpu_total:.0f}")
        return 0
    _, _, table, cpu = charge_run(corner, folder, vmid, LEAD_S, "pump_lead")
    cpu_total += cpu
    reference = waveform.rising_edges(table["time"], table["v(ref)"], corner.vdd / 2)
    step_mv = waveform.change_across(table["time"], table["v(vctl)"], reference[0], 0.2e-9, 3e-9) * 1e3
    print(f"vctl_step_mv = {step_mv:.3f}")
    print(f"correction_sign = {int(np.sign(step_mv))}")
    print(f"cpu_s = {cpu_total:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
