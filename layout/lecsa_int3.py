#!/usr/bin/env python3
import itertools
import math
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
TOP = "lecsa_int3"
GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
LABEL_MET3 = (70, 5)

MOS_MODELS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"

# DRAWING PITCHES
SD = 0.6            # diff from contact edge to gate, wide enough for three met1 columns at L = 0.15
FINGER_MAX = 10.0   # widest finger
INNER_GAP = 0.3     # diff to diff inside one well or substrate group
GROUP_GAP = 1.8     # covers nwell to nwell of another net (1.27) plus 0.2 of well overlap each side
TAP_RUN = 16.0
PIN_WIDTH = 0.28
TRACK_PITCH = 0.7
TRUNK_PITCH = 0.8

# CAPACITOR ARRAY
ARRAY_SIDE = 14     # inner units per side, 194 used and 2 dummies
PLATE_GAP_X = 5.2   # met3 plate to plate across a column of bottom-plate wires
WIRE_PITCH = 0.5    # bottom-plate wires, kept so that the farthest tab stays 1.34 um from the next capm
CAPM_GAP_Y = 2.2    # capm to capm across the top-plate strap of a row gap
BOTTOM_NETS = ["v3", "xnet/lda", "xnet/l23", "xnet/l0", "xnet/l3"]
SAME_PHASE = {("v3", "xnet/lda")}   # joined in phase 1, so no shield between them

# Trunks at the far left, in this order, so that the virtual grounds sit between quiet
# nets and the floating node of C0 has vss on its one side and nothing on the other.
OUTER_TRUNKS = ["vdd", "g3", "vcm", "xnet/r3", "vss", "xnet/l0"]
LOWEST_TRACKS = ["g3", "xnet/r3"]


def snap(value):
    return round(value / GRID) * GRID


# NETLIST
def read_subckts(*names):
    subckts = {}
    for name in names:
        lines = []
        for raw in (SPICE / name).read_text().splitlines():
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            words = line.lower().split()
            if words[0] == ".subckt":
                current = subckts[words[1]] = {"ports": words[2:], "lines": [], "other": []}
            elif words[0] == ".ends":
                current = None
            elif current is not None and words[0].startswith("x"):
                current["lines"].append(words)
            elif current is not None:
                current["other"].append(line)
    return subckts


def flatten(subckts, cell, nets, prefix, devices):
    # only transistors, MIMs and cells of our own can be drawn
    if subckts[cell]["other"]:
        sys.exit(f"{cell}: cannot draw {subckts[cell]['other'][0]}")
    local = dict(zip(subckts[cell]["ports"], nets))
    for words in subckts[cell]["lines"]:
        params = dict(word.split("=", 1) for word in words if "=" in word)
        terminals = [word for word in words[1:] if "=" not in word]
        model = terminals.pop()
        pins = [local.get(net, prefix + net) for net in terminals]
        name = prefix + words[0]
        if model in MOS_MODELS:
            drain, gate, source, body = pins
            devices.append({"name": name, "kind": MOS_MODELS[model], "d": drain, "g": gate,
                            "s": source, "b": body, "w": float(params["w"]), "l": float(params["l"])})
        elif model == MIM_MODEL:
            devices.append({"name": name, "kind": "mim", "top": pins[0], "bot": pins[1],
                            "w": float(params["w"]), "l": float(params["l"])})
        elif model in subckts:
            flatten(subckts, model, pins, name + "/", devices)
        else:
            sys.exit(f"{cell}: unknown model {model}")
    return devices


# DRAWING PRIMITIVES
class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        layer, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=layer, datatype=datatype))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.square("via1", x, y, 0.15)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)

    def via3(self, x, y):
        self.square("via3", x, y, 0.2)

    def stack_met1_met3(self, x, y):
        self.via1(x, y)
        self.rect("met2", x - 0.16, y - 0.2, x + 0.16, y + 0.2)
        self.via2(x, y)

    def contacts(self, layer, x, y0, y1, size, pitch):
        count = max(1, int((y1 - y0 - size) / pitch + 1e-9) + 1)
        # snapped once, so that rounding cannot close one gap of the row below the rule
        start = snap((y0 + y1) / 2 - (count - 1) * pitch / 2)
        for index in range(count):
            self.square(layer, x, start + index * pitch, size)

    def label(self, text, x, y):
        layer, texttype = LABEL_MET3
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=texttype))


