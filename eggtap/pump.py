"""PFD and pump charge runs"""

import math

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
SAVED = ["v(vctl)", "v(ref)", "v(div_out)", "v(xfilter.rz)"]
# the counting instants sit this far ahead of the reference edges, before the pulses
COUNT_AHEAD_S = 0.5e-9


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


def charge_run(corner, folder, vctl, offset, name, c1, c2):
    """Net charge per reference cycle into the filter of C1 and C2, the ripple fundamental at vctl, and the table."""
    log, cpu = ngspice.run(pump_deck(corner, vctl, offset, f"{name}.txt"), folder, name)
    table = waveform.read_table(folder / f"{name}.txt", SAVED)
    try:
        charge, ripple = cycle_charge(table, corner.vdd, c1, c2)
    except waveform.MeasurementError as error:
        raise waveform.MeasurementError(f"{name}: {error}") from None
    return charge, ripple, table, cpu


def cycle_charge(table, vdd, c1, c2):
    """Charge into the filter over the measured cycle, and the ripple fundamental at vctl over it."""
    reference = waveform.rising_edges(table["time"], table["v(ref)"], vdd / 2)
    if reference.size < SETTLE_CYCLES + MEASURE_CYCLES + 1:
        raise waveform.MeasurementError(f"{reference.size} reference edges")
    instants = reference[SETTLE_CYCLES:SETTLE_CYCLES + MEASURE_CYCLES + 1] - COUNT_AHEAD_S
    charge = filter_charge(table, instants, c1, c2) / MEASURE_CYCLES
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
