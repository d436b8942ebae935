"""Testbench decks around the EGGTAP top level"""

import re
from pathlib import Path

from eggtap import loads, ngspice
from eggtap.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "spice" / "eggtap.spice"
REFERENCE_HZ = 50e6
PHASE_WIRE_F = 50e-15
SAMPLERS_PER_PHASE = 4
EDGE_S = 100e-12
SOURCE_OHM = 200
INPUT_STAGE = "phase_buffer_input"


def top_wires(nets):
    """Estimated wire loads of the top level on the given nets, read from the top netlist."""
    wires = {}
    for line in TOP.read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].lower().startswith("cw_") and fields[1] in nets:
            wires[fields[1]] = fields[3]
    return wires


def transient(initial, saved, stop, max_step, output, guesses=None):
    """Initial conditions, guesses for the operating point, a trap transient and the saved vectors written to output."""
    lines = []
    if initial:
        lines.append(".ic " + " ".join(f"v({node})={volts:.4f}" for node, volts in initial.items()))
    guessed = [(node, volts) for node, volts in (guesses or {}).items() if node not in initial]
    for first in range(0, len(guessed), 8):
        lines.append(".nodeset " + " ".join(f"v({node})={volts:.6g}" for node, volts in guessed[first:first + 8]))
    lines.append(".options method=trap klu")
    if saved:
        lines.append(".save " + " ".join(saved))
    lines += [f".tran {max_step / 5:.3e} {stop:.6e} 0 {max_step:.3e}",
              ".control", "run", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"wrdata {output} " + " ".join(saved), ".endc", ".end"]
    return lines


def level(bit, vdd):
    """Logic level of one bit."""
    return vdd if bit else 0.0


def bits(value, width):
    """Bits of value, most significant first."""
    return [(value >> index) & 1 for index in reversed(range(width))]


def ports(cell):
    """Port names of a cell, in order, from its own netlist."""
    text = (ROOT / "spice" / f"{cell}.spice").read_text()
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$((?:\n\+.*$)*)", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise SimulationError(f"spice/{cell}.spice has no subcircuit {cell}")
    return (match.group(1) + " " + match.group(2).replace("+", " ")).split()


def instance(cell, name, nets):
    """Instance line of a cell with each port's net looked up by port name."""
    missing = [port for port in ports(cell) if port not in nets]
    if missing:
        raise SimulationError(f"{name}: no net for port " + ", ".join(missing) + f" of {cell}")
    return f"{name} " + " ".join(nets[port] for port in ports(cell)) + f" {cell}"


class Deck:
    """Controls, bench sources, initial conditions and saved vectors of a transistor deck."""

    RING = "xchip.xring"

    def __init__(self, corner, title):
        self.corner = corner
        self.title = title
        self.lines = []
        self.controls = {}
        self.initial = {}
        # operating-point guesses, such as another run's initial solution of the same deck
        self.guesses = {}
        self.saved = []

    def control(self, pin, value):
        """Hold a control pin at 0 or 1."""
        self.controls[pin] = f"dc {level(value, self.corner.vdd)}"

    def step(self, pin, steps):
        """Drive a control pin through (time, bit) steps with real edges."""
        points = []
        previous = None
        for time, bit in steps:
            volts = level(bit, self.corner.vdd)
            if previous is not None:
                points.append(f"{time:.4e} {previous}")
            points.append(f"{time + EDGE_S:.4e} {volts}")
            previous = volts
        first = level(steps[0][1], self.corner.vdd)
        self.controls[pin] = f"pwl(0 {first} " + " ".join(points) + ")"

    def code(self, prefix, value, width):
        """Hold a bus at a code."""
        for index, bit in zip(reversed(range(width)), bits(value, width)):
            self.control(f"{prefix}{index}", bit)

    def code_steps(self, prefix, width, steps):
        """Step a bus through (time, code) pairs."""
        for index in range(width):
            self.step(f"{prefix}{index}", [(time, (code >> index) & 1) for time, code in steps])

    def drive_vctl(self, points):
        """Force vctl from a bench source through (time, volts) points, for characterisation only."""
        pwl = " ".join(f"{time:.4e} {volts:.4f}" for time, volts in points)
        self.lines.append(f"vforce vctl_force 0 pwl({pwl})")
        self.lines.append("rforce vctl_force vctl 10")

    def start_at(self, node, volts):
        """Initial condition for a node, held through the operating point."""
        self.initial[node] = volts

    def kick(self, shares):
        """Start the ring's eight nodes from one snapshot of its oscillation."""
        for node, share in enumerate(shares):
            self.start_at(f"{self.RING}.n{node}", share * self.corner.vdd)

    def save(self, *vectors):
        self.saved.extend(vectors)

    def driven_controls(self, pins):
        """Bench sources for the control pins that are set, each through a source impedance."""
        lines = ["* controls as the logic holds them"]
        for pin in pins:
            if pin in self.controls:
                lines.append(f"v{pin} {pin}_drive 0 {self.controls[pin]}")
                lines.append(f"r{pin} {pin}_drive {pin} {SOURCE_OHM}")
        return lines

    def text(self, stop, max_step, output):
        """The whole deck with a transient."""
        deck = self.netlist() + transient(self.initial, self.saved, stop, max_step, output, self.guesses)
        return "\n".join(deck) + "\n"

    def preamble(self, pins, top=None):
        """Title, includes, supplies with the lanes' own, the driven pins and the bench lines."""
        vdd = self.corner.vdd
        deck = [self.title, self.corner.includes(top), f".include {bench_loads(self.corner)}", ""]
        deck += ["* supplies, IP apart from the samplers", f"vdd vdd 0 {vdd}", "vss vss 0 0",
                 f"vlanes vdd_lanes 0 {vdd}", ""]
        deck += self.driven_controls(pins)
        deck += [""] + self.lines + [""]
        return deck


