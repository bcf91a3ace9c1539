"""ibias layout: Iglarn's bias reference drawn with gdstk

Reads every device of ibias from design/ibias.spice and draws it in one flat cell with the
single-finger transistors and tap rings of layout/drawing.py, from the bottom up:

- the eight res_high_po segments side by side with a dummy segment at each end, in a p ring;
- the core NMOS stacks in columns, each bottom triode device under its top device, common-centroid
  (the two diode stacks symmetric about the sense stack in the middle, ibr1 and ibr2 at the ends,
  a dummy column outside each), then a row of the small NMOS switches, all in one p ring;
- in one n-well ring, the start-up pull-up chain and the small PMOS switches, then the 17 PMOS
  mirror units interdigitated over two rows with a dummy at each end of each row.

Wiring: each pin on vertical metal 2 to its net's metal 3 track in the channel next to it, and one
metal 4 riser a net between channels. Tracks of nets that do not overlap in x share a level, and a
net whose pin from below meets another's pin from above sits lower. Every port reaches a 2 x 2 um
metal 3 pad along the top edge through a metal 2 stub from its track in the top channel.

    python3 layout/ibias.py [--out build/gds/ibias.gds]
"""

import re
import sys

import gdstk

from drawing import (GAP, ROOT, TRACK, Drawing, Mos, Ring, Row, collect_pins, draw_block, read_devices,
                     snap, stack, stub, via3_row)

SCHEMATIC = ROOT / "design" / "ibias.spice"
PORTS = ("vssa", "ibr1", "ib1", "en", "ib2", "ibr2", "vdda")

TRACK_PITCH = 0.7      # metal 3 rule plus 0.06 um
RISER = 0.34
RISER_GAP = 0.8
PIN_REACH = 0.45       # pins closer in x than this cannot pass each other on metal 2
TRACK_CLEAR = 1.2      # pin spans closer than this in x cannot share a track level
PAD = 2.0
PAD_PITCH = 3.4

# Resistor segment: body, head (contact) length and the implant margins of the kit's cell
RESISTOR_PITCH = 1.1
HEAD = 2.08
RPM_MARGIN = (0.46, 0.2)   # x, y beyond the poly
PSDM_MARGIN = 0.11
NPC_MARGIN = 0.095
POLYRES = (66, 13)
RPM = (86, 20)

# Core NMOS stack columns, left to right: ibr1, 16 source stacks (S) round two diode stacks (D)
# with the sense stack in the middle, ibr2; a dummy column outside each end
COLUMNS = ["dummy", "ibr1", "S", "S", "S", "S", "D", "S", "S", "S", "S", "sense",
           "S", "S", "S", "S", "D", "S", "S", "S", "S", "ibr2", "dummy"]

# PMOS mirror units over two rows: A mirror (vn), B load (vp), C ib1, E ib2
MIRROR_ROWS = ["ABCAECBAE", "EBACBCBA"]
MIRROR_GROUPS = {"A": "xmmirror", "B": "xmload", "C": "xmib1_", "E": "xmib2_"}


