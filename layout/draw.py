#!/usr/bin/env python3
import argparse
import os
import re
import sys

if not os.environ.get("PDK_ROOT"):
    sys.exit("PDK_ROOT is not set: it must name the folder that holds the ihp-sg13g2 kit")
KLAYOUT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
if not os.path.isdir(KLAYOUT_PYTHON):
    sys.exit(f"{KLAYOUT_PYTHON}: no such folder, so PDK_ROOT holds no ihp-sg13g2 kit")
sys.path[:0] = [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "psd": (14, 0),
    "via1": (19, 0),
    "metal2": (10, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "nwell": (31, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
    "via4": (66, 0),
    "metal5": (67, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
    "topvia2": (133, 0),
    "topmetal2": (134, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1", "topvia2"]

# cut size, cut space, enclosure below, enclosure above
CUTS = {
    "via1": (0.19, 0.22, 0.05, 0.05),
    "via2": (0.19, 0.22, 0.05, 0.05),
    "via3": (0.19, 0.22, 0.05, 0.05),
    "via4": (0.19, 0.22, 0.05, 0.05),
    "topvia1": (0.42, 0.42, 0.10, 0.42),
    "topvia2": (0.90, 1.06, 0.50, 0.50),
}
MIN_WIDTH = {"metal1": 0.16, "metal2": 0.2, "metal3": 0.2, "metal4": 0.2, "metal5": 0.2,
             "topmetal1": 1.64, "topmetal2": 2.0}

WIRE = 0.29
TRACK_PITCH = 0.64
GATE_STRAP = 0.18
PLATE_SPACE = 0.6


def microns(text):
    scale = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise ValueError(f"unreadable size {text!r}")
    return float(match[1]) * scale.get(match[2], 1e6)


def read_subckt(path, name):
    """Ports and instances of one subcircuit, as written in the schematic."""
    with open(path) as handle:
        lines = []
        for raw in handle:
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    ports, instances, inside = None, {}, False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif key == ".ends" and inside:
            inside = False
        elif inside and key[0] == "x":
            params = dict(word.split("=", 1) for word in words if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            instances[words[0]] = {"nodes": nodes[:-1], "model": nodes[-1], "params": params}
        elif inside and key[0] == "c":
            instances[words[0]] = {"nodes": words[1:3], "model": "c", "params": {}}
    if ports is None:
        raise SystemExit(f"{path}: no subcircuit {name}")
    return ports, instances


class Block:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.labels = {}
        self.wires = []

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, layer, x1, y1, x2, y2, cell=None):
        target = cell or self.cell
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        target.shapes(self.layer(layer)).insert(db.DBox(x1, y1, x2, y2))

    def wire2(self, net, x, bottom, top, half=WIRE / 2):
        """A vertical metal2 wire, refused where it would touch another net's."""
        for other, other_x, other_bottom, other_top, other_half in self.wires:
            if other != net and abs(other_x - x) < half + other_half + 0.21 \
                    and bottom < other_top + 0.21 and other_bottom < top + 0.21:
                raise SystemExit(f"{self.cell.name}: metal2 of {net} at x = {x:.2f} meets {other}")
        self.wires.append((net, x, bottom, top, half))
        self.box("metal2", x - half, bottom, x + half, top)

    def label(self, layer, text, x, y):
        info = LAYERS[layer]
        self.cell.shapes(self.layout.layer(info[0], 25)).insert(db.DText(text, db.DTrans(x, y)))
        self.labels[text] = (layer, x, y)

    def cuts(self, via, x1, y1, x2, y2, cell=None):
        """Fill a box with as many cuts as fit, centred, the box being the cut area."""
        size, space, _, _ = CUTS[via]
        columns = max(1, int((x2 - x1 - size) // (size + space)) + 1)
        rows = max(1, int((y2 - y1 - size) // (size + space)) + 1)
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        left = (x1 + x2 - width) / 2
        bottom = (y1 + y2 - height) / 2
        for column in range(columns):
            for row in range(rows):
                x = snap(left + column * (size + space))
                y = snap(bottom + row * (size + space))
                self.box(via, x, y, x + size, y + size, cell)

    def via(self, lower, upper, x, y, width=None, height=None, cell=None):
        """Cuts and landing pads from metal lower up to metal upper, centred on (x, y)."""
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last):
            cut = VIAS[level]
            size, _, below, above = CUTS[cut]
            cut_width = max(size, (width or size) - 2 * max(below, above))
            cut_height = max(size, (height or size) - 2 * max(below, above))
            self.cuts(cut, x - cut_width / 2, y - cut_height / 2, x + cut_width / 2, y + cut_height / 2, cell)
            for metal, enclosure in ((METALS[level], below), (METALS[level + 1], above)):
                half_width = snap_up(max(cut_width / 2 + enclosure, MIN_WIDTH[metal] / 2))
                half_height = snap_up(max(cut_height / 2 + enclosure, MIN_WIDTH[metal] / 2))
                if metal in ("metal2", "metal3", "metal4", "metal5"):
                    # a lone pad must still meet the 0.144 um2 minimum area
                    half_height = max(half_height, snap_up(0.036 / half_width))
                self.box(metal, x - half_width, y - half_height, x + half_width, y + half_height, cell)


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 6)


def snap_up(value, grid=0.005):
    return round(-(-round(value / grid, 6) // 1) * grid, 6)


class Mos:
    """A kit transistor with its gate strap and source-drain bars, drawn gate up."""

    def __init__(self, block, name, instance):
        self.name = name
        self.nodes = instance["nodes"]
        drain, gate, source, body = self.nodes
        params = instance["params"]
        self.kind = "pmos" if "pmos" in instance["model"] else "nmos"
        width, length, fingers = microns(params["w"]), microns(params["l"]), int(params.get("ng", 1))
        layout = block.layout
        device = layout.create_cell(self.kind, "SG13_dev", {
            "w": f"{width:g}u", "l": f"{length:g}u", "ng": fingers})
        self.cell = layout.create_cell(f"{name}_device")
        self.cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))

        strips = sorted(box for box in region_boxes(device, layout, "metal1"))
        fingers_drawn = sorted(box for box in region_boxes(device, layout, "gatpoly"))
        top = max(box.top for box in strips)
        self.height = top
        self.width = max(box.right for box in strips) + 0.07

        # gate strap over the finger ends, one contact a finger
        centres = [(box.left + box.right) / 2 for box in fingers_drawn]
        strap_bottom = top + GATE_STRAP
        left = min(min(box.left for box in fingers_drawn), centres[0] - 0.15)
        right = max(max(box.right for box in fingers_drawn), centres[-1] + 0.15)
        block.box("gatpoly", left, strap_bottom, right, strap_bottom + 0.30, self.cell)
        for centre in centres:
            block.box("cont", centre - 0.08, strap_bottom + 0.07, centre + 0.08, strap_bottom + 0.23, self.cell)
        block.box("metal1", centres[0] - 0.145, strap_bottom + 0.02, centres[-1] + 0.145, strap_bottom + 0.36,
                  self.cell)
        gate_x = snap((centres[0] + centres[-1]) / 2)
        if len(centres) % 2 == 0:
            gate_x = snap((centres[len(centres) // 2 - 1] + centres[len(centres) // 2]) / 2)
        block.box("via1", gate_x - 0.095, strap_bottom + 0.055, gate_x + 0.095, strap_bottom + 0.245, self.cell)
        self.gate = (gate_x, strap_bottom + 0.15)

        # even strips joined below the active area on metal1
        even = strips[0::2]
        odd = strips[1::2]
        for box in even:
            block.box("metal1", box.left, -0.51, box.right, 0.0, self.cell)
        block.box("metal1", even[0].left - 0.065, -0.51, even[-1].right + 0.065, -0.22, self.cell)
        first_x = snap((even[0].left + even[0].right) / 2)
        block.box("via1", first_x - 0.095, -0.46, first_x + 0.095, -0.27, self.cell)
        self.even = (first_x, -0.365)

        # odd strips joined on metal2 at the foot of the active area
        for box in odd:
            centre = (box.left + box.right) / 2
            block.box("metal1", centre - 0.145, 0.0, centre + 0.145, 0.29, self.cell)
            block.box("via1", centre - 0.095, 0.05, centre + 0.095, 0.24, self.cell)
        odd_centres = [(box.left + box.right) / 2 for box in odd]
        block.box("metal2", odd_centres[0] - 0.145, 0.0, odd_centres[-1] + 0.145, 0.29, self.cell)
        odd_x = snap(odd_centres[len(odd_centres) // 2])
        self.odd = (odd_x, 0.145)
        self.nets = {"gate": gate, "even": source, "odd": drain, "body": body}

    def place(self, block, x, y, flip, mirror=False):
        """Place with the gate down when flipped; mirrored puts the even strips on the right."""
        if mirror:
            rotation = db.DTrans.R180 if flip else db.DTrans.M90
            x += self.width
        else:
            rotation = db.DTrans.M0 if flip else db.DTrans.R0
        self.trans = db.DTrans(rotation, db.DVector(x, y))
        block.cell.insert(db.DCellInstArray(self.cell.cell_index(), self.trans))

    def point(self, terminal):
        local = {"gate": self.gate, "even": self.even, "odd": self.odd}[terminal]
        placed = self.trans * db.DPoint(*local)
        return placed.x, placed.y


def region_boxes(cell, layout, name):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))
    region.merge()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]


class Tracks:
    """Horizontal metal3 tracks, one a net, with metal2 drops from device terminals."""

    def __init__(self, block, nets, bottom, pitch=TRACK_PITCH):
        self.block = block
        self.y = {net: snap(bottom + index * pitch + WIRE / 2) for index, net in enumerate(nets)}
        self.top = bottom + len(nets) * pitch
        self.spans = {net: [] for net in nets}
        self.vias = {net: [] for net in nets}

    def drop(self, net, x, y):
        if net not in self.y:
            raise SystemExit(f"{self.block.cell.name}: no track for net {net}")
        track = self.y[net]
        half = WIRE / 2
        self.block.wire2(net, x, min(y, track) - half, max(y, track) + half)

        # a drop closer to another of its net than the via2 pitch shares that via, since two cuts would merge
        near = [other for other in self.vias[net] if 0 < abs(other - x) < 0.41]
        if near:
            self.block.box("metal2", near[0], track - half, x, track + half)
        else:
            self.block.box("via2", x - 0.095, track - 0.095, x + 0.095, track + 0.095)
            self.vias[net].append(x)
        self.spans[net].append(x)

    def reach(self, net, x):
        self.spans[net].append(x)

    def draw(self):
        for net, xs in self.spans.items():
            if not xs:
                continue
            y = self.y[net]
            left, right = min(xs) - WIRE / 2, max(xs) + WIRE / 2
            # a track with one drop is still long enough for the minimum metal3 area
            right = max(right, left + 0.6)
            self.block.box("metal3", left, y - WIRE / 2, right, y + WIRE / 2)

    def left(self, net):
        return min(self.spans[net])


def tap(block, kind, x1, y1, x2, y2):
    """A kit ptap1 or ntap1 strip filling the box."""
    layout = block.layout
    device = layout.create_cell(kind, "SG13_dev", {"w": f"{snap(x2 - x1):g}u", "l": f"{snap(y2 - y1):g}u"})
    block.cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(x1, y1))))


def connect_row(block, devices, tracks, terminals):
    for device in devices:
        for terminal in terminals:
            x, y = device.point(terminal)
            tracks.drop(device.nets[terminal], x, y)


# wincyc_core

# one live row of Cx (X), Cy (Y) and Cr (R) units in a ring of dummies; XYYXYXXY cancels linear and
# quadratic gradients between Cx and Cy
CORE_PATTERN = [
    "DDDDDDDDDDDDDD",
    "DRRXYYXYXXYRRD",
    "DDDDDDDDDDDDDD",
]
CORE_UNITS = {"X": "xcx", "Y": "xcy", "R": "xcr"}

# transistor rows, left to right: the summing-side switches, the reset short between the two
# groups, then the gates on the output side with each pmos under its nmos
CORE_NMOS = ["xmxsv", "xdxs", "xmxss", "xmrsv", "xdrs", "xmrss", "xmrst",
             "xmxvn", "xmxon", "xmrvn", "xmyvn", "xmyon"]
CORE_PMOS = {"xmxvp": "xmxvn", "xmxop": "xmxon", "xmrvp": "xmrvn", "xmyvp": "xmyvn", "xmyop": "xmyon",
             "xmrp": None}
CORE_MIRRORED = {"xmrst"}

# channel tracks from the pmos row up to the nmos row. The summing-side nets run only left of the
# reset short and the output-side nets only right of it, so no drop of one side crosses a track of
# the other, which would load Cx and Cy unequally.
CORE_CHANNEL = ["vmp", "ro", "y", "vm", "xo", "o", "vsum", "xs", "rs", "s"]
CORE_NMOS_GATES = ["p1e", "p2e", "p1eb", "pre", "p1", "p2", "selm", "pr", "prb"]
CORE_PMOS_GATES = ["selpb", "p1b", "p2b", "selmb", "prb", "pr", "p2eb", "preb", "selp"]

# top-plate buses above the array with feeders on the left, bottom-plate buses under it with
# feeders on the right, nearest bus first
CORE_TOP_BUSES = {"s": -3.5, "rs": -7.5, "xs": -11.5}
CORE_BOTTOM_BUSES = ["xo", "y", "ro"]


def draw_core(layout, spice):
    ports, instances = read_subckt(spice, "wincyc_core")
    block = Block(layout, "wincyc_core")
    devices = {name: Mos(block, name, instances[name]) for name in CORE_NMOS + list(CORE_PMOS)}
    for name, device in devices.items():
        if device.nets["body"] != ("vss" if device.kind == "nmos" else "vdd"):
            raise SystemExit(f"{name}: body on {device.nets['body']}")
    drawn = set(devices) | {name for name in instances if name.startswith(tuple(CORE_UNITS.values()))}
    if missing := sorted(set(name for name, item in instances.items() if item["model"] != "c") - drawn):
        raise SystemExit(f"wincyc_core: no place for {', '.join(missing)}")

    nmos = [devices[name] for name in CORE_NMOS]
    pmos = [devices[name] for name in CORE_PMOS]
    tallest_p = max(device.height for device in pmos)
    tallest_n = max(device.height for device in nmos)

    # x positions, with a pmos at its partner's x
    x = 0.6
    for device in nmos:
        device.x = x
        x += device.width + 1.0
    for name, partner in CORE_PMOS.items():
        if partner is None:
            devices[name].x = x
            x += devices[name].width + 1.0
        else:
            devices[name].x = devices[partner].x
            if devices[name].nets["even"] != devices[partner].nets["even"]:
                raise SystemExit(f"{name} and {partner} do not share a source")
    row_right = x

    # heights, from the ntap strip up
    pmos_gate_tracks = Tracks(block, CORE_PMOS_GATES, 1.6)
    pmos_y = snap(pmos_gate_tracks.top + 0.5 + tallest_p + 0.48)
    channel = Tracks(block, CORE_CHANNEL, pmos_y + 0.51 + 0.6)
    nmos_y = snap(channel.top + 0.6 + 0.51)
    nmos_gate_tracks = Tracks(block, CORE_NMOS_GATES, nmos_y + tallest_n + 0.48 + 0.5)
    tie_y = snap(nmos_gate_tracks.top + 0.6)
    bottom_buses = Tracks(block, CORE_BOTTOM_BUSES[::-1], tie_y + 1.6)
    array_y = snap(bottom_buses.top + 1.5)

    for device in pmos:
        device.place(block, device.x, pmos_y, flip=True, mirror=device.name in CORE_MIRRORED)
    for device in nmos:
        device.place(block, device.x, nmos_y, flip=False, mirror=device.name in CORE_MIRRORED)
    connect_row(block, nmos + pmos, channel, ("even", "odd"))
    connect_row(block, nmos, nmos_gate_tracks, ("gate",))
    connect_row(block, pmos, pmos_gate_tracks, ("gate",))

    # pr and prb reach both rows of gates
    jumper_x = row_right + 0.5
    for net in ("pr", "prb"):
        pmos_gate_tracks.reach(net, jumper_x)
        nmos_gate_tracks.reach(net, jumper_x)
        block.via("metal3", "metal4", jumper_x, pmos_gate_tracks.y[net])
        block.via("metal3", "metal4", jumper_x, nmos_gate_tracks.y[net])
        block.box("metal4", jumper_x - 0.15, pmos_gate_tracks.y[net], jumper_x + 0.15, nmos_gate_tracks.y[net])
        jumper_x += 0.8

    array_right, top_bus_y, bus_end = draw_core_array(block, instances, 0.0, array_y, bottom_buses)

    # wells and ties
    tap(block, "ntap1", 0.0, 0.0, row_right, 1.0)
    block.box("nwell", -0.4, -0.4, row_right + 0.4, pmos_y + 0.4)
    tap(block, "ptap1", 0.0, tie_y, array_right, tie_y + 1.0)
    block.label("metal1", "vdd", 1.0, 0.5)
    block.label("metal1", "vss", 1.0, tie_y + 0.5)

    # the dummy ring down to the tie, beyond the last bus
    ring_x = array_right - 7.0
    block.via("metal1", "metal2", ring_x, tie_y + 0.5)
    block.box("metal2", ring_x - 0.25, tie_y + 0.5, ring_x + 0.25, array_y + 2.0)
    block.via("metal2", "metal5", ring_x, array_y + 2.0, width=0.6, height=0.6)

    # bottom-plate feeders right of the transistors, top-plate feeders left of everything
    feeder_x = jumper_x + 0.5
    for net in CORE_BOTTOM_BUSES:
        channel.reach(net, feeder_x)
        bottom_buses.reach(net, feeder_x)
        block.box("metal2", feeder_x - WIRE / 2, channel.y[net] - WIRE / 2, feeder_x + WIRE / 2,
                  bottom_buses.y[net] + WIRE / 2)
        for y in (channel.y[net], bottom_buses.y[net]):
            block.box("via2", feeder_x - 0.095, y - 0.095, feeder_x + 0.095, y + 0.095)
        feeder_x += 0.6
    for net, feeder_x in CORE_TOP_BUSES.items():
        channel.reach(net, feeder_x)
        block.via("metal3", "topmetal1", feeder_x, channel.y[net], width=0.62, height=WIRE)
        block.box("topmetal1", feeder_x - 1.0, channel.y[net] - 1.0, feeder_x + 1.0, top_bus_y[net] + 1.0)
        block.box("topmetal1", feeder_x - 1.0, top_bus_y[net] - 1.0, bus_end[net] + 1.0, top_bus_y[net] + 1.0)

    for tracks in (channel, nmos_gate_tracks, pmos_gate_tracks, bottom_buses):
        tracks.draw()

    # port labels at the left end of their tracks
    for tracks in (channel, nmos_gate_tracks, pmos_gate_tracks):
        for net in tracks.y:
            if net in ports and net not in block.labels and tracks.spans[net]:
                block.label("metal3", net, tracks.left(net), tracks.y[net])
    for net in ports:
        if net not in block.labels:
            if net not in pmos_gate_tracks.y:
                raise SystemExit(f"wincyc_core: port {net} has no label")
            y = pmos_gate_tracks.y[net]
            block.box("metal3", 0.3 - WIRE / 2, y - WIRE / 2, 1.3 + WIRE / 2, y + WIRE / 2)
            block.label("metal3", net, 0.3, y)
    return block


def unit_sizes(instances):
    """Width and length of each capacitor's units. Cy and Cr units are square and equal, and the
    dummies take their size; Cx units may be a little longer, which trims the ratio."""
    sizes = {}
    for letter, prefix in CORE_UNITS.items():
        found = {(item["params"]["w"], item["params"]["l"]) for name, item in instances.items()
                 if item["model"] == "cap_cmim" and name.startswith(prefix)}
        if len(found) != 1:
            raise SystemExit(f"wincyc_core: units of {prefix} differ in size: {sorted(found)}")
        sizes[letter] = tuple(microns(value) for value in found.pop())
    width, length = sizes["Y"]
    if width != length or sizes["R"] != sizes["Y"]:
        raise SystemExit("wincyc_core: Cy and Cr units must be square and equal")
    if sizes["X"][0] != width or not width <= sizes["X"][1] <= 1.01 * width:
        raise SystemExit("wincyc_core: Cx units must have Cy's width and at most 1 % more length")
    return sizes


def draw_core_array(block, instances, origin_x, origin_y, bottom_buses):
    """Capacitor units in CORE_PATTERN (bottom row first), dummies tied to vss on both plates."""
    layout = block.layout
    sizes = unit_sizes(instances)
    side = sizes["Y"][0]
    pitch = snap(max(length for _, length in sizes.values()) + 1.2 + PLATE_SPACE)
    cells = {size: layout.create_cell("cmim", "SG13_dev", {"w": f"{size[0]:g}u", "l": f"{size[1]:g}u"})
             for size in set(sizes.values())}

    units = {}
    for letter, prefix in CORE_UNITS.items():
        names = sorted(name for name in instances if name.startswith(prefix))
        count = sum(row.count(letter) for row in CORE_PATTERN)
        if count != len(names):
            raise SystemExit(f"wincyc_core: {count} {letter} units drawn for {len(names)} in the schematic")
        nets = {tuple(instances[name]["nodes"]) for name in names}
        if len(nets) != 1:
            raise SystemExit(f"wincyc_core: units of {prefix} are not in parallel")
        units[letter] = nets.pop()

    rows = len(CORE_PATTERN)
    columns = len(CORE_PATTERN[0])
    for row, pattern in enumerate(CORE_PATTERN):
        for column, letter in enumerate(pattern):
            x = origin_x + column * pitch
            y = origin_y + row * pitch
            unit = cells[sizes.get(letter, sizes["Y"])]
            block.cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(x, y))))

    # every live unit reaches its top-plate bus straight up and its bottom-plate bus straight down,
    # each across the dummy beyond it, so no wire of one plate passes the other plate's nets
    # the summing-node buses sit 4 um apart and 4 um off the dummies, which keeps s light
    top_bus_y = {net: snap(origin_y + rows * pitch - PLATE_SPACE - 0.6 + 5.0 + 6.0 * index)
                 for index, net in enumerate(CORE_TOP_BUSES)}
    bus_end = {}
    for row, pattern in enumerate(CORE_PATTERN):
        for column, letter in enumerate(pattern):
            if letter == "D":
                continue
            if row != 1 or rows != 3:
                raise SystemExit("wincyc_core: live units must sit in the middle of three rows")
            top_net, bottom_net = units[letter]
            x = snap(origin_x + column * pitch + side / 2)
            y = snap(origin_y + row * pitch + side / 2)
            block.via("topmetal1", "topmetal2", x, y, width=2.0, height=2.0)
            block.box("topmetal2", x - 1.0, y - 1.0, x + 1.0, top_bus_y[top_net] + 1.0)
            bus_end[top_net] = max(bus_end.get(top_net, x), x)
            block.via("topmetal1", "topmetal2", x, top_bus_y[top_net], width=2.0, height=2.0)
            block.via("metal4", "metal5", x, y, width=1.0, height=1.0)
            block.box("metal4", x - 0.25, bottom_buses.y[bottom_net], x + 0.25, y)
            block.via("metal3", "metal4", x, bottom_buses.y[bottom_net], width=0.5, height=WIRE)
            bottom_buses.reach(bottom_net, x)

    # dummies joined to their neighbours, both plates on one strap
    def dummy(column, row):
        return 0 <= row < rows and 0 <= column < columns and CORE_PATTERN[row][column] == "D"

    for row in range(rows):
        for column in range(columns):
            if not dummy(column, row):
                continue
            x = origin_x + column * pitch
            y = origin_y + row * pitch
            middle_x, middle_y = x + side / 2, y + side / 2
            if dummy(column + 1, row):
                gap = x + side + (pitch - side) / 2
                block.box("metal5", x + side, middle_y - 2.0, x + pitch, middle_y + 2.0)
                block.box("topmetal1", x + side - 1.0, middle_y - 2.0, x + pitch + 1.0, middle_y + 2.0)
                block.cuts("topvia1", gap - 0.21, middle_y - 1.5, gap + 0.21, middle_y + 1.5)
            if dummy(column, row + 1):
                gap = y + side + (pitch - side) / 2
                block.box("metal5", middle_x - 2.0, y + side, middle_x + 2.0, y + pitch)
                block.box("topmetal1", middle_x - 2.0, y + side - 1.0, middle_x + 2.0, y + pitch + 1.0)
                block.cuts("topvia1", middle_x - 1.5, gap - 0.21, middle_x + 1.5, gap + 0.21)
    return origin_x + columns * pitch - PLATE_SPACE, top_bus_y, bus_end


# wincyc_amp

# rows left to right; NAME:K is part K of a device split in two, dummies are shorted and drop out of LVS
AMP_VDD_ROW = ["xmt", "xmb", "xm7"]
AMP_PAIR_ROW = ["pair_dummy", "xm1:0", "xm2:0", "xm2:1", "xm1:1", "pair_dummy"]
AMP_NMOS_ROW = ["mirror_dummy", "xm3:0", "xm4:0", "xm4:1", "xm3:1", "mirror_dummy",
                "cascode_dummy", "xm3c:0", "xm4c:0", "xm4c:1", "xm3c:1", "cascode_dummy", "xmd", "xm6"]
AMP_DUMMIES = {"pair_dummy": ("xm1", "tail"), "mirror_dummy": ("xm3", "vss"), "cascode_dummy": ("xm3c", "vss")}

# tracks of each channel, bottom up
AMP_CHANNEL = ["vdd", "cascode", "o", "tail", "diode", "first"]
AMP_GATES = ["inn", "inp", "tail", "first", "cascode_foot", "diode", "cascode", "vss"]
AMP_UPPER = ["diode_low", "first_low", "diode", "o", "vss", "diode_source", "first_source", "cascode_foot",
             "first", "cascode", "comp"]

# resistors right of the nmos row, each split into this many straight segments in series
AMP_RESISTORS = {"xrz": 1, "xr3": 1, "xr4": 1, "xrb": 4}

# metal4 jumpers joining a net's tracks in every channel: the ties' left of the rows, the others
# amid their own drops, which keeps the mirror and first-stage nodes short
AMP_TIE_JUMPERS = ["tail", "vss", "vdd"]
AMP_JUMPERS = ["diode", "first", "cascode", "o", "cascode_foot"]
AMP_PITCH = 0.8


def split_instance(instances, entry):
    if entry in AMP_DUMMIES:
        model_name, net = AMP_DUMMIES[entry]
        model = instances[model_name]
        fingers = int(model["params"].get("ng", 1))
        width = microns(model["params"]["w"]) / fingers
        return {"nodes": [net] * 4, "model": model["model"],
                "params": {"w": f"{width:g}u", "l": model["params"]["l"], "ng": "1"}}
    name, _, part = entry.partition(":")
    instance = instances[name]
    if not part:
        return instance
    fingers = int(instance["params"].get("ng", 1))
    if fingers % 2:
        raise SystemExit(f"wincyc_amp: {name} has {fingers} fingers and cannot be split in two")
    params = dict(instance["params"], w=f"{microns(instance['params']['w']) / 2:g}u", ng=str(fingers // 2))
    return {"nodes": instance["nodes"], "model": instance["model"], "params": params}


class Resistor:
    """A kit rppd in straight segments joined head to head, placed upright."""

    def __init__(self, block, name, instance, segments):
        self.name = name
        self.nodes = instance["nodes"]
        params = instance["params"]
        width, length = microns(params["w"]), microns(params["l"])
        if params.get("b", "0") != "0":
            raise SystemExit(f"wincyc_amp: {name} must be drawn straight (b=0)")
        piece = snap(length / segments)
        if abs(piece * segments - length) > 1e-6:
            raise SystemExit(f"wincyc_amp: {name} does not split into {segments} equal segments")
        layout = block.layout
        device = layout.create_cell("rppd", "SG13_dev", {"w": f"{width:g}u", "l": f"{piece:g}u", "b": 0})
        self.cell = layout.create_cell(f"{name}_device")
        pitch = snap(width + 1.0)
        for index in range(segments):
            self.cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(index * pitch, 0))))

        # heads joined in turn, top then bottom
        for index in range(segments - 1):
            y1, y2 = (piece + 0.13, piece + 0.43) if index % 2 == 0 else (-0.43, -0.13)
            block.box("metal1", index * pitch + 0.02, y1, (index + 1) * pitch + width - 0.02, y2, self.cell)
        last = (segments - 1) * pitch
        self.ends = [(width / 2, -0.28), (last + width / 2, piece + 0.28 if segments % 2 else -0.28)]
        for x, y in self.ends:
            block.box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095, self.cell)
        self.width = last + width
        self.height = piece

    def place(self, block, x, top):
        """Place upside down from the top, which puts the first end nearest the tracks above."""
        self.x, self.top = x, top
        block.cell.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(x, top))))

    def connect(self, block, tracks):
        """Both ends up to their tracks; an end at the bottom comes back beside the body."""
        for (x, y), net in zip(self.ends, self.nodes[:2]):
            x, y = self.x + x, self.top - y
            if y < self.top - self.height / 2:
                side = self.x + self.width + 0.2 + 0.5
                block.box("metal2", x - WIRE / 2, y - WIRE / 2, side + WIRE / 2, y + WIRE / 2)
                x = side
            tracks.drop(net, x, y)


