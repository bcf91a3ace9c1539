"""clkgen layout: Iglarn's two-phase clock generator drawn with gdstk

Reads every device of clkgen from design/clkgen.spice and draws it with the single-finger transistors
and tap rings of layout/drawing.py in one flat cell, mirrored about x = 0: the ph1 path on the left,
the ph2 path on the right, and the en inverter and the comparator's pulse on the axis. The NFETs
form one row and the PFETs the row above, in shared columns: each gate's n and p devices sit in one
group, and a group and its mirror image take the same width, so the phase drivers, which are equal
in size, stand at mirrored x. The two MIMs sit under the rows, each under its own net's riser.

Wiring as in comp: pins on vertical metal 2 to one metal 3 track a net in each channel, one metal 4
riser a net between channels. A phase and its mirror image share one track in each channel where
both run, and their risers stand at mirrored x under their pads, so each driver has the same wire
to its pad as its mirror image. Every port ends on a metal 3 pad along the top edge; the risers
stop 1.2 um short of the pads, which metal 3 reaches.

    python3 layout/clkgen.py [--out build/gds/clkgen.gds]
"""

import re
import sys

from drawing import (GAP, ROOT, TRACK, Drawing, Mos, Ring, Row, collect_pins, draw_block, read_devices,
                     snap, stack, stub, top_vias, via3_row)

SCHEMATIC = ROOT / "design" / "clkgen.spice"

TRACK_PITCH = 0.7      # metal 3 rule plus 0.06 um
RISER = 0.34
RISER_GAP = 0.46       # metal 4 rule plus 0.16 um
PIN_REACH = 0.45       # pins closer in x than this cannot pass each other on metal 2
PAD = 2.0
PAD_PITCH = 3.6        # the pads bunched near the axis keep ph2d's wire to phc and free1 short
PAD_CLEARANCE = 1.2    # metal 4 ends this far below the pads

# Pads from left to right: the ph1 phases mirror the ph2 phases
PADS = ["ph1", "ph1b", "ph1d", "ph1db", "vssa", "clk", "phc", "en", "vdda", "ph2db", "ph2d", "ph2b", "ph2"]
MIRROR = {"ph1": "ph2", "ph1b": "ph2b", "ph1d": "ph2d", "ph1db": "ph2db"}
MIRROR.update({b: a for a, b in list(MIRROR.items())})

# Groups from the left edge to the axis and from the right edge to the axis, then the axis group.
# Each group lists its NFETs and its PFETs by instance; "ds" puts the drain on the left.
LEFT = [
    (["xm15 ds"], ["xm16 ds"]),                          # ph1 driver
    (["xm17 ds"], ["xm18 ds"]),                          # ph1b driver
    (["xm25 ds"], ["xm26 ds"]),                          # ph1db driver
    (["xm21 ds", "xm22 ds"], ["xm23 ds", "xm24 sd"]),    # ph1d nand
    (["xm19 ds"], ["xm20 ds"]),                          # late1b delay
    (["xm27 ds"], ["xm28 ds"]),                          # busy1 delay
    (["xm3 ds", "xm4 sd", "xm5 ds"], ["xm6 ds", "xm8 ds", "xm7 ds"]),    # start1b nand
]
RIGHT = [
    (["xm31 ds"], ["xm32 ds"]),                          # ph2 driver
    (["xm29 ds"], ["xm30 ds"]),                          # ph2b driver
    (["xm39 ds"], ["xm40 ds"]),                          # ph2d driver
    (["xm35 ds", "xm36 sd"], ["xm38a ds", "xm38b sd", "xm37a ds", "xm37b sd"]),   # ph2db nor
    (["xm33 ds"], ["xm34 ds"]),                          # late2 delay
    (["xm41 ds"], ["xm42 ds"]),                          # free1 delay
    (["xm9 ds", "xm10 sd", "xm11 ds"], ["xm14 ds", "xm13 ds", "xm12 ds"]),   # start2 nor
]
AXIS = (["xm1 ds", "xm43 sd", "xm45 ds", "xm46 sd"], ["xm2 ds", "xm44 sd", "xm48 ds", "xm47 sd"])


def read_capacitors(path):
    """Each MIM of clkgen: {instance: (top, bottom, side)}"""
    text = path.read_text()
    body = re.search(r"^\.subckt clkgen .*?^\.ends", text, re.S | re.M).group(0)
    found = {}
    for name, top, bottom, width, length in re.findall(
            r"^(x\w+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+w=([\d.]+)\s+l=([\d.]+)", body, re.M):
        if width != length:
            sys.exit(f"clkgen.py: {name} is not square")
        found[name] = (top, bottom, float(width))
    return found


