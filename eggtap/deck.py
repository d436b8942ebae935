"""Testbench decks around the EGGTAP top level"""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "spice" / "eggtap.spice"
REFERENCE_HZ = 50e6
PHASE_WIRE_F = 50e-15
SAMPLERS_PER_PHASE = 4
EDGE_S = 100e-12
SOURCE_OHM = 200


def top_wires(nets):
    """Estimated wire loads of the top level on the given nets, read from the top netlist."""
    wires = {}
    for line in TOP.read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].lower().startswith("cw_") and fields[1] in nets:
            wires[fields[1]] = fields[3]
    return wires


def transient(initial, saved, stop, max_step, output):
    """Initial conditions, a trap transient and the saved vectors written to output."""
    lines = []
    if initial:
        lines.append(".ic " + " ".join(f"v({node})={volts:.4f}" for node, volts in initial.items()))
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


class Testbench:
    """The whole chip with its phase loads, driven as the logic would drive it."""

    def __init__(self, corner, title):
        self.corner = corner
        self.title = title
        self.lines = []
        self.controls = {}
        self.initial = {}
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

    def drive_vctl(self, points):
        """Force vctl from a bench source through (time, volts) points, for characterisation only."""
        pwl = " ".join(f"{time:.4e} {volts:.4f}" for time, volts in points)
        self.lines.append(f"vforce vctl_force 0 pwl({pwl})")
        self.lines.append("rforce vctl_force vctl 10")

    def start_at(self, node, volts):
        """Initial condition for a node, held through the operating point."""
        self.initial[node] = volts

    def save(self, *vectors):
        self.saved.extend(vectors)

    def netlist(self):
        """The chip, its controls and its phase loads, without an analysis."""
        vdd = self.corner.vdd
        pins = ["ref_clk", "en", "pfd_en", "preset", "band2", "band1", "band0",
                "nsel2", "nsel1", "nsel0", "rstb"]
        pins += [f"trim{pair}_{bit}" for pair in range(4) for bit in reversed(range(5))]
        pins += ["sel1", "sel0", "det_en"]
        pins += [f"phase{index}" for index in range(8)]
        pins += ["div_out", "vctl", "cmp", "vdd", "vss"]
        deck = [self.title, self.corner.includes(TOP), ""]
        deck.append("* supplies, IP apart from the samplers")
        deck.append(f"vdd vdd 0 {vdd}")
        deck.append("vss vss 0 0")
        deck.append(f"vlanes vdd_lanes 0 {vdd}")
        deck.append("")
        deck.append("* controls as the logic holds them")
        for pin in pins:
            if pin in self.controls:
                deck.append(f"v{pin} {pin}_drive 0 {self.controls[pin]}")
                deck.append(f"r{pin} {pin}_drive {pin} {SOURCE_OHM}")
        deck.append("")
        deck += self.lines
        deck.append("")
        deck.append("xchip " + " ".join(pins) + " eggtap")
        deck.append("")
        deck.append("* four lanes' sampler clocks and wire on every phase")
        for index in range(8):
            for lane in range(SAMPLERS_PER_PHASE):
                deck.append(f"xsampler{index}_{lane} phase{index} vss vss vss vdd_lanes vdd_lanes "
                            f"sampled{index}_{lane} sky130_fd_sc_hd__dfxtp_2")
            deck.append(f"cwire{index} phase{index} 0 {PHASE_WIRE_F}")
        deck.append("")
        return deck

    def text(self, stop, max_step, output):
        """The whole deck with a transient."""
        deck = self.netlist() + transient(self.initial, self.saved, stop, max_step, output)
        return "\n".join(deck) + "\n"

    def operating_point(self, vector):
        """The whole deck with an operating point that prints one vector."""
        deck = self.netlist() + [".options klu", ".control", "op", f"print {vector}", ".endc", ".end"]
        return "\n".join(deck) + "\n"


class LoopCore:
    """Bias, PFD, pump and filter as joined in the top level, with the reference buffer and wire loads."""

    NETS = {"vctl", "vmid", "up", "upb", "dn", "dnb", "ref", "div_out", "ibias_cp", "ibias_buf"}

    def __init__(self, corner, title):
        self.corner = corner
        self.title = title
        self.lines = []
        self.initial = {}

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

    def text(self, stop, max_step, saved, output):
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
                 "xbias ibias_cp ibias_buf vmid vdd vdd vss bias",
                 "xpfd ref div_out pfd_en up upb dn dnb vdd vss pfd",
                 "xpump up upb dn dnb vctl ibias_cp vdd vss charge_pump",
                 "xfilter vctl vmid vss vdd vss loop_filter",
                 "* stand-in for the duty detector's bias input",
                 "xdetector_bias ibias_buf ibias_buf vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 "
                 "ad=2.32 as=2.32 pd=16.58 ps=16.58"]
        deck += [f"cw_{net} {net} vss {farads}" for net, farads in top_wires(self.NETS).items()]
        deck.append("")
        deck += transient(self.initial, saved, stop, max_step, output)
        return "\n".join(deck) + "\n"