def draw_amp(layout, spice):
    ports, instances = read_subckt(spice, "wincyc_amp")
    block = Block(layout, "wincyc_amp")
    rows = {}
    for row_name, entries in (("vdd", AMP_VDD_ROW), ("pair", AMP_PAIR_ROW), ("nmos", AMP_NMOS_ROW)):
        rows[row_name] = [Mos(block, f"{entry.replace(':', '_')}_{index}", split_instance(instances, entry))
                          for index, entry in enumerate(entries)]
    expected_body = {"vdd": "vdd", "pair": "tail", "nmos": "vss"}
    for row_name, devices in rows.items():
        for device in devices:
            if device.nets["body"] != expected_body[row_name]:
                raise SystemExit(f"wincyc_amp: {device.name} has its body on {device.nets['body']}")
    resistors = [Resistor(block, name, instances[name], segments) for name, segments in AMP_RESISTORS.items()]
    placed = {entry.split(":")[0] for entries in (AMP_VDD_ROW, AMP_PAIR_ROW, AMP_NMOS_ROW) for entry in entries}
    placed |= set(AMP_RESISTORS) | {"xcc"}
    if missing := sorted(set(instances) - placed - set(AMP_DUMMIES)):
        raise SystemExit(f"wincyc_amp: no place for {', '.join(missing)}")

    # x positions
    for devices in rows.values():
        x = 0.6
        for device in devices:
            device.x = x
            x += device.width + 0.8
    nmos_right = rows["nmos"][-1].x + rows["nmos"][-1].width

    # heights, from the vdd tie up
    tallest = {row_name: max(device.height for device in devices) for row_name, devices in rows.items()}
    bias_track = Tracks(block, ["pb"], 1.6, AMP_PITCH)
    vdd_y = snap(bias_track.top + 0.5 + tallest["vdd"] + 0.48)
    channel = Tracks(block, AMP_CHANNEL, vdd_y + 0.51 + 0.6, AMP_PITCH)
    tail_tie_y = snap(channel.top + 0.5)
    pair_y = snap(tail_tie_y + 1.0 + 0.5 + 0.51)
    gates = Tracks(block, AMP_GATES, pair_y + tallest["pair"] + 0.48 + 0.5, AMP_PITCH)
    nmos_y = snap(gates.top + 0.5 + tallest["nmos"] + 0.48)
    tie_y = snap(nmos_y + 0.51 + 0.3)
    upper = Tracks(block, AMP_UPPER, tie_y + 1.0 + 0.6, AMP_PITCH)

    for device in rows["vdd"]:
        device.place(block, device.x, vdd_y, flip=True)
    for device in rows["pair"]:
        device.place(block, device.x, pair_y, flip=False)
    for device in rows["nmos"]:
        device.place(block, device.x, nmos_y, flip=True)
    connect_row(block, rows["vdd"], channel, ("even", "odd"))
    connect_row(block, rows["pair"], channel, ("even", "odd"))
    connect_row(block, rows["vdd"], bias_track, ("gate",))
    connect_row(block, rows["pair"] + rows["nmos"], gates, ("gate",))
    connect_row(block, rows["nmos"], upper, ("even", "odd"))

    # resistors right of the rows under the upper tracks, the miller capacitor beyond them
    x = snap(max(device.x + device.width for devices in rows.values() for device in devices) + 1.5)
    for resistor in resistors:
        resistor.place(block, x, tie_y - 1.5)
        resistor.connect(block, upper)
        x += resistor.width + 2.2
    draw_miller(block, instances["xcc"], snap(x + 1.0), tie_y - 1.5, upper)

    # wells and ties
    widest = max(device.x + device.width for device in rows["vdd"])
    tap(block, "ntap1", -6.0, 0.0, widest, 1.0)
    block.box("nwell", -6.4, -0.4, widest + 0.4, vdd_y + 0.4)
    pair_right = max(device.x + device.width for device in rows["pair"])
    tap(block, "ntap1", -6.0, tail_tie_y, pair_right, tail_tie_y + 1.0)
    block.box("nwell", -6.4, tail_tie_y - 0.4, pair_right + 0.4, pair_y + tallest["pair"] + 0.8)
    tap(block, "ptap1", -6.0, tie_y, nmos_right, tie_y + 1.0)
    block.label("metal1", "vdd", -5.5, 0.5)
    block.label("metal1", "vss", -5.5, tie_y + 0.5)

    # jumpers between channels
    ties = {"vdd": 0.5, "tail": tail_tie_y + 0.5, "vss": tie_y + 0.5}
    places = {net: -1.0 - 0.6 * index for index, net in enumerate(AMP_TIE_JUMPERS)}
    taken = []
    for net in AMP_JUMPERS:
        drops = [x for tracks in (channel, gates, upper) if net in tracks.y for x in tracks.spans[net]]
        x = snap(sum(drops) / len(drops))
        while any(abs(x - other) < 0.8 for other in taken):
            x = snap(x + 0.4)
        taken.append(x)
        places[net] = x
    for net, x in places.items():
        points = [tracks.y[net] for tracks in (channel, gates, upper) if net in tracks.y]
        for tracks in (channel, gates, upper):
            if net in tracks.y:
                tracks.reach(net, x)
                block.via("metal3", "metal4", x, tracks.y[net], height=WIRE)
        if net in ties:
            block.via("metal1", "metal4", x, ties[net], height=WIRE)
            points.append(ties[net])
        block.box("metal4", x - 0.15, min(points), x + 0.15, max(points))

    for tracks in (bias_track, channel, gates, upper):
        tracks.draw()
    for net in ports:
        if net in block.labels:
            continue
        for tracks in (bias_track, gates, upper, channel):
            if net in tracks.y and tracks.spans[net]:
                block.label("metal3", net, tracks.left(net), tracks.y[net])
                break
        else:
            raise SystemExit(f"wincyc_amp: port {net} has no label")
    return block