def make(devices, entry, placed, mirrored=False):
    """One device; on the right half "ds" puts the drain on the right, the outer side"""
    instance, order = entry.split()
    drain, gate, source, kind, threshold, width, length = devices[instance]
    left, right = (drain, source) if (order == "ds") != mirrored else (source, drain)
    placed.add(instance)
    return Mos(kind, threshold, width, length, left, gate, right)


def span(group):
    return sum(device.extent for device in group) + GAP * max(len(group) - 1, 0)


def place_group(group, x0, width, reverse):
    """Centre a group's devices in its column; the right half runs mirrored"""
    items = list(reversed(group)) if reverse else group
    x = x0 + (width - span(items)) / 2
    for device in items:
        device.x = snap(x)
        x += device.extent + GAP


def rows_of(devices):
    """The NFET and PFET rows, in mirrored columns: (n row, p row, drivers to check)"""
    placed = set()
    left = [([make(devices, e, placed) for e in n], [make(devices, e, placed) for e in p]) for n, p in LEFT]
    right = [([make(devices, e, placed, True) for e in n], [make(devices, e, placed, True) for e in p])
             for n, p in RIGHT]
    axis = ([make(devices, e, placed) for e in AXIS[0]], [make(devices, e, placed) for e in AXIS[1]])
    missing = set(devices) - placed
    if missing:
        sys.exit(f"clkgen.py: devices not placed: {' '.join(sorted(missing))}")

    # Give a group and its mirror image one width, and place from the axis out
    axis_width = max(span(axis[0]), span(axis[1]))
    place_group(axis[0], -axis_width / 2, axis_width, False)
    place_group(axis[1], -axis_width / 2, axis_width, False)
    x = axis_width / 2 + GAP
    for (left_n, left_p), (right_n, right_p) in reversed(list(zip(left, right))):
        width = max(span(left_n), span(left_p), span(right_n), span(right_p))
        for group in (left_n, left_p):
            place_group(group, -x - width, width, False)
        for group in (right_n, right_p):
            place_group(group, x, width, True)
        x += width + GAP

    n_devices = [d for group in [g[0] for g in left] + [axis[0]] + [g[0] for g in right] for d in group]
    p_devices = [d for group in [g[1] for g in left] + [axis[1]] + [g[1] for g in right] for d in group]
    rows = []
    for items, flip in ((n_devices, False), (p_devices, True)):
        items.sort(key=lambda device: device.x)
        row = Row(items, flip=flip)
        row.x0, row.x1 = items[0].x, items[-1].x + items[-1].extent
        rows.append(row)

    # Check that each phase driver has its mirror image
    for (left_n, left_p), (right_n, right_p) in zip(left[:2], right[:2]):
        for a, b in ((left_n[0], right_n[0]), (left_p[0], right_p[0])):
            image = (MIRROR.get(b.right, b.right), b.gate, MIRROR.get(b.left, b.left))
            if abs(a.x + a.extent + b.x) > 0.01 or (a.width, a.length) != (b.width, b.length) \
                    or (a.left, a.right) != (image[0], image[2]):
                sys.exit(f"clkgen.py: the driver of {a.left} is not the mirror image of that of {b.right}")
    return rows