class Testbench(Deck):
    """The whole chip with its phase loads, driven as the logic would drive it.

    Without detector the chip's duty detector is cut to its devices on the phase pins,
    held off as every loop run holds it, with a stand-in for its bias input.
    """

    def __init__(self, corner, title, samplers="full", detector=True):
        super().__init__(corner, title)
        self.samplers = samplers
        self.detector = detector

    def reference(self, first_edge, stop):
        """50 MHz reference from a source with real edges and some impedance."""
        period = 1 / REFERENCE_HZ
        vdd = self.corner.vdd
        self.lines.append(
            f"vref ref_source 0 pulse(0 {vdd} {first_edge - EDGE_S / 2:.6e} {EDGE_S} {EDGE_S} "
            f"{period / 2 - EDGE_S:.6e} {period:.6e})")
        self.lines.append(f"rref ref_source ref_clk {SOURCE_OHM}")

    def no_reference(self):
        """Hold the reference input low."""
        self.lines.append(f"rref ref_clk 0 {SOURCE_OHM}")

    def netlist(self):
        """The chip, its controls and its phase loads, without an analysis."""
        pins = ports("eggtap")
        deck = self.preamble(pins, TOP if self.detector else top_without_detector(self.corner))
        deck.append("xchip " + " ".join(pins) + " eggtap")
        deck.append("")
        deck += sampler_loads(self.samplers)
        return deck

    def operating_point(self, vector):
        """The whole deck with an operating point that prints one vector."""
        deck = self.netlist() + [".options klu", ".control", "op", f"print {vector}", ".endc", ".end"]
        return "\n".join(deck) + "\n"


class Oscillator(Deck):
    """Ring, replica bias, bias and phase buffers, every phase loaded as in the chip, vctl from a bench source.

    Each phase carries the divider's input stage (the top level's dummy), the duty
    detector's devices on that phase held off, and the lanes' sampler clocks.
    """

    RING = "xring"
    NETS = {"vctl", "vbn", "ibias_cp", "ibias_buf"}
    PAIR = ("phase0", "phase4")

    def __init__(self, corner, title, samplers="clock"):
        super().__init__(corner, title)
        self.samplers = samplers

    def netlist(self):
        pins = ["en", "band2", "band1", "band0"]
        pins += [f"{trim}{pair}_{bit}" for trim in ("trim", "common") for pair in range(4) for bit in range(5)]
        pins += [f"{trim}{pair}_half" for trim in ("trim", "common") for pair in range(4)]
        deck = self.preamble(pins)
        deck.append("* blocks as joined in the top level")
        deck += oscillator_blocks()
        deck.append("* stand-ins for the pump's and the detector's bias inputs")
        deck += [f"xstand_in_{net} {net} {net} vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 "
                 "ad=2.32 as=2.32 pd=16.58 ps=16.58" for net in ("ibias_cp", "ibias_buf")]
        deck += [f"cw_{net} {net} vss {farads}" for net, farads in top_wires(self.NETS).items()]
        deck.append("")
        deck.append("* divider input and detector devices on every phase")
        for index in range(8):
            deck.append(f"xdivider_input{index} phase{index} vdd vss divider_input")
            deck.append(f"xdetector_input{index} phase{index} vdd vss detector_input{index}")
        deck.append("")
        deck += sampler_loads(self.samplers)
        return deck


