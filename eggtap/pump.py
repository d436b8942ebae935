"""PFD and pump charge runs"""

import math
import threading

import numpy as np

from eggtap import characterise, deck, ngspice, waveform

# The charge is counted on both capacitors, C2 at vctl and C1 at the zero node, so it holds
# from the first cycle: vctl alone is still redistributing through R at the seventh (note on
# the pump's charge count). Two cycles settle the PFD and pump and one is measured: on the
# 66 balances of the CI run of commit 068342e, the third cycle alone gave every zero within
# 0.004 ps and every pump current within 0.8% of the mean of the third and fourth.
SETTLE_CYCLES = 2
MEASURE_CYCLES = 1
# the run stops this long after the reference edge that closes the measured cycle
LAST_EDGE_AFTER_S = 1e-9
FIRST_EDGE_S = 10e-9
PERIOD_S = 1 / deck.REFERENCE_HZ
STEP_S = 10e-12
LOAD_CURRENT = f"i({deck.LoopCore.LOAD_PROBE})"
SAVED = ["v(vctl)", "v(ref)", "v(div_out)", "v(xfilter.rz)", LOAD_CURRENT]
# the counting instants sit this far ahead of the reference edges, before the pulses
COUNT_AHEAD_S = 0.5e-9
LOAD_PROBE_HZ = 1e6


# The held nets take the cells' own DC operating point at the run's vctl. There the
# replica bias sits where it holds in lock, and the ring rests at its balanced point,
# where each load carries half its tail current, so every ring node sits in the middle
# of its swing from vdd down to vctl, the mean level of its oscillation.
_LEVELS = {}
_LEVELS_GUARD = threading.Lock()


def vctl_levels(corner, folder, vctl, name):
    """Levels of the stand-in's held nets on vctl, by port, from the ring's and replica bias's operating point.

    Every charge run at one vctl holds the same levels, so the operating point runs once
    for each corner's netlist and vctl in a bench, and a later call costs no CPU.
    """
    key = (str(corner.netlist), str(corner.header), corner.vdd, corner.temp, f"{vctl:.6f}")
    with _LEVELS_GUARD:
        entry = _LEVELS.setdefault(key, {"guard": threading.Lock()})
    with entry["guard"]:
        if "levels" in entry:
            return dict(entry["levels"]), 0.0
        _, held = deck.vctl_load_file(corner)
        log, cpu = ngspice.run(deck.vctl_levels_deck(corner, vctl, held), folder, name)
        levels = {port: ngspice.figure(log, f"v({deck.held_node(cell, net)})") for cell, net, port in held}
        for port, volts in levels.items():
            if not -0.1 <= volts <= corner.vdd + 0.1:
                raise waveform.MeasurementError(f"{name}: {port} sits at {volts:.4f} V, outside the rails")
        entry["levels"] = levels
        return dict(levels), cpu


def vctl_load_capacitance(corner, folder, vctl, levels, name):
    """Capacitance of the stand-in on vctl from an AC run at vctl with its nets at their levels."""
    text = [f"EGGTAP gates on vctl at {vctl:.4f} V", corner.includes(), "",
            f"vdd vdd 0 {corner.vdd}", "vss vss 0 0", f"vvctl vctl 0 dc {vctl:.6f} ac 1"]
    text += deck.vctl_load_lines(corner, levels, "vctl")
    text += [".control", f"ac lin 1 {LOAD_PROBE_HZ} {LOAD_PROBE_HZ}",
             f"let vctl_load = imag(-i(vvctl)) / (2 * pi * {LOAD_PROBE_HZ})", "print vctl_load", ".endc", ".end"]
    log, cpu = ngspice.run("\n".join(text) + "\n", folder, name)
    farads = ngspice.figure(log, "vctl_load")
    if not math.isfinite(farads) or farads <= 0:
        raise waveform.MeasurementError(f"{name}: the gates on vctl measured as {farads!r} F")
    return farads, cpu


def vctl_load(corner, folder, vctl, name):
    """Levels of the stand-in at vctl, its capacitance there and the CPU of both runs."""
    levels, cpu_levels = vctl_levels(corner, folder, vctl, f"{name}_levels")
    farads, cpu = vctl_load_capacitance(corner, folder, vctl, levels, name)
    return levels, farads, cpu_levels + cpu


def pump_deck(corner, vctl, offset, output, levels):
    """PFD, pump, filter and bias with ref and div from sources; div lags ref by offset.

    levels holds the stand-in's nets on vctl.
    """
    core = deck.LoopCore(corner, f"EGGTAP PFD and pump at vctl {vctl:.3f} V, div {offset * 1e12:.1f} ps behind ref")
    core.hold_vctl_load(levels)
    core.clock("reference", "ref", FIRST_EDGE_S)
    core.clock("feedback", "div_out", FIRST_EDGE_S + offset)
    core.enable_pfd(FIRST_EDGE_S - 3e-9)
    for node in characterise.VCTL_NODES:
        core.initial[node.replace("xchip.", "")] = vctl
    stop = FIRST_EDGE_S + (SETTLE_CYCLES + MEASURE_CYCLES) * PERIOD_S + LAST_EDGE_AFTER_S
    return core.text(stop, STEP_S, SAVED, output)