def draw_miller(block, instance, x, top, tracks):
    """The miller capacitor hung from top, its top plate brought out on a tab and both plates up to tracks."""
    top_net, bottom_net = instance["nodes"][:2]
    width, length = microns(instance["params"]["w"]), microns(instance["params"]["l"])
    unit = block.layout.create_cell("cmim", "SG13_dev", {"w": f"{width:g}u", "l": f"{length:g}u"})
    landing_y = snap(top - 1.0)
    y = snap(landing_y - 0.31 - PLATE_SPACE - 0.6 - length)
    block.cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(x, y))))

    # metal4 crosses the upper tracks, and each plate meets its own track through one via3
    def rise(net, column, bottom):
        block.box("metal4", column - 0.25, bottom, column + 0.25, tracks.y[net])
        block.via("metal3", "metal4", column, tracks.y[net], width=0.5, height=WIRE)
        tracks.reach(net, column)

    # bottom plate straight up through a stack inside its top edge
    bottom_x = snap(x + 2.0)
    block.via("metal4", "metal5", bottom_x, y + length - 1.0, width=1.0, height=1.0)
    rise(bottom_net, bottom_x, y + length - 1.0)

    # top plate out past the bottom plate's far edge, then up
    tab_x = snap(x + width - 3.0)
    block.box("topmetal1", tab_x - 1.0, y + length - 1.0, tab_x + 1.0, landing_y + 1.0)
    block.via("metal4", "topmetal1", tab_x, landing_y, width=0.62, height=0.62)
    rise(top_net, tab_x, landing_y)


def main():
    parser = argparse.ArgumentParser(description="draw wincyc_core and wincyc_amp from their schematics")
    parser.add_argument("--out", default="build/layout")
    parser.add_argument("--cells", nargs="*", default=["wincyc_core", "wincyc_amp"])
    arguments = parser.parse_args()
    os.makedirs(arguments.out, exist_ok=True)
    for name in arguments.cells:
        layout = db.Layout()
        layout.technology_name = "sg13g2"
        if name == "wincyc_core":
            block = draw_core(layout, "design/core.spice")
        elif name == "wincyc_amp":
            block = draw_amp(layout, "design/amp.spice")
        else:
            raise SystemExit(f"no drawing for {name}")
        keep = block.cell
        for cell in list(layout.top_cells()):
            if cell.cell_index() != keep.cell_index():
                cell.delete()
        path = os.path.join(arguments.out, f"{name}.gds")
        layout.write(path)
        print(f"{path}: {keep.dbbox().width():.1f} x {keep.dbbox().height():.1f} um")


if __name__ == "__main__":
    main()