# ROW ELEMENTS
# Every element is drawn from its lower left corner and returns its pins as
# (net, x, y) where a met1 column of PIN_WIDTH starts and runs up to the channel.
def diff_column(drawing, x, y0, height):
    """Licon, li1 and mcon down one source, drain or tap column. Returns the bottom of the li1."""
    drawing.contacts("licon", x, y0 + 0.06, y0 + height - 0.06, 0.17, 0.34)
    count = max(1, int((height - 0.12 - 0.17) / 0.34 + 1e-9) + 1)
    span = (count - 1) * 0.34 + 0.17
    li_bottom = y0 + height / 2 - span / 2 - 0.08
    li_top = y0 + height / 2 + span / 2 + 0.08
    drawing.rect("li1", x - 0.165, li_bottom, x + 0.165, li_top)
    drawing.contacts("mcon", x, li_bottom + 0.01, li_top - 0.01, 0.17, 0.36)   # grid slack inside li1
    return li_bottom


class Finger:
    def __init__(self, device, width):
        self.device, self.kind = device, device["kind"]
        self.w, self.l = width, device["l"]
        self.width = snap(2 * SD + self.l)
        self.height = self.w + 0.55
        self.implant = "nsdm" if self.kind == "n" else "psdm"

    def nets(self):
        return [self.device[terminal] for terminal in "sgd"]

    def draw(self, drawing, x0, y0):
        w, l, device = self.w, self.l, self.device
        drawing.rect("diff", x0, y0, x0 + self.width, y0 + w)
        gate_x = x0 + SD + l / 2
        drawing.rect("poly", x0 + SD, y0 - 0.13, x0 + SD + l, y0 + w + 0.22)

        # gate contact above the diff
        drawing.rect("poly", gate_x - max(0.135, l / 2), y0 + w + 0.22, gate_x + max(0.135, l / 2), y0 + w + 0.55)
        drawing.square("licon", gate_x, y0 + w + 0.385, 0.17)
        drawing.rect("npc", gate_x - 0.185, y0 + w + 0.2, gate_x + 0.185, y0 + w + 0.57)
        drawing.rect("li1", gate_x - 0.165, y0 + w + 0.22, gate_x + 0.165, y0 + w + 0.55)
        drawing.square("mcon", gate_x, y0 + w + 0.385, 0.17)

        pins = [(device["g"], gate_x, y0 + w + 0.24)]
        for net, x in ((device["s"], x0 + 0.185), (device["d"], x0 + self.width - 0.185)):
            pins.append((net, x, diff_column(drawing, x, y0, w) - 0.06))
        return pins


class Tap:
    def __init__(self, kind, net, height):
        self.kind, self.net, self.w = kind, net, height
        self.width = 0.41
        self.height = height
        self.implant = "psdm" if kind == "n" else "nsdm"

    def nets(self):
        return [self.net]

    def draw(self, drawing, x0, y0):
        drawing.rect("tap", x0, y0, x0 + self.width, y0 + self.w)
        x = x0 + self.width / 2
        return [(self.net, x, diff_column(drawing, x, y0, self.w) - 0.06)]


