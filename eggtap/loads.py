"""Phase loads for the benches"""

import re

from eggtap.ngspice import SimulationError

SAMPLER = "sky130_fd_sc_hd__dfxtp_2"
SAMPLER_LOAD = "sampler_clock_load"
RAILS = {"VGND", "VNB", "VPB", "VPWR"}
# static levels of the flip-flop's inner nets with D held low; None marks a node that
# floats or follows the clock, kept as a node of its own
SAMPLER_LEVELS = {
    "a_381_47#": 1, "a_466_413#": 1, "a_561_413#": 1, "a_592_47#": None, "a_634_159#": 0,
    "a_891_413#": 0, "a_975_413#": None, "a_1017_47#": 0, "a_1059_315#": 1,
}
# the ring's loads and the replica bias gate the control line
VCTL = "vctl"
VCTL_CELLS = ("ring", "replica_bias")
VCTL_LOAD = "vctl_load"
DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$", re.IGNORECASE)


def subckt(text, name):
    """Header and device lines of one subcircuit in a netlist."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ends", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise SimulationError(f"no subcircuit {name}")
    ports = match.group(1).split()
    lines = []
    for line in match.group(2).splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SimulationError(f"{name}: continuation before any device")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return ports, lines


def devices(lines):
    """(name, drain, gate, source, bulk, model and sizes) of every transistor line."""
    found = []
    for line in lines:
        if "fet_" not in line:
            continue
        fields = DEVICE.match(line)
        if not fields or "fet_" not in fields.group(6):
            raise SimulationError(f"unreadable transistor line: {line}")
        found.append(fields.groups())
    return found


def clock_nets(found, clock):
    """The clock pin and the nets driven by inverters on it, and by inverters on those."""
    nets = {clock}
    for _ in range(2):
        for _, drain, gate, source, _, _, _ in found:
            if gate in nets:
                if source in RAILS and drain not in RAILS:
                    nets.add(drain)
                elif drain in RAILS and source not in RAILS:
                    nets.add(source)
    return nets


def sampler_clock_load(cell_text, levels):
    """Bench subcircuit of the flip-flop's clock-input devices, read from the kit's netlist.

    Every device gated by the clock or by the cell's internal clock nets is kept. Each
    other net that one of them touches is tied to the rail that levels gives for it
    (1 or 0), or, where levels gives None, kept as an inner node together with every
    device on it, whose other nets are tied likewise.
    """
    ports, lines = subckt(cell_text, SAMPLER)
    if "CLK" not in ports:
        raise SimulationError(f"{SAMPLER} has no CLK pin")
    found = devices(lines)
    clocks = clock_nets(found, "CLK")
    if len(clocks) != 3:
        raise SimulationError(f"{SAMPLER}: expected the clock pin and two inner clock nets, found {sorted(clocks)}")
    kept = [device for device in found if device[2] in clocks]
    touched = {net for device in kept for net in (device[1], device[3])} - clocks - RAILS
    inner = {net for net in touched if net in levels and levels[net] is None}
    kept += [device for device in found if device not in kept and inner & {device[1], device[3]}]
    nets = {net for device in kept for net in device[1:4]} - clocks - RAILS - inner
    missing = nets - set(levels)
    if missing:
        raise SimulationError(f"{SAMPLER}: no static level for " + ", ".join(sorted(missing)))
    tie = {net: ("VPWR" if levels[net] else "VGND") for net in nets}
    body = [f".subckt {SAMPLER_LOAD} CLK VGND VPWR",
            f"* clock-input devices of {SAMPLER}, other nets tied to their static levels"]
    for name, drain, gate, source, bulk, model, sizes in kept:
        terminals = [tie.get(net, net) for net in (drain, gate, source)]
        body.append(" ".join([name, *terminals, "VGND" if bulk == "VNB" else "VPWR", model]) + sizes)
    body.append(f".ends {SAMPLER_LOAD}")
    return "\n".join(body) + "\n"


def input_stage(cell_text, cell, pins, name):
    """Bench subcircuit of a cell's input stage, read from the cell's netlist.

    Every device gated by one of the pins is kept, with the nets that it drives as inner
    nodes, and so is every device whose terminals all lie on those nets, the pins or the
    rails (vdd and vss); devices gated or driven from anywhere else are left out.
    """
    ports, lines = subckt(cell_text, cell)
    missing = [pin for pin in pins if pin not in ports]
    if missing:
        raise SimulationError(f"{cell} has no pin " + ", ".join(missing))
    found = devices(lines)
    kept = [device for device in found if device[2] in pins]
    if not kept:
        raise SimulationError(f"{cell}: no device gated by " + ", ".join(pins))
    rails = {"vdd", "vss"}
    driven = {net for device in kept for net in (device[1], device[3])} - rails - set(pins)
    kept += [device for device in found if device not in kept and set(device[1:4]) <= driven | rails | set(pins)]
    body = [f".subckt {name} {' '.join(pins)} vdd vss", f"* input stage of {cell}, devices gated by its inputs "
            "and those among the nets they drive"]
    for device, drain, gate, source, bulk, model, sizes in kept:
        if bulk not in rails:
            raise SimulationError(f"{cell}: {device} has its body on {bulk}, not a rail")
        body.append(" ".join([device, drain, gate, source, bulk, model]) + sizes)
    body.append(f".ends {name}")
    return "\n".join(body) + "\n"


def pin_dummy(cell_text, cell, pin, name):
    """Bench subcircuit of the devices whose source or drain is one pin of a cell, held off.

    Each nfet's gate goes to vss and each pfet's to vdd. The far side of each device is
    tied to vss (vdd where it is vdd in the cell), so the pin sees the same junctions
    and gate overlap as in the cell while the device is off.
    """
    ports, lines = subckt(cell_text, cell)
    if pin not in ports:
        raise SimulationError(f"{cell} has no pin {pin}")
    kept = [device for device in devices(lines) if pin in (device[1], device[3])]
    if not kept:
        raise SimulationError(f"{cell}: no device on {pin}")
    body = [f".subckt {name} pin vdd vss", f"* devices on pin {pin} of {cell}, held off"]
    for device, drain, _, source, bulk, model, sizes in kept:
        terminals = ["pin" if net == pin else "vdd" if net == "vdd" else "vss" for net in (drain, source)]
        gate = "vdd" if "pfet" in model else "vss"
        body.append(" ".join([device, terminals[0], gate, terminals[1], bulk, model]) + sizes)
    body.append(f".ends {name}")
    return "\n".join(body) + "\n"


def vctl_load(cells_text, cells=VCTL_CELLS, name=VCTL_LOAD):
    """Bench subcircuit of every device that the cells gate from vctl, and the nets it holds.

    Each device keeps its line, with its drain and source left on a rail where the
    cell puts them there and otherwise moved to a port of its own, named for the cell
    and the net, which the deck holds at that net's level in lock. Returns the text
    and the held nets as (cell, net, port) in port order.
    """
    rails = {"vdd", "vss"}
    held, body = [], []
    for cell in cells:
        ports, lines = subckt(cells_text, cell)
        if VCTL not in ports:
            raise SimulationError(f"{cell} has no pin {VCTL}")
        kept = [device for device in devices(lines) if device[2] == VCTL]
        if not kept:
            raise SimulationError(f"{cell}: no device gated by {VCTL}")
        for device, drain, _, source, bulk, model, sizes in kept:
            if bulk not in rails:
                raise SimulationError(f"{cell}: {device} has its body on {bulk}, not a rail")
            if VCTL in (drain, source):
                raise SimulationError(f"{cell}: {device} conducts onto {VCTL}, which a gate load cannot stand in for")
            terminals = []
            for net in (drain, source):
                if net not in rails:
                    port = f"{cell}_{net}"
                    if port not in [entry[2] for entry in held]:
                        held.append((cell, net, port))
                    net = port
                terminals.append(net)
            body.append(" ".join([f"X{cell}_{device[1:]}", terminals[0], VCTL, terminals[1], bulk, model]) + sizes)
    text = [f".subckt {name} {VCTL} vdd vss " + " ".join(port for _, _, port in held),
            "* devices gated by " + VCTL + " in " + ", ".join(cells) + ", other nets held at their levels in lock"]
    text += body
    text.append(f".ends {name}")
    return "\n".join(text) + "\n", held
