"""Loop model values measured at the bench's corner"""

import json
import math
import re

import numpy as np
from scipy.optimize import least_squares

from eggtap import characterise, deck, ngspice, pump, waveform
from eggtap.search_rule import BANDS
from model import ChargeCurve, LoopParameters

WINDOW_V = 0.3
# the tuning curves' points either side of vmid; the model carries a curve past them along its end slopes
TUNING_SPAN_V = 0.3
# a sized window holds this many periods, so that it always holds two edges
WINDOW_PERIODS = 2.2
# the top may run this far below the line through the bottom and vmid, and the line
# never falls below TOP_FLOOR of vmid's frequency
TOP_MARGIN = 0.75
TOP_FLOOR = 0.25
# fixed windows at the top, two edges of each band at the slow corner, for a top that sized windows miss
TOP_WINDOWS_S = (9e-9, 18e-9)
SLOW_BANDS = range(4, 8)
# the near-lock slope and the lock run's start, the feedback edge 1 ns late
CHARGE_OFFSETS_S = [-10e-12, 10e-12, 1e-9]
# the charge curve at a lock point: the slope over the pump bench's balance probes, and I_cp to 1 ns
LOCK_CHARGE_OFFSETS_S = [-30e-12, 30e-12, 1e-9]
# tuning points either side of a lock point, and the periods of the target that each one averages
LOCK_STEP_V = 0.02
LOCK_PERIODS = 4
# the pump's compliance sweep: vctl forced from this far inside the rails in coarse steps, then
# in fine steps about each end of the window that the coarse points give, because every point
# of the sweep takes about 1500 Newton iterations
COMPLIANCE_EDGE_V = 0.1
COMPLIANCE_COARSE_V = 0.05
COMPLIANCE_STEP_V = 0.005
COMPLIANCE_SPAN_V = 0.06
# The window ends where the sink (up held) or the source (dn held) has lost 1% of its current
# at vmid. Both sides match within 0.1% at vmid, so within the window they stay matched
# within about 2%, which a 150 ps reset pulse turns into at most 3 ps of static phase error.
# Beyond it a cascode has left saturation and the current falls faster with every step.
COMPLIANCE_SHARE = 0.99
COMPLIANCE_SIDES = {"sink": (1, 0), "source": (0, 1)}
COMPLIANCE_SAVED = ["v(vctl)", "i(vforce)"]
PROBE_HZ = 1e6
PFD_FIRST_EDGE_S = 10e-9
PFD_CYCLES = 2
PFD_STEP_S = 10e-12
PFD_SAVED = ["v(ref)", "v(div_out)", "v(up)", "v(dn)"]
DIVIDER_HZ = 800e6
DIVIDER_RATIO = 16
DIVIDER_EDGE_S = 50e-12
DIVIDER_STEP_S = 10e-12
# the first output edge comes about five clock cycles after the reset is released
DIVIDER_CYCLES = 10
DIVIDER_SAVED = ["v(clk)", "v(out)", "v(xdiv.prescale)"]
# the lag runs' vctl step and the window after it; the first nanosecond after the kick is left out
LAG_STEP_V = -0.01
LAG_SETTLE_S = 1e-9
LAG_STEP_AT_S = 3e-9
LAG_WINDOW_S = 27e-9
LAG_SAVED = ["v(phase0)", "v(vctl)", "v(vbn)"]


# control window
def lower_curves(corner, folder, middle, bottom):
    """Frequency of every band at vmid and at the bottom of the window, side by side on the sweep's own windows.

    vmid's points give each N's band by the logic's rule, so they are read after the
    ring's start-up drift, as the loop, pump, phase and duty benches read them.
    """
    (centre, cpu), (low, cpu_low) = ngspice.side_by_side(
        lambda: characterise.band_frequencies(corner, folder, middle, characterise.windows(range(BANDS)),
                                              "model_tuning_mid"),
        lambda: band_sweep(corner, folder, bottom, characterise.windows(range(BANDS)), "model_tuning_low"))
    return centre, low, cpu + cpu_low


def top_curve(corner, folder, window, low, centre, report=print):
    """Frequency of every band at the top of the window, which runs from window[0] through vmid to window[2].

    The windows are sized from the straight line through the other two points, and
    the top runs again on fixed windows if a band there shows fewer than two edges.
    """
    bottom, middle, top = window
    estimate = top_estimate(low, centre, (top - middle) / (middle - bottom))
    try:
        return band_sweep(corner, folder, top, sized_windows(estimate), "model_tuning_high")
    except waveform.MeasurementError as error:
        report(f"model: top of the window: {error}; running it again on the fixed windows")
        fixed = [TOP_WINDOWS_S[band in SLOW_BANDS] for band in range(BANDS)]
        return band_sweep(corner, folder, top, fixed, "model_tuning_top")