def order_tracks(channel_pins, extent):
    """Tracks of one channel from the bottom, each a list of nets. A phase and its mirror image
    share one track where their pins stay apart. A below pin and an above pin of different nets
    at one x need the below net lower."""
    nets = sorted(extent)
    track_of = {}
    for net in nets:
        partner = MIRROR.get(net)
        if partner in track_of and (extent[net][1] + 1.1 < extent[partner][0]
                                    or extent[partner][1] + 1.1 < extent[net][0]):
            track_of[net] = track_of[partner]
            track_of[net].append(net)
        else:
            track_of[net] = [net]
    tracks = list({id(track): track for track in track_of.values()}.values())
    below = {id(track): set() for track in tracks}
    for net, x, side, *_ in channel_pins:
        for other, other_x, other_side, *_ in channel_pins:
            if side == "below" and other_side == "above" and abs(x - other_x) < PIN_REACH \
                    and track_of[net] is not track_of[other]:
                below[id(track_of[other])].add(id(track_of[net]))
    score = {id(track): sum(1 if side == "above" else -1 for net, _, side, *_ in channel_pins if net in track)
             for track in tracks}
    # Take the tracks in order, each into the lowest slot above the tracks it must pass over
    # that holds nothing within reach of it
    reach = {id(track): (min(extent[net][0] for net in track), max(extent[net][1] for net in track))
             for track in tracks}
    slots, slot_of = [], {}
    while tracks:
        ready = [track for track in tracks if not below[id(track)] - set(slot_of)]
        if not ready:
            sys.exit(f"clkgen.py: the channel's pins cross: {[t[0] for t in tracks]}")
        track = min(ready, key=lambda t: (score[id(t)], t[0]))
        tracks.remove(track)
        low, high = reach[id(track)]
        slot = max((slot_of[other] + 1 for other in below[id(track)]), default=0)
        while slot < len(slots) and any(low < other_high + 1.1 and other_low < high + 1.1
                                        for other_low, other_high in slots[slot][1]):
            slot += 1
        if slot == len(slots):
            slots.append(([], []))
        slots[slot][0].extend(track)
        slots[slot][1].append((low, high))
        slot_of[id(track)] = slot
    return [nets for nets, _ in slots]


def capacitor(drawing, x, y_top, side, top, bottom):
    """One MIM hanging below y_top, its top plate on a metal 4 patch under the riser at x"""
    capm_x0, capm_y1 = snap(x - side / 2), snap(y_top - 1.0)
    capm_x1, capm_y0 = capm_x0 + side, capm_y1 - side
    drawing.box("m3", capm_x0 - 1.0, capm_y0 - 1.0, capm_x1 + 1.0, y_top, bottom)
    drawing.box("capm", capm_x0, capm_y0, capm_x1, capm_y1)
    top_vias(drawing, capm_x0 + 0.3, capm_x1 - 0.3, (capm_y0 + capm_y1) / 2, side)
    drawing.box("m4", capm_x0 + 0.2, capm_y0 + 0.2, capm_x1 - 0.2, capm_y1 - 0.2, top)
    return capm_y1 - 0.2


