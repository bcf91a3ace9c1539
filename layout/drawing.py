"""Layout drawing: the devices, rings, capacitors and wiring that the block scripts share

Drawing is the top cell, with its routing shapes recorded by net for the spacing check in write.
Mos, Row and Ring are the single-finger transistors, their rows and the tap rings; Array, Column and
the capacitor helpers draw unit MIM arrays and single MIMs; wire rings, stacks and routes an
integrator's rows under its capacitors. layout/int1.py and layout/int2.py draw with all of it,
layout/comp.py, refsw.py, ibias.py, clkgen.py and seqbuf.py with the devices, rings, stubs and via3
rows, and layout/core.py with the Drawing and a Ring.
"""

import argparse
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "poly": (66, 20), "npc": (95, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "via4": (71, 44), "m5": (72, 20), "substrate_mark": (81, 53),
}
LABELS = {"m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}

# Spacing between nets by routing layer
SPACING = {"m2": 0.14, "m3": 0.3, "m4": 0.3}

EXTENSION = 0.29   # source and drain beyond the gate: the schematic's ad and as assume it
GAP = 0.6          # diffusion gap between devices of a row
THRESHOLD_GAP = 1.2  # added where a row changes between lvt and standard devices
TRACK = 0.34       # metal 3 track width, enough to enclose via2 and via3
TRACK_PITCH = 1.0  # wider than the rule: neighbouring tracks couple half as much
RISER = 0.34
RISER_PITCH = 0.8


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    """The top cell, with the routing shapes recorded by net"""

    def __init__(self, name):
        self.library = gdstk.Library(name, unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)
        self.routing = []

    def box(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        if net is not None and layer in SPACING:
            self.routing.append((layer, x0, y0, x1, y1, net))

    def label(self, layer, x, y, text):
        number, texttype = LABELS[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))

    def conflicts(self):
        """Pairs of routing shapes of different nets closer than the layer's spacing"""
        found = []
        for layer, space in SPACING.items():
            shapes = sorted((s for s in self.routing if s[0] == layer), key=lambda s: s[1])
            for index, first in enumerate(shapes):
                for second in shapes[index + 1:]:
                    if second[1] >= first[3] + space:
                        break
                    if first[5] != second[5] and second[2] < first[4] + space \
                            and first[2] < second[4] + space:
                        found.append((layer, first, second))
        return found


# ---------------------------------------------------------------- schematic

def read_ota(path, name):
    """Count an OTA's unit devices and read their sizes"""
    text = path.read_text()
    body = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.S | re.M).group(0)
    sizes = {}
    for line in body.splitlines():
        match = re.match(r"^(x\w+)\s.*?\sw=([\d.]+)\s+l=([\d.]+)", line)
        if match:
            sizes[match.group(1)] = (float(match.group(2)), float(match.group(3)))

    def group(prefix):
        units = [unit for unit in sizes if re.fullmatch(prefix + r"\d*", unit)]
        if not units:
            sys.exit(f"{path.name}: no {prefix} devices in {name}")
        return len(units), sizes[units[0]]

    return {
        "tail": group("xmt"), "sink": group("xm7p"), "pair": group("xm1p"),
        "diode": group("xm3p"), "cross": group("xm4p"), "second": group("xm6p"),
        "miller": group("xccp"),
        "bias": (1, sizes["xmb"]), "m8": (1, sizes["xm8p"]), "m10": (1, sizes["xm10"]),
        "m11": (1, sizes["xm11"]),
    }


def read_devices(path, cell, rails=("vssa", "vdda")):
    """Each transistor of a cell by instance: (drain, gate, source, kind, threshold, w, l).
    rails: the nets that the NMOS and PMOS bodies must be on, which the cell's rings tie"""
    text = path.read_text()
    body = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.S | re.M).group(0)
    devices = {}
    for name, drain, gate, source, body_net, model, width, length in re.findall(
            r"^(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\w+)\s+w=([\d.]+)\s+l=([\d.]+)",
            body, re.M):
        kind = "n" if model.startswith("nfet") else "p"
        if body_net != (rails[0] if kind == "n" else rails[1]):
            sys.exit(f"{cell}.py: {name}'s body is {body_net}; the layout ties it to its ring")
        threshold = "lvt" if model.endswith("_lvt") else "std"
        devices[name] = (drain, gate, source, kind, threshold, float(width), float(length))
    return devices