class Ring(Deck):
    """Bias, replica bias and ring, each ring pair loaded by a phase buffer's input stage, vctl from a bench source.

    The phase buffers isolate the ring from all that follows their input stage, and the
    bias cell reaches the ring only through vctl, which the bench forces; so the ring's
    frequency rests on the ring, its replica bias and that stage alone. The bias cell
    stays, ahead of the ring as in the oscillator deck, because a mismatch sample draws
    each device's deviation in the order that the devices are built: with the same
    blocks ahead of it the ring is the same sample as in the oscillator deck. The deck
    costs about a seventh of the oscillator deck's CPU, and the osc bench measures the
    difference between the two at every corner.
    """

    RING = "xring"
    NETS = {"vctl", "vbn", "ibias_cp", "ibias_buf"}
    # the pair whose difference gives the frequency
    PAIR = ("ring0", "ring4")

    def netlist(self):
        deck = self.preamble(["en", "band2", "band1", "band0"])
        deck.append("* blocks as joined in the top level, in the oscillator deck's order")
        deck += oscillator_blocks()[:3]
        deck.append("* each phase buffer's input stage on its pair of ring nodes")
        deck += [f"xinput{pair} ring{pair} ring{pair + 4} vdd vss {INPUT_STAGE}" for pair in range(4)]
        deck.append("* stand-ins for the bias outputs' loads")
        deck += [f"xstand_in_{net} {net} {net} vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 "
                 "ad=2.32 as=2.32 pd=16.58 ps=16.58" for net in ("ibias_cp", "ibias_buf")]
        deck += [f"xstand_in_ibias_trim{pair} ibias_trim{pair} ibias_trim{pair} vss vss sky130_fd_pr__nfet_01v8 "
                 "w=0.42 l=0.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42" for pair in range(4)]
        deck += [f"cw_{net} {net} vss {farads}" for net, farads in top_wires(self.NETS).items()]
        deck.append("")
        return deck


class PhaseZero(Ring):
    """The ring deck with pair 0's whole phase buffer and its loads, so that phase 0 is timed as in the oscillator deck.

    Pairs 1 to 3 keep the ring deck's input stages, which load the ring as their whole
    buffers do. The deck costs about a third of the oscillator deck's CPU, for reads of
    phase 0 alone such as the ring's lag behind vctl.
    """

    PAIR = ("phase0", "phase4")
    PHASES = (0, 4)
    PINS = ()

    def divider(self, index):
        """Lines of what a phase drives of the divider: the top level's input dummy."""
        return [f"xdivider_input{index} phase{index} vdd vss divider_input"]

    def netlist(self):
        pins = ["en", "band2", "band1", "band0"] + [f"{trim}0_{bit}" for trim in ("trim", "common") for bit in range(5)]
        deck = self.preamble(pins + ["trim0_half", "common0_half", *self.PINS])
        deck.append("* blocks as joined in the top level, in the oscillator deck's order")
        deck += oscillator_blocks()[:4]
        deck.append("* input stages of the other pairs")
        deck += [f"xinput{pair} ring{pair} ring{pair + 4} vdd vss {INPUT_STAGE}" for pair in range(1, 4)]
        deck.append("* stand-ins for the bias outputs' loads")
        deck += [f"xstand_in_{net} {net} {net} vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 "
                 "ad=2.32 as=2.32 pd=16.58 ps=16.58" for net in ("ibias_cp", "ibias_buf")]
        deck += [f"xstand_in_ibias_trim{pair} ibias_trim{pair} ibias_trim{pair} vss vss sky130_fd_pr__nfet_01v8 "
                 "w=0.42 l=0.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42" for pair in range(1, 4)]
        deck += [f"cw_{net} {net} vss {farads}" for net, farads in top_wires(self.NETS).items()]
        deck.append("")
        deck.append("* divider input and detector devices on phases 0 and 4")
        for index in self.PHASES:
            deck += self.divider(index)
            deck.append(f"xdetector_input{index} phase{index} vdd vss detector_input{index}")
        deck.append("")
        deck += sampler_loads("clock", self.PHASES)
        return deck