def lock_tuning(corner, folder, band, vctl, target, name):
    """Settled frequencies of band LOCK_STEP_V either side of vctl, on the ring deck after its start-up drift.

    Both points run at once, each on its own core, on windows of LOCK_PERIODS periods of the target.
    """
    voltages = np.array([vctl - LOCK_STEP_V, vctl + LOCK_STEP_V])
    window = max(characterise.MEASURE_S, LOCK_PERIODS / target)
    runs = ngspice.side_by_side(*[
        lambda volts=volts, side=side: characterise.fixed_vctl(
            corner, folder, volts, [band], [window], f"{name}_{side}", characterise.SETTLED_START_S)
        for side, volts in zip(("below", "above"), voltages)])
    return voltages, np.array([found[0] for found, _ in runs]), sum(cpu for _, cpu in runs)


def lock_line(voltages, frequencies, target):
    """vctl at which the line through two tuning points reaches the target, its slope, and whether they bracket it.

    The slope must be negative, because the ring slows as vctl rises. Outside the two
    points the line is extended, to centre a second pair on the lock point.
    """
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if voltages.shape != (2,) or frequencies.shape != (2,):
        raise waveform.MeasurementError("a lock point needs two tuning points")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(frequencies))) or voltages[0] == voltages[1]:
        raise waveform.MeasurementError("the tuning points must be finite and at two voltages")
    if not math.isfinite(target) or target <= 0:
        raise waveform.MeasurementError(f"target {target!r} is not a positive frequency")
    gain = float((frequencies[1] - frequencies[0]) / (voltages[1] - voltages[0]))
    if not gain < 0:
        raise waveform.MeasurementError(f"the ring runs {frequencies[0] / 1e6:.2f} MHz at {voltages[0]:.3f} V and "
                                        f"{frequencies[1] / 1e6:.2f} MHz at {voltages[1]:.3f} V, not slower as "
                                        f"vctl rises")
    vctl = float(voltages[0] + (target - frequencies[0]) / gain)
    return vctl, gain, bool(frequencies.min() <= target <= frequencies.max())


def settled_lock(corner, folder, band, estimate, target, name, report=print):
    """vctl at which band reaches the target, K_vco there and the tuning points, from points about an estimate.

    The first pair runs LOCK_STEP_V either side of the estimate. Where it does not
    bracket the target, a second pair runs about the line through the first, and a
    second miss fails.
    """
    voltages, frequencies, cpu = lock_tuning(corner, folder, band, estimate, target, name)
    vctl, gain, bracketed = lock_line(voltages, frequencies, target)
    if not bracketed:
        report(f"model: {name}: the points about {estimate:.3f} V miss the target, "
               f"running them again about {vctl:.3f} V")
        voltages, frequencies, more = lock_tuning(corner, folder, band, vctl, target, f"{name}_again")
        cpu += more
        vctl, gain, bracketed = lock_line(voltages, frequencies, target)
        if not bracketed:
            raise waveform.MeasurementError(
                f"band {band}: the points at {voltages[0]:.3f} and {voltages[1]:.3f} V run at "
                f"{frequencies[0] / 1e6:.2f} and {frequencies[1] / 1e6:.2f} MHz and miss {target / 1e6:.1f} MHz")
    return {"vctl": vctl, "gain": gain, "voltages": voltages, "frequencies": frequencies, "cpu": cpu}


def band_sweep(corner, folder, volts, windows, name):
    """Frequency of every band at one vctl, each of the band search's groups of codes a deck of its own, side by side.

    No step of a group turns a band bit off, so none waits PLATE_SETTLE_S for the off
    plates. The first code of each deck is read during the ring's start-up drift,
    which these points, used only for the curves' shape and the lock points' estimates,
    can take.
    """
    return characterise.band_frequencies(corner, folder, volts, list(windows), name, start=characterise.START_S)


def sized_windows(frequencies):
    """Windows of WINDOW_PERIODS periods at each frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise waveform.MeasurementError("a window needs a positive frequency")
    return list(WINDOW_PERIODS / frequencies)


def top_estimate(low, centre, ratio=1.0):
    """Lowest frequency expected at the window's top, TOP_MARGIN of the line through the bottom and vmid.

    ratio is the top's distance above vmid over the bottom's distance below it.
    """
    low, centre = np.asarray(low, dtype=float), np.asarray(centre, dtype=float)
    return TOP_MARGIN * np.maximum(centre + ratio * (centre - low), TOP_FLOOR * centre)


# pump and detector
def drawn_charge(charge_into_vctl):
    """Charge drawn from vctl, the negated charge into the filter that the charge run counts."""
    return -np.asarray(charge_into_vctl, dtype=float)


def charge_table(offsets, charges):
    """Offsets and charges drawn from vctl sorted by offset, checked to rise with it."""
    offsets, charges = pump.probe_table(offsets, charges, 3, "the charge table")
    if offsets[0] >= 0 or offsets[-1] <= 0:
        raise waveform.MeasurementError("the charge table must hold offsets on both sides of zero")
    if np.any(np.diff(charges) <= 0):
        raise waveform.MeasurementError("the charge drawn from vctl must rise with the feedback edge's lag")
    return offsets, charges


def pump_current(offsets, charges):
    """DC pump current, the charge slope between the table's outermost points."""
    offsets, charges = charge_table(offsets, charges)
    return float((charges[-1] - charges[0]) / (offsets[-1] - offsets[0]))


