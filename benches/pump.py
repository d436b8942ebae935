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
# The charge is counted on both capacitors, C2 at vctl and C1 at the zero node, so it holds
# from the first cycle: vctl alone is still redistributing through R at the seventh (note on
# the pump's charge count). Two cycles settle the PFD and pump and one is measured: on the
# 66 balances of the CI run of commit 068342e, the third cycle alone gave every zero within
# 0.004 ps and every pump current within 0.8% of the mean of the third and fourth.
SETTLE_CYCLES = 2
MEASURE_CYCLES = 1
LEAD_S = 1e-9
# the run stops this long after the reference edge that closes the measured cycle
LAST_EDGE_AFTER_S = 1e-9
FIRST_EDGE_S = 10e-9
PERIOD_S = 1 / deck.REFERENCE_HZ
# nominal C1 and C2 of the loop filter
FILTER_C1_F = 64e-12
FILTER_C2_F = 3e-12
FILTER_F = FILTER_C1_F + FILTER_C2_F
STEP_S = 10e-12
SAVED = ["v(vctl)", "v(ref)", "v(div_out)", "v(xfilter.rz)"]


def pump_deck(corner, vctl, offset, output):
    """PFD, pump, filter and bias with ref and div from sources; div lags ref by offset."""
    core = deck.LoopCore(corner, f"EGGTAP PFD and pump at vctl {vctl:.3f} V, div {offset * 1e12:.1f} ps behind ref")
    core.clock("reference", "ref", FIRST_EDGE_S)
    core.clock("feedback", "div_out", FIRST_EDGE_S + offset)
    core.enable_pfd(FIRST_EDGE_S - 3e-9)
    for node in characterise.VCTL_NODES:
        core.initial[node.replace("xchip.", "")] = vctl
    stop = FIRST_EDGE_S + (SETTLE_CYCLES + MEASURE_CYCLES) * PERIOD_S + LAST_EDGE_AFTER_S
    return core.text(stop, STEP_S, SAVED, output)


def charge_run(corner, folder, vctl, offset, name):
    """Net charge per reference cycle into the filter, the ripple fundamental at vctl, and the table."""
    log, cpu = ngspice.run(pump_deck(corner, vctl, offset, f"{name}.txt"), folder, name)
    table = waveform.read_table(folder / f"{name}.txt", SAVED)
    reference = waveform.rising_edges(table["time"], table["v(ref)"], corner.vdd / 2)
    if reference.size < SETTLE_CYCLES + MEASURE_CYCLES + 1:
        raise waveform.MeasurementError(f"{name}: {reference.size} reference edges")
    instants = reference[SETTLE_CYCLES:SETTLE_CYCLES + MEASURE_CYCLES + 1] - 0.5e-9
    charge = filter_charge(table, instants) / MEASURE_CYCLES
    ripple = waveform.fundamental(table["time"], table["v(vctl)"], deck.REFERENCE_HZ, instants[-2])
    return charge, ripple, table, cpu


def filter_charge(table, instants):
    """Charge that entered the filter between the first and last instant, on both capacitors."""
    vctl = waveform.samples_at(table["time"], table["v(vctl)"], instants[[0, -1]])
    zero = waveform.samples_at(table["time"], table["v(xfilter.rz)"], instants[[0, -1]])
    return FILTER_C2_F * (vctl[1] - vctl[0]) + FILTER_C1_F * (zero[1] - zero[0])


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


def lock_chain(corner, folder, vmid):
    """Lock point at 800 MHz, the balance there, the charge left at it and the filter's resistor."""
    point = characterise.lock_point(corner, folder, 800e6, middle=vmid)
    zero, slope, cpu = balance(corner, folder, point["vctl"], "lock")
    left, ripple, _, cpu_zero = charge_run(corner, folder, point["vctl"], zero, "pump_lock_zero")
    resistance, cpu_filter = filter_resistance(corner, folder)
    return point, zero, slope, left, ripple, resistance, point["cpu"] + cpu + cpu_zero + cpu_filter


def lead_run(corner, folder, vmid):
    """vctl change in mV across the first reference edge with the reference 1 ns ahead."""
    _, _, table, cpu = charge_run(corner, folder, vmid, LEAD_S, "pump_lead")
    reference = waveform.rising_edges(table["time"], table["v(ref)"], corner.vdd / 2)
    step_mv = waveform.change_across(table["time"], table["v(vctl)"], reference[0], 0.2e-9, 3e-9) * 1e3
    return step_mv, cpu


def main():
    corner = ngspice.Corner()
    folder = corner.folder
    print(f"pump: corner {corner.name}, vdd {corner.vdd} V, {corner.temp} C, seed '{corner.seed}'", flush=True)
    vmid, cpu_total = characterise.vmid(corner, folder)
    print(f"vmid_v = {vmid:.4f}", flush=True)

    # static phase error across the window, one point after another with its early and late
    # decks side by side; at corners the 800 MHz point and the lead run go beside them
    if corner.seed:
        print("pump: mismatch sample, so only the window's ends and middle are run; the spur and the "
              "correction's sign are judged at the corners", flush=True)
    offsets = SAMPLE_OFFSETS_V if corner.seed else OFFSETS_V

    def window():
        return [balance(corner, folder, vmid + offset, f"{vmid + offset:.3f}") for offset in offsets]

    jobs = [window]
    if not corner.seed:
        jobs += [lambda: lock_chain(corner, folder, vmid), lambda: lead_run(corner, folder, vmid)]
    results = ngspice.side_by_side(*jobs)
    for offset, (zero, slope, cpu) in zip(offsets, results[0]):
        cpu_total += cpu
        print(f"pump: vctl {vmid + offset:.3f} V: error {zero * 1e12:.2f} ps, pump {abs(slope) * 1e6:.2f} uA",
              flush=True)
        print(f"static_phase_error_ps = {zero * 1e12:.2f}")
        print(f"pump_current_ua = {abs(slope) * 1e6:.3f}")
    if corner.seed:
        print(f"cpu_s = {cpu_total:.0f}")
        return 0

    # spur at the 800 MHz point
    point, zero, slope, left, ripple, resistance, cpu = results[1]
    cpu_total += cpu
    print(f"vctl_800_v = {point['vctl']:.4f}")
    print(f"kvco_ghz_per_v = {point['gain'] / 1e9:.3f}")
    print(f"pump: 800 MHz point: {left * 1e15:.3f} fC left a cycle at the balance")
    spur = 20 * math.log10(abs(point["gain"]) * ripple / (2 * deck.REFERENCE_HZ))
    print(f"static_phase_error_ps = {zero * 1e12:.2f}")
    print(f"ripple_uv = {ripple * 1e6:.2f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"filter_r_kohm = {resistance / 1e3:.4f}")
    print(f"pump_gain_ua = {abs(slope) * 1e6:.3f}")
    print(f"icp_r_v = {abs(slope) * resistance:.4f}")

    # sign of the correction with the reference 1 ns ahead
    step_mv, cpu = results[2]
    cpu_total += cpu
    print(f"vctl_step_mv = {step_mv:.3f}")
    print(f"correction_sign = {int(np.sign(step_mv))}")
    print(f"cpu_s = {cpu_total:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