class Divider(PhaseZero):
    """The phase-zero deck with the divider itself on phase 0, its output on the PFD's div input.

    Phase 4 keeps the divider's input dummy, as in the top level. The PFD is held in
    reset, so it loads div_out with its own gates alone.
    """

    PINS = ("nsel2", "nsel1", "nsel0", "rstb")

    def divider(self, index):
        if index != 0:
            return super().divider(index)
        nets = {"clk": "phase0", "nsel2": "nsel2", "nsel1": "nsel1", "nsel0": "nsel0", "rstb": "rstb",
                "out": "div_out", "vdd": "vdd", "vss": "vss"}
        # hold ref high, because with ref low the operating point needed true gmin stepping, about 5 s more at fast
        load = {"ref": "vdd", "div": "div_out", "en": "vss", "up": "pfd_up", "upb": "pfd_upb", "dn": "pfd_dn",
                "dnb": "pfd_dnb", "vdd": "vdd", "vss": "vss"}
        lines = [instance("divider", "xdivider", nets), "* the PFD's div input, held in reset",
                 instance("pfd", "xpfd", load)]
        lines += [f"cw_{net} {net} vss {farads}" for net, farads in top_wires({"div_out"}).items()]
        return lines


def oscillator_blocks():
    """Instance lines of bias, replica bias, ring and the four phase buffers."""
    nets = {"vdd": "vdd", "vss": "vss", "en": "en", "vmid": "vmid", "ibias_cp": "ibias_cp",
            "ibias_buf": "ibias_buf", "vctl": "vctl", "vbn": "vbn"}
    nets.update({f"ibias_trim{pair}": f"ibias_trim{pair}" for pair in range(4)})
    nets.update({f"band{bit}": f"band{bit}" for bit in range(3)})
    nets.update({f"ph{node}": f"ring{node}" for node in range(8)})
    lines = [instance("bias", "xbias", nets), instance("replica_bias", "xreplica", nets),
             instance("ring", "xring", nets)]
    for pair in range(4):
        pair_nets = {"in_p": f"ring{pair}", "in_n": f"ring{pair + 4}", "out_p": f"phase{pair}",
                     "out_n": f"phase{pair + 4}", "ibias": f"ibias_trim{pair}", "vdd": "vdd", "vss": "vss"}
        pair_nets.update({f"trim{bit}": f"trim{pair}_{bit}" for bit in range(5)})
        pair_nets.update({f"common{bit}": f"common{pair}_{bit}" for bit in range(5)})
        pair_nets.update({"trim_half": f"trim{pair}_half", "common_half": f"common{pair}_half"})
        lines.append(instance("phase_buffer", f"xpair{pair}", pair_nets))
    return lines


def buffered_reference(vdd, first_edge, pin, prefix):
    """50 MHz reference from a source with real edges and some impedance onto pin, and the top level's
    two-inverter reference buffer from pin onto ref."""
    period = 1 / REFERENCE_HZ
    return [f"vref ref_source 0 pulse(0 {vdd} {first_edge - EDGE_S / 2:.6e} {EDGE_S} {EDGE_S} "
            f"{period / 2 - EDGE_S:.6e} {period:.6e})",
            f"rref ref_source {pin} {SOURCE_OHM}",
            f"{prefix}1 {pin} vss vss vdd vdd ref_bar sky130_fd_sc_hd__inv_2",
            f"{prefix}2 ref_bar vss vss vdd vdd ref sky130_fd_sc_hd__inv_4"]