class Mim:
    """A cap_mim_m3_1 with its plates brought down to met1 pins above it. The plate hangs
    below the row, so that the pins of the short switch devices beside it stay short."""

    def __init__(self, device):
        self.device, self.kind = device, "mim"
        self.plate = (snap(device["w"] + 0.28), snap(device["l"] + 0.28))
        self.width = self.plate[0]
        self.hang = self.plate[1] + 0.5
        self.height = 1.7
        self.w = 0.0

    def nets(self):
        return [self.device["top"], self.device["bot"]]

    def draw(self, drawing, x0, y0):
        plate_w, plate_h = self.plate
        top = y0 - 0.5
        draw_mim_unit(drawing, x0, top - plate_h, self.device["w"], self.device["l"], "top")

        # bottom plate, met3 tab at the left
        drawing.rect("met3", x0, top - 0.1, x0 + 0.6, top + 0.9)
        drawing.stack_met1_met3(x0 + 0.3, top + 0.6)
        drawing.rect("met1", x0 + 0.3 - PIN_WIDTH / 2, top + 0.44, x0 + 0.3 + PIN_WIDTH / 2, top + 0.8)

        # top plate, met4 tab at the right to a met3 island 1.2 clear of the bottom plate
        right = x0 + plate_w - 0.14
        drawing.rect("met4", right - 0.6, top - 0.5, right, top + 2.0)
        drawing.rect("met3", right - 0.6, top + 1.25, right, top + 1.95)
        drawing.via3(right - 0.3, top + 1.75)
        drawing.stack_met1_met3(right - 0.3, top + 1.45)
        drawing.rect("met1", right - 0.3 - PIN_WIDTH / 2, top + 1.29, right - 0.3 + PIN_WIDTH / 2, top + 1.65)
        return [(self.device["bot"], x0 + 0.3, top + 0.44), (self.device["top"], right - 0.3, top + 1.29)]


def draw_mim_unit(drawing, x0, y0, width, length, edge):
    """Met3 bottom plate at (x0, y0) and capm, with the top plate taken up through a row of
    via3 along one edge of the capm.

    The met4 is only a strip along that edge. Magic counts met4 over capm as met4 to met3
    overlap, about 5% of a unit in parallel with it, which slowed integrator 3's settling
    when the whole capm was covered."""
    drawing.rect("met3", x0, y0, x0 + width + 0.28, y0 + length + 0.28)
    cx0, cy0 = x0 + 0.14, y0 + 0.14
    cx1, cy1 = cx0 + width, cy0 + length
    drawing.rect("capm", cx0, cy0, cx1, cy1)
    along = length if edge == "right" else width
    count = max(1, min(6, int((along - 0.48) / 1.2) + 1))
    spots = [0.34 + (along - 0.68) * (i / (count - 1) if count > 1 else 0.5) for i in range(count)]
    if edge == "top":
        drawing.rect("met4", cx0, cy1 - 0.45, cx1, cy1)
        points = [(cx0 + spot, cy1 - 0.24) for spot in spots]
    elif edge == "bottom":
        drawing.rect("met4", cx0, cy0, cx1, cy0 + 0.45)
        points = [(cx0 + spot, cy0 + 0.24) for spot in spots]
    else:
        drawing.rect("met4", cx1 - 0.45, cy0, cx1, cy1)
        points = [(cx1 - 0.24, cy0 + spot) for spot in spots]
    for x, y in points:
        drawing.via3(x, y)


# GROUPS AND ROWS
class Group:
    """Elements that share one implant side: an nmos group on the substrate or a pmos group in one n-well."""

    def __init__(self, elements, well=None):
        self.elements, self.well = elements, well
        self.width = sum(element.width for element in elements) + INNER_GAP * (len(elements) - 1)

    def draw(self, drawing, x0, y0):
        pins, x = [], x0
        for element in self.elements:
            pins += element.draw(drawing, x, y0)
            if element.kind != "mim":
                drawing.rect(element.implant, x - INNER_GAP / 2, y0 - 0.125, x + element.width + INNER_GAP / 2,
                             y0 + element.w + 0.125)
            x += element.width + INNER_GAP
        if self.well is not None:
            height = max(element.w for element in self.elements)
            drawing.rect("nwell", x0 - 0.2, y0 - 0.2, x0 + self.width + 0.2, y0 + height + 0.2)
        return pins


def fingers(device):
    count = max(1, math.ceil(device["w"] / FINGER_MAX - 1e-9))
    return [Finger(device, snap(device["w"] / count)) for _ in range(count)]


def interleave(pattern, first, second):
    """Fingers of two matched devices in the order given by a pattern of A and B."""
    first, second = fingers(first), fingers(second)
    if len(first) != len(second) or len(pattern) != 2 * len(first):
        sys.exit(f"pattern {pattern} does not fit {len(first)} and {len(second)} fingers")
    order, a, b = [], iter(first), iter(second)
    for letter in pattern:
        order.append(next(a) if letter == "A" else next(b))
    return order


