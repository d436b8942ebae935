#!/usr/bin/env python3
"""Ring oscillator layout"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "ring.gds"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "urpm": (79, 20),
    "polyres": (66, 13),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
CONDUCTORS = ["poly", "li", "met1", "met2", "met3", "met4"]
# gaps below these halves of the spacing rules are filled, so wells and implants merge
CLOSED = {"nwell": 0.64, "nsdm": 0.19, "psdm": 0.19, "lvtn": 0.19, "npc": 0.14}

# rule values in um, read from the kit's KLayout deck and Magic's tech file
CONTACT = 0.17
CONTACT_GATE = 0.055
DIFF_END = 0.06
GATE_GAP = 0.30
END_CAP = 0.13
IMPLANT = 0.125
WELL = 0.18
LVT_ENCLOSURE = 0.18
STRIP = 0.26
TRACK = 0.30
RISER = 0.34
RESISTOR_W = 0.35
RESISTOR_HEAD = 2.1
RESISTOR_GAP = 0.5
# 68 um along the centre line: two legs, the bend, and the leg pitch
RESISTOR_LEG = (68.0 - RESISTOR_GAP - RESISTOR_W) / 2
PLATE_MARGIN = 0.14


def nm(value):
    """Microns to database units, on the 5 nm grid."""
    return int(round(value * 200)) * 5


def span(length, size, space, margin):
    """Start offsets of as many cuts of size at pitch size + space as fit in length with margin each end."""
    count = max(1, int((length - 2 * margin - size) / (size + space) + 1e-6) + 1)
    used = count * size + (count - 1) * space
    first = (length - used) / 2
    return [first + index * (size + space) for index in range(count)]


class Art:
    """Shapes of one cell, each conductor shape tagged with its net for the short check."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {name: self.layout.layer(*number) for name, number in {**LAYERS}.items()}
        self.label_index = {name: self.layout.layer(*number) for name, number in LABELS.items()}
        self.nets = defaultdict(lambda: defaultdict(db.Region))
        self.extra = defaultdict(db.Region)

    def rect(self, layer, x0, y0, x1, y1, net=None):
        box = db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))
        if layer in CONDUCTORS:
            if net is None:
                raise ValueError(f"{layer} shape at {x0}, {y0} has no net")
            self.nets[layer][net].insert(box)
        else:
            self.extra[layer].insert(box)

    def square(self, layer, x, y, size, net=None):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def label(self, layer, text, x, y, net=None):
        self.cell.shapes(self.label_index[layer]).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def shorts(self):
        """Pairs of nets that touch or overlap on one conductor."""
        found = []
        for layer, by_net in self.nets.items():
            names = sorted(by_net)
            merged = {name: by_net[name].merged() for name in names}
            everything = db.Region()
            for name in names:
                everything += merged[name]
            for polygon in everything.merged().each():
                piece = db.Region(polygon)
                touching = [name for name in names if not merged[name].interacting(piece).is_empty()]
                if len(touching) > 1:
                    found.append((layer, touching, polygon.bbox()))
        return found

    def write(self, path):
        for layer, by_net in self.nets.items():
            for region in by_net.values():
                self.cell.shapes(self.index[layer]).insert(region.merged())
        for layer, region in self.extra.items():
            region = region.merged()
            if layer in CLOSED:
                grow = nm(CLOSED[layer])
                region = region.sized(grow).sized(-grow)
            self.cell.shapes(self.index[layer]).insert(region)
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


# vias, each with its landing pads

def mcon(art, x, y, net):
    art.square("mcon", x, y, CONTACT)
    art.rect("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165, net)
    art.rect("met1", x - 0.13, y - 0.145, x + 0.13, y + 0.145, net)


def via1(art, x, y, net):
    art.square("via", x, y, 0.15)
    art.rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16, net)
    art.rect("met2", x - 0.16, y - 0.15, x + 0.16, y + 0.15, net)


def via2(art, x, y, net):
    art.square("via2", x, y, 0.2)
    art.rect("met2", x - 0.185, y - 0.15, x + 0.185, y + 0.15, net)
    art.rect("met3", x - 0.17, y - 0.17, x + 0.17, y + 0.17, net)


def via3(art, x, y, net):
    art.square("via3", x, y, 0.2)
    art.rect("met3", x - 0.19, y - 0.19, x + 0.19, y + 0.19, net)
    art.rect("met4", x - 0.165, y - 0.165, x + 0.165, y + 0.165, net)