def measure_charge(corner, folder, vctl, c1, c2, offsets=CHARGE_OFFSETS_S, report=print, at_once=True,
                   name="model_charge"):
    """Charge drawn from vctl per reference cycle at each offset, on the PFD and pump deck, counted on C1 and C2.

    The offsets run at once, each on its own core, or one after another without at_once.
    """
    def run(offset):
        label = f"{name}_{'lag' if offset > 0 else 'lead'}{abs(offset) * 1e12:.0f}ps"
        charge, _, _, cpu = pump.charge_run(corner, folder, vctl, offset, label, c1, c2)
        return float(drawn_charge(charge)), cpu

    runs = ngspice.side_by_side(*[lambda offset=offset: run(offset) for offset in offsets], at_once=at_once)
    charges, cpu_total = [charge for charge, _ in runs], sum(cpu for _, cpu in runs)
    for offset, (charge, cpu) in zip(offsets, runs):
        report(f"model: div {offset * 1e12:+.0f} ps behind ref: {charge * 1e15:+.3f} fC drawn, {cpu:.0f} s")
    offsets, charges = charge_table(offsets, charges)
    return offsets, charges, cpu_total


# pump compliance
def compliance_deck(corner, up, dn, name, ranges):
    """Bias cell and pump with up and dn held, vctl swept by a DC source over each (start, stop, step) of ranges.

    Each range writes its own table, name_0.txt, name_1.txt and so on.
    """
    vdd = corner.vdd
    nets = {port: port for port in ("vdd", "vss", "vmid", "ibias_cp", "ibias_buf", "up", "upb", "dn", "dnb",
                                    "vctl")}
    nets.update({f"ibias_trim{pair}": f"ibias_trim{pair}" for pair in range(4)})
    nets.update({"en": "vdd", "ibias": "ibias_cp"})
    lines = [f"EGGTAP pump compliance, up {up}, dn {dn}", corner.includes(), "",
             f"vdd vdd 0 {vdd}", "vss vss 0 0", "", "* pump inputs held"]
    for pin, bit in (("up", up), ("upb", 1 - up), ("dn", dn), ("dnb", 1 - dn)):
        lines += [f"v{pin} {pin}_drive 0 dc {deck.level(bit, vdd)}", f"r{pin} {pin}_drive {pin} {deck.SOURCE_OHM}"]
    lines += ["vforce vctl 0 dc 0.9", "", "* blocks as joined in the top level",
              deck.instance("bias", "xbias", nets), deck.instance("charge_pump", "xpump", nets),
              "* stand-in for the duty detector's bias input",
              "xdetector_bias ibias_buf ibias_buf vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 "
              "ad=2.32 as=2.32 pd=16.58 ps=16.58", "",
              ".options klu", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for index, (start, stop, step) in enumerate(ranges):
        lines += [f"dc vforce {start:.4f} {stop:.4f} {step:.4f}",
                  f"wrdata {name}_{index}.txt " + " ".join(COMPLIANCE_SAVED)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_columns(path, names):
    """Named columns of an ngspice wrdata file of a DC sweep, each finite."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            if not header:
                raise waveform.MeasurementError(f"{path} is empty")
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise waveform.MeasurementError(f"cannot read {path}: {error}") from error
    if data.size == 0 or data.shape[1] != len(header):
        raise waveform.MeasurementError(f"{path}: {len(header)} names for a table of shape {data.shape}")
    missing = [name for name in names if name not in header]
    if missing:
        raise waveform.MeasurementError(f"{path} has no column " + ", ".join(missing))
    if not np.all(np.isfinite(data)):
        raise waveform.MeasurementError(f"{path} holds values that are not finite")
    return {name: data[:, header.index(name)] for name in names}


def compliance_sweeps(corner, folder, ranges, label):
    """vctl over ranges, the current that the sink draws from vctl with up held and the one the source gives with dn held.

    The sink's and the source's decks run side by side.
    """
    def run(side):
        up, dn = COMPLIANCE_SIDES[side]
        name = f"{label}_{side}"
        _, cpu = ngspice.run(compliance_deck(corner, up, dn, name, ranges), folder, name)
        tables = [read_columns(folder / f"{name}_{index}.txt", COMPLIANCE_SAVED) for index in range(len(ranges))]
        return (np.concatenate([table["v(vctl)"] for table in tables]),
                np.concatenate([table["i(vforce)"] for table in tables]), cpu)

    (sink_v, sink_i, cpu_sink), (source_v, source_i, cpu_source) = ngspice.side_by_side(
        lambda: run("sink"), lambda: run("source"))
    if sink_v.shape != source_v.shape or not np.allclose(sink_v, source_v, rtol=0, atol=1e-6):
        raise waveform.MeasurementError("the sink and source sweeps ran at different vctl")

    # the forcing source takes the sourced current in at its positive node and gives the sunk one out
    return sink_v, -sink_i, source_i, cpu_sink + cpu_source


def merged_sweeps(*sweeps):
    """Points of several compliance sweeps in rising vctl, each vctl once."""
    vctl, sink, source = (np.concatenate([sweep[index] for sweep in sweeps]) for index in range(3))
    order = np.argsort(vctl, kind="stable")
    vctl, sink, source = vctl[order], sink[order], source[order]
    kept = np.concatenate([[True], np.diff(vctl) > 1e-6])
    return vctl[kept], sink[kept], source[kept]


def pump_compliance(corner, folder, middle):
    """vctl, the sink's and the source's currents from coarse steps between the rails and fine steps about the
    window's ends that the coarse points give, and the CPU."""
    low, high = COMPLIANCE_EDGE_V, corner.vdd - COMPLIANCE_EDGE_V
    *coarse, cpu = compliance_sweeps(corner, folder, [(low, high, COMPLIANCE_COARSE_V)], "model_compliance")
    bottom, top, _, _ = compliance_window(*coarse, middle)
    ranges = [(max(low, end - COMPLIANCE_SPAN_V), min(high, end + COMPLIANCE_SPAN_V), COMPLIANCE_STEP_V)
              for end in (bottom, top)]
    *fine, cpu_fine = compliance_sweeps(corner, folder, ranges, "model_compliance_fine")
    return (*merged_sweeps(coarse, fine), cpu + cpu_fine)


def compliance_window(vctl, sink, source, middle, share=COMPLIANCE_SHARE):
    """Window ends about vmid within which both the sink and the source give share of their current at vmid or more.

    vctl rises through the sweep; sink is the current drawn from vctl with up held and
    source the current given to it with dn held, each positive for a pump that works.
    Returns the bottom, the top and the side that sets each.
    """
    vctl, sink, source = (np.asarray(values, dtype=float) for values in (vctl, sink, source))
    if not (vctl.ndim == 1 and vctl.size >= 3 and vctl.shape == sink.shape == source.shape):
        raise waveform.MeasurementError("the compliance sweep needs three points or more of vctl, sink and source")
    if not (np.all(np.isfinite(vctl)) and np.all(np.isfinite(sink)) and np.all(np.isfinite(source))):
        raise waveform.MeasurementError("the compliance sweep holds a value that is not finite")
    if np.any(np.diff(vctl) <= 0):
        raise waveform.MeasurementError("vctl must rise through the compliance sweep")
    if not vctl[0] < middle < vctl[-1]:
        raise waveform.MeasurementError(f"vmid {middle:.3f} V lies outside the sweep")
    at_middle = {"sink": float(np.interp(middle, vctl, sink)), "source": float(np.interp(middle, vctl, source))}
    for side, current in at_middle.items():
        if not current > 0:
            raise waveform.MeasurementError(f"the pump's {side} gives {current * 1e6:+.3f} uA at vmid, "
                                            f"so it does not pull vctl the way its input asks")
    shares = {"sink": sink / at_middle["sink"], "source": source / at_middle["source"]}
    least = np.minimum(shares["sink"], shares["source"]) - share
    inside = least >= 0
    centre = int(np.searchsorted(vctl, middle))
    if not (inside[centre - 1] and inside[centre]):
        raise waveform.MeasurementError("the pump falls below its share of current next to vmid")

    def end(indices):
        for index in indices:
            if not inside[index]:
                return index
        raise waveform.MeasurementError(f"the pump keeps {share:.0%} of its current to the sweep's end, "
                                        f"so the sweep does not show its compliance")

    ends = []
    for outside, step in ((end(range(centre - 1, -1, -1)), 1), (end(range(centre, vctl.size)), -1)):
        kept = outside + step
        fraction = least[kept] / (least[kept] - least[outside])
        volts = float(vctl[kept] + fraction * (vctl[outside] - vctl[kept]))
        side = min(shares, key=lambda name: shares[name][outside])
        ends += [volts, side]
    return ends[0], ends[2], ends[1], ends[3]


def lock_values(offsets, charges, fit):
    """I_cp, the charge gain and the lag of one lock point, from its charge table and lag fit."""
    offsets, charges = charge_table(offsets, charges)
    icp = pump_current(offsets, charges)
    return {"offsets": offsets, "charges": charges, "icp": icp,
            "charge_gain": ChargeCurve(offsets, charges, icp).gain(), "lag": fit, "lag_s": fit["lag_s"],
            "direct_share": fit["direct_share"]}


# filter devices
def subcircuit_lines(netlist, name):
    """Device lines of one subcircuit in a netlist, continuation lines joined."""
    match = re.search(rf"^\.subckt\s+{name}\b.*?$(.*?)^\.ends", netlist, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise ngspice.SimulationError(f"the netlist has no subcircuit {name}")
    lines = []
    for line in match.group(1).splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def filter_devices(netlist):
    """The filter's resistor and capacitor lines, grouped as R, C1 and C2 by the nets they join."""
    groups = {"r": [], "c1": [], "c2": []}
    for line in subcircuit_lines(netlist, "loop_filter"):
        fields = line.split()
        model = next((field for field in fields[1:] if "res_" in field or "cap_" in field), None)
        if model is None:
            continue
        nets = fields[1:fields.index(model)]
        if "res_" in model and {"vctl", "rz"} <= set(nets):
            groups["r"].append(fields)
        elif "cap_" in model and set(nets) == {"rz", "vss"}:
            groups["c1"].append(fields)
        elif "cap_" in model and set(nets) == {"vctl", "vss"}:
            groups["c2"].append(fields)
    for group, lines in groups.items():
        if not lines:
            raise ngspice.SimulationError(f"the loop filter has no device for {group}")
    return groups


def probe_lines(group, fields_list):
    """The group's devices between its own probe node and ground, each line as in the filter."""
    lines = []
    for index, fields in enumerate(fields_list):
        model = next(field for field in fields[1:] if "res_" in field or "cap_" in field)
        nets = fields[1:fields.index(model)]
        joined = {"vctl": f"probe_{group}", "rz": f"probe_{group}", "vss": "0"}
        if group == "r":
            joined["rz"] = "0"
        mapped = " ".join(joined.get(net, net) for net in nets)
        lines.append(f"x{group}{index} {mapped} " + " ".join(fields[fields.index(model):]))
    return lines


def filter_values(corner, folder, name="model_filter"):
    """R from an operating point, C1 and C2 from an AC run, of the filter's own device lines."""
    groups = filter_devices(corner.netlist.read_text())
    text = [f"EGGTAP loop filter devices at {corner.name}", f".include {corner.header}",
            "vr probe_r 0 dc 1", "vc1 probe_c1 0 dc 0 ac 1", "vc2 probe_c2 0 dc 0 ac 1"]
    for group, lines in groups.items():
        text += probe_lines(group, lines)
    text += [".control", "op", "let filter_r = -1 / i(vr)", "print filter_r", f"ac lin 1 {PROBE_HZ} {PROBE_HZ}",
             f"let filter_c1 = imag(-i(vc1)) / (2 * pi * {PROBE_HZ})", "print filter_c1",
             f"let filter_c2 = imag(-i(vc2)) / (2 * pi * {PROBE_HZ})", "print filter_c2", ".endc", ".end"]
    log, cpu = ngspice.run("\n".join(text) + "\n", folder, name)
    r, c1, c2 = (ngspice.figure(log, f"filter_{group}") for group in ("r", "c1", "c2"))
    for group, value in (("R", r), ("C1", c1), ("C2", c2)):
        if not math.isfinite(value) or value <= 0:
            raise waveform.MeasurementError(f"filter {group} measured as {value!r}")
    return r, c1, c2, cpu


# PFD timing
def pfd_timing(corner, folder, vctl):
    """Reset pulse and input-to-output delay of the PFD with ref and div aligned, from the last compare."""
    levels, cpu_levels = pump.vctl_levels(corner, folder, vctl, "model_pfd_levels")
    core = deck.LoopCore(corner, "EGGTAP PFD reset pulse and delay, ref and div aligned")
    core.hold_vctl_load(levels)
    core.clock("reference", "ref", PFD_FIRST_EDGE_S)
    core.clock("feedback", "div_out", PFD_FIRST_EDGE_S)
    core.enable_pfd(PFD_FIRST_EDGE_S - 3e-9)
    for node in characterise.VCTL_NODES:
        core.initial[node.replace("xchip.", "")] = vctl
    stop = PFD_FIRST_EDGE_S + (PFD_CYCLES - 0.5) / deck.REFERENCE_HZ
    log, cpu = ngspice.run(core.text(stop, PFD_STEP_S, PFD_SAVED, "model_pfd.txt"), folder, "model_pfd")
    table = waveform.read_table(folder / "model_pfd.txt", PFD_SAVED)
    reset, delay = pulse_timing(table, corner.vdd / 2)
    return reset, delay, cpu_levels + cpu


def pulse_timing(table, threshold):
    """Overlap of the last UP and DN pulses, and the mean delay from each input edge to its output."""
    edges = {name: waveform.rising_edges(table["time"], table[f"v({name})"], threshold)
             for name in ("ref", "div_out", "up", "dn")}
    falls = {name: waveform.falling_edges(table["time"], table[f"v({name})"], threshold) for name in ("up", "dn")}
    if min(edges[name].size for name in edges) == 0:
        raise waveform.MeasurementError("the PFD run has an input or output without a rising edge")
    start = max(edges["ref"][-1], edges["div_out"][-1])
    rises = [edges[name][edges[name] >= start - 0.5e-9] for name in ("up", "dn")]
    ends = [falls[name][falls[name] > start] for name in ("up", "dn")]
    if min(rises[0].size, rises[1].size, ends[0].size, ends[1].size) == 0:
        raise waveform.MeasurementError("the PFD gave no full UP and DN pulse at the last compare")
    reset = min(ends[0][0], ends[1][0]) - max(rises[0][0], rises[1][0])
    delay = 0.5 * ((rises[0][0] - edges["ref"][-1]) + (rises[1][0] - edges["div_out"][-1]))
    if not 0 < reset < 2e-9 or not 0 <= delay < 2e-9:
        raise waveform.MeasurementError(f"PFD reset {reset:.3e} s or delay {delay:.3e} s is not a pulse")
    return float(reset), float(delay)


# divider timing
def divider_deck(corner, output):
    """The divider at N = 16 clocked at 800 MHz through kit inverters, its output on a PFD input."""
    vdd = corner.vdd
    period = 1 / DIVIDER_HZ
    release = 4 * period
    stop = release + DIVIDER_CYCLES * period
    select = DIVIDER_RATIO - 10
    lines = [f"EGGTAP divider delay at {DIVIDER_HZ / 1e6:.0f} MHz, N = {DIVIDER_RATIO}", corner.includes(), "",
             f"vdd vdd 0 {vdd}", "vss vss 0 0",
             f"vclk clk_source 0 pulse(0 {vdd} 0 {DIVIDER_EDGE_S} {DIVIDER_EDGE_S} "
             f"{period / 2 - DIVIDER_EDGE_S:.6e} {period:.6e})",
             "xclk1 clk_source vss vss vdd vdd clk_bar sky130_fd_sc_hd__inv_2",
             "xclk2 clk_bar vss vss vdd vdd clk sky130_fd_sc_hd__inv_4",
             f"vrstb rstb 0 pwl(0 0 {release:.4e} 0 {release + deck.EDGE_S:.4e} {vdd})"]
    for bit in range(3):
        lines.append(f"vnsel{bit} nsel{bit} 0 {vdd if (select >> bit) & 1 else 0}")
    lines += ["xdiv clk nsel2 nsel1 nsel0 rstb out vdd vss divider",
              "xpfd_load vss out vss load_up load_upb load_dn load_dnb vdd vss pfd"]
    lines += [f"cw_out out vss {farads}" for farads in deck.top_wires({"div_out"}).values()]
    lines += deck.transient({}, DIVIDER_SAVED, stop, DIVIDER_STEP_S, output)
    return "\n".join(lines) + "\n"


def divider_delay(corner, folder):
    """Delay from the clock edge that launches the divider's output to its rising edge."""
    log, cpu = ngspice.run(divider_deck(corner, "model_divider.txt"), folder, "model_divider")
    table = waveform.read_table(folder / "model_divider.txt", DIVIDER_SAVED)
    return launch_delay(table, corner.vdd / 2), cpu


def launch_delay(table, threshold):
    """Last output edge less the last clock edge at or before the prescaler's fall that launched it."""
    clock = waveform.rising_edges(table["time"], table["v(clk)"], threshold)
    output = waveform.rising_edges(table["time"], table["v(out)"], threshold)
    falls = waveform.falling_edges(table["time"], table["v(xdiv.prescale)"], threshold)
    if output.size == 0:
        raise waveform.MeasurementError("the divider gave no output edge")
    launching = falls[(falls > output[-1] - 1e-9) & (falls <= output[-1] + 1e-9)]
    if launching.size == 0:
        raise waveform.MeasurementError("no prescaler fall next to the divider's last output edge")
    before = clock[clock <= launching[0]]
    if before.size == 0:
        raise waveform.MeasurementError("no clock edge before the prescaler's fall")
    return float(output[-1] - before[-1])


# replica bias lag
def lag_summary(fit):
    """One line on the lag fit, with the single pole beside it."""
    return (f"ring lag {fit['lag_s'] * 1e9:.2f} ns with {fit['direct_share']:.2f} of the step at once "
            f"(RMS {100 * fit['rms']:.1f}% of the step), single pole {fit['single_lag_s'] * 1e9:.2f} ns "
            f"(RMS {100 * fit['single_rms']:.1f}%), {fit['change_hz'] / 1e6:+.2f} MHz over {fit['periods']} periods")


def lag_deck(corner, band, vctl, step_v, output):
    """The ring deck with pair 0's whole phase buffer, held at band and vctl, vctl stepped by step_v once the ring has started.

    The lag is read at phase 0, which the divider sees, after the phase buffer: read at
    the ring's nodes on the ring deck it came out 14% longer at the loop's lock point at
    fast (4.40 against 3.87 ns), and the model's agreement with the settling run from
    50 ps moved from 15.0% to 18.3% at typical (the note on the ring deck). Pairs 1 to 3
    need only their input stages there: at fast, N = 10's and N = 16's lock points gave
    5.44 and 4.54 ns against 5.57 and 4.26 ns on the oscillator deck, for a third of its CPU.
    """
    bench = deck.PhaseZero(corner, f"EGGTAP ring frequency after a {step_v * 1e3:.0f} mV vctl step, "
                                          f"band {band} at {vctl:.4f} V")
    characterise.hold_codes(bench, band)
    bench.drive_vctl([(0.0, vctl), (LAG_STEP_AT_S, vctl), (LAG_STEP_AT_S + deck.EDGE_S, vctl + step_v)])
    bench.kick(characterise.RING_KICK)
    bench.save(*LAG_SAVED)
    return bench.text(LAG_STEP_AT_S + LAG_WINDOW_S, characterise.FREQUENCY_STEP_S, output)


def replica_lag(corner, folder, band, vctl, name="model_lag", at_once=True):
    """Fit of the ring's frequency after a small vctl step, against a run without the step, and the CPU.

    The ring's frequency still drifts for tens of nanoseconds after the kick, so the
    step's response is read as the difference from the same deck left unstepped. The
    two runs go at once, each on its own core, or one after the other without at_once.
    """
    def run(label, step_v):
        _, cpu = ngspice.run(lag_deck(corner, band, vctl, step_v, f"{name}_{label}.txt"), folder, f"{name}_{label}")
        table = waveform.read_table(folder / f"{name}_{label}.txt", LAG_SAVED)
        return waveform.rising_edges(table["time"], table["v(phase0)"], corner.vdd / 2), cpu

    (still, cpu_still), (stepped, cpu_step) = ngspice.side_by_side(lambda: run("still", 0.0),
                                                                  lambda: run("step", LAG_STEP_V), at_once=at_once)
    return fit_lag(still, stepped, LAG_STEP_AT_S + deck.EDGE_S / 2), cpu_still + cpu_step


def lagged_mean(starts, ends, step, change, tau, direct=0.0):
    """Mean frequency change over each period when a share direct follows the step at once and the rest with tau."""
    starts, ends = np.asarray(starts, dtype=float), np.asarray(ends, dtype=float)
    early = np.clip(starts - step, 0.0, None)
    late = np.clip(ends - step, 0.0, None)
    settled = late - early - tau * (np.exp(-early / tau) - np.exp(-late / tau))
    return change * (direct * (late - early) + (1 - direct) * settled) / (ends - starts)


def step_response(still, stepped, settle_s=LAG_SETTLE_S):
    """Period starts and ends of the stepped run and the frequency change over each against the still run."""
    still, stepped = np.asarray(still, dtype=float), np.asarray(stepped, dtype=float)
    stepped = stepped[(stepped >= settle_s) & (stepped <= still[-1])]
    if stepped.size < 3 or still.size < 3:
        raise waveform.MeasurementError("the lag runs hold too few edges")
    starts, ends = stepped[:-1], stepped[1:]
    cycles = np.interp(stepped, still, np.arange(still.size))
    return starts, ends, (1 - np.diff(cycles)) / (ends - starts)


def fit_lag(still, stepped, step, settle_s=LAG_SETTLE_S):
    """First-order lag of the ring's frequency behind a vctl step, as one pole and as one pole with a direct share.

    Returns the settled change, the single pole's time constant, the time constant and
    direct share of the fit with both, and each fit's RMS residual over the change.
    """
    starts, ends, change = step_response(still, stepped, settle_s)

    # drop the period that holds the step, because the phase buffer delays the edges that bound it
    keep = (ends <= step) | (starts >= step)
    starts, ends, change = starts[keep], ends[keep], change[keep]
    if np.count_nonzero(starts >= step) < 8:
        raise waveform.MeasurementError(f"the lag run has {np.count_nonzero(starts >= step)} periods after the step")
    settled = float(np.mean(change[starts >= step + 0.75 * (ends[-1] - step)]))
    if abs(settled) < 1e5:
        raise waveform.MeasurementError(f"the vctl step moved the ring by {settled:.3g} Hz")

    def misfit(values, direct):
        return (lagged_mean(starts, ends, step, values[0] * settled, values[1] * 1e-9,
                            values[2] if direct else 0.0) - change) / abs(settled)

    single = least_squares(lambda values: misfit(values, False), [1.0, 5.0],
                           bounds=([0.5, 1e-3], [2.0, 1e3]))
    double = least_squares(lambda values: misfit(values, True), [single.x[0], single.x[1], 0.0],
                           bounds=([0.5, 1e-3, -1.0], [2.0, 1e3, 1.0]))
    if not (single.success and double.success):
        raise waveform.MeasurementError("the lag fit did not converge")
    return {"change_hz": float(double.x[0] * settled), "single_lag_s": float(single.x[1] * 1e-9),
            "single_rms": float(np.sqrt(np.mean(single.fun ** 2))), "lag_s": float(double.x[1] * 1e-9),
            "direct_share": float(double.x[2]), "rms": float(np.sqrt(np.mean(double.fun ** 2))),
            "periods": int(np.count_nonzero(starts >= step))}


# model values
def parameters(middle, voltages, curves, r, c1, c2, offsets, charges, reset_s, pfd_delay_s, divider_delay_s,
               lag=None, window=None, *, vctl_load):
    """LoopParameters from the measured values, I_cp from the charge table's outer points, no lag without a fit.

    window is the pair of measured window ends, or None for vmid plus and minus WINDOW_V.
    c2 is the filter's own C2 and vctl_load the gates that the ring and the replica bias
    put on vctl, which the model's C2 takes. The charge runs count the charge into
    those gates, so the charge table is the pump's own and holds no share of the load.
    """
    if not isinstance(vctl_load, (int, float, np.floating)) or not math.isfinite(vctl_load) or vctl_load <= 0:
        raise waveform.MeasurementError(f"the gates on vctl of {vctl_load!r} F are not a capacitance")
    bands = [(voltages, curve) for curve in curves]
    lag = lag or {"lag_s": 0.0, "direct_share": 0.0}
    bottom, top = (None, None) if window is None else window
    return LoopParameters(icp=pump_current(offsets, charges), r=r, c1=c1, c2=c2 + vctl_load, bands=bands,
                          charge=(offsets, charges), vmid=middle, window=WINDOW_V, reset_s=reset_s,
                          pfd_delay_s=pfd_delay_s, divider_delay_s=divider_delay_s, lag_s=lag["lag_s"],
                          direct_share=lag["direct_share"], bottom=bottom, top=top)


def lock_fit(voltages, frequencies, vctl):
    """Coefficients of the quadratic fit of a tuning curve in the offset from vctl, highest power first."""
    return np.polyfit(np.asarray(voltages, dtype=float) - vctl, np.asarray(frequencies, dtype=float), 2)


def fitted_band(voltages, frequencies, vctl, points=13):
    """Tuning points across the measured vctl span from the quadratic fit about vctl that the settling run uses."""
    coefficients = lock_fit(voltages, frequencies, vctl)
    grid = np.linspace(min(voltages), max(voltages), points)
    return grid, np.polyval(coefficients, grid - vctl)


def parameter_fields(loop_parameters):
    """LoopParameters fields as plain numbers and lists, each band a pair of vctl and frequency lists."""
    fields = {name: float(getattr(loop_parameters, name)) for name in
              ("icp", "r", "c1", "c2", "vmid", "window", "reset_s", "pfd_delay_s", "divider_delay_s", "lag_s",
               "direct_share", "bottom", "top")}
    fields["bands"] = [[np.asarray(volts, dtype=float).tolist(), np.asarray(hz, dtype=float).tolist()]
                       for volts, hz in loop_parameters.bands]
    if loop_parameters.charge is not None:
        fields["charge"] = [np.asarray(row, dtype=float).tolist() for row in loop_parameters.charge]
    return fields


def write_parameters(loop_parameters, path):
    """Write the loop values as the JSON file that the logic bench reads."""
    path.write_text(json.dumps(parameter_fields(loop_parameters), indent=1) + "\n")
    return path


def failure_count(output, returncode):
    """The logic bench's last 'failures = N', refused when it is missing or the bench exited non-zero."""
    found = re.findall(r"^failures = (\d+)\s*$", output, re.MULTILINE)
    if returncode != 0 or not found:
        raise waveform.MeasurementError(f"the logic bench exited {returncode} and printed "
                                        f"{'no' if not found else 'a'} failure count")
    return int(found[-1])
