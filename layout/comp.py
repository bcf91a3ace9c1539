"""comp layout: Iglarn's StrongARM comparator drawn with gdstk

Reads every device of comp from design/comp.spice and draws it with the single-finger transistors
and tap rings that int1 uses (layout/drawing.py) in one flat cell, mirrored about x = 0: the a side
(inp, xa, oa, na, sa_n, q) on the left and the b side on the right. The StrongARM's n devices
(input pair, latch, tail and the first buffer) form one row and its p devices the row above, so xa,
xb and tail each stay on one track of the channel between them. Each input is two units side by
side with a dummy outside. The second buffers and the SR latch sit in two rows of shared columns.
Every row is its own mirror image with the nets swapped.

Wiring as in int1: pins on vertical metal 2 to one metal 3 track a net in each channel between rows,
and one metal 4 riser a net between channels. Risers of the a and b nets sit at mirrored x, and a
pair that stays on its own side in a channel shares one track. Pairs that cross the axis in a
channel sit in a core, a and b at mirrored places, between two copies of a shield net, so each
crossing net has its partner's neighbours. Before it writes, the script checks the mirror of every
row and the routing spacing.

    python3 layout/comp.py [--out build/gds/comp.gds]
"""

import sys

from drawing import (GAP, ROOT, TRACK, Drawing, Mos, Ring, Row, collect_pins, draw_block, read_devices,
                     snap, stack, stub, via3_row)

SCHEMATIC = ROOT / "design" / "comp.spice"
PORTS = ("inp", "inn", "clk", "bit", "bitb", "vdda", "vssa")

TRACK_PITCH = 0.7      # metal 3 rule plus 0.06 um
RISER = 0.34
RISER_GAP = 0.8        # between risers, three times the rule, for less coupling along them
PIN_REACH = 0.45       # pins closer in x than this cannot pass each other on metal 2

# Pairs that cross the axis, innermost first in a channel's core; shields, first choice first
CORE_ORDER = ["oa", "ob", "q", "qb", "xa", "xb", "inp", "inn"]
SHIELDS = ["vssa", "vdda"]

# The b side's net for each net of the a side, and back
MIRROR = {"inp": "inn", "xa": "xb", "oa": "ob", "na": "nb", "sa_n": "sb_n", "q": "qb",
          "stack_q": "stack_qb", "bitb": "bit"}
MIRROR.update({b: a for a, b in list(MIRROR.items())})

# Rows from the bottom, by instance: "ds" puts the drain on the left, "sd" the source
ROWS = [
    ("arm_n", False, ["xm13 ds", "dummy", "xm2a sd", "xm2b ds", "xm4 sd", "xm1a ds",
                      "xm1b sd", "xm5 ds", "xm3b sd", "xm3a ds", "dummy", "xm15 sd"]),
    ("arm_p", True, ["xm12 ds", "xm8 ds", "xm6 ds", "xm10 ds", "xm11 sd", "xm7 sd", "xm9 sd", "xm14 sd"]),
    ("logic_p", True, ["xm16 ds", "xm30 ds", "xm20 ds", "xm21 ds", "xm25 sd", "xm24 sd", "xm28 sd", "xm18 sd"]),
    ("logic_n", False, ["xm17 ds", "xm31 ds", "xm22 ds", "xm23 ds", "xm27 sd", "xm26 sd", "xm29 sd", "xm19 sd"]),
]


def rows_of(devices):
    """The rows, each checked to be its own mirror image with the nets swapped"""
    placed = set()
    rows = {}
    for name, flip, entries in ROWS:
        row = []
        for entry in entries:
            if entry == "dummy":
                drain, gate, source, kind, threshold, width, length = devices["xm2a"]
                row.append(Mos(kind, threshold, width, length, "vssa", "vssa", "vssa"))
                continue
            instance, order = entry.split()
            drain, gate, source, kind, threshold, width, length = devices[instance]
            left, right = (drain, source) if order == "ds" else (source, drain)
            row.append(Mos(kind, threshold, width, length, left, gate, right))
            placed.add(instance)
        for first, second in zip(row, reversed(row)):
            image = tuple(MIRROR.get(net, net) for net in (first.right, first.gate, first.left))
            if image != (second.left, second.gate, second.right) or first.extent != second.extent:
                sys.exit(f"comp.py: row {name} is not its own mirror image")
        rows[name] = Row(row, flip=flip)
    missing = set(devices) - placed
    if missing:
        sys.exit(f"comp.py: devices not placed: {' '.join(sorted(missing))}")
    return rows