def sampler_loads(samplers, phases=range(8)):
    """Four lanes' sampler clocks and wire on every phase.

    samplers is "full" for the full flip-flops, "clock" for their clock-input devices,
    an instance a lane, or "lumped" for one instance of those devices with m = 4, which
    moves the phase buffer's delay by about 2 ps (the note on the loop deck).
    """
    if samplers not in ("full", "clock", "lumped"):
        raise SimulationError(f"no sampler load called {samplers}")
    lines = ["* four lanes' sampler clocks and wire on every phase"]
    for index in phases:
        if samplers == "full":
            lines += [f"xsampler{index}_{lane} phase{index} vss vss vss vdd_lanes vdd_lanes "
                      f"sampled{index}_{lane} {loads.SAMPLER}" for lane in range(SAMPLERS_PER_PHASE)]
        elif samplers == "lumped":
            lines.append(f"xsampler{index} phase{index} vss vdd_lanes {loads.SAMPLER_LOAD} m={SAMPLERS_PER_PHASE}")
        else:
            lines.append(sampler_load(f"xsampler{index}", f"phase{index}"))
        lines.append(f"cwire{index} phase{index} 0 {PHASE_WIRE_F}")
    lines.append("")
    return lines


def sampler_load(name, net):
    """The four lanes' sampler clock inputs on one phase, each its own instance of the clock-input devices.

    One instance with m = 4 in their place moved the phase buffer's delay by 2 ps.
    """
    return "\n".join(f"{name}_{lane} {net} vss vdd_lanes {loads.SAMPLER_LOAD}" for lane in range(SAMPLERS_PER_PHASE))


def top_without_detector(corner):
    """The top level with the duty detector cut to its devices on the phase pins, written beside the decks."""
    lines, cut, skipping = [], False, False
    for line in TOP.read_text().splitlines():
        if skipping and line.startswith("+"):
            continue
        skipping = False
        if line.split()[:1] == ["xdetector"]:
            cut = skipping = True
            lines.append("* duty detector cut to its devices on the phase pins, held off, by eggtap/deck.py")
            lines += [f"xdetector_input{index} phase{index} vdd vss detector_input{index}" for index in range(8)]
            lines += ["xdetector_bias ibias_buf ibias_buf vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 "
                      "ad=2.32 as=2.32 pd=16.58 ps=16.58", "rdetector_cmp cmp vss 1e6"]
            continue
        lines.append(line)
    if not cut:
        raise SimulationError("the top level has no duty detector instance xdetector")
    path = corner.folder / "top_without_detector.spice"
    ngspice.write_whole(path, "\n".join(lines) + "\n")
    return path


def bench_loads(corner):
    """Write the bench's load subcircuits, read from the kit's and the project's netlists."""
    text = ["* bench loads, generated by eggtap/deck.py from the kit's sampler flip-flop,",
            "* the top level's divider-input dummy, the duty detector's phase pins and the",
            "* phase buffer's input stage", ""]
    text.append(loads.sampler_clock_load(corner.standard_cells.read_text(), loads.SAMPLER_LEVELS))
    dummy = [line for line in TOP.read_text().splitlines() if re.match(r"(xm|cw_)dummy1_", line, re.IGNORECASE)]
    if not dummy:
        raise SimulationError("the top level has no divider-input dummy on phase 1")
    text.append(".subckt divider_input phase1 vdd vss")
    text += dummy
    text.append(".ends divider_input\n")
    cells = corner.netlist.read_text()
    for index in range(8):
        text.append(loads.pin_dummy(cells, "duty_detector", f"ph{index}", f"detector_input{index}"))
    text.append(loads.input_stage(cells, "phase_buffer", ("in_p", "in_n"), INPUT_STAGE))
    path = corner.folder / "bench_loads.spice"
    ngspice.write_whole(path, "\n".join(text))
    return path


def vctl_load_file(corner):
    """Write the stand-in for the ring's and replica bias's gates on vctl, read from the corner's cells."""
    text, held = loads.vctl_load(corner.netlist.read_text())
    path = corner.folder / "vctl_load.spice"
    ngspice.write_whole(path, "* gates on vctl, generated by eggtap/deck.py from the ring and the replica bias\n"
                        + text)
    return path, held