def with_taps(parts, kind, net, height):
    """Taps at both ends and between runs of at most TAP_RUN um, so that every diff lies
    within the 15 um that Magic's latch-up rules (LU.2, LU.3) allow. Runs hold equal
    numbers of fingers, so a matched pattern keeps its symmetry."""
    elements = [finger for part in parts for finger in part]
    pitch = max(element.width for element in elements) + INNER_GAP
    run = max(1, int(TAP_RUN / pitch))
    runs = math.ceil(len(elements) / run)
    run = math.ceil(len(elements) / runs)
    placed = []
    for start in range(0, len(elements), run):
        placed.append(Tap(kind, net, height))
        placed += elements[start:start + run]
    return placed + [Tap(kind, net, height)]


def nmos_group(parts, height):
    return Group(with_taps(parts, "n", "vss", height))


def pmos_group(parts, well, height):
    return Group(with_taps(parts, "p", well, height), well)


def body_groups(order):
    """Fingers in the given order, split into groups wherever the body changes, so that each
    run of pmos on another net gets its own n-well. The taps are as tall as the widest finger."""
    height = max(finger.w for finger in order)
    groups = []
    for (kind, body), run in itertools.groupby(order, key=lambda finger: (finger.kind, finger.device["b"])):
        if kind == "n" and body != "vss":
            sys.exit(f"cannot draw an nmos body on {body}")
        groups.append(nmos_group([list(run)], height) if kind == "n" else pmos_group([list(run)], body, height))
    return groups


