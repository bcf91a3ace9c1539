"""refsw layout: Iglarn's 1-bit DAC switches drawn with gdstk

Reads every device of refsw from design/refsw.spice and draws it with the single-finger transistors
and tap rings that int1 uses (layout/drawing.py) in one flat cell, mirrored about x = 0: the
switches of d1p and d2p on the left, those of d2n and d1n on the right, and the logic of on on the
left, that of cross on the right.

The NMOS switch row and the low-Vt PMOS switch row face each other across one channel that holds
refp and refn on wide metal 3 and the four bottom-plate lines between them. Each switch's NMOS unit
sits under its PMOS unit, so both reach the plate line and the reference on one short metal 2
column. Above them the PMOS and NMOS logic rows face each other across a second channel, each n
device under its p device.

Wiring as in int1: pins on vertical metal 2 to one metal 3 track a net in each channel, and one metal
4 riser a net between channels, the risers of on and cross (and of the other pairs) at mirrored x.
Before it writes, the script checks the mirror of every row and the routing spacing.

    python3 layout/refsw.py [--out build/gds/refsw.gds]
"""

import sys

from drawing import (ROOT, SPACING, TRACK, Drawing, Mos, Ring, Row, collect_pins, draw_block,
                     read_devices, snap, stack, stub, via3_row)

SCHEMATIC = ROOT / "design" / "refsw.spice"
PORTS = ("bit", "bitb", "ph2d", "ph2db", "refp", "refn", "d1p", "d1n", "d2p", "d2n", "vdda", "vssa")

REFERENCE_WIDTH = 2.0   # refp and refn tracks: their resistance is in series with Cs1
TRACK_GAP = 0.36        # metal 3 rule plus 0.06 um
RISER = 0.34
COLUMN_GAP = 0.6
AXIS_GAP = 1.2          # between the halves: the plate lines of d2p and d2n end there

# The right side's net for each net of the left side, and back
SWITCH_MIRROR = {"refp": "refn", "d1p": "d1n", "d2p": "d2n"}
LOGIC_MIRROR = {"on": "cross", "on_n": "cross_n", "nor_on1": "nor_cross1", "nor_on2": "nor_cross2",
                "bitb": "bit"}
for table in (SWITCH_MIRROR, LOGIC_MIRROR):
    table.update({b: a for a, b in list(table.items())})

# Rows by instance: "ds" puts the drain on the left, "sd" the source. The left half of each row
# is listed; the right half is its mirror image.
SWITCH_N = ["xm17a sd", "xm17b sd", "xm21a sd", "xm21b sd", "xm25 sd", "xm29 sd"]
SWITCH_P = ["xm18a sd", "xm18b sd", "xm22a sd", "xm22b sd", "xm26 sd", "xm30 sd"]
LOGIC_P = ["xm1 sd", "xm2 sd", "xm3 sd", "xm7 sd"]
LOGIC_N = ["xm4 sd", "xm5 ds", "xm6 sd", "xm8 sd"]

# Each channel's tracks from the bottom; a list shares one track between nets that do not meet.
# Nets reached from below come first, then those from both sides, then those from above, so no
# stub crosses another net's. Where on and cross run side by side, which switch against each
# other, other nets lie between them.
CHANNEL_ORDER = {
    0: ["on", "vssa", "cross"],
    1: ["refp", ["d1p", "d2p", "d2n", "d1n"], "refn"],
    2: ["on_n", "cross_n", "on", "ph2db", ["bitb", "bit"], "cross"],
    3: ["vdda", ["nor_on1", "nor_cross1"], ["nor_on2", "nor_cross2"], "on", "on_n", "cross_n", "cross",
        "vssa"],
    4: ["on", "ph2db", ["bitb", "bit"], "cross"],
}
WIDTH = {"refp": REFERENCE_WIDTH, "refn": REFERENCE_WIDTH}


def make_row(devices, left_half, mirror, placed, flip):
    """A row of the listed left half and its mirror image, checked device by device"""
    entries = list(left_half)
    used = {entry.split()[0] for entry in left_half}
    for entry in reversed(left_half):
        instance, order = entry.split()
        drain, gate, source, *rest = devices[instance]
        image = tuple(mirror.get(net, net) for net in (drain, gate, source))
        found = [name for name, (d, g, s, *r) in devices.items()
                 if (d, g, s) == image and r == rest and name not in used]
        if not found:
            sys.exit(f"refsw.py: {instance} has no mirror image")
        used.add(found[0])
        entries.append(f"{found[0]} {'sd' if order == 'ds' else 'ds'}")
    row = []
    for entry in entries:
        instance, order = entry.split()
        drain, gate, source, kind, threshold, width, length = devices[instance]
        left, right = (drain, source) if order == "ds" else (source, drain)
        row.append(Mos(kind, threshold, width, length, left, gate, right))
        placed.add(instance)
    for first, second in zip(row, reversed(row)):
        image = tuple(mirror.get(net, net) for net in (first.right, first.gate, first.left))
        if image != (second.left, second.gate, second.right) or first.extent != second.extent:
            sys.exit("refsw.py: a row is not its own mirror image")
    return Row(row, flip=flip)