# ---------------------------------------------------------------- transistors

class Mos:
    """One single-finger transistor: left contact, gate, right contact; its body is the well or ring"""

    def __init__(self, kind, threshold, width, length, left, gate, right):
        self.kind, self.threshold = kind, threshold
        self.width, self.length = width, length
        self.left, self.gate, self.right = left, gate, right
        self.x = 0.0

    @property
    def extent(self):
        return 2 * EXTENSION + self.length

    def pins(self):
        """(net, x, 'contact' or 'gate')"""
        return [(self.left, self.x + 0.15, "contact"),
                (self.right, self.x + EXTENSION + self.length + 0.14, "contact"),
                (self.gate, self.x + EXTENSION + self.length / 2, "gate")]


class Row:
    """Transistors side by side, contacts up and gates down, or the reverse when flipped"""

    def __init__(self, devices, flip=False):
        self.devices, self.flip = devices, flip
        self.y = 0.0
        self.height = max(device.width for device in devices)
        self.x0 = self.x1 = 0.0

    def place(self, x0):
        x = x0 = snap(x0)
        previous = None
        for device in self.devices:
            if previous is not None:
                x += GAP + (THRESHOLD_GAP if previous.threshold != device.threshold else 0.0)
            device.x = x
            x += device.extent
            previous = device
        self.x0, self.x1 = x0, x

    def centre(self, x_centre):
        self.place(0.0)
        self.place(x_centre - (self.x1 - self.x0) / 2)

    def global_y(self, local):
        return self.y + self.height - local if self.flip else self.y + local

    def pin_ends(self):
        """(net, x, y of the via1, direction of the wire)"""
        ends = []
        for device in self.devices:
            for net, x, side in device.pins():
                local = device.width + 0.30 if side == "contact" else -0.80
                up = (side == "contact") != self.flip
                ends.append((net, x, self.global_y(local), "up" if up else "down"))
        return ends

    @property
    def bottom(self):
        return self.y - (0.46 if self.flip else 0.96)

    @property
    def top(self):
        return self.y + self.height + (0.96 if self.flip else 0.46)

    def draw(self, drawing):
        def box(layer, x0, y0, x1, y1, net=None):
            drawing.box(layer, x0, self.global_y(y0), x1, self.global_y(y1), net)

        # Cover the row with its implant, and each run of lvt devices with lvtn
        implant = "nsdm" if self.devices[0].kind == "n" else "psdm"
        box(implant, self.x0 - 0.3, -0.3, self.x1 + 0.3, self.height + 0.3)
        runs = []
        for device in self.devices:
            if runs and runs[-1][0] == device.threshold:
                runs[-1][2] = device.x + device.extent
            else:
                runs.append([device.threshold, device.x, device.x + device.extent])
        for threshold, x0, x1 in runs:
            if threshold == "lvt":
                box("lvtn", x0 - 0.25, -0.25, x1 + 0.25, self.height + 0.25)
        for device in self.devices:
            self.draw_device(device, box)

    @staticmethod
    def draw_device(device, box):
        x, width, length = device.x, device.width, device.length
        box("diff", x, 0, x + 2 * EXTENSION + length, width)
        # Draw gate and its contact
        gate_x = x + EXTENSION + length / 2
        half = max(length / 2, 0.165)
        box("poly", x + EXTENSION, -0.13, x + EXTENSION + length, width + 0.13)
        box("poly", gate_x - half, -0.63, gate_x + half, -0.13)
        box("licon", gate_x - 0.085, -0.58, gate_x + 0.085, -0.41)
        box("npc", gate_x - 0.2, -0.68, gate_x + 0.2, -0.31)
        box("li", gate_x - 0.085, -0.66, gate_x + 0.085, -0.27)
        box("mcon", gate_x - 0.085, -0.55, gate_x + 0.085, -0.38)
        box("m1", gate_x - 0.13, -0.965, gate_x + 0.13, -0.32, device.gate)
        box("via1", gate_x - 0.075, -0.875, gate_x + 0.075, -0.725)
        box("m2", gate_x - 0.14, -0.96, gate_x + 0.14, -0.64, device.gate)
        # Draw source and drain contacts
        count = max(1, int((width - 0.08 - 0.17) / 0.34 + 1e-6) + 1)
        span = (count - 1) * 0.34 + 0.17
        start = snap((width - span) / 2)
        for contact_x, net in ((x + 0.15, device.left), (x + EXTENSION + length + 0.14, device.right)):
            for k in range(count):
                y = start + k * 0.34
                box("licon", contact_x - 0.085, y, contact_x + 0.085, y + 0.17)
            li_bottom, li_top = start - 0.08, start + span + 0.08
            box("li", contact_x - 0.085, li_bottom, contact_x + 0.085, li_top)
            mcons = max(1, int((li_top - li_bottom - 0.17) / 0.36 + 1e-6) + 1)
            mcon_span = (mcons - 1) * 0.36 + 0.17
            mcon_start = snap((li_bottom + li_top - mcon_span) / 2)
            for k in range(mcons):
                y = mcon_start + k * 0.36
                box("mcon", contact_x - 0.085, y, contact_x + 0.085, y + 0.17)
            box("m1", contact_x - 0.13, mcon_start - 0.06, contact_x + 0.13, width + 0.46, net)
            box("via1", contact_x - 0.075, width + 0.225, contact_x + 0.075, width + 0.375)
            box("m2", contact_x - 0.14, width + 0.14, contact_x + 0.14, width + 0.46, net)