def vctl_load_lines(corner, levels, node, probe=None):
    """Include, held levels and instance of the stand-in for the gates on vctl, its gates on node.

    probe names a zero-volt source from vctl to node, through which the gates are reached.
    """
    path, held = vctl_load_file(corner)
    missing = [port for _, _, port in held if port not in levels]
    if missing:
        raise SimulationError("no level for the held nets " + ", ".join(missing) + " of the gates on vctl")
    lines = ["* gates of the ring and the replica bias on vctl", f".include {path}"]
    lines += [f"vhold_{port} hold_{port} 0 {levels[port]:.6f}" for _, _, port in held]
    if probe:
        lines.append(f"{probe} vctl {node} 0")
    lines.append(f"x{loads.VCTL_LOAD} {node} vdd vss " + " ".join(f"hold_{port}" for _, _, port in held)
                 + f" {loads.VCTL_LOAD}")
    return lines


def held_node(cell, net):
    """Node of the levels deck at which a cell's net sits, a port's net or the instance's inner node."""
    return net if net in ports(cell) else f"x{cell}.{net}"


def vctl_levels_deck(corner, vctl, held):
    """The ring and the replica bias at their operating point with vctl from a bench source, printing the held nets."""
    nets = {"vctl": "vctl", "vbn": "vbn", "vdd": "vdd", "vss": "vss"}
    nets.update({f"band{bit}": "vss" for bit in range(3)})
    nets.update({f"ph{node}": f"ph{node}" for node in range(8)})
    lines = [f"EGGTAP ring and replica bias levels at vctl {vctl:.4f} V", corner.includes(), "",
             f"vdd vdd 0 {corner.vdd}", "vss vss 0 0", f"vvctl vctl 0 {vctl:.6f}", ""]
    lines += [instance(cell, f"x{cell}", nets) for cell in sorted({cell for cell, _, _ in held})]
    lines += ["", ".options klu", ".control", "op"]
    lines += [f"print v({held_node(cell, net)})" for cell, net, _ in held]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


class LoopCore:
    """Bias, PFD, pump and filter as joined in the top level, with the reference buffer and wire loads.

    vctl also carries the gates that the ring and the replica bias put on it, read from
    the cells, with their other nets held at the levels that hold_vctl_load gives.
    """

    NETS = {"vctl", "vmid", "up", "upb", "dn", "dnb", "ref", "div_out", "ibias_cp", "ibias_buf"}
    # the stand-in's current on vctl, which the charge count takes
    LOAD_PROBE = "vvctl_load"

    def __init__(self, corner, title):
        self.corner = corner
        self.title = title
        self.lines = []
        self.initial = {}
        self.vctl_levels = None

    def hold_vctl_load(self, levels):
        """Levels in volts of the stand-in's held nets, by port."""
        self.vctl_levels = dict(levels)

    def vctl_load(self):
        """The stand-in on vctl through a current probe."""
        if self.vctl_levels is None:
            raise SimulationError(f"{self.title}: no levels for the gates on vctl")
        return vctl_load_lines(self.corner, self.vctl_levels, "vctl_gates", self.LOAD_PROBE)

    def enable_pfd(self, time):
        """Release the PFD from reset at time, with a real edge."""
        vdd = self.corner.vdd
        self.lines += [f"vpfd_en pfd_en_drive 0 pwl(0 0 {time:.4e} 0 {time + EDGE_S:.4e} {vdd})",
                       f"rpfd_en pfd_en_drive pfd_en {SOURCE_OHM}"]

    def clock(self, name, net, first_edge):
        """50 MHz clock through a source impedance and the top level's two-inverter reference buffer."""
        vdd = self.corner.vdd
        period = 1 / REFERENCE_HZ
        self.lines += [
            f"v{name} {name}_source 0 pulse(0 {vdd} {first_edge - EDGE_S / 2:.6e} {EDGE_S} {EDGE_S} "
            f"{period / 2 - EDGE_S:.6e} {period:.6e})",
            f"r{name} {name}_source {name}_in {SOURCE_OHM}",
            f"x{name}1 {name}_in vss vss vdd vdd {name}_bar sky130_fd_sc_hd__inv_2",
            f"x{name}2 {name}_bar vss vss vdd vdd {net} sky130_fd_sc_hd__inv_4",
        ]

    def netlist(self, preset=False, gates=True):
        """Supplies, bench sources and the blocks, without an analysis; preset ties vctl to vmid.

        Without gates the stand-in on vctl is left out.
        """
        nets = {port: port for port in ("vdd", "vss", "vmid", "ibias_cp", "ibias_buf", "ref", "div_out", "pfd_en",
                                        "up", "upb", "dn", "dnb", "vctl")}
        nets.update({f"ibias_trim{pair}": f"ibias_trim{pair}" for pair in range(4)})
        nets.update({"en": "vdd", "div": "div_out", "ibias": "ibias_cp", "preset": "vdd" if preset else "vss"})
        deck = [self.title,
                self.corner.includes(),
                "",
                "* supplies",
                f"vdd vdd 0 {self.corner.vdd}",
                "vss vss 0 0",
                ""]
        deck += self.lines
        deck += ["",
                 "* blocks as joined in the top level",
                 instance("bias", "xbias", nets),
                 instance("pfd", "xpfd", {**nets, "en": "pfd_en"}),
                 instance("charge_pump", "xpump", nets),
                 instance("loop_filter", "xfilter", nets),
                 "* stand-in for the duty detector's bias input",
                 "xdetector_bias ibias_buf ibias_buf vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 "
                 "ad=2.32 as=2.32 pd=16.58 ps=16.58"]
        deck += [f"cw_{net} {net} vss {farads}" for net, farads in top_wires(self.NETS).items()]

        # place the stand-in last, so that a mismatch sample draws the blocks' devices as before
        if gates:
            deck += self.vctl_load()
        deck.append("")
        return deck

    def text(self, stop, max_step, saved, output):
        deck = self.netlist() + transient(self.initial, saved, stop, max_step, output)
        return "\n".join(deck) + "\n"

    def operating_point(self, vector):
        """The blocks with the preset closed and the PFD held in reset, at their operating point.

        The stand-in on vctl is left out, because gates draw no current at DC.
        """
        deck = self.netlist(preset=True, gates=False)
        deck += ["vpfd_en pfd_en 0 0", "vref_low ref 0 0", "vdiv_low div_out 0 0", ".options klu", ".control", "op",
                 f"print {vector}", ".endc", ".end"]
        return "\n".join(deck) + "\n"