def align(upper, lower):
    """Centre each device of two rows in a shared column about x = 0"""
    widths = [max(a.extent, b.extent) for a, b in zip(upper.devices, lower.devices)]
    gaps = [AXIS_GAP if 2 * (k + 1) == len(widths) else COLUMN_GAP for k in range(len(widths))]
    x = -(sum(widths) + sum(gaps[:-1])) / 2
    for width, gap, a, b in zip(widths, gaps, upper.devices, lower.devices):
        a.x, b.x = snap(x + (width - a.extent) / 2), snap(x + (width - b.extent) / 2)
        x += width + gap
    for row in (upper, lower):
        row.x0, row.x1 = row.devices[0].x, row.devices[-1].x + row.devices[-1].extent


def check_order(pins):
    """Each channel's tracks, checked: every net has one, and the nets reached only from below come
    before those reached from both sides, which come before those reached only from above"""
    order = {}
    for channel, channel_pins in pins.items():
        tracks = [track if isinstance(track, list) else [track] for track in CHANNEL_ORDER[channel]]
        sides = {}
        for net, _, side, *_ in channel_pins:
            sides.setdefault(net, set()).add(side)
        missing = set(sides) - {net for track in tracks for net in track}
        if missing:
            sys.exit(f"refsw.py: channel {channel} has no track for {' '.join(sorted(missing))}")

        def rank(net):
            side = sides.get(net, {"below", "above"})
            return 1 if len(side) == 2 else 0 if "below" in side else 2

        ranks = [rank(net) for track in tracks for net in track]
        if ranks != sorted(ranks):
            sys.exit(f"refsw.py: channel {channel}'s tracks cross each other's stubs")
        order[channel] = tracks
    return order