class Ring:
    """Tap ring round a group of rows, or round other rings: p taps, or n taps in an n-well of its own"""

    def __init__(self, kind, net, rows, pins_up=(), pins_down=()):
        self.kind, self.net, self.rows = kind, net, rows
        self.pins_up, self.pins_down = pins_up, pins_down
        self.x0 = self.x1 = self.y0 = self.y1 = 0.0

    def span(self):
        if all(isinstance(item, Ring) for item in self.rows):
            # Keep 0.8 um clear of the inner rings' n-wells
            self.x0 = min(ring.x0 for ring in self.rows) - 1.5
            self.x1 = max(ring.x1 for ring in self.rows) + 1.5
            return
        self.x0 = min(row.x0 for row in self.rows) - 1.6
        self.x1 = max(row.x1 for row in self.rows) + 1.6

    def pin_ends(self):
        ends = []
        for side in self.pins_up:
            x = self.x0 + 0.25 if side == "left" else self.x1 - 0.25
            ends.append((self.net, x, self.y1 - 0.25, "up"))
        for side in self.pins_down:
            x = self.x0 + 0.25 if side == "left" else self.x1 - 0.25
            ends.append((self.net, x, self.y0 + 0.25, "down"))
        return ends

    def draw(self, drawing):
        x0, y0, x1, y1 = self.x0, self.y0, self.x1, self.y1
        implant = "psdm" if self.kind == "p" else "nsdm"
        sides = [(x0, y0, x1, y0 + 0.5), (x0, y1 - 0.5, x1, y1),
                 (x0, y0, x0 + 0.5, y1), (x1 - 0.5, y0, x1, y1)]
        for left, bottom, right, top in sides:
            drawing.box("tap", left, bottom, right, top)
            drawing.box(implant, left - 0.13, bottom - 0.13, right + 0.13, top + 0.13)
            drawing.box("li", left + 0.08, bottom + 0.08, right - 0.08, top - 0.08)
            drawing.box("m1", left + 0.05, bottom + 0.05, right - 0.05, top - 0.05, self.net)
        if self.kind == "n":
            drawing.box("nwell", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
        # Place contacts along the sides, clear of the corners
        centres = [(x0 + 0.5 + k * 0.5, y) for y in (y0 + 0.25, y1 - 0.25)
                   for k in range(int((x1 - x0 - 0.5) / 0.5))]
        centres += [(x, y0 + 0.75 + k * 0.5) for x in (x0 + 0.25, x1 - 0.25)
                    for k in range(int((y1 - y0 - 1.0) / 0.5))]
        for x, y in centres:
            drawing.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            drawing.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        for net, x, y, _ in self.pin_ends():
            drawing.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
            drawing.box("m2", x - 0.14, y - 0.16, x + 0.14, y + 0.16, net)


# ---------------------------------------------------------------- capacitors

class Array:
    """Geometry of a unit MIM array"""

    def __init__(self, unit, column_pitch, row_pitch, rows):
        self.unit, self.column_pitch, self.row_pitch, self.rows = unit, column_pitch, row_pitch, rows
        self.plate = unit / 2 + 0.5   # half width of a bottom plate

    def strips(self, x):
        """x ranges of the left and right metal 4 strips over a unit at x, and of their via3s"""
        half = self.unit / 2
        return ((x - half + 0.83, x - half + 3.33), (x + half - 3.33, x + half - 0.83),
                (x - half + 0.93, x - half + 3.23), (x + half - 3.23, x + half - 0.93))


class Column:
    """A column of unit MIMs in the array.

    strip: the active units share one bottom plate, which leaves the array through a neck in the
    gap on the neck side; their top plates go to one metal 4 strip on the left. Dummies below have
    a vssa plate of their own, those above sit on the vssa band along the top row. A column with no
    active unit is one vssa strip. split: one plate a unit, bottoms to metal 3 lines on both sides,
    tops to two metal 4 strips, the first net's on the left. Every dummy has both plates on one net.
    """

    def __init__(self, array, x, units, bottom, top=None, style="strip", neck=1):
        self.array, self.x, self.units, self.bottom, self.top, self.style = array, x, units, bottom, top, style
        self.neck = neck

    def draw(self, drawing, y0, pins):
        x, array = self.x, self.array
        unit, plate, rows = array.unit, array.plate, array.rows
        left_strip, right_strip, left_vias, right_vias = array.strips(x)
        tab_x = x + unit / 2 - 2.08
        centre = lambda k: y0 + (k + 0.5) * array.row_pitch
        capm_top = lambda k: centre(k) + unit / 2
        array_top = y0 + rows * array.row_pitch + 1.0
        active = [k for k in range(rows) if self.units[k] != "dummy"]
        for k in range(rows):
            drawing.box("capm", x - unit / 2, centre(k) - unit / 2, x + unit / 2, centre(k) + unit / 2)
        if self.style == "strip" and not active:
            drawing.box("m3", x - plate, y0 - 4.0, x + plate, array_top, self.bottom)
            for k in range(rows):
                short(drawing, x, centre(k), -1 if k < rows / 2 else 1, self.bottom, unit)
            bottom_tab(drawing, tab_x, y0 - 3.0, self.bottom, pins)
        elif self.style == "strip":
            first, last = active[0], active[-1]
            # Keep plates 1.34 um from every capm not their own (Magic's capm.11)
            bottom = capm_top(first - 1) + 1.4 if first > 0 else y0 - 4.0
            top = capm_top(last) + 0.42
            neck_x = x + array.column_pitch / 2 * self.neck
            drawing.box("m3", x - plate, bottom, x + plate, top, self.bottom)
            drawing.box("m3", x + (plate - 0.33) * self.neck, bottom, neck_x + 0.5 * self.neck, top, self.bottom)
            drawing.box("m3", neck_x - 0.5, y0 - 4.0, neck_x + 0.5, top, self.bottom)
            bottom_tab(drawing, neck_x, y0 - 3.0, self.bottom, pins, width=1.0)
            if first > 0:
                drawing.box("m3", x - plate, y0 - 4.0, x + plate, capm_top(first - 1) + 0.3, "vssa")
                bottom_tab(drawing, tab_x, y0 - 3.0, "vssa", pins)
            if last < rows - 1:
                drawing.box("m3", x - plate, capm_top(last) + 1.42, x + plate, array_top, "vssa")
            for k in range(rows):
                if k < first:
                    short(drawing, x, centre(k), -1, "vssa", unit)
                elif k > last:
                    short(drawing, x, centre(k), 1, "vssa", unit)
                else:
                    top_vias(drawing, *left_vias, centre(k), unit)
            drawing.box("m4", left_strip[0], capm_top(last) - 0.2, left_strip[1], y0 - 8.0, self.top)
            pins.append((self.top, sum(left_strip) / 2, 2.5))
        else:
            lines = {"left": x - array.column_pitch / 2, "right": x + array.column_pitch / 2}
            for net, side in ((self.bottom[0], "left"), (self.bottom[1], "right")):
                line_x = lines[side]
                drawing.box("m3", line_x - 0.5, y0 - 4.0, line_x + 0.5, capm_top(rows - 2) + 0.42, net)
                bottom_tab(drawing, line_x, y0 - 3.0, net, pins, width=1.0)
            for k in range(rows):
                name = self.units[k]
                if name == "dummy" and k == rows - 1:
                    short(drawing, x, centre(k), 1, "vssa", unit)
                    continue
                side = "left" if name in ("dummy", self.top[0]) else "right"
                net = self.bottom[0] if side == "left" else self.bottom[1]
                line_x = lines[side]
                below = 1.6 if name == "dummy" else 0.3
                drawing.box("m3", min(line_x, x - unit / 2 - 0.5), centre(k) - unit / 2 - below,
                            max(line_x, x + unit / 2 + 0.5), centre(k) + unit / 2 + 0.3, net)
                if name == "dummy":
                    short(drawing, x, centre(k), -1, net, unit)
                else:
                    top_vias(drawing, *(left_vias if side == "left" else right_vias), centre(k), unit)
            for net, (left, right) in ((self.top[0], left_strip), (self.top[1], right_strip)):
                drawing.box("m4", left, capm_top(rows - 2) - 0.2, right, y0 - 8.0, net)
                pins.append((net, (left + right) / 2, 2.5))


def top_vias(drawing, left, right, y_centre, side):
    """Via3s from a capm to the metal 4 strip over it"""
    y = y_centre - side / 2 + 0.4
    while y + 0.2 <= y_centre + side / 2 - 0.4:
        x = left + 0.1
        while x + 0.2 <= right - 0.1:
            drawing.box("via3", x, y, x + 0.2, y + 0.2)
            x += 0.5
        y += 0.5


def short(drawing, x, y_centre, direction, net, side):
    """Join a dummy's top plate to its bottom plate beyond the capm edge"""
    outer = y_centre + direction * (side / 2 + 0.92)
    drawing.box("m4", x - 1.0, y_centre - direction * 0.3, x + 1.0, outer + direction * 0.3, net)
    for via_x in (x - 0.6, x + 0.4):
        drawing.box("via3", via_x, y_centre - 0.1, via_x + 0.2, y_centre + 0.1)
        drawing.box("via3", via_x, outer - 0.1, via_x + 0.2, outer + 0.1)


def bottom_tab(drawing, x, y, net, pins, width=2.5):
    """Via3s from a bottom plate below the array to its metal 4 pin"""
    drawing.box("m4", x - width / 2, y + 0.9, x + width / 2, y - 5.0, net)
    via_x = x - width / 2 + 0.15
    while via_x + 0.2 <= x + width / 2 - 0.15:
        drawing.box("via3", via_x, y - 0.1, via_x + 0.2, y + 0.1)
        drawing.box("via3", via_x, y + 0.4, via_x + 0.2, y + 0.6)
        via_x += 0.45
    pins.append((net, x, width))


def single_capacitor(drawing, x, y0, side, top, bottom, pins):
    """One MIM beside the array, its top and bottom pins down to the channel"""
    drawing.box("m3", x, y0, x + side + 3.0, y0 + side + 3.5, bottom)
    capm_x, capm_y = x + 1.5, y0 + 2.0
    drawing.box("capm", capm_x, capm_y, capm_x + side, capm_y + side)
    top_vias(drawing, capm_x + 0.15, capm_x + 1.75, capm_y + side / 2, side)
    drawing.box("m4", capm_x + 0.1, capm_y + side - 0.2, capm_x + 1.8, y0 - 8.0, top)
    pins.append((top, capm_x + 0.95, 1.5))
    bottom_x = capm_x + side - 0.95
    drawing.box("m4", bottom_x - 0.75, y0 + 1.5, bottom_x + 0.75, y0 - 8.0, bottom)
    for via_x in (bottom_x - 0.55, bottom_x - 0.1, bottom_x + 0.35):
        drawing.box("via3", via_x, y0 + 0.35, via_x + 0.2, y0 + 0.55)
        drawing.box("via3", via_x, y0 + 0.95, via_x + 0.2, y0 + 1.15)
    pins.append((bottom, bottom_x, 1.5))


# ---------------------------------------------------------------- wiring

def stack(kind, item, y):
    """Place a ring's bottom, a row or a ring's top above y, and give the y above it"""
    if kind == "ring":
        item.y0 = y + 0.2
        return item.y0 + 1.7
    if kind == "row":
        item.y = y + (item.y - item.bottom) + 0.2
        return item.top + 0.2
    item.y1 = y + 1.5
    return item.y1 + 0.2


def collect_pins(plan, capacitor_pins):
    """Pins by channel as (net, x, 'above' or 'below' the channel, owner, y or width)"""
    channel_of = []
    current = None
    for kind, item in plan:
        if kind == "channel":
            current = item
        channel_of.append(current)
    pins = {channel: [] for kind, channel in plan if kind == "channel"}
    for index, (kind, item) in enumerate(plan):
        if kind not in ("row", "ring", "end"):
            continue
        below = channel_of[index]
        above = next(other for kind_after, other in plan[index:] if kind_after == "channel")
        ends = item.pin_ends()
        if kind == "ring":
            ends = [end for end in ends if end[3] == "down"]
        elif kind == "end":
            ends = [end for end in ends if end[3] == "up"]
        for net, x, y, direction in ends:
            channel = above if direction == "up" else below
            pins[channel].append((net, x, "below" if direction == "up" else "above", item, y))
    top = max(pins)
    for net, x, width in capacitor_pins:
        pins[top].append((net, x, "above", "capacitor", width))
    return pins


def track_order(pins, risers):
    """Each channel's nets, top first: nets reached from above on top, from below at the bottom"""
    order = {}
    for channel, channel_pins in pins.items():
        score = {}
        for net, _, side, *_ in channel_pins:
            score.setdefault(net, [0, 0])[0 if side == "above" else 1] += 1
        for net, (low, high) in risers.items():
            if low <= channel <= high and net in score:
                score[net][0] += channel < high
                score[net][1] += channel > low
        order[channel] = sorted(score, key=lambda net: ((score[net][1] - score[net][0]) / sum(score[net]), net))
    return order


def stub(drawing, vias, key, x, pin_y, track, side, net):
    """A metal 2 stub from a pin to its track; pins under one key closer than two via2s share one"""
    end = track - 0.185 if side == "above" else track + 0.185
    drawing.box("m2", x - 0.14, pin_y, x + 0.14, end, net)
    last = vias.get(key)
    if last is not None and x - last < 0.42:
        drawing.box("m2", last - 0.14, track - 0.185, x + 0.14, track + 0.185, net)
    else:
        drawing.box("via2", x - 0.1, track - 0.1, x + 0.1, track + 0.1)
        vias[key] = x


def via3_row(drawing, x, y, width):
    """Via3s across a metal 4 line where it lands on a metal 3 track"""
    count = max(1, int((width - 0.3) / 0.4) + 1)
    span = (count - 1) * 0.4
    for k in range(count):
        via_x = x - span / 2 + k * 0.4
        drawing.box("via3", via_x - 0.1, y - 0.1, via_x + 0.1, y + 0.1)
    drawing.box("m3", x - width / 2 - 0.05, y - TRACK / 2, x + width / 2 + 0.05, y + TRACK / 2)


def align_switches(n_row, p_row, shared):
    """Put each switch's p device over its n device, keeping the gaps between threshold flavours,
    with the shared switch on the array's axis"""
    x = n_row.devices[0].x
    previous = None
    for n_device, p_device in zip(n_row.devices, p_row.devices):
        if previous is not None:
            x += GAP + (THRESHOLD_GAP if previous.threshold != n_device.threshold else 0.0)
        n_device.x = p_device.x = x
        x += max(n_device.extent, p_device.extent)
        previous = n_device
    for row in (n_row, p_row):
        row.x0, row.x1 = row.devices[0].x, x

    # Shift both rows
    middle = next(device for device in n_row.devices if (device.left, device.right) == shared)
    shift = snap(-(middle.x + middle.extent / 2))
    for device in n_row.devices + p_row.devices:
        device.x += shift
    for row in (n_row, p_row):
        row.x0 += shift
        row.x1 += shift


def wire(name, rows, shared, capacitor_pins, draw_capacitors, ports, quiet):
    """Ring the rows, stack them under the capacitors and route every net; the drawing.
    rows: sink, pair, load, second stage, Rz, n switches, p switches; shared: the switch on the axis"""
    drawing = Drawing(name)
    sink, pair, load, second, rz, n_switch, p_switch = rows
    for row in rows:
        row.centre(0.0)
    align_switches(n_switch, p_switch, shared)
    rings = [
        Ring("p", "vssa", [sink, pair], pins_up=("left", "right")),
        Ring("n", "vdda", [load, second], pins_down=("left", "right")),
        Ring("n", "ra", [rz], pins_down=("left",)),
        Ring("p", "vssa", [n_switch], pins_down=("left", "right")),
        Ring("n", "vdda", [p_switch], pins_up=("left", "right")),
    ]
    for ring in rings:
        ring.span()
    guard = Ring("p", "vssa", rings[:3], pins_up=("left", "right"))
    guard.span()
    rings.append(guard)

    # Stack from the bottom: channels, rings and the rows inside them; the guard ring holds the OTA
    plan = [("ring", guard), ("channel", 0), ("ring", rings[0]), ("row", sink), ("channel", 1),
            ("row", pair), ("end", rings[0]), ("channel", 2), ("ring", rings[1]), ("row", load),
            ("channel", 3), ("row", second), ("end", rings[1]), ("channel", 4), ("ring", rings[2]),
            ("row", rz), ("end", rings[2]), ("end", guard), ("channel", 5), ("ring", rings[3]),
            ("row", n_switch), ("end", rings[3]), ("channel", 6), ("ring", rings[4]), ("row", p_switch),
            ("end", rings[4]), ("channel", 7)]

    # Give each net that spans channels one riser
    pins = collect_pins(plan, capacitor_pins)
    spans = {}
    for channel, channel_pins in pins.items():
        for net, *_ in channel_pins:
            low, high = spans.get(net, (channel, channel))
            spans[net] = (min(low, channel), max(high, channel))
    risers = {net: span for net, span in spans.items() if span[0] != span[1]}
    order = track_order(pins, risers)

    # Stack in y
    y = 0.0
    track_y = {}
    channel_box = {}
    for kind, item in plan:
        if kind == "channel":
            bottom = y + 0.8
            slot = 0
            for net in reversed(order[item]):
                slot += net in quiet
                track_y[(item, net)] = bottom + slot * TRACK_PITCH + TRACK / 2
                slot += 1 + (net in quiet)
            y = bottom + max(slot, 1) * TRACK_PITCH + 0.8
            channel_box[item] = (bottom, y)
        else:
            y = stack(kind, item, y)
    capacitor_bottom = y + 9.0

    pins = collect_pins(plan, capacitor_pins)
    for row in rows:
        row.draw(drawing)
    for ring in rings:
        ring.draw(drawing)

    # Draw stubs from the pins to their tracks
    extent = {}
    vias = {}
    for channel, channel_pins in pins.items():
        for net, x, side, owner, value in sorted(channel_pins, key=lambda pin: pin[1]):
            track = track_y[(channel, net)]
            if owner == "capacitor":
                drawing.box("m4", x - value / 2, capacitor_bottom - 8.0, x + value / 2, track - 0.2, net)
                via3_row(drawing, x, track, value)
            else:
                stub(drawing, vias, (channel, net), x, value, track, side, net)
            low, high = extent.get((channel, net), (x, x))
            extent[(channel, net)] = (min(low, x), max(high, x))

    # Place each riser at the nearest free x to the middle of its pins
    taken = [shape[1:5] for shape in drawing.routing if shape[0] == "m4"]
    space = SPACING["m4"]
    for net in sorted(risers, key=lambda name: -(risers[name][1] - risers[name][0])):
        low, high = risers[net]
        y0 = track_y[(low, net)] - 0.2
        y1 = track_y[(high, net)] + 0.2
        xs = [x for channel in range(low, high + 1) if (channel, net) in extent for x in extent[(channel, net)]]
        start = snap(sum(xs) / len(xs))
        for k in range(400):
            x = start + (k // 2 + 1) * RISER_PITCH * (1 if k % 2 else -1) if k else start
            x0, x1 = x - RISER / 2, x + RISER / 2
            if all(x1 + space <= left or right + space <= x0 or y1 + space <= bottom or top + space <= y0
                   for left, bottom, right, top in taken):
                break
        drawing.box("m4", x0, y0, x1, y1, net)
        taken.append((x0, y0, x1, y1))
        for channel in range(low, high + 1):
            if (channel, net) in track_y:
                via3_row(drawing, x, track_y[(channel, net)], RISER)
                low_x, high_x = extent.get((channel, net), (x, x))
                extent[(channel, net)] = (min(low_x, x), max(high_x, x))

    # Draw the tracks
    for (channel, net), (low, high) in extent.items():
        track = track_y[(channel, net)]
        drawing.box("m3", low - 0.4, track - TRACK / 2, high + 0.4, track + TRACK / 2, net)

    draw_capacitors(drawing, capacitor_bottom)

    # Label each port on its lowest track; ports that the block leaves unused get a pad of their own
    labelled = set()
    for (channel, net), (low, high) in sorted(extent.items()):
        if net in ports and net not in labelled:
            drawing.label("m3", low - 0.2, track_y[(channel, net)], net)
            labelled.add(net)
    pad_x = min(ring.x0 for ring in rings) - 4.0
    for k, net in enumerate(net for net in ports if net not in labelled):
        pad_y = channel_box[0][0] + 2.0 * k
        drawing.box("m3", pad_x, pad_y, pad_x + 1.0, pad_y + 1.0, net)
        drawing.box("via3", pad_x + 0.4, pad_y + 0.4, pad_x + 0.6, pad_y + 0.6)
        drawing.box("m4", pad_x + 0.2, pad_y + 0.2, pad_x + 0.8, pad_y + 0.8, net)
        drawing.label("m3", pad_x + 0.5, pad_y + 0.5, net)
    return drawing


def write(drawing, out, script):
    """Check the routing spacing and write the GDS"""
    found = drawing.conflicts()
    for layer, first, second in found[:20]:
        print(f"{script}: {layer} {first[5]} at ({first[1]:.2f}, {first[2]:.2f}) too close to "
              f"{second[5]} at ({second[1]:.2f}, {second[2]:.2f})")
    if found:
        sys.exit(f"{script}: {len(found)} routing conflicts")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.library.write_gds(out)
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    print(f"{script}: wrote {out}, {x1 - x0:.1f} x {y1 - y0:.1f} um", flush=True)


def draw_block(block, build, description, reading):
    """The command line of a block's script: draw the block and write its GDS to --out"""
    parser = argparse.ArgumentParser(description=description.splitlines()[0])
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / f"{block}.gds"))
    args = parser.parse_args()
    print(f"{block}.py: reading {reading} from design/{block}.spice", flush=True)
    write(build(), args.out, f"{block}.py")