class Detector(Deck):
    """Bias cell, pair 0's phase buffer and the duty detector, the buffer driven at a programmed duty.

    The buffer's inputs are a sawtooth compared with a threshold that follows the duty
    program, and its complement, each through two kit inverters, so phases 0 and 4 reach
    the detector with the phase buffer's own edges and the lanes' loads. The other six
    phases are held low.
    """

    def __init__(self, corner, title, frequency):
        super().__init__(corner, title)
        self.frequency = frequency
        self.program = [(0.0, 0.5)]

    def duty(self, points):
        """Program the duty of the phase buffer's in_p as (time, share) points."""
        self.program = points

    def reference(self, first_edge):
        """50 MHz reference through a source impedance and the top level's reference buffer."""
        self.lines += buffered_reference(self.corner.vdd, first_edge, "ref_in", "xref")

    def netlist(self):
        vdd = self.corner.vdd
        period = 1 / self.frequency
        deck = self.preamble(["en", "det_en", "sel1", "sel0", "mode"])
        threshold = " ".join(f"{time:.4e} {1 - share:.6f}" for time, share in self.program)
        deck += ["* phase buffer inputs of programmed duty",
                 f"vsaw saw 0 pulse(0 1 0 {period - 5e-12:.4e} 5e-12 0 {period:.4e})",
                 f"vthreshold threshold 0 pwl({threshold})",
                 f"bclock_p clock_p 0 v = {vdd / 2} * (1 + tanh(200 * (v(saw) - v(threshold))))",
                 f"bclock_n clock_n 0 v = {vdd / 2} * (1 + tanh(200 * (v(threshold) - v(saw))))"]
        for side in ("p", "n"):
            deck += [f"xdrive_{side}a clock_{side} vss vss vdd vdd clock_{side}_bar sky130_fd_sc_hd__inv_2",
                     f"xdrive_{side}b clock_{side}_bar vss vss vdd vdd in_{side} sky130_fd_sc_hd__inv_2"]
        deck.append("* other phases held low")
        for phase in (1, 2, 3, 5, 6, 7):
            deck += [f"xhold{phase}a vss vss vss vdd vdd hold{phase}_bar sky130_fd_sc_hd__inv_2",
                     f"xhold{phase}b hold{phase}_bar vss vss vdd vdd phase{phase} sky130_fd_sc_hd__inv_2"]
        nets = {port: port for port in ("vdd", "vss", "vmid", "ibias_cp", "ibias_buf", "en", "cmp",
                                        "sel1", "sel0", "mode", "in_p", "in_n")}
        nets.update({f"ibias_trim{pair}": f"ibias_trim{pair}" for pair in range(4)})
        nets.update({f"ph{phase}": f"phase{phase}" for phase in range(8)})
        pair = {**nets, "out_p": "phase0", "out_n": "phase4", "ibias": "ibias_trim0", "trim_half": "vss",
                "common_half": "vss"}
        pair.update({f"{trim}{bit}": "vss" for trim in ("trim", "common") for bit in range(5)})
        deck += ["", "* blocks as joined in the top level",
                 instance("bias", "xbias", nets),
                 instance("phase_buffer", "xpair0", pair),
                 instance("duty_detector", "xdetector", {**nets, "en": "det_en", "clk": "ref", "ibias": "ibias_buf"}),
                 "* stand-in for the pump's bias input",
                 "xstand_in_ibias_cp ibias_cp ibias_cp vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 "
                 "ad=2.32 as=2.32 pd=16.58 ps=16.58",
                 "* the logic's input on cmp",
                 "xcmp_load cmp vss vss vdd vdd cmp_bar sky130_fd_sc_hd__inv_2",
                 "* lanes, wire and divider input on phases 0 and 4"]
        for phase in (0, 4):
            deck += [sampler_load(f"xsampler{phase}", f"phase{phase}"), f"cwire{phase} phase{phase} 0 {PHASE_WIRE_F}",
                     f"xdivider_input{phase} phase{phase} vdd vss divider_input"]
        deck.append("")
        return deck