def build():
    devices = read_devices(SCHEMATIC, "clkgen")
    capacitors = read_capacitors(SCHEMATIC)
    n_row, p_row = rows_of(devices)

    # Ring the NFET row in vssa taps and the PFET row in a vdda well
    n_ring = Ring("p", "vssa", [n_row], pins_up=("left", "right"), pins_down=("left", "right"))
    p_ring = Ring("n", "vdda", [p_row], pins_down=("left", "right"))
    rings = [n_ring, p_ring]
    for ring in rings:
        ring.span()
    plan = [("channel", 0), ("ring", n_ring), ("row", n_row), ("end", n_ring), ("channel", 1),
            ("ring", p_ring), ("row", p_row), ("end", p_ring), ("channel", 2)]

    # Find each net's channels and pin extents
    pins = collect_pins(plan, [])
    spans, extent = {}, {}
    for channel, channel_pins in pins.items():
        for net, x, *_ in channel_pins:
            low, high = spans.get(net, (channel, channel))
            spans[net] = (min(low, channel), max(high, channel))
            extent.setdefault(channel, {}).setdefault(net, []).append(x)

    # Place the pads along the top, mirrored about the axis
    left = min(ring.x0 for ring in rings)
    right = max(ring.x1 for ring in rings)
    pad_x = {net: snap((k - (len(PADS) - 1) / 2) * PAD_PITCH) for k, net in enumerate(PADS)}

    # Place risers: a port's under its pad, the others at the nearest free x to their pins
    risers = {}
    taken = []

    def free(x, low, high):
        return all(abs(x - other) >= RISER + RISER_GAP or high < other_low or other_high < low
                   for other, other_low, other_high in taken)

    top_channel = 3   # a port's riser runs up past the last channel to its pad
    for net in PADS:
        low, high = spans[net]
        risers[net] = (pad_x[net], low, top_channel)
        taken.append(risers[net])
    for net in sorted(spans, key=lambda name: (spans[name][0] - spans[name][1], name)):
        low, high = spans[net]
        if net in risers or (low == high and net not in [c[0] for c in capacitors.values()]):
            continue
        if net in [c[0] for c in capacitors.values()]:
            low = -1    # the riser runs down to its MIM
        xs = [x for channel in range(max(low, 0), high + 1) for x in extent[channel].get(net, [])]
        start = snap(sum(xs) / len(xs))
        for k in range(600):
            x = snap(start + (k // 2 + 1) * 0.1 * (1 if k % 2 else -1)) if k else start
            if free(x, low, high):
                break
        else:
            sys.exit(f"clkgen.py: no room for the riser of {net}")
        risers[net] = (x, low, high)
        taken.append(risers[net])
    for net, (x, low, high) in risers.items():
        for channel in range(max(low, 0), min(high, 2) + 1):
            if net in extent.get(channel, {}):
                extent[channel][net].append(x)
    extent = {channel: {net: (min(xs), max(xs)) for net, xs in nets.items()} for channel, nets in extent.items()}

    # Put vssa lowest in channel 0, where the MIMs' bottom plates join it, and an empty slot above:
    # metal 3 joined to a plate wider than 3 um needs 0.4 um of space
    order = {}
    for channel in sorted(pins):
        order[channel] = order_tracks(pins[channel], extent[channel])
    order[0] = [track for track in order[0] if "vssa" in track] + [[]] + \
        [track for track in order[0] if "vssa" not in track]

    # Stack in y, leaving room for the MIMs below
    largest = max(side for _, _, side in capacitors.values())
    y = largest + 3.0
    slots = {}
    for kind, item in plan:
        if kind == "channel":
            bottom = y + 0.8
            for slot, track in enumerate(order[item]):
                for net in track:
                    slots[(item, net)] = bottom + slot * TRACK_PITCH + TRACK / 2
            y = bottom + max(len(order[item]) - 1, 0) * TRACK_PITCH + TRACK + 0.8
        else:
            y = stack(kind, item, y)
    pad_y = y + PAD_CLEARANCE + 0.6
    riser_top = pad_y - PAD_CLEARANCE

    drawing = Drawing("clkgen")
    for row in (n_row, p_row):
        row.draw(drawing)
    for ring in rings:
        ring.draw(drawing)

    # Draw stubs from the pins to their tracks; pins of one net closer than two via2s share one
    pins = collect_pins(plan, [])
    vias = {}
    for channel, channel_pins in pins.items():
        for net, x, side, owner, pin_y in sorted(channel_pins, key=lambda pin: pin[1]):
            stub(drawing, vias, (channel, net), x, pin_y, slots[(channel, net)], side, net)

    # Draw the MIMs under their risers, bottom plates up to vssa's track
    vssa_track = slots[(0, "vssa")]
    plate_top = {}
    for name, (top, bottom, side) in sorted(capacitors.items()):
        if bottom != "vssa":
            sys.exit(f"clkgen.py: {name}'s bottom plate is {bottom}; the layout ties it to vssa's track")
        x = risers[top][0]
        plate_top[top] = capacitor(drawing, x, vssa_track + TRACK / 2, side, top, bottom)

    # Draw risers, with via3s on each track of their net
    for net, (x, low, high) in risers.items():
        y0 = plate_top[net] - 0.5 if low < 0 else slots[(low, net)] - 0.2
        y1 = riser_top if high == top_channel else slots[(high, net)] + 0.2
        drawing.box("m4", x - RISER / 2, y0, x + RISER / 2, y1, net)
        for channel in range(3):
            if (channel, net) in slots:
                via3_row(drawing, x, slots[(channel, net)], RISER)

    # Draw the tracks
    for channel, nets in extent.items():
        for net, (low, high) in nets.items():
            track = slots[(channel, net)]
            drawing.box("m3", low - 0.4, track - TRACK / 2, high + 0.4, track + TRACK / 2, net)

    # Draw each port's pad and its metal 3 from the riser's top
    for net in PADS:
        x = pad_x[net]
        via3_row(drawing, x, riser_top - 0.25, RISER)
        drawing.box("m3", x - 0.25, riser_top - 0.45, x + 0.25, pad_y, net)
        drawing.box("m3", x - PAD / 2, pad_y, x + PAD / 2, pad_y + PAD, net)
        drawing.label("m3", x, pad_y + PAD / 2, net)

    print(f"clkgen.py: {len(devices)} transistors in 2 rows, {len(capacitors)} MIMs, "
          f"{len(risers)} risers, {len(PADS)} pads", flush=True)
    for phase in ("ph1", "ph1b", "ph1d", "ph1db"):
        print(f"clkgen.py: {phase} riser at x = {risers[phase][0]:.2f}, {MIRROR[phase]} at "
              f"{risers[MIRROR[phase]][0]:.2f}", flush=True)
    return drawing


def main():
    draw_block("clkgen", build, __doc__, "clkgen")


if __name__ == "__main__":
    main()