def charge_run(corner, folder, vctl, offset, name, c1, c2):
    """Net charge per reference cycle into vctl, the ripple fundamental at vctl, and the table.

    The charge is counted on the filter's C1 and C2 and on the gates that load vctl,
    so that it is the pump's own. c2 is the filter's own C2, without that load.
    """
    levels, cpu_levels = vctl_levels(corner, folder, vctl, f"{name}_levels")
    log, cpu = ngspice.run(pump_deck(corner, vctl, offset, f"{name}.txt", levels), folder, name)
    table = waveform.read_table(folder / f"{name}.txt", SAVED)
    try:
        charge, ripple = cycle_charge(table, corner.vdd, c1, c2)
    except waveform.MeasurementError as error:
        raise waveform.MeasurementError(f"{name}: {error}") from None
    return charge, ripple, table, cpu_levels + cpu


def cycle_charge(table, vdd, c1, c2):
    """Charge into the filter and the gates on vctl over the measured cycle, and the ripple fundamental at vctl."""
    reference = waveform.rising_edges(table["time"], table["v(ref)"], vdd / 2)
    if reference.size < SETTLE_CYCLES + MEASURE_CYCLES + 1:
        raise waveform.MeasurementError(f"{reference.size} reference edges")
    instants = reference[SETTLE_CYCLES:SETTLE_CYCLES + MEASURE_CYCLES + 1] - COUNT_AHEAD_S
    charge = (filter_charge(table, instants, c1, c2) + load_charge(table, instants)) / MEASURE_CYCLES
    ripple = waveform.fundamental(table["time"], table["v(vctl)"], deck.REFERENCE_HZ, instants[-2])
    return charge, ripple


def filter_charge(table, instants, c1, c2):
    """Charge that entered the filter between the first and last instant, on both capacitors."""
    for name, value in (("C1", c1), ("C2", c2)):
        if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value) or value <= 0:
            raise waveform.MeasurementError(f"filter {name} of {value!r} is not a capacitance")
    vctl = waveform.samples_at(table["time"], table["v(vctl)"], instants[[0, -1]])
    zero = waveform.samples_at(table["time"], table["v(xfilter.rz)"], instants[[0, -1]])
    return float(c2 * (vctl[1] - vctl[0]) + c1 * (zero[1] - zero[0]))


def load_charge(table, instants):
    """Charge into the gates on vctl between the first and last instant, from the stand-in's probe current."""
    time = np.asarray(table["time"], dtype=float)
    start, stop = float(instants[0]), float(instants[-1])
    if not time[0] <= start < stop <= time[-1]:
        raise waveform.MeasurementError("the load's counting instants lie outside the run")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    current = np.interp(grid, time, np.asarray(table[LOAD_CURRENT], dtype=float))
    return float(np.trapezoid(current, grid))


def probe_table(offsets, charges, least, name):
    """Offsets and charges as arrays sorted by offset, at least least matching finite pairs with no offset twice."""
    try:
        offsets = np.asarray(offsets, dtype=float).ravel()
        charges = np.asarray(charges, dtype=float).ravel()
    except (TypeError, ValueError):
        raise waveform.MeasurementError(f"{name} needs numbers for its probes") from None
    if offsets.size != charges.size or offsets.size < least:
        raise waveform.MeasurementError(f"{name} needs {least} matching probes or more, "
                                        f"got {offsets.size} offsets and {charges.size} charges")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise waveform.MeasurementError(f"a probe of {name} is not finite")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise waveform.MeasurementError(f"{name} repeats a probe offset")
    return offsets, charges


def balance(offsets, charges):
    """Offset of div behind ref at which the line through the probes gives no charge, and the pump gain.

    A feedback edge that lags sets UP, which sinks current from vctl, so the charge
    into vctl must fall from each probe to the next later one. A pump that corrects
    the wrong way has the same zero with the other slope, and is refused here.
    """
    offsets, charges = probe_table(offsets, charges, 2, "the balance")

    # refuse a charge that does not fall as the feedback edge lags
    rising = np.nonzero(np.diff(charges) >= 0)[0]
    if rising.size:
        index = int(rising[0])
        raise waveform.MeasurementError(
            f"the charge into vctl does not fall as the feedback edge lags ({charges[index] * 1e15:+.4f} fC at "
            f"{offsets[index] * 1e12:+.1f} ps, {charges[index + 1] * 1e15:+.4f} fC at "
            f"{offsets[index + 1] * 1e12:+.1f} ps), so the pump corrects the wrong way")

    slope, intercept = np.polyfit(offsets, charges, 1)
    return float(-intercept / slope), float(-slope)


def spur_dbc(gain_hz_per_v, ripple_v, reference_hz=deck.REFERENCE_HZ):
    """Reference sideband of the ring, over its carrier, from the ripple fundamental at vctl and K_vco."""
    for name, value in (("K_vco", gain_hz_per_v), ("ripple", ripple_v), ("reference", reference_hz)):
        if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
            raise waveform.MeasurementError(f"the spur needs a finite {name}, got {value!r}")
    if gain_hz_per_v == 0 or ripple_v <= 0 or reference_hz <= 0:
        raise waveform.MeasurementError(f"the spur needs a K_vco, ripple and reference above zero, got "
                                        f"{gain_hz_per_v!r} Hz/V, {ripple_v!r} V and {reference_hz!r} Hz")
    return 20 * math.log10(abs(gain_hz_per_v) * ripple_v / (2 * reference_hz))


def lead_step(table, vdd, before=0.2e-9, after=3e-9):
    """Change of vctl in volts across the first reference edge, negative for a pump that corrects the right way."""
    reference = waveform.rising_edges(table["time"], table["v(ref)"], vdd / 2)
    if reference.size == 0:
        raise waveform.MeasurementError("the lead run has no reference edge")
    return waveform.change_across(table["time"], table["v(vctl)"], reference[0], before, after)