class DetectorOscillator(Oscillator):
    """The oscillator deck with the duty detector itself on the eight phases and its 50 MHz reference.

    The blocks, the divider inputs and the lanes' loads come as in the oscillator deck,
    and the detector replaces its devices on the phase pins and the stand-in on its bias
    input. The reference reaches the detector's clock through the top level's buffer,
    and cmp drives the logic's input.
    """

    NETS = Oscillator.NETS | {"ref"}

    def reference(self, first_edge):
        """50 MHz reference on ref_clk through a source impedance, buffered onto ref as in the top level."""
        self.lines += buffered_reference(self.corner.vdd, first_edge, "ref_clk", "xrefbuf")

    def netlist(self):
        pins = ["en", "band2", "band1", "band0"]
        pins += [f"{trim}{pair}_{bit}" for trim in ("trim", "common") for pair in range(4) for bit in range(5)]
        pins += [f"{trim}{pair}_half" for trim in ("trim", "common") for pair in range(4)]
        pins += ["det_en", "sel1", "sel0", "mode"]
        deck = self.preamble(pins)
        deck.append("* blocks as joined in the top level")
        deck += oscillator_blocks()
        deck.append("* stand-in for the pump's bias input")
        deck.append("xstand_in_ibias_cp ibias_cp ibias_cp vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 "
                    "ad=2.32 as=2.32 pd=16.58 ps=16.58")
        deck += [f"cw_{net} {net} vss {farads}" for net, farads in top_wires(self.NETS).items()]
        deck.append("")
        deck.append("* divider input on every phase, the duty detector on all eight")
        deck += [f"xdivider_input{index} phase{index} vdd vss divider_input" for index in range(8)]
        nets = {f"ph{index}": f"phase{index}" for index in range(8)}
        nets.update({port: port for port in ("sel1", "sel0", "mode", "cmp", "vdd", "vss")})
        nets.update({"en": "det_en", "clk": "ref", "ibias": "ibias_buf"})
        deck.append(instance("duty_detector", "xdetector", nets))
        deck.append("* the logic's input on cmp")
        deck.append("xcmp_load cmp vss vss vdd vdd cmp_bar sky130_fd_sc_hd__inv_2")
        deck.append("")
        deck += sampler_loads(self.samplers)
        return deck