class ResistorRow:
    """Resistor segments side by side, bodies vertical, with a head contact at each end.

    Segments are (top net, bottom net); a dummy has both heads on the ring's net. Heads of one
    net next to each other are strapped on metal 1, heads on the ring's net run on metal 1 to the
    ring, and the rest are pins."""

    def __init__(self, segments, width, length, ring_net):
        self.segments, self.width, self.length, self.ring_net = segments, width, length, ring_net
        self.y = 0.0
        self.height = length + 2 * HEAD + 2 * RPM_MARGIN[1]
        self.x0 = self.x1 = 0.0
        self.ring = None

    def centre(self, x_centre):
        span = (len(self.segments) - 1) * RESISTOR_PITCH
        self.xs = [snap(x_centre - span / 2 + k * RESISTOR_PITCH) for k in range(len(self.segments))]
        half = self.width / 2 + RPM_MARGIN[0]
        self.x0, self.x1 = self.xs[0] - half, self.xs[-1] + half

    @property
    def bottom(self):
        return self.y

    @property
    def top(self):
        return self.y + self.height

    def heads(self):
        """(net, x, 'top' or 'bottom', y of the head's outer metal 1 end)"""
        poly_top = self.top - RPM_MARGIN[1]
        poly_bottom = self.bottom + RPM_MARGIN[1]
        found = []
        for x, (top_net, bottom_net) in zip(self.xs, self.segments):
            found.append((top_net, x, "top", poly_top))
            found.append((bottom_net, x, "bottom", poly_bottom))
        return found

    def pin_ends(self):
        ends = []
        for net, x, side, end in self.heads():
            if net == self.ring_net or self.strapped(net):
                continue
            ends.append((net, x, end - 0.3 if side == "top" else end + 0.3, "up" if side == "top" else "down"))
        return ends

    def strapped(self, net):
        """Two heads of the net on one side of neighbouring segments"""
        heads = [head for head in self.heads() if head[0] == net]
        return len(heads) == 2 and heads[0][2] == heads[1][2] and abs(heads[0][1] - heads[1][1]) < 1.5 * RESISTOR_PITCH

    def draw(self, drawing):
        half = self.width / 2
        poly_bottom, poly_top = self.bottom + RPM_MARGIN[1], self.top - RPM_MARGIN[1]
        left, right = self.xs[0], self.xs[-1]
        drawing.cell.add(gdstk.rectangle((left - half - RPM_MARGIN[0], self.bottom),
                                         (right + half + RPM_MARGIN[0], self.top), layer=RPM[0], datatype=RPM[1]))
        drawing.box("psdm", left - half - PSDM_MARGIN, poly_bottom - PSDM_MARGIN,
                    right + half + PSDM_MARGIN, poly_top + PSDM_MARGIN)
        drawing.box("npc", left - half - NPC_MARGIN, poly_bottom - NPC_MARGIN,
                    right + half + NPC_MARGIN, poly_top + NPC_MARGIN)
        for x in self.xs:
            drawing.box("poly", x - half, poly_bottom, x + half, poly_top)
            drawing.cell.add(gdstk.rectangle((snap(x - half), snap(poly_bottom + HEAD)),
                                             (snap(x + half), snap(poly_top - HEAD)), layer=POLYRES[0], datatype=POLYRES[1]))
        for net, x, side, end in self.heads():
            sign = -1 if side == "top" else 1
            inner = end + sign * HEAD
            # Draw the head's slot contact, local interconnect and metal 1
            drawing.box("licon", x - 0.095, inner, x + 0.095, inner - sign * 2.0)
            drawing.box("li", x - half, inner + sign * 0.08, x + half, end)
            y = inner - sign * 0.01
            while abs(end - y) >= 0.17 + 0.08:
                drawing.box("mcon", x - 0.085, y, x + 0.085, y - sign * 0.17)
                y -= sign * 0.36
            drawing.box("m1", x - 0.13, inner + sign * 0.055, x + 0.13, end + sign * 0.03)
            if net == self.ring_net:
                # Run to the ring's metal 1
                ring_edge = self.ring.y1 - 0.25 if side == "top" else self.ring.y0 + 0.25
                drawing.box("m1", x - 0.13, end + sign * 0.3, x + 0.13, ring_edge)
            elif self.strapped(net):
                other = next(head[1] for head in self.heads() if head[0] == net and head[1] != x)
                if other > x:
                    strap_y = end + sign * 0.6
                    drawing.box("m1", x - 0.13, strap_y - 0.15, other + 0.13, strap_y + 0.15)
            else:
                pin_y = end + sign * 0.3
                drawing.box("m1", x - 0.16, pin_y - 0.16, x + 0.16, pin_y + 0.16)
                drawing.box("via1", x - 0.075, pin_y - 0.075, x + 0.075, pin_y + 0.075)
                drawing.box("m2", x - 0.14, pin_y - 0.16, x + 0.14, pin_y + 0.16, net)


# ---------------------------------------------------------------- schematic

def read_resistors(path, cell):
    """Each resistor of a cell in order: (name, first net, second net, w, l)"""
    text = path.read_text()
    body = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.S | re.M).group(0)
    found = re.findall(r"^(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__res_high_po\s+w=([\d.]+)\s+l=([\d.]+)",
                       body, re.M)
    if not found:
        sys.exit("ibias.py: no res_high_po segments in design/ibias.spice")
    return [(name, first, second, float(w), float(length)) for name, first, second, _, w, length in found]


def series_chain(resistors):
    """The segments as (top net, bottom net) side by side, heads of one net next to each other"""
    nets = {}
    for name, first, second, *_ in resistors:
        nets.setdefault(first, []).append(name)
        nets.setdefault(second, []).append(name)
    ends = [net for net, users in nets.items() if len(users) == 1]
    if len(ends) != 2:
        sys.exit(f"ibias.py: the resistors are not one series chain (ends {ends})")
    net = next(net for net in ends if net != "vssa") if "vssa" in ends else ends[0]
    remaining = list(resistors)
    segments, side = [], "top"
    while remaining:
        segment = next(r for r in remaining if net in r[1:3])
        remaining.remove(segment)
        other = segment[2] if segment[1] == net else segment[1]
        segments.append((net, other) if side == "top" else (other, net))
        side = "bottom" if side == "top" else "top"
        net = other
    return segments