def place_risers(drawing, risers, track_y, extent):
    """One metal 4 riser for each net in more than one channel, at the nearest free x to the middle of
    its pins. Nets of both halves come first and take the axis, or a pair about it; they then lie
    between the pairs such as on and cross, which get mirrored x, longest first."""
    taken, placed = [], {}

    def free(x, y0, y1):
        return all(abs(x - other) >= RISER + SPACING["m4"] or y1 < bottom or top < y0
                   for other, bottom, top in taken)

    def reach(name):
        low, high = risers[name]
        return track_y[(low, name)][0] - 0.2, track_y[(high, name)][0] + 0.2

    for net in sorted(risers, key=lambda name: (name in LOGIC_MIRROR, risers[name][0] - risers[name][1], name)):
        if net in placed:
            continue
        partner = LOGIC_MIRROR.get(net, net)
        y0, y1 = reach(net)
        low, high = risers[net]
        xs = [x for channel in range(low, high + 1) if (channel, net) in extent for x in extent[(channel, net)]]
        start = snap(sum(xs) / len(xs)) if partner != net else 0.0
        for k in range(400):
            x = snap(start + (k // 2 + 1) * 0.2 * (1 if k % 2 else -1)) if k else start
            if partner == net and x == 0 and free(0.0, y0, y1):
                placed[net] = [0.0]
                break
            if abs(x) >= (RISER + SPACING["m4"]) / 2 and free(x, y0, y1) and free(-x, y0, y1):
                placed[net] = [x] if partner != net else [x, -x]
                if partner != net:
                    placed[partner] = [-x]
                break
        else:
            sys.exit(f"refsw.py: no room for the riser of {net}")

        # Draw the riser or the pair, with via3s on each track of its net
        for name in dict.fromkeys((net, partner)):
            y0, y1 = reach(name)
            low, high = risers[name]
            for x in placed[name]:
                taken.append((x, y0, y1))
                drawing.box("m4", x - RISER / 2, y0, x + RISER / 2, y1, name)
                for channel in range(low, high + 1):
                    if (channel, name) in track_y:
                        via3_row(drawing, x, track_y[(channel, name)][0], RISER)
                        low_x, high_x = extent[(channel, name)]
                        extent[(channel, name)] = (min(low_x, x), max(high_x, x))
    return placed


def build():
    devices = read_devices(SCHEMATIC, "refsw")
    placed = set()
    switch_n = make_row(devices, SWITCH_N, SWITCH_MIRROR, placed, flip=False)
    switch_p = make_row(devices, SWITCH_P, SWITCH_MIRROR, placed, flip=True)
    logic_p = make_row(devices, LOGIC_P, LOGIC_MIRROR, placed, flip=False)
    logic_n = make_row(devices, LOGIC_N, LOGIC_MIRROR, placed, flip=True)
    missing = set(devices) - placed
    if missing:
        sys.exit(f"refsw.py: devices not placed: {' '.join(sorted(missing))}")
    align(switch_p, switch_n)
    align(logic_p, logic_n)

    # Ring the rows: the n rows each in vssa taps, both p rows in one vdda well
    low_ring = Ring("p", "vssa", [switch_n], pins_down=("left", "right"))
    well = Ring("n", "vdda", [switch_p, logic_p], pins_up=("left", "right"))
    high_ring = Ring("p", "vssa", [logic_n], pins_down=("left", "right"))
    rings = [low_ring, well, high_ring]
    for ring in rings:
        ring.span()
    plan = [("channel", 0), ("ring", low_ring), ("row", switch_n), ("end", low_ring),
            ("channel", 1), ("ring", well), ("row", switch_p), ("channel", 2), ("row", logic_p),
            ("end", well), ("channel", 3), ("ring", high_ring), ("row", logic_n), ("end", high_ring),
            ("channel", 4)]

    # Find each net's channels; a net in more than one gets a riser
    pins = collect_pins(plan, [])
    order = check_order(pins)
    spans = {}
    for channel, channel_pins in pins.items():
        for net, *_ in channel_pins:
            low, high = spans.get(net, (channel, channel))
            spans[net] = (min(low, channel), max(high, channel))

    # Stack in y
    y = 0.0
    track_y = {}
    for kind, item in plan:
        if kind == "channel":
            top = y + 0.8 - TRACK_GAP
            for track in order[item]:
                width = max(WIDTH.get(net, TRACK) for net in track)
                centre = top + TRACK_GAP + width / 2
                for net in track:
                    track_y[(item, net)] = (centre, width)
                top = centre + width / 2
            y = top + 0.8
        else:
            y = stack(kind, item, y)

    drawing = Drawing("refsw")
    for row in (switch_n, switch_p, logic_p, logic_n):
        row.draw(drawing)
    for ring in rings:
        ring.draw(drawing)

    # Draw stubs from the pins to their tracks; pins of one net closer than two via2s share one
    pins = collect_pins(plan, [])
    extent = {}
    vias = {}
    for channel, channel_pins in pins.items():
        for net, x, side, owner, pin_y in sorted(channel_pins, key=lambda pin: pin[1]):
            track = track_y[(channel, net)][0]
            stub(drawing, vias, (channel, net), x, pin_y, track, side, net)
            low, high = extent.get((channel, net), (x, x))
            extent[(channel, net)] = (min(low, x), max(high, x))

    risers = {net: span for net, span in spans.items() if span[0] != span[1]}
    risers_x = place_risers(drawing, risers, track_y, extent)

    # Run refp and refn across the whole cell, then draw every track
    left = min(ring.x0 for ring in rings)
    right = max(ring.x1 for ring in rings)
    for net in ("refp", "refn"):
        extent[(1, net)] = (left + 0.4, right - 0.4)
    for (channel, net), (low, high) in extent.items():
        track, width = track_y[(channel, net)]
        drawing.box("m3", low - 0.4, track - width / 2, high + 0.4, track + width / 2, net)

    # Label each port on its lowest track; ph2d, which no device uses, gets a pad of its own
    labelled = set()
    for (channel, net), (low, high) in sorted(extent.items()):
        if net in PORTS and net not in labelled:
            drawing.label("m3", low - 0.2, track_y[(channel, net)][0], net)
            labelled.add(net)
    for net, x in risers_x.items():
        print(f"refsw.py: riser {net} at x = {', '.join(f'{value:.2f}' for value in x)}")
    for k, net in enumerate(net for net in PORTS if net not in labelled):
        pad_x, pad_y = left - 3.0, track_y[(4, "ph2db")][0] - 0.5 - 2.0 * k
        drawing.box("m3", pad_x, pad_y, pad_x + 1.0, pad_y + 1.0, net)
        drawing.label("m3", pad_x + 0.5, pad_y + 0.5, net)
    print(f"refsw.py: {len(devices)} devices in 4 mirrored rows, {len(risers)} risers", flush=True)
    return drawing


def main():
    draw_block("refsw", build, __doc__, "refsw")


if __name__ == "__main__":
    main()
