"""seqbuf layout: Iglarn's logic buffer drawn with gdstk

Reads the four devices of seqbuf from design/seqbuf.spice and draws them with the single-finger
transistors and tap rings of layout/drawing.py: the two NMOS in one row inside a vssd tap ring, the
two PMOS in the row above inside an n-well ring on vddd, each inverter's n device under its p
device. The gates of both rows face out, into a channel of their own; the drains and sources meet in
the channel between the rows.

Every port rises on metal 4 from its tracks to a metal 3 pad on the top edge, 2 x 2 um and labelled,
pad centres 3.4 um apart; metal 4 stops 1 um short of the pads, where the core lands its own via3
and metal 4. The whole cell is marked with 81/53, so that in every copy Magic gives the substrate
under the NMOS to the vssd ring rather than joining vssd to the analog ground vssa through it. The
well's and wires' capacitance to the substrate still goes to Magic's global substrate, which is
vssa's in the core; keep parasitics "c", since the mark isolates nothing in silicon.

    python3 layout/seqbuf.py [--out build/gds/seqbuf.gds]
"""

import sys

from drawing import (GAP, ROOT, TRACK, Drawing, Mos, Ring, Row, collect_pins, draw_block, read_devices,
                     snap, stack, stub, track_order, via3_row)

SCHEMATIC = ROOT / "design" / "seqbuf.spice"
PORTS = ("vssd", "in", "outb", "out", "vddd")   # pad order from the left

PAD = 2.0              # pad side
PAD_PITCH = 3.4        # pad centres
PAD_CLEAR = 1.0        # metal 4 to any pad
STRAP = 0.6            # metal 3 from a riser's top to its pad
TRACK_GAP = 0.36       # metal 3 rule plus 0.06 um

# Rows by instance: "ds" puts the drain on the left, "sd" the source
ROW_N = ["xm1 sd", "xm3 sd"]
ROW_P = ["xm2 sd", "xm4 sd"]


def make_row(devices, entries, placed, flip):
    row = []
    for entry in entries:
        instance, order = entry.split()
        if instance not in devices:
            sys.exit(f"seqbuf.py: design/seqbuf.spice has no {instance}")
        drain, gate, source, kind, threshold, width, length = devices[instance]
        left, right = (drain, source) if order == "ds" else (source, drain)
        row.append(Mos(kind, threshold, width, length, left, gate, right))
        placed.add(instance)
    return Row(row, flip=flip)


def align(upper, lower):
    """Centre each n device under its p device in shared columns about x = 0"""
    widths = [max(a.extent, b.extent) for a, b in zip(upper.devices, lower.devices)]
    x = -(sum(widths) + GAP * (len(widths) - 1)) / 2
    for width, a, b in zip(widths, upper.devices, lower.devices):
        a.x, b.x = snap(x + (width - a.extent) / 2), snap(x + (width - b.extent) / 2)
        x += width + GAP
    for row in (upper, lower):
        row.x0, row.x1 = row.devices[0].x, row.devices[-1].x + row.devices[-1].extent


def build():
    devices = read_devices(SCHEMATIC, "seqbuf", rails=("vssd", "vddd"))
    placed = set()
    row_n = make_row(devices, ROW_N, placed, flip=False)
    row_p = make_row(devices, ROW_P, placed, flip=True)
    missing = set(devices) - placed
    if missing:
        sys.exit(f"seqbuf.py: devices not placed: {' '.join(sorted(missing))}")
    align(row_p, row_n)

    # Ring the n row in vssd taps and the p row in a vddd well
    ties = Ring("p", "vssd", [row_n], pins_up=("left", "right"))
    well = Ring("n", "vddd", [row_p], pins_down=("left", "right"))
    rings = [ties, well]
    for ring in rings:
        ring.span()
    plan = [("channel", 0), ("ring", ties), ("row", row_n), ("end", ties), ("channel", 1),
            ("ring", well), ("row", row_p), ("end", well), ("channel", 2)]

    # Stack in y, one metal 3 track a net in each channel
    pins = collect_pins(plan, [])
    order = track_order(pins, {})
    y = 0.0
    track_y = {}
    for kind, item in plan:
        if kind == "channel":
            top = y + 0.8 - TRACK_GAP
            for net in reversed(order[item]):
                centre = top + TRACK_GAP + TRACK / 2
                track_y[(item, net)] = centre
                top = centre + TRACK / 2
            y = top + 0.8
        else:
            y = stack(kind, item, y)
    land = y + 0.2
    pad_bottom = land + 0.2 + PAD_CLEAR + 0.1

    drawing = Drawing("seqbuf")
    for row in (row_n, row_p):
        row.draw(drawing)
    for ring in rings:
        ring.draw(drawing)

    # Draw stubs from the pins to their tracks
    pins = collect_pins(plan, [])
    extent = {}
    vias = {}
    for channel, channel_pins in pins.items():
        for net, x, side, owner, pin_y in sorted(channel_pins, key=lambda pin: pin[1]):
            stub(drawing, vias, (channel, net), x, pin_y, track_y[(channel, net)], side, net)
            low, high = extent.get((channel, net), (x, x))
            extent[(channel, net)] = (min(low, x), max(high, x))

    # Raise each port from its tracks to its pad
    # Metal 4 ends PAD_CLEAR below the pad; a metal 3 strap climbs the rest.
    count = len(PORTS)
    for k, net in enumerate(PORTS):
        x = snap((k - (count - 1) / 2) * PAD_PITCH)
        channels = [channel for channel, name in track_y if name == net]
        if not channels:
            sys.exit(f"seqbuf.py: port {net} reaches no track")
        bottom = track_y[(min(channels), net)] - 0.2
        drawing.box("m4", x - TRACK / 2, bottom, x + TRACK / 2, land + 0.2, net)
        for channel in channels:
            via3_row(drawing, x, track_y[(channel, net)], TRACK)
            low, high = extent[(channel, net)]
            extent[(channel, net)] = (min(low, x), max(high, x))
        via3_row(drawing, x, land, TRACK)
        drawing.box("m3", x - STRAP / 2, land - TRACK / 2, x + STRAP / 2, pad_bottom, net)
        drawing.box("m3", x - PAD / 2, pad_bottom, x + PAD / 2, pad_bottom + PAD, net)
        drawing.label("m3", x, pad_bottom + PAD / 2, net)
        print(f"seqbuf.py: pad {net} at x = {x:.2f}", flush=True)

    # Draw the tracks
    for (channel, net), (low, high) in extent.items():
        track = track_y[(channel, net)]
        drawing.box("m3", low - 0.4, track - TRACK / 2, high + 0.4, track + TRACK / 2, net)

    # Check metal 4 against the pads
    pads = [shape for shape in drawing.routing if shape[0] == "m3" and shape[4] - shape[2] == PAD]
    for layer, x0, y0, x1, y1, net in drawing.routing:
        if layer == "m4" and any(y1 > p_y0 - PAD_CLEAR and x1 > p_x0 - PAD_CLEAR and x0 < p_x1 + PAD_CLEAR
                                 for _, p_x0, p_y0, p_x1, _, _ in pads):
            sys.exit(f"seqbuf.py: metal 4 of {net} within {PAD_CLEAR} um of a pad")

    # Mark the whole cell as the logic's own substrate
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    drawing.box("substrate_mark", x0, y0, x1, y1)
    print(f"seqbuf.py: {len(devices)} devices in 2 rows, {count} pads, 81/53 over the cell", flush=True)
    return drawing


def main():
    draw_block("seqbuf", build, __doc__, "seqbuf")


if __name__ == "__main__":
    main()