def take(devices, used, name, order):
    """A Mos for a schematic device; order 'ds' puts the drain on the left"""
    if name not in devices:
        sys.exit(f"ibias.py: {name} is not in design/ibias.spice")
    drain, gate, source, kind, threshold, width, length = devices[name]
    used.add(name)
    left, right = (drain, source) if order == "ds" else (source, drain)
    return Mos(kind, threshold, width, length, left, gate, right)


def dummy_of(devices, name, net):
    drain, gate, source, kind, threshold, width, length = devices[name]
    return Mos(kind, threshold, width, length, net, net, net)


def stack_rows(devices, used):
    """The bottom and top rows of the core NMOS stacks, one column each"""
    counters = {"S": 0, "D": 0}
    bottom, top = [], []
    middle = (len(COLUMNS) - 1) / 2
    for index, column in enumerate(COLUMNS):
        order = "ds" if index < middle else "sd"
        if column == "dummy":
            bottom.append(dummy_of(devices, "xmsource_bottom1", "vssa"))
            top.append(dummy_of(devices, "xmsource_top1", "vssa"))
            continue
        if column in counters:
            counters[column] += 1
            stem = {"S": "xmsource", "D": "xmdiode"}[column]
            names = (f"{stem}_bottom{counters[column]}", f"{stem}_top{counters[column]}")
        else:
            names = (f"xm{column}_bottom", f"xm{column}_top")
        bottom.append(take(devices, used, names[0], order))
        # The top device's source faces the bottom device's drain
        top.append(take(devices, used, names[1], "sd" if order == "ds" else "ds"))
    return Row(bottom), Row(top, flip=True)


def align_columns(lower, upper):
    """Centre each pair of devices in one column, the columns centred on x = 0"""
    width = max(max(a.extent, b.extent) for a, b in zip(lower.devices, upper.devices))
    pitch = width + GAP
    start = -(pitch * len(lower.devices) - GAP) / 2
    for k, (a, b) in enumerate(zip(lower.devices, upper.devices)):
        x = start + k * pitch
        a.x, b.x = snap(x + (width - a.extent) / 2), snap(x + (width - b.extent) / 2)
    for row in (lower, upper):
        row.x0, row.x1 = row.devices[0].x, row.devices[-1].x + row.devices[-1].extent


def mirror_rows(devices, used):
    """The PMOS mirror units in their interdigitated rows, a dummy at each end"""
    counters = {}
    rows = []
    for pattern, flip in zip(MIRROR_ROWS, (True, False)):
        row = [dummy_of(devices, "xmmirror1", "vdda")]
        for index, letter in enumerate(pattern):
            counters[letter] = counters.get(letter, 0) + 1
            order = "ds" if index < (len(pattern) - 1) / 2 else "sd"
            row.append(take(devices, used, f"{MIRROR_GROUPS[letter]}{counters[letter]}", order))
        row.append(dummy_of(devices, "xmmirror1", "vdda"))
        rows.append(Row(row, flip=flip))
    return rows


def small_rows(devices, used):
    """The start-up pull-up chain with the small PMOS switches, and the small NMOS switches"""
    chain = sorted((name for name in devices if re.fullmatch(r"xmpull\d+", name)), key=lambda n: int(n[6:]))
    p_row = [take(devices, used, "xmenp", "ds"), take(devices, used, "xmclampp", "sd")]
    p_row += [take(devices, used, name, "sd") for name in chain]
    n_row = [take(devices, used, name, order) for name, order in
             (("xmenn", "ds"), ("xmclampn", "sd"), ("xmclampkick", "ds"), ("xmkick", "sd"))]
    return Row(p_row), Row(n_row)


# ---------------------------------------------------------------- wiring