def align(upper, lower):
    """Centre each device of two rows in a shared column, so a column's gates share one x"""
    widths = [max(a.extent, b.extent) for a, b in zip(upper.devices, lower.devices)]
    x = -(sum(widths) + GAP * (len(widths) - 1)) / 2
    for width, a, b in zip(widths, upper.devices, lower.devices):
        a.x, b.x = snap(x + (width - a.extent) / 2), snap(x + (width - b.extent) / 2)
        x += width + GAP
    for row in (upper, lower):
        row.x0, row.x1 = row.devices[0].x, row.devices[-1].x + row.devices[-1].extent


def place_risers(pins):
    """One metal 4 riser for each net in more than one channel: {net: (x, low, high)}.
    a and b nets get mirrored x; a net of both sides goes on the axis, or on both sides of it."""
    spans = {}
    for channel, channel_pins in pins.items():
        for net, *_ in channel_pins:
            low, high = spans.get(net, (channel, channel))
            spans[net] = (min(low, channel), max(high, channel))
    risers, taken = {}, []

    def free(x, low, high):
        return all(abs(x - other) >= RISER + RISER_GAP or high < other_low or other_high < low
                   for other, other_low, other_high in taken)

    for net in sorted(spans, key=lambda name: (spans[name][0] - spans[name][1], name)):
        low, high = spans[net]
        partner = MIRROR.get(net, net)
        if low == high or net in risers:
            continue
        if partner != net:
            low, high = min(low, spans[partner][0]), max(high, spans[partner][1])
        xs = [x for channel in range(low, high + 1) for pin_net, x, *_ in pins[channel] if pin_net == net]
        start = snap(sum(xs) / len(xs)) if partner != net else 0.0
        for k in range(400):
            x = snap(start + (k // 2 + 1) * 0.2 * (1 if k % 2 else -1)) if k else start
            if partner == net and x == 0 and free(0, low, high):
                risers[net] = [(0.0, low, high)]
                break
            if abs(x) >= (RISER + RISER_GAP) / 2 and free(x, low, high) and free(-x, low, high):
                risers[net] = [(x, low, high)]
                if partner != net:
                    risers[partner] = [(-x, low, high)]
                else:
                    risers[net].append((-x, low, high))
                break
        else:
            sys.exit(f"comp.py: no room for the riser of {net}")
        taken += [(x, low, high) for x, *_ in risers[net]] + [(-x, low, high) for x, *_ in risers[net]]
    return risers


def order_tracks(channel_pins, extent, passing, lean):
    """Tracks of one channel from the bottom, each a list of nets.

    A pair that stays on its own side shares one track. Pairs that cross the axis form a core, a
    on one side of its middle and b mirrored on the other, between two copies of a shield net, so
    each crossing net has its partner's neighbours mirrored. Other tracks go below or above the
    core. A below pin and an above pin of different nets at one x need the below net lower.
    passing: the shield nets' riser x in this channel; a shield's copies span the whole core.
    lean: each pair's stub length on the a side less the b side, in slots, kept near zero by
    choosing which of the two sits lower at each level of the core."""
    nets = sorted({pin[0] for pin in channel_pins} | set(extent))
    group = {}
    for net in nets:
        partner = MIRROR.get(net)
        if partner in group and (extent[net][1] + 1.1 < extent[partner][0]
                                 or extent[partner][1] + 1.1 < extent[net][0]):
            group[net] = group[partner]
            group[net].append(net)
        else:
            group[net] = [net]
    crossing = [net for net in nets if MIRROR.get(net, net) != net and len(group[net]) == 1]
    if set(crossing) - set(CORE_ORDER):
        sys.exit(f"comp.py: {' '.join(sorted(set(crossing) - set(CORE_ORDER)))} cross the axis; list them in CORE_ORDER")
    shield = None
    if crossing:
        shield = next((net for net in SHIELDS if net in extent or passing[net]), None)
        if shield is None:
            sys.exit(f"comp.py: no shield for {' '.join(crossing)}")
        xs = [x for net in crossing for x in extent[net]] + passing[shield] + list(extent.get(shield, ()))
        extent[shield] = (min(xs), max(xs))
        group[shield] = [shield]
    singles = [track for track in {id(g): g for g in group.values()}.values()
               if track[0] not in crossing and track[0] != shield]

    # Find which single tracks must go below or above the core, and the order among singles
    place, below = {}, {}
    for net, x, side, *_ in channel_pins:
        for other, other_x, other_side, *_ in channel_pins:
            if side != "below" or other_side != "above" or abs(x - other_x) >= PIN_REACH \
                    or group[net] is group[other]:
                continue
            low, high = (net in crossing or net == shield, other in crossing or other == shield)
            if low and high and shield not in (net, other):
                sys.exit(f"comp.py: crossing nets {net} and {other} meet at x = {x:.2f}")
            if low and not high:
                place.setdefault(id(group[other]), set()).add("above")
            elif high and not low:
                place.setdefault(id(group[net]), set()).add("below")
            elif not low and not high:
                below.setdefault(id(group[other]), set()).add(id(group[net]))
    score = {id(track): sum(1 if side == "above" else -1 for net, _, side, *_ in channel_pins if net in track)
             for track in singles}
    parts = {"below": [], "above": []}
    for track in singles:
        sides = place.get(id(track), set())
        if len(sides) > 1:
            sys.exit(f"comp.py: {track[0]} must pass both sides of the crossing nets")
        side = sides.pop() if sides else ("above" if score[id(track)] > 0 else "below")
        parts[side].append(track)

    for upper in parts["below"]:
        if below.get(id(upper), set()) & {id(track) for track in parts["above"]}:
            sys.exit(f"comp.py: {upper[0]} must pass both sides of the crossing nets")

    def ordered(tracks):
        result, inside = [], {id(track) for track in tracks}
        while tracks:
            ready = [track for track in tracks
                     if not (below.get(id(track), set()) & inside) - {id(t) for t in result}]
            if not ready:
                sys.exit(f"comp.py: the channel's pins cross: {tracks}")
            result.append(min(ready, key=lambda track: (score[id(track)], track[0])))
            tracks.remove(result[-1])
        return result

    core = []
    if crossing:
        levels = sorted((net for net in crossing if CORE_ORDER.index(net) % 2 == 0),
                        key=lambda net: -CORE_ORDER.index(net))
        lower = []
        for level, net in enumerate(levels):
            # Put lower the side that brings the pair's stub lengths nearer equal
            distance = 2 * (len(levels) - level) - 1
            above = sum(1 for pin in channel_pins if pin[0] == net and pin[2] == "above")
            step = distance * (2 * above - sum(1 for pin in channel_pins if pin[0] == net))
            sign = 1 if abs(lean.get(net, 0) + step) <= abs(lean.get(net, 0) - step) else -1
            lean[net] = lean.get(net, 0) + sign * step
            lower.append(net if sign > 0 else MIRROR[net])
        core = [[shield]] + [[net] for net in lower] + [[MIRROR[net]] for net in reversed(lower)] + [[shield]]
    return ordered(parts["below"]) + core + ordered(parts["above"])


def build():
    devices = read_devices(SCHEMATIC, "comp")
    rows = rows_of(devices)
    for name in ("arm_n", "arm_p"):
        rows[name].centre(0.0)
    align(rows["logic_p"], rows["logic_n"])

    # Ring the StrongARM's n row, the p rows and the logic n row
    arm_ring = Ring("p", "vssa", [rows["arm_n"]], pins_up=("left", "right"))
    well = Ring("n", "vdda", [rows["arm_p"], rows["logic_p"]], pins_down=("left", "right"))
    logic_ring = Ring("p", "vssa", [rows["logic_n"]], pins_up=("left", "right"))
    rings = [arm_ring, well, logic_ring]
    for ring in rings:
        ring.span()
    plan = [("channel", 0), ("ring", arm_ring), ("row", rows["arm_n"]), ("end", arm_ring), ("channel", 1),
            ("ring", well), ("row", rows["arm_p"]), ("channel", 2), ("row", rows["logic_p"]), ("end", well),
            ("channel", 3), ("ring", logic_ring), ("row", rows["logic_n"]), ("end", logic_ring), ("channel", 4)]

    # Place risers and find each track's extent; none depends on y
    pins = collect_pins(plan, [])
    risers = place_risers(pins)
    extent = {}
    for channel, channel_pins in pins.items():
        for net, x, *_ in channel_pins:
            extent.setdefault(channel, {}).setdefault(net, []).append(x)
    for net, placed in risers.items():
        for x, low, high in placed:
            for channel in range(low, high + 1):
                if net in extent[channel]:
                    extent[channel][net].append(x)
    extent = {channel: {net: (min(xs), max(xs)) for net, xs in nets.items()} for channel, nets in extent.items()}
    order, lean = {}, {}
    for channel in sorted(pins):
        passing = {net: [x for x, low, high in risers.get(net, []) if low <= channel <= high] for net in SHIELDS}
        order[channel] = order_tracks(pins[channel], extent[channel], passing, lean)

    # Stack in y; a net's pins from below reach its lowest track, from above its highest
    y = 0.0
    slots = {}
    for kind, item in plan:
        if kind == "channel":
            bottom = y + 0.8
            for slot, track in enumerate(order[item]):
                for net in track:
                    slots.setdefault((item, net), []).append(bottom + slot * TRACK_PITCH + TRACK / 2)
            y = bottom + max(len(order[item]) - 1, 0) * TRACK_PITCH + TRACK + 0.8
        else:
            y = stack(kind, item, y)

    drawing = Drawing("comp")
    for row in rows.values():
        row.draw(drawing)
    for ring in rings:
        ring.draw(drawing)

    # Draw stubs from the pins to their tracks; pins of one net closer than two via2s share one
    pins = collect_pins(plan, [])
    vias = {}
    for channel, channel_pins in pins.items():
        for net, x, side, owner, pin_y in sorted(channel_pins, key=lambda pin: pin[1]):
            track = slots[(channel, net)][0 if side == "below" else -1]
            stub(drawing, vias, (channel, net, track), x, pin_y, track, side, net)

    # Draw risers and tracks
    for net, placed in risers.items():
        for x, low, high in placed:
            drawing.box("m4", x - RISER / 2, slots[(low, net)][0] - 0.2, x + RISER / 2, slots[(high, net)][-1] + 0.2, net)
            for channel in range(low, high + 1):
                for track in slots.get((channel, net), []):
                    via3_row(drawing, x, track, RISER)
    for channel, nets in extent.items():
        for net, (low, high) in nets.items():
            for track in slots[(channel, net)]:
                drawing.box("m3", low - 0.4, track - TRACK / 2, high + 0.4, track + TRACK / 2, net)

    # Label each port on its lowest track
    for net in PORTS:
        channel = min(channel for channel in extent if net in extent[channel])
        low, high = extent[channel][net]
        drawing.label("m3", (low + high) / 2, slots[(channel, net)][0], net)
    print(f"comp.py: {len(devices)} devices in {len(rows)} mirrored rows, "
          f"{sum(len(placed) for placed in risers.values())} risers", flush=True)
    return drawing


def main():
    draw_block("comp", build, __doc__, "comp")


if __name__ == "__main__":
    main()