def stack(art, x, y, net, top):
    """Vias from met1 up to the given metal at one point."""
    via1(art, x, y, net)
    if top >= 3:
        via2(art, x, y, net)
    if top >= 4:
        via3(art, x, y, net)
        art.rect("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25, net)


# devices

class Mos:
    """One transistor island: strips alternate with gates, left to right.

    Gates leave on the gate side (below the diffusion, or above it when flipped) and S/D
    strips on the other side. A device of several fingers joins its gates with a poly bar.
    """

    def __init__(self, kind, w, l, strips, gate, fingers=1, shift=0.0):
        self.kind, self.w, self.l, self.strips, self.gate, self.fingers = kind, w, l, strips, gate, fingers
        self.shift = shift
        if len(strips) != fingers + 1:
            raise ValueError("a device needs one strip more than its fingers")
        self.pitch = l + CONTACT + 2 * CONTACT_GATE
        self.width = 2 * DIFF_END + CONTACT + fingers * self.pitch

    def mirrored(self, names):
        """The same device drawn right to left, with its nets renamed."""
        return Mos(self.kind, self.w, self.l, [names.get(net, net) for net in reversed(self.strips)],
                   names.get(self.gate, self.gate), self.fingers, -self.shift)

    def strip_x(self, index):
        return DIFF_END + CONTACT / 2 + index * self.pitch

    def gate_x(self, index):
        return DIFF_END + CONTACT + CONTACT_GATE + index * self.pitch + self.l / 2

    def draw(self, art, x0, y0, flip=False):
        """Draw with the island's lower left at x0, y0; returns strip and gate pins as (net, x, y_end)."""
        w, l = self.w, self.l

        def y(local):
            return y0 + (w - local if flip else local)

        art.rect("diff", x0, y0, x0 + self.width, y0 + w)
        grow = IMPLANT
        art.rect("nsdm" if self.kind == "n" else "psdm", x0 - grow, y0 - grow, x0 + self.width + grow, y0 + w + grow)
        if self.kind != "n":
            art.rect("nwell", x0 - WELL, y0 - WELL, x0 + self.width + WELL, y0 + w + WELL)
        if self.kind == "plvt":
            art.rect("lvtn", x0 - LVT_ENCLOSURE, y0 - LVT_ENCLOSURE - 0.2, x0 + self.width + LVT_ENCLOSURE,
                     y0 + w + LVT_ENCLOSURE + 0.2)
        pins = []

        # source and drain strips
        cuts = span(w, CONTACT, CONTACT, DIFF_END)
        li_low, li_high = cuts[0] - 0.08, cuts[-1] + CONTACT + 0.08
        vias = span(li_high - li_low, CONTACT, 0.19, 0.0)
        for index, net in enumerate(self.strips):
            cx = x0 + self.strip_x(index)
            for cut in cuts:
                art.rect("licon", cx - CONTACT / 2, y(cut), cx + CONTACT / 2, y(cut + CONTACT))
            art.rect("li", cx - CONTACT / 2, y(li_low), cx + CONTACT / 2, y(li_high), net)
            for cut in vias:
                art.rect("mcon", cx - CONTACT / 2, y(li_low + cut), cx + CONTACT / 2, y(li_low + cut + CONTACT))
            art.rect("met1", cx - STRIP / 2, y(li_low + vias[0] - 0.06), cx + STRIP / 2,
                     y(li_low + vias[-1] + CONTACT + 0.06), net)
            pins.append((net, cx, y(li_low + vias[-1] + CONTACT + 0.06)))

        # gates, with a contact on the gate side
        contact_low, contact_high = -GATE_GAP - CONTACT, -GATE_GAP
        head = max(l, CONTACT + 0.1) / 2
        gates = [x0 + self.gate_x(index) for index in range(self.fingers)]
        for gx in gates:
            art.rect("poly", gx - l / 2, y(contact_low), gx + l / 2, y(w + END_CAP), self.gate)
        if self.fingers == 1:
            gx = gates[0]
            shifted = gx + self.shift
            art.rect("poly", min(gx, shifted) - head, y(contact_low - 0.08), max(gx, shifted) + head,
                     y(contact_high + 0.08), self.gate)
            contacts = [shifted]
        else:
            art.rect("poly", gates[0] - head, y(contact_low - 0.08), gates[-1] + head, y(contact_high + 0.08),
                     self.gate)
            contacts = gates
        for gx in contacts:
            art.rect("licon", gx - CONTACT / 2, y(contact_low), gx + CONTACT / 2, y(contact_high))
            art.rect("mcon", gx - CONTACT / 2, y(contact_low), gx + CONTACT / 2, y(contact_high))
        art.rect("npc", contacts[0] - CONTACT / 2 - 0.1, y(contact_low - 0.1), contacts[-1] + CONTACT / 2 + 0.1,
                 y(contact_high + 0.1))
        art.rect("li", contacts[0] - CONTACT / 2, y(contact_low - 0.08), contacts[-1] + CONTACT / 2,
                 y(contact_high + 0.08), self.gate)
        art.rect("met1", contacts[0] - STRIP / 2, y(contact_low - 0.06), contacts[-1] + STRIP / 2,
                 y(contact_high + 0.06), self.gate)
        middle = contacts[len(contacts) // 2]
        pins.append((self.gate, middle, y(contact_low - 0.06)))
        return pins


class Tap:
    """A contacted tap strip, p-tap on vss or n-tap on vdd, with its met1 strip."""

    def __init__(self, kind, h, net):
        self.kind, self.w, self.net = kind, h, net
        self.width = CONTACT + 0.24
        self.strips = [net]

    def mirrored(self, names):
        return Tap(self.kind, self.w, names.get(self.net, self.net))

    def draw(self, art, x0, y0, flip=False):
        h = self.w
        art.rect("tap", x0, y0, x0 + self.width, y0 + h)
        art.rect("psdm" if self.kind == "p" else "nsdm", x0 - IMPLANT, y0 - IMPLANT, x0 + self.width + IMPLANT,
                 y0 + h + IMPLANT)
        if self.kind == "n":
            art.rect("nwell", x0 - 0.25, y0 - 0.25, x0 + self.width + 0.25, y0 + h + 0.25)
        cx = x0 + self.width / 2
        cuts = span(h, CONTACT, CONTACT, 0.12)
        for cut in cuts:
            art.rect("licon", cx - CONTACT / 2, y0 + cut, cx + CONTACT / 2, y0 + cut + CONTACT)
        low, high = y0 + cuts[0] - 0.08, y0 + cuts[-1] + CONTACT + 0.08
        art.rect("li", cx - CONTACT / 2, low, cx + CONTACT / 2, high, self.net)
        vias = span(high - low, CONTACT, 0.19, 0.0)
        for cut in vias:
            art.rect("mcon", cx - CONTACT / 2, low + cut, cx + CONTACT / 2, low + cut + CONTACT)
        bottom, top = low + vias[0] - 0.06, low + vias[-1] + CONTACT + 0.06
        art.rect("met1", cx - STRIP / 2, bottom, cx + STRIP / 2, top, self.net)
        return [(self.net, cx, bottom if flip else top)]


def resistor(art, x0, y0, leg, low_net, high_net):
    """res_xhigh_po_0p35 folded once: two legs up from y0 joined at the top, both heads below y0.

    The heads follow the kit's PCell: poly 2.1 past the body, one 0.19 x 2.0 licon slot,
    NPC 0.095 and PSDM 0.11 round the poly, URPM wide enough for its 1.27 minimum.
    Magic takes l along the centre line, legs and bend together. Returns the low and high
    net's head centres; the low net's head is the left leg's.
    """
    w = RESISTOR_W
    x1 = x0 + w + RESISTOR_GAP
    top = y0 + leg
    body = f"resistor {low_net} {high_net} {x0:.3f} {y0:.3f}"
    for layer in ("polyres", "poly"):
        net = body if layer == "poly" else None
        art.rect(layer, x0, y0, x0 + w, top + w, net)
        art.rect(layer, x1, y0, x1 + w, top + w, net)
        art.rect(layer, x0, top, x1 + w, top + w, net)
        if layer == "poly":
            art.rect(layer, x0, y0 - RESISTOR_HEAD, x0 + w, y0, net)
            art.rect(layer, x1, y0 - RESISTOR_HEAD, x1 + w, y0, net)
    art.rect("npc", x0 - 0.095, y0 - RESISTOR_HEAD - 0.095, x1 + w + 0.095, top + w + 0.095)
    art.rect("psdm", x0 - 0.11, y0 - RESISTOR_HEAD - 0.11, x1 + w + 0.11, top + w + 0.11)
    art.rect("urpm", x0 - 0.46, y0 - RESISTOR_HEAD - 0.2, x1 + w + 0.46, top + w + 0.46)
    heads = []
    for net, xs in ((low_net, x0), (high_net, x1)):
        near, far = y0 - 0.02, y0 - 2.02
        art.rect("licon", xs + 0.08, far, xs + 0.27, near)
        low, high = far - 0.08, near + 0.08
        art.rect("li", xs, low, xs + w, high, net)
        cx = xs + w / 2
        for cut in span(high - low, CONTACT, 0.19, 0.06):
            art.rect("mcon", cx - CONTACT / 2, low + cut, cx + CONTACT / 2, low + cut + CONTACT)
        art.rect("met1", xs, low, xs + w, high, net)
        heads.append((cx, (low + high) / 2))
    return heads


def mim(art, x0, y0, size, top_net):
    """One cap_mim_m3_1 unit: capm with the met4 top plate 0.195 inside and a via3 array.

    The met3 bottom plate is drawn by the caller, since units of one plate share it.
    """
    art.rect("capm", x0, y0, x0 + size, y0 + size)
    inset = 0.195
    art.rect("met4", x0 + inset, y0 + inset, x0 + size - inset, y0 + size - inset, top_net)
    inner = size - 2 * inset
    for cx in span(inner, 0.2, 0.2, 0.065):
        for cy in span(inner, 0.2, 0.2, 0.065):
            art.rect("via3", x0 + inset + cx, y0 + inset + cy, x0 + inset + cx + 0.2, y0 + inset + cy + 0.2)


def pin(art, layer, net, x0, y0, x1, y1):
    """A port: drawn metal with its label in the middle."""
    art.rect(layer, x0, y0, x1, y1, net)
    art.label(layer, net, (x0 + x1) / 2, (y0 + y1) / 2)


# blocks of rows and channels

class Row:
    """Devices in a row; gates leave below (or above when up) and strips on the other side."""

    def __init__(self, items, up=False):
        self.items, self.up = items, up
        self.height = max(device.w for device, _ in items)
        gate_zone = GATE_GAP + CONTACT + 0.08
        self.top, self.bottom = (gate_zone, -self.height - 0.1) if up else (self.height + 0.1, -gate_zone)

    def pins(self, side):
        """(net, x) of the pins on the top or bottom side."""
        found = []
        strips_side = "bottom" if self.up else "top"
        for device, x0 in self.items:
            if side == strips_side:
                found += [(net, x0 + device.strip_x(index) if isinstance(device, Mos) else x0 + device.width / 2)
                          for index, net in enumerate(device.strips)]
            elif isinstance(device, Mos):
                if device.fingers == 1:
                    found.append((device.gate, x0 + device.gate_x(0) + device.shift))
                else:
                    found.append((device.gate, x0 + device.gate_x(device.fingers // 2)))
        return found


class Block:
    """Rows stacked downward from y = 0 with a channel of met2 tracks under each row.

    Each net has its own track in a channel for the pins from above and another for the
    pins from below, so met1 from the two rows never meet; a met3 riser joins a net's
    tracks. Pins of the first row's top side leave the block as stubs when there is no
    top channel.
    """

    def __init__(self, rows, width, risers, spanning, top_channel=False):
        self.rows, self.width, self.risers, self.spanning = rows, width, risers, spanning
        self.tracks = []
        self.links = []
        self.stubs = []
        self.aligns = []
        self.turns = {}
        cursor = 0.0
        sides = []
        if top_channel:
            sides.append(([], [(0, net, x) for net, x in rows[0].pins("top")]))
        for index, row in enumerate(rows):
            below = [(index + 1, net, x) for net, x in rows[index + 1].pins("top")] if index + 1 < len(rows) else []
            sides.append(([(index, net, x) for net, x in row.pins("bottom")], below))
        if not top_channel:
            self.stubs = rows[0].pins("top")
        channel = 0
        if top_channel:
            cursor = self.channel(sides[0], cursor, None, 0)
            channel = 1
        for index, row in enumerate(rows):
            align = cursor - row.top
            self.aligns.append(align)
            cursor = align + row.bottom
            if index == 0 and not top_channel:
                self.stubs = [(net, x, align + row.top) for net, x in self.stubs]
            cursor = self.channel(sides[channel], cursor, align + row.bottom, index + 1)
            channel += 1
        self.bottom = cursor
        nets = defaultdict(list)
        for net, _, _, _ in self.tracks:
            nets[net].append(1)
        joined = {net for net, *_ in risers}
        lonely = [net for net, count in nets.items() if len(count) > 1 and net not in joined]
        if lonely:
            raise ValueError("nets on several tracks with no riser: " + ", ".join(sorted(lonely)))

    def channel(self, side, cursor, _, number):
        above, below = side
        pins = {"a": above, "b": below}

        # track spans, a net and its mirror image of one length
        spans = {}
        for kind, found in pins.items():
            for _, net, x in found:
                spans.setdefault((net, kind), []).append(x)
        for (net, kind), xs in spans.items():
            xs += [x for name, x, *_ in self.risers if name == net]
        spans = {key: (min(xs) - 0.2, max(xs) + 0.2) for key, xs in spans.items()}
        for (net, kind), (low, high) in list(spans.items()):
            partner = spans.get((SWAP.get(net), kind))
            if partner:
                spans[net, kind] = (min(low, self.width - partner[1]), max(high, self.width - partner[0]))

        # rows: pins from above over pins from below
        rows = []
        for kind in ("a", "b"):
            rows += self.rows_of(kind, [(net, kind) for _, net, _ in pins[kind]], spans)
        ys = {}
        for index, keys in enumerate(rows):
            for key in keys:
                ys[key] = cursor - 0.45 - index * 0.5
        for kind, found in pins.items():
            for row, net, x in found:
                self.links.append((row, net, x, ys[(net, kind)], kind))
        for (net, kind), y in ys.items():
            self.tracks.append((net, *spans[net, kind], y))
        return (min(ys.values()) - 0.45) if ys else cursor - 0.3

    def rows_of(self, kind, keys, spans):
        """Track rows of one side of a channel, each a list of keys (net, kind).

        A net and its mirror image share a row when their tracks do not overlap, so that
        both see the same tracks above and below. Pairs that overlap take adjacent rows
        at the top, where the deeper track's links cross only its partner's track, and a
        pair that overlaps in several channels swaps its two rows from one to the next.
        """
        keys = list(dict.fromkeys(keys))
        shared, stacked, single, seen = [], [], [], set()
        for net, _ in keys:
            if net in seen:
                continue
            partner = SWAP.get(net)
            seen.add(net)
            if (partner, kind) not in spans:
                single.append([(net, kind)])
                continue
            seen.add(partner)
            left, right = sorted([(net, kind), (partner, kind)], key=lambda key: spans[key][0])
            if spans[left][1] + 0.3 <= spans[right][0]:
                shared.append([left, right])
            else:
                pair = [[(net, kind)], [(partner, kind)]]
                turn = self.turns.get(frozenset((net, partner)), False)
                self.turns[frozenset((net, partner))] = not turn
                stacked += pair[::-1] if turn else pair
        return stacked + shared + single

    def track_ys(self, net):
        return [y for name, _, _, y in self.tracks if name == net]

    def draw(self, art, dx, dy, names, levels):
        self.ends = {}

        def name(net):
            return names.get(net, net)

        for number, (row, align) in enumerate(zip(self.rows, self.aligns)):
            for device, x0 in row.items:
                if isinstance(device, Mos):
                    renamed = Mos(device.kind, device.w, device.l, [name(n) for n in device.strips],
                                  name(device.gate), device.fingers, device.shift)
                    y0 = align - device.w if row.up else align
                else:
                    renamed = Tap(device.kind, device.w, name(device.net))
                    y0 = align - device.w if row.up else align
                ends = renamed.draw(art, dx + x0, dy + y0, flip=row.up)
                for net, x, y_end in ends:
                    self.ends[(number, net, round(x - dx, 3))] = y_end
        for net, x0, x1, y in self.tracks:
            if net in self.spanning:
                x0, x1 = min(x0, 0.0), max(x1, self.width)
            art.rect("met2", dx + x0, dy + y - TRACK / 2, dx + x1, dy + y + TRACK / 2, name(net))
        for row, net, x, y, kind in self.links:
            key = (row, name(net), round(x, 3))
            y_end = self.ends[key]
            art.rect("met1", dx + x - STRIP / 2, dy + y - 0.16 if kind == "a" else y_end,
                     dx + x + STRIP / 2, y_end if kind == "a" else dy + y + 0.16, name(net))
            via1(art, dx + x, dy + y, name(net))
        hooks = []
        for net, x, up_to, down_to in self.risers:
            ys = self.track_ys(net)
            top, low = max(ys), min(ys)
            if up_to:
                top = max(top, levels(up_to, name(net)) - dy)
            if down_to:
                low = min(low, levels(down_to, name(net)) - dy)
            art.rect("met3", dx + x - RISER / 2, dy + low - 0.17, dx + x + RISER / 2, dy + top + 0.17, name(net))
            for y in ys:
                via2(art, dx + x, dy + y, name(net))
            hooks.append((name(net), dx + x, up_to, down_to))
        return hooks, [(name(net), dx + x, dy + y) for net, x, y in self.stubs]


def mirror(items, width, names):
    """Right half of a block from its left half."""
    return [(device.mirrored(names), width - x0 - device.width) for device, x0 in items]


# the ring's blocks

CELL_W = 6.4
STAGE_W = 8.0
BUFFER_W = 3.7
SWAP = {"nA": "nB", "in_a": "in_b", "oa": "ob", "x": "y", "phA": "phB"}
SWAP.update({value: key for key, value in SWAP.items()})


def delay_cell():
    pair = [(Mos("n", 16, 0.3, ["nA", "t"], "in_a"), 2.0), (Tap("p", 16, "vss"), 0.6)]
    loads = [(Mos("plvt", 8.06, 0.35, ["vdd", "nA"], "vctl"), 0.2), (Mos("plvt", 8.06, 0.35, ["nA", "vdd"], "nA"), 1.6)]
    taps = [(Tap("p", 40, "vss"), 0.3)]
    rows = [Row(pair + mirror(pair, CELL_W, SWAP), up=True),
            Row(loads + mirror(loads, CELL_W, SWAP) + [(Tap("n", 2.0, "vdd"), CELL_W / 2 - 0.205)]),
            Row([(Mos("n", 40, 0.6, ["vss", "t", "vss", "t", "vss"], "vbn", 4), CELL_W / 2 - 1.905)]
                + taps + mirror(taps, CELL_W, SWAP))]
    risers = [("nA", 1.0, "bus", None), ("nB", 5.4, "bus", None), ("t", 3.2, None, None),
              ("vdd", 0.35, None, "vdd"), ("vdd", 6.05, None, "vdd"), ("vss", 1.7, None, "vss"),
              ("vss", 4.7, None, "vss"), ("vctl", 2.4, None, "pins"), ("vctl", 4.0, None, "pins"),
              ("vbn", 3.2, None, "vbn")]
    return rows, risers, {"vdd", "vss", "vctl", "vbn"}


def first_stage():
    pair = [(Mos("n", 8, 0.5, ["oa", "s"], "in_a"), 2.4), (Tap("p", 8, "vss"), 1.2)]
    loads = [(Mos("plvt", 4, 0.35, ["vdd", "oa"], "oa"), 0.3), (Mos("plvt", 2.4, 0.35, ["oa", "vdd"], "ob"), 1.7)]
    pfets = [(Mos("p", 2, 0.3, ["vdd", "x"], "oa"), 0.3), (Mos("p", 0.84, 0.15, ["x", "vdd"], "y"), 1.6),
             (Mos("p", 2, 0.15, ["vdd", "phA"], "x"), 2.75)]
    nfets = [(Mos("n", 2, 0.3, ["vss", "x"], "oa"), 0.3), (Mos("n", 0.42, 0.15, ["x", "vss"], "y"), 1.6),
             (Mos("n", 1, 0.15, ["vss", "phA"], "x"), 2.75)]
    taps = [(Tap("p", 30, "vss"), 0.6)]
    ntap = [(Tap("n", 1.5, "vdd"), STAGE_W / 2 - 0.205)]
    rows = [Row(pair + mirror(pair, STAGE_W, SWAP), up=True),
            Row(loads + mirror(loads, STAGE_W, SWAP) + ntap),
            Row(pfets + mirror(pfets, STAGE_W, SWAP) + ntap),
            Row(nfets + mirror(nfets, STAGE_W, SWAP) + [(Tap("p", 1.0, "vss"), STAGE_W / 2 - 0.205)]),
            Row([(Mos("n", 25, 0.5, ["vss", "s", "vss", "s", "vss"], "vbn", 4), STAGE_W / 2 - 1.705)]
                + taps + mirror(taps, STAGE_W, SWAP))]
    risers = [("vdd", 0.35, None, "vdd"), ("vdd", 7.65, None, "vdd"), ("oa", 1.05, None, None),
              ("ob", 6.95, None, None), ("x", 1.75, None, None), ("y", 6.25, None, None), ("phA", 2.45, None, "pins"),
              ("phB", 5.55, None, "pins"), ("vss", 3.15, None, "vss"), ("vss", 4.85, None, "vss"),
              ("s", 4.0, None, None), ("vbn", 4.0, None, "vbn")]
    return rows, risers, {"vdd", "vss", "vbn"}


def band_buffers():
    items_p, items_n = [], []
    risers = []
    for bit in range(3):
        x = bit * BUFFER_W
        items_p += [(Mos("p", 0.84, 0.15, ["vdd", f"bandb{bit}"], f"band{bit}"), x + 0.2),
                    (Mos("p", 1.68, 0.15, [f"bank{bit}", "vdd"], f"bandb{bit}"), x + 1.4),
                    (Tap("n", 1.2, "vdd"), x + 2.6)]
        items_n += [(Mos("n", 0.42, 0.15, ["vss", f"bandb{bit}"], f"band{bit}"), x + 0.2),
                    (Mos("n", 0.84, 0.15, [f"bank{bit}", "vss"], f"bandb{bit}"), x + 1.4),
                    (Tap("p", 1.2, "vss"), x + 2.6)]
        risers += [(f"band{bit}", x + 0.2, None, "pins"), (f"bandb{bit}", x + 0.9, None, None),
                   (f"bank{bit}", x + 1.6, "bank", None), ("vdd", x + 2.3, None, "vdd"), ("vss", x + 3.0, None, "vss")]
    rows = [Row(items_p), Row(items_n)]
    return rows, risers, {"vdd", "vss"}


# band bank: one column for each ring node, one row for each band bit

UNIT = 2.8
UNITS = [1, 2, 4]
SWITCH_W = [1.68, 3.36, 6.72]
COLUMN = 7.6
PLATE_RIGHT = 5.8
SWITCH_X = 5.3
TAP_X = 6.3
BUS_GAP = 1.5
# ring node of each bank column, left to right. The columns' bus stubs fall between the
# core's stubs, and this order gave the smallest ring node spread in the extraction.
COLUMN_ORDER = [5, 4, 1, 3, 7, 6, 2, 0]


def plate_height(units):
    return units * UNIT + (units - 1) * 0.84 + 2 * PLATE_MARGIN


def row_bases(base):
    bases = [base]
    for units in UNITS[:-1]:
        bases.append(bases[-1] + plate_height(units) + 1.2)
    return bases


def band_column(art, x0, base, node):
    """Plates, switches and plate resistors of one ring node."""
    n = f"n{node}"
    heads_n = []
    top_unit = base
    for bit, y in enumerate(row_bases(base)):
        c = f"c{node}_{bit}"
        plate_low = y + 0.2
        art.rect("met3", x0, plate_low, x0 + PLATE_RIGHT, plate_low + plate_height(UNITS[bit]), c)
        for unit in range(UNITS[bit]):
            uy = plate_low + PLATE_MARGIN + unit * (UNIT + 0.84)
            mim(art, x0 + PLATE_MARGIN, uy, UNIT, n)
            top_unit = uy + UNIT

        # switch, its gate on the bank track and its source on the vss track
        switch = Mos("n", SWITCH_W[bit], 0.15, [c, "vss"], f"bank{bit}", shift=-0.3)
        pins = switch.draw(art, x0 + SWITCH_X, y + 1.85)
        (_, dx, dtop), (_, sx, _), (_, gx, gy) = pins
        art.rect("met1", sx - STRIP / 2, y + 0.9 - 0.16, sx + STRIP / 2, y + 1.85 + SWITCH_W[bit] / 2, "vss")
        tap = Tap("p", 1.0, "vss")
        (_, tx, ty), = tap.draw(art, x0 + TAP_X, y + 1.85)
        art.rect("met1", tx - STRIP / 2, y + 0.9 - 0.16, tx + STRIP / 2, ty, "vss")
        via1(art, tx, y + 0.9, "vss")
        via1(art, sx, y + 0.9, "vss")
        art.rect("met1", gx - STRIP / 2, y + 0.3 - 0.16, gx + STRIP / 2, gy, f"bank{bit}")
        via1(art, gx, y + 0.3, f"bank{bit}")
        middle = y + 1.85 + SWITCH_W[bit] / 2
        via1(art, dx, middle, c)
        via2(art, dx, middle, c)

        # plate resistor, folded, its heads beside the switch
        rx = x0 + 1.45 * bit
        heads = resistor(art, rx, y + 3.3, RESISTOR_LEG, n, c)
        (nx, ny), (cx, cy) = heads
        art.rect("met1", cx, cy - 0.13, dx + STRIP / 2, cy + 0.13, c)
        art.rect("met1", dx - STRIP / 2, cy - 0.13, dx + STRIP / 2, y + 1.95, c)
        art.rect("met1", x0 - 0.5 - STRIP / 2, ny - 0.13, nx, ny + 0.13, n)
        heads_n.append(ny)

    # top plates joined by a met4 spine down to the bus
    art.rect("met4", x0 + 1.22, BUS_TOP + 0.05, x0 + 1.82, top_unit, n)
    art.rect("met1", x0 - 0.5 - STRIP / 2, 0.0, x0 - 0.5 + STRIP / 2, max(heads_n) + 0.13, n)
    via3(art, x0 + 1.52, BUS_TOP + 0.25, n)
    art.rect("met3", x0 + 1.52 - RISER / 2, 0.0, x0 + 1.52 + RISER / 2, BUS_TOP + 0.44, n)
    return [(n, x0 - 0.5, "met1"), (n, x0 + 1.52, "met3")]


# ring node bus: eight tracks, each between two vss shields

NODES = 8
# node tracks at met2's minimum width, which takes about 2.5 fF off each node
NODE_TRACK = 0.14
BUS_TOP = 0.6 + 1.2 * NODES


def node_y(node):
    return 0.9 + 1.2 * node


def shield_y(index):
    return 0.3 + 1.2 * index


def draw_ring(art):
    rows, risers, spanning = delay_cell()
    cell = Block(rows, CELL_W, risers, spanning)
    rows, risers, spanning = first_stage()
    stage = Block(rows, STAGE_W, risers, spanning)
    rows, risers, spanning = band_buffers()
    buffers = Block(rows, 3 * BUFFER_W, risers, spanning, top_channel=True)

    core_top = -0.6
    floor = core_top + min(cell.bottom, stage.bottom, buffers.bottom)
    straps = {"vdd": floor - 1.0, "vss": floor - 2.6, "vbn": floor - 4.2}
    pins_y = floor - 5.8
    stage_x0 = 4 * CELL_W + 2.0
    buffer_x0 = stage_x0 + 4 * STAGE_W + 1.0

    # band bank position: its stubs clear of the core's stubs
    core_met1 = [c * CELL_W + x for c in range(4) for _, x, _ in cell.stubs]
    core_met1 += [stage_x0 + k * STAGE_W + x for k in range(4) for _, x, _ in stage.stubs]
    core_met3 = [c * CELL_W + x for c in range(4) for net, x, up, _ in cell.risers if up == "bus"]
    bank_x0 = None
    for step in range(0, 600):
        candidate = 2.0 + 0.05 * step
        met1 = [candidate - 0.5 + k * COLUMN for k in range(NODES)]
        met3 = [candidate + 1.52 + k * COLUMN for k in range(NODES)]
        if all(abs(a - b) >= 0.5 for a in met1 for b in core_met1) and \
                all(abs(a - b) >= 0.75 for a in met3 for b in core_met3):
            bank_x0 = candidate
            break
    if bank_x0 is None:
        raise ValueError("no place for the band bank clear of the core's stubs")
    bank_right = bank_x0 + (NODES - 1) * COLUMN + PLATE_RIGHT
    buffer_x0 = max(buffer_x0, bank_right + 1.6 - 1.5 + 0.2)
    bank_base = BUS_TOP + BUS_GAP
    bases = row_bases(bank_base)

    def levels(key, net):
        if key == "bus":
            return BUS_TOP
        if key == "bank":
            return bases[int(net[-1])] + 0.3
        if key == "pins":
            return pins_y
        return straps[key]

    # delay cells: cell c drives n(c) and n(c+4) from inputs n(c-1) and n(c+3), crossed at cell 0
    hooks, stubs = [], []
    for c in range(4):
        names = {"nA": f"n{c + 4}", "nB": f"n{c}", "t": f"t{c}",
                 "in_a": f"n{c - 1}" if c else "n7", "in_b": f"n{c + 3}" if c else "n3"}
        h, s = cell.draw(art, c * CELL_W, core_top, names, levels)
        hooks += h
        stubs += [(net, x, y, "met1") for net, x, y in s]
    for k in range(4):
        names = {"oa": f"oa{k}", "ob": f"ob{k}", "x": f"x{k}", "y": f"y{k}", "s": f"s{k}",
                 "phA": f"ph{k + 4}", "phB": f"ph{k}", "in_a": f"n{k}", "in_b": f"n{k + 4}"}
        h, s = stage.draw(art, stage_x0 + k * STAGE_W, core_top, names, levels)
        hooks += h
        stubs += [(net, x, y, "met1") for net, x, y in s]
    h, _ = buffers.draw(art, buffer_x0, core_top, {}, levels)
    hooks += h

    # band bank above the bus
    bank_stubs = []
    for node in range(NODES):
        bank_stubs += band_column(art, bank_x0 + COLUMN_ORDER.index(node) * COLUMN, bank_base, node)
    bank_end = buffer_x0 + 2 * BUFFER_W + 1.5 + 0.4
    for bit, y in enumerate(bases):
        art.rect("met2", bank_x0 - 0.8, y + 0.3 - TRACK / 2, buffer_x0 + bit * BUFFER_W + 1.8, y + 0.3 + TRACK / 2,
                 f"bank{bit}")
        art.rect("met2", bank_x0 - 0.8, y + 0.9 - TRACK / 2, bank_end + 0.2, y + 0.9 + TRACK / 2, "vss")
        via1(art, bank_end, y + 0.9, "vss")
        via2(art, buffer_x0 + bit * BUFFER_W + 1.6, y + 0.3, f"bank{bit}")
    art.rect("met1", bank_end - STRIP / 2, shield_y(0) - 0.16, bank_end + STRIP / 2, bases[-1] + 1.06, "vss")
    via1(art, bank_end, shield_y(0), "vss")

    # ring node bus, every track as long as the others
    xs = [x for _, x, _, _ in stubs] + [x for _, x, _ in bank_stubs]
    x_low, x_high = -1.5, max(xs) + 0.6
    for index in range(NODES + 1):
        art.rect("met2", x_low, shield_y(index) - TRACK / 2, bank_end + 0.2, shield_y(index) + TRACK / 2, "vss")

    # vss risers just outside the end delay cells, where a neighbouring cell's node riser would be
    ends = [nx - CELL_W for net, nx, up, _ in cell.risers if net == "nB"]
    ends += [3 * CELL_W + nx + CELL_W for net, nx, up, _ in cell.risers if net == "nA"]
    for x in ends:
        for index in range(NODES + 1):
            via2(art, x, shield_y(index), "vss")
        art.rect("met3", x - RISER / 2, straps["vss"] - 0.2, x + RISER / 2, shield_y(NODES) + 0.17, "vss")
        via3(art, x, straps["vss"], "vss")
    for node in range(NODES):
        art.rect("met2", x_low + 0.6, node_y(node) - NODE_TRACK / 2, x_high, node_y(node) + NODE_TRACK / 2, f"n{node}")
    for net, x, y, layer in stubs:
        art.rect("met1", x - STRIP / 2, y - 0.1, x + STRIP / 2, BUS_TOP, net)
        via1(art, x, node_y(int(net[1:])), net)
    for net, x, layer in bank_stubs:
        if layer == "met1":
            via1(art, x, node_y(int(net[1:])), net)
        else:
            via2(art, x, node_y(int(net[1:])), net)
    for net, x, up_to, down_to in hooks:
        if up_to == "bus":
            via2(art, x, node_y(int(net[1:])), net)
        if down_to in straps:
            via3(art, x, straps[down_to], net)
        if down_to == "pins":
            art.label("met3", net, x, pins_y + 0.1)

    # supply straps
    x_end = buffer_x0 + 3 * BUFFER_W
    for net, y in straps.items():
        pin(art, "met4", net, -1.6, y - 0.5, x_end, y + 0.5)
    return {"bank_x0": bank_x0, "buffer_x0": buffer_x0}


def main():
    parser = argparse.ArgumentParser(description="Draw the ring oscillator cell ring")
    parser.add_argument("--gds", default=str(GDS))
    options = parser.parse_args()
    print("ring: drawing", flush=True)
    art = Art("ring")
    place = draw_ring(art)
    shorts = art.shorts()
    for layer, nets, box in shorts:
        print(f"ring: short on {layer} between {', '.join(nets)} at {box}")
    art.write(options.gds)
    print(f"ring: wrote {options.gds} (band bank at x {place['bank_x0']:.2f})", flush=True)
    return 1 if shorts else 0


if __name__ == "__main__":
    sys.exit(main())