def place_risers(pins):
    """One metal 4 riser for each net in more than one channel: {net: (x, low, high)}"""
    spans = {}
    for channel, channel_pins in pins.items():
        for net, *_ in channel_pins:
            low, high = spans.get(net, (channel, channel))
            spans[net] = (min(low, channel), max(high, channel))
    risers = {}
    for net in sorted(spans, key=lambda name: (spans[name][0] - spans[name][1], name)):
        low, high = spans[net]
        if low == high:
            continue
        xs = [x for channel in range(low, high + 1) for pin_net, x, *_ in pins[channel] if pin_net == net]
        start = snap(sum(xs) / len(xs))
        for k in range(2000):
            x = snap(start + (k // 2 + 1) * 0.2 * (1 if k % 2 else -1)) if k else start
            if all(abs(x - other) >= RISER + RISER_GAP or high < other_low or other_high < low
                   for other, other_low, other_high in risers.values()):
                risers[net] = (x, low, high)
                break
        else:
            sys.exit(f"ibias.py: no room for the riser of {net}")
    return risers


def pack_tracks(channel, channel_pins, extent):
    """Track levels of one channel from the bottom, each a list of nets whose spans do not meet.
    A net with a pin from below near another net's pin from above goes lower."""
    below = {net: set() for net in extent}
    for net, x, side, *_ in channel_pins:
        for other, other_x, other_side, *_ in channel_pins:
            if side == "below" and other_side == "above" and net != other and abs(x - other_x) < PIN_REACH:
                below[other].add(net)
    levels, placed = [], set()
    remaining = set(extent)
    while remaining:
        ready = sorted((net for net in remaining if below[net] <= placed), key=lambda net: (extent[net][0], net))
        if not ready:
            sys.exit(f"ibias.py: channel {channel}: pins cross among {' '.join(sorted(remaining))}")
        level = []
        for net in ready:
            if all(extent[net][0] > extent[other][1] + TRACK_CLEAR or extent[other][0] > extent[net][1] + TRACK_CLEAR
                   for other in level):
                level.append(net)
        levels.append(level)
        placed |= set(level)
        remaining -= set(level)
    return levels


def tap_strip(drawing, ring, y):
    """A p tap across a ring at y, joined to its sides: no n diffusion is then 15 um from a tap"""
    x0, x1 = ring.x0, ring.x1
    drawing.box("tap", x0, y, x1, y + 0.5)
    drawing.box("psdm", x0 - 0.13, y - 0.13, x1 + 0.13, y + 0.63)
    drawing.box("li", x0 + 0.08, y + 0.08, x1 - 0.08, y + 0.42)
    drawing.box("m1", x0 + 0.05, y + 0.05, x1 - 0.05, y + 0.45)
    for k in range(int((x1 - x0 - 1.0) / 0.5)):
        x = x0 + 0.75 + k * 0.5
        drawing.box("licon", x - 0.085, y + 0.165, x + 0.085, y + 0.335)
        drawing.box("mcon", x - 0.085, y + 0.165, x + 0.085, y + 0.335)


def build():
    devices = read_devices(SCHEMATIC, "ibias")
    resistors = read_resistors(SCHEMATIC, "ibias")
    used = set()
    bottom, top = stack_rows(devices, used)
    align_columns(bottom, top)
    mirror_lower, mirror_upper = mirror_rows(devices, used)
    p_small, n_small = small_rows(devices, used)
    missing = set(devices) - used
    if missing:
        sys.exit(f"ibias.py: devices not placed: {' '.join(sorted(missing))}")
    for row in (mirror_lower, mirror_upper, p_small, n_small):
        row.centre(0.0)

    # Put a dummy segment at each end of the resistor chain
    widths = {r[3] for r in resistors}
    lengths = {r[4] for r in resistors}
    if len(widths) != 1 or len(lengths) != 1:
        sys.exit("ibias.py: the resistor segments differ in size")
    segments = [("vssa", "vssa")] + series_chain(resistors) + [("vssa", "vssa")]
    resistor_row = ResistorRow(segments, widths.pop(), lengths.pop(), "vssa")
    resistor_row.centre(0.0)

    # Ring the resistors, the NMOS and the PMOS
    resistor_ring = Ring("p", "vssa", [resistor_row], pins_up=("left", "right"))
    resistor_row.ring = resistor_ring
    n_ring = Ring("p", "vssa", [bottom, top, n_small], pins_up=("left", "right"), pins_down=("left", "right"))
    p_ring = Ring("n", "vdda", [p_small, mirror_lower, mirror_upper], pins_up=("left", "right"),
                  pins_down=("left", "right"))
    rings = [resistor_ring, n_ring, p_ring]
    for ring in rings:
        ring.span()
    plan = [("ring", resistor_ring), ("row", resistor_row), ("end", resistor_ring), ("channel", 0),
            ("ring", n_ring), ("row", bottom), ("channel", 1), ("row", top), ("channel", 2), ("row", n_small),
            ("end", n_ring), ("channel", 3),
            ("ring", p_ring), ("row", p_small), ("channel", 4), ("row", mirror_lower), ("channel", 5),
            ("row", mirror_upper), ("end", p_ring), ("channel", 6)]
    rows = [resistor_row, bottom, top, n_small, p_small, mirror_lower, mirror_upper]

    # Spread the pads along the top edge
    left = min(ring.x0 for ring in rings)
    right = max(ring.x1 for ring in rings)
    pitch = max(PAD_PITCH, (right - left - PAD) / (len(PORTS) - 1))
    pad_x = {net: snap(left + PAD / 2 + k * pitch) for k, net in enumerate(PORTS)}

    # Place risers and find each track's span; none depends on y
    pins = collect_pins(plan, [])
    top_channel = max(pins)
    for net in PORTS:
        pins[top_channel].append((net, pad_x[net], "above", "pad", None))
    risers = place_risers(pins)
    extent = {}
    for channel, channel_pins in pins.items():
        for net, x, *_ in channel_pins:
            extent.setdefault(channel, {}).setdefault(net, []).append(x)
    for net, (x, low, high) in risers.items():
        for channel in range(low, high + 1):
            if net in extent.get(channel, {}):
                extent[channel][net].append(x)
    extent = {channel: {net: (min(xs), max(xs)) for net, xs in nets.items()} for channel, nets in extent.items()}
    levels = {channel: pack_tracks(channel, pins[channel], extent[channel]) for channel in pins}

    # Stack in y
    y = 0.0
    track_y = {}
    for kind, item in plan:
        if kind == "channel":
            bottom_y = y + 0.8
            for slot, level in enumerate(levels[item]):
                for net in level:
                    track_y[(item, net)] = bottom_y + slot * TRACK_PITCH + TRACK / 2
            y = bottom_y + max(len(levels[item]) - 1, 0) * TRACK_PITCH + TRACK + 0.8
        else:
            y = stack(kind, item, y)
    pad_bottom = y + 0.5

    drawing = Drawing("ibias")
    for row in rows:
        row.draw(drawing)
    for ring in rings:
        ring.draw(drawing)
    for row in (bottom, top):
        tap_strip(drawing, n_ring, row.top + 0.35)

    # Draw stubs from the pins to their tracks; pins of one net closer than two via2s share one
    pins = collect_pins(plan, [])
    vias = {}
    for channel, channel_pins in pins.items():
        for net, x, side, owner, pin_y in sorted(channel_pins, key=lambda pin: pin[1]):
            stub(drawing, vias, (channel, net), x, pin_y, track_y[(channel, net)], side, net)

    # Draw the pads, each with a stub down to its track
    for net, x in pad_x.items():
        drawing.box("m3", x - PAD / 2, pad_bottom, x + PAD / 2, pad_bottom + PAD, net)
        drawing.box("via2", x - 0.1, pad_bottom + 0.3, x + 0.1, pad_bottom + 0.5)
        drawing.box("m2", x - 0.14, pad_bottom + 0.215, x + 0.14, pad_bottom + 0.585, net)
        stub(drawing, vias, ("pad", net), x, pad_bottom + 0.4, track_y[(top_channel, net)], "above", net)
        drawing.label("m3", x, pad_bottom + PAD / 2, net)

    # Draw risers and tracks
    for net, (x, low, high) in risers.items():
        drawing.box("m4", x - RISER / 2, track_y[(low, net)] - 0.2, x + RISER / 2, track_y[(high, net)] + 0.2, net)
        for channel in range(low, high + 1):
            if (channel, net) in track_y:
                via3_row(drawing, x, track_y[(channel, net)], RISER)
    for channel, nets in extent.items():
        for net, (low, high) in nets.items():
            track = track_y[(channel, net)]
            drawing.box("m3", low - 0.4, track - TRACK / 2, high + 0.4, track + TRACK / 2, net)

    # Check the pads' clearance to metal 4
    highest = max(track_y[(high, net)] + 0.2 for net, (x, low, high) in risers.items())
    if pad_bottom - highest < 1.0:
        sys.exit(f"ibias.py: metal 4 ends {pad_bottom - highest:.2f} um below the pads")
    print(f"ibias.py: {len(devices)} transistors and {len(resistors)} resistor segments, "
          f"{sum(len(level) for channel in levels.values() for level in channel)} tracks on "
          f"{sum(len(channel) for channel in levels.values())} levels, {len(risers)} risers", flush=True)
    return drawing


def main():
    draw_block("ibias", build, __doc__, "ibias")


if __name__ == "__main__":
    main()