def common_centroid(count):
    return "ABBA" * (count // 2) + ("AB" if count % 2 else "")


def interdigitated(count):
    return "AB" * count


# CHANNELS AND TRUNKS
class Router:
    """Each channel gives the nets of its row met2 tracks above it. Nets that leave the
    channel climb a met3 trunk left of the rows and get a track of their own. Nets local
    to the channel share tracks where they do not overlap and sit low, so that the
    internal nodes of the switches (the bootstrapped gates above all) keep short wires."""

    def __init__(self, drawing, trunks):
        self.drawing = drawing
        self.trunks = trunks
        self.channels = []
        self.trunk_rows = {}

    def channel(self, pins, y0, track_layer="met2", order=()):
        span = {}
        for net, x, _ in pins:
            low, high = span.get(net, (x, x))
            span[net] = (min(low, x), max(high, x))
        ends, index_of = [], {}

        # The virtual grounds take the lowest tracks, so that their pins run beside
        # other pins for as little as possible.
        for net in LOWEST_TRACKS:
            if net in span:
                index_of[net] = len(ends)
                ends.append(None)
        first = len(ends)
        for net in sorted((net for net in span if net not in self.trunks and net not in index_of), key=lambda net: span[net]):
            free = [index for index, end in enumerate(ends) if index >= first and end < span[net][0] - 0.9]
            if free:
                ends[free[0]] = span[net][1]
                index_of[net] = free[0]
            else:
                ends.append(span[net][1])
                index_of[net] = len(ends) - 1
        trunked = sorted((net for net in span if net in self.trunks and net not in index_of), key=lambda net: span[net][0])
        trunked = [net for net in order if net in trunked] + [net for net in trunked if net not in order]
        for net in trunked:
            index_of[net] = len(ends)
            ends.append(None)
        tracks = {net: y0 + 0.4 + index * TRACK_PITCH for net, index in index_of.items()}
        self.channels.append((pins, tracks, track_layer))
        for net, y in tracks.items():
            self.trunk_rows.setdefault(net, []).append(y)
        return y0 + 0.4 + len(ends) * TRACK_PITCH + 0.4

    def finish(self, ports, extra_rows):
        for net, y in extra_rows:
            self.trunk_rows.setdefault(net, []).append(y)
        trunk_nets = [net for net in self.trunk_rows if net in self.trunks]
        trunk_nets += [port for port in ports if port not in self.trunk_rows]
        trunk_nets.sort(key=lambda net: OUTER_TRUNKS.index(net) if net in OUTER_TRUNKS else -1)
        self.trunk_x = {net: -1.0 - TRUNK_PITCH * index for index, net in enumerate(trunk_nets)}
        draw = self.drawing

        for pins, tracks, layer in self.channels:
            for net, y in tracks.items():
                xs = [x for n, x, _ in pins if n == net]
                if net in self.trunk_x:
                    xs.append(self.trunk_x[net])
                    if layer == "met2":
                        draw.via2(self.trunk_x[net], y)
                    else:
                        draw.stack_met1_met3(self.trunk_x[net], y)
                draw.rect(layer, min(xs) - 0.2, y - 0.15, max(xs) + 0.2, y + 0.15)
            for net, x, y_start in pins:
                y = tracks[net]
                draw.via1(x, y)
                if layer == "met2":
                    draw.rect("met1", x - PIN_WIDTH / 2, y_start, x + PIN_WIDTH / 2, y + 0.16)
                else:
                    draw.rect("met2", x - 0.15, y - 0.16, x + 0.15, y_start)

        for net, x in self.trunk_x.items():
            rows = self.trunk_rows.get(net, [])
            if rows:
                bottom, top = min(rows) - 0.5, max(rows) + 0.5
            else:
                bottom, top = -0.5, 0.5
            draw.rect("met3", x - 0.2, bottom, x + 0.2, top)
            if net in ports:
                draw.label(net, x, (bottom + top) / 2)


# CAPACITOR ARRAY
def array_plan(counts):
    """Unit positions of the inner array, point-symmetric pair by pair about its centre.
    The four centre units take one unit of each odd array, the two spares go to
    opposite corners and become dummies."""
    side = ARRAY_SIDE
    half = side // 2
    centre = [(half - 1, half - 1), (half, half), (half - 1, half), (half, half - 1)]
    plan = {}
    remaining = dict(counts)
    for position, name in zip(centre, [name for name, count in counts.items() if count % 2]):
        plan[position] = name
        remaining[name] -= 1
    plan[(0, 0)] = plan[(side - 1, side - 1)] = None

    # pairs ordered from the centre outwards, names dealt in proportion to their pairs left
    pairs = []
    for column in range(side):
        for row in range(side):
            mirror = (side - 1 - column, side - 1 - row)
            if (column, row) not in plan and (column, row) < mirror:
                pairs.append(((column, row), mirror))
    pairs.sort(key=lambda pair: (abs(pair[0][0] - (side - 1) / 2) + abs(pair[0][1] - (side - 1) / 2), pair))
    wanted = {name: count // 2 for name, count in remaining.items()}
    dealt = {name: 0 for name in wanted}
    if sum(wanted.values()) != len(pairs):
        sys.exit(f"{sum(wanted.values())} unit pairs for {len(pairs)} places")
    for index, pair in enumerate(pairs):
        name = max(wanted, key=lambda n: (wanted[n] * (index + 1) / len(pairs) - dealt[n], wanted[n]))
        dealt[name] += 1
        plan[pair[0]] = plan[pair[1]] = name
    return plan


def draw_array(drawing, arrays, unit, x0, y0):
    """Inner units with their bottom plates tapped to met2 wires in the column gaps and their
    top plates strapped on met4 in the row gaps, inside a ring of shorted dummies."""
    side = ARRAY_SIDE + 2
    plate = snap(unit + 0.28)
    pitch_x = plate + PLATE_GAP_X
    pitch_y = unit + CAPM_GAP_Y
    plan = array_plan({name: len(devices) for name, devices in arrays.items()})
    nets = {name: (devices[0]["top"], devices[0]["bot"]) for name, devices in arrays.items()}

    # wire slots of each column gap, with a vss shield between nets that move apart
    slots = {}
    for column in range(ARRAY_SIDE):
        present = {nets[name][1] for (c, _), name in plan.items() if c == column and name}
        order = [net for net in BOTTOM_NETS if net in present]
        slots[column + 1] = order[:1]
        for before, after in zip(order, order[1:]):
            slots[column + 1] += ([] if (before, after) in SAME_PHASE else ["vss"]) + [after]
    wires = {}
    top_rows = {"g3": [], "xnet/r3": []}

    # The row gaps carry g3 and r3 straps in turn, one strap a gap, so that the two
    # virtual grounds never run side by side. Every unit reaches both nets.
    def strap_above(row):
        return "g3" if row % 2 == 0 else "xnet/r3"

    def origin(column, row):
        return x0 + column * pitch_x, y0 + row * pitch_y

    for column in range(side):
        for row in range(side):
            x, y = origin(column, row)
            name = plan.get((column - 1, row - 1), None)
            right = x + plate
            middle = y + plate / 2
            if name is None:
                # dummy: top plate shorted to its bottom plate through a via3 beside the capm
                draw_mim_unit(drawing, x, y, unit, unit, "right")
                drawing.rect("met3", right, middle - 0.3, right + 0.45, middle + 0.3)
                drawing.via3(right + 0.25, middle)
                drawing.rect("met4", right - 0.34, middle - 0.3, right + 0.45, middle + 0.3)
                continue
            top, bottom = nets[name]
            upward = top == strap_above(row)
            draw_mim_unit(drawing, x, y, unit, unit, "top" if upward else "bottom")
            wire_x = right + 0.3 + WIRE_PITCH * slots[column].index(bottom)
            drawing.rect("met3", right - 0.1, middle - 0.25, wire_x + 0.185, middle + 0.25)
            drawing.via2(wire_x, middle)
            wires.setdefault((wire_x, bottom), []).append(middle)

            # top plate to the strap of its net in the row gap above or below
            capm_x, capm_y = x + 0.14, y + 0.14
            if upward:
                strap_y = capm_y + unit + CAPM_GAP_Y / 2
                drawing.rect("met4", capm_x, capm_y + unit - 0.1, capm_x + unit, strap_y)
            else:
                strap_y = capm_y - CAPM_GAP_Y / 2
                drawing.rect("met4", capm_x, strap_y, capm_x + unit, capm_y + 0.1)
            top_rows[top].append(strap_y)

    # dummy ring joined on met3 and tied to vss
    for index in range(side - 1):
        for column, row, next_column, next_row in ((index, 0, index + 1, 0), (index, side - 1, index + 1, side - 1)):
            x, y = origin(column, row)
            drawing.rect("met3", x + plate, y + plate / 2 - 0.3, origin(next_column, row)[0], y + plate / 2 + 0.3)
        for column in (0, side - 1):
            x, y = origin(column, index)
            drawing.rect("met3", x + plate / 2 - 0.3, y + plate, x + plate / 2 + 0.3, origin(column, index + 1)[1])
    for column, row, step in ((1, 1, -1), (side - 2, side - 2, 1)):
        x, y = origin(column, row)
        low, high = sorted((y, origin(column, row + step)[1]))
        drawing.rect("met3", x + plate / 2 - 0.3, low + plate, x + plate / 2 + 0.3, high)
    ring_x, ring_y = origin(1, 0)
    vss_x = ring_x - PLATE_GAP_X / 2
    drawing.via2(vss_x, ring_y + plate / 2)
    wires[(vss_x, "vss")] = [ring_y + plate / 2]

    # top-plate straps and trunks
    left = x0 - 2.0
    right_edge = x0 + side * pitch_x - PLATE_GAP_X + 2.0
    for net, rows in top_rows.items():
        trunk_x = left if net == "g3" else right_edge
        for y in sorted(set(rows)):
            drawing.rect("met4", min(trunk_x, x0 + pitch_x), y - 0.25, max(trunk_x, x0 + (side - 2) * pitch_x + plate), y + 0.25)
    pins = []
    for column, names in slots.items():
        x, _ = origin(column, 0)
        top_tab = max(max(rows) for (wire_x, _), rows in wires.items() if x < wire_x < x + pitch_x)
        for index, net in enumerate(names):
            if net == "vss":
                wires[(x + plate + 0.3 + WIRE_PITCH * index, "vss")] = [top_tab]
    # minimum-width wires, widened only at their via2s, to keep the bottom-plate strays down
    for (x, net), rows in wires.items():
        drawing.rect("met2", x - 0.07, y0 - 0.5, x + 0.07, max(rows) + 0.2)
        for row in rows:
            drawing.rect("met2", x - 0.14, row - 0.185, x + 0.14, row + 0.185)
        pins.append((net, x, y0 - 0.5))
    return pins, top_rows, (left, right_edge)


# FLOOR PLAN
def build():
    subckts = read_subckts("lecsa_int3.sp", "lecsa_ota.sp", "lecsa_tg.sp", "lecsa_tgc.sp", "lecsa_caps.sp")
    ports = subckts[TOP]["ports"]
    devices = flatten(subckts, TOP, ports, "", [])
    by_name = {device["name"]: device for device in devices}

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(TOP)
    drawing = Drawing(cell)

    def ota(name):
        return by_name["xota/" + name]

    def interdigit(first, second):
        return interleave(interdigitated(len(fingers(ota(first)))), ota(first), ota(second))

    def row_height(groups):
        return max(element.height for group in groups for element in group.elements)

    def place(groups, y0):
        pins, x = [], 2.0
        for group in groups:
            pins += group.draw(drawing, x, y0)
            x += group.width + GROUP_GAP
        return pins, y0 + row_height(groups) + 0.3

    # OTA NMOS ROW
    # The input pair is common-centroid (ABBA) and the mirror pair interdigitated, each
    # between taps so that both halves see the same surroundings.
    tallest = lambda names: max(ota(name)["w"] / len(fingers(ota(name))) for name in names)
    replica = ["xmrc"] + [f"xmrt{index}" for index in range(1, 7)]
    height = tallest(["xmref", "xmtail", "xmin1", "xmcn1", "xmmr1", "xmlg1", "xmps"] + replica)
    pair = len(fingers(ota("xmin1")))
    row_a = [
        nmos_group([fingers(ota("xmref")), fingers(ota("xmtail"))], height),
        nmos_group([interleave(common_centroid(pair), ota("xmin1"), ota("xmin2"))], height),
    ]

    # NMOS booster
    # The booster ends in its capacitor and the cascode pattern starts with xmcn2, so that
    # gbn stays short. The PMOS pair gets its own n-well on bnt.
    row_a += body_groups(interdigit("xmbnm1", "xmbnm2") + fingers(ota("xmbnt")) + interdigit("xmbni1", "xmbni2")
                         + interdigit("xmbns1", "xmbns2") + interdigit("xmbnc1", "xmbnc2") + fingers(ota("xmbncc")))
    row_a += [
        nmos_group([interdigit("xmcn2", "xmcn1"), interdigit("xmmr1", "xmmr2")], height),
        nmos_group([fingers(ota(name)) for name in replica], height),   # beside the stack that it copies
        nmos_group([fingers(ota(name)) for name in ("xmlg1", "xmps")], height),
    ]

    # OTA PMOS ROW
    # Each PMOS cascode and its replica xmpc sit in their own n-wells tied to the source.
    # The replica stands between the folding sources and the cascodes that it copies.
    height = tallest(["xmsrc1", "xmdp", "xmrs", "xmpt1", "xmpc", "xmcp1"])
    sources = len(fingers(ota("xmsrc1")))
    row_b = [
        pmos_group([interleave(interdigitated(sources), ota("xmsrc1"), ota("xmsrc2")),
                    fingers(ota("xmdp")), fingers(ota("xmrs")), fingers(ota("xmpt1"))], "vdd", height),
        pmos_group([fingers(ota("xmpc"))], "xota/rp1", height),
        pmos_group([fingers(ota("xmcp1"))], "xota/fold1", height),
        pmos_group([fingers(ota("xmcp2"))], "xota/fold2", height),
    ]

    # PMOS booster
    # Its capacitor on gbp comes first, beside xmcp2. Each booster cascode sits in an n-well
    # on its own source.
    row_b += body_groups(fingers(ota("xmbpcc")) + interdigit("xmbps2", "xmbps1") + fingers(ota("xmbpc2"))
                         + fingers(ota("xmbpc1")) + interdigit("xmbpm1", "xmbpm2") + interdigit("xmbpi1", "xmbpi2")
                         + fingers(ota("xmbpt")))

    # SWITCH ROWS
    def tg(prefix):
        part = lambda name: fingers(by_name[prefix + name])
        height = max(by_name[prefix + name]["w"] for name in ("xmn", "xmc"))
        # The bootstrap capacitor, the top n-well and the devices on g sit side by side.
        # Every fF on top or g takes lift from the switch gate.
        return [
            Group([Mim(by_name[prefix + "xcb"])]),
            pmos_group([part("xmc"), part("xmt")], prefix + "top", height),
            nmos_group([part(name) for name in ("xmgc", "xmzg", "xms", "xmn", "xmzn", "xmb", "xmg")], height),
            pmos_group([part("xmzp"), part("xmp")], "vdd", height),
        ]

    def tgc(prefix):
        part = lambda name: fingers(by_name[prefix + name])
        height = by_name[prefix + "xmn"]["w"]
        return [nmos_group([part("xmn")], height), pmos_group([part("xmp")], "vdd", height)]

    row_c = []
    for prefix in ("xnet/xs0in/", "xnet/xs3in/", "xnet/xs23in/", "xnet/xsdain/"):
        row_c += tg(prefix)
    row_d = []
    for prefix in ("xnet/xs3cm/", "xnet/xs23cm/", "xnet/xsdacm/", "xnet/xsr3g/", "xnet/xsr3cm/"):
        row_d += tgc(prefix)
    row_d.append(Group([Mim(by_name["xnet/xcl3"])]))

    # TRUNKS
    # a net needs a trunk when it reaches more than one channel or is a port
    rows = [row_a, row_b, row_c, row_d]
    reach = {}
    for index, groups in enumerate(rows):
        for group in groups:
            for element in group.elements:
                for net in element.nets():
                    reach.setdefault(net, set()).add(index)
    for net in BOTTOM_NETS + ["vss", "g3", "xnet/r3"]:
        reach.setdefault(net, set()).add(len(rows))
    router = Router(drawing, {net for net, where in reach.items() if len(where) > 1} | set(ports))

    y = 0.0
    for groups in rows:
        y += max(getattr(element, "hang", 0.0) for group in groups for element in group.elements)
        pins, top = place(groups, y)
        y = router.channel(pins, top) + 1.0

    # CAPACITOR ARRAY
    arrays = {}
    for device in devices:
        if device["kind"] == "mim" and "/xu" in device["name"]:
            arrays.setdefault(device["name"].rsplit("/", 1)[0], []).append(device)
    units = {(device["w"], device["l"]) for devices_ in arrays.values() for device in devices_}
    if len(units) != 1:
        sys.exit(f"arrays of integrator 3 use more than one unit: {units}")
    unit = units.pop()[0]
    collector = y
    array_y = collector + 0.4 + 6 * TRACK_PITCH + 3.0
    array_pins, top_rows, (left, right) = draw_array(drawing, arrays, unit, 4.0, array_y)
    router.channel(array_pins, collector, track_layer="met1",
                   order=["xnet/l0", "vss", "xnet/l3", "xnet/l23", "xnet/lda", "v3"])

    # TOP-PLATE DROPS
    # g3 and r3 come down on met4 below the array and meet their met3 trunks through via3.
    drops = {"g3": (left, array_y - 1.0), "xnet/r3": (right, array_y - 2.0)}
    router.finish(ports, [(net, y) for net, (_, y) in drops.items()])
    for net, (x, y) in drops.items():
        trunk_x = router.trunk_x[net]
        rows = top_rows[net]
        drawing.rect("met4", x - 0.5, y - 0.25, x + 0.5, max(rows) + 0.25)
        drawing.rect("met4", trunk_x - 0.25, y - 0.25, x, y + 0.25)
        drawing.via3(trunk_x, y)
    return library


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: lecsa_int3.py OUTPUT.gds")
    output = Path(sys.argv[1])
    output.parent.mkdir(parents=True, exist_ok=True)
    build().write_gds(output)


if __name__ == "__main__":
    main()
