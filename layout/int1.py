"""int1 layout: Iglarn's first integrator drawn with gdstk

Reads the unit counts and sizes of ota1 from design/int1.spice, draws every device, the unit MIM
capacitors and the wiring of int1 in one flat cell, and writes build/gds/int1.gds. The devices,
rings, array columns and wiring are those of layout/drawing.py, which layout/int2.py shares.

Wiring: each transistor row sends its source and drain pins to the channel on one side and its
gates to the channel on the other, on vertical metal 2. Each net has one horizontal metal 3 track
in every channel that it meets, and one vertical metal 4 riser joins its tracks in different
channels. The capacitor plates come down into the top channel on metal 4. Before it writes, the
script checks that no two nets come closer than the rule on metal 2, 3 and 4.

    python3 layout/int1.py [--m8-width W] [--out build/gds/int1.gds]
"""

import argparse
import sys

from drawing import ROOT, Array, Column, Drawing, Mos, Row, read_ota, single_capacitor, wire, write

# Nets that get an empty track on each side: the output loads slow the settling
QUIET = ("o1p", "o1n", "f1p", "f1n")

UNIT = 15.66       # unit MIM side, 0.5 pF
PLATE = 8.33       # half width of a bottom plate
COLUMN_PITCH = 20.0
ROW_PITCH = 17.5
ROWS = 6

PORTS = ("inp inn d1p d1n o1p o1n f1p f1n s1p s1n c1 vcm ib ibr ph1 ph1b ph1d ph1db ph2 ph2b "
         "ph2d ph2db rst rstb en vdda vssa").split()

# The n side's net for each net of the p side, and back
MIRROR = {"inp": "inn", "d1p": "d1n", "tp": "tn", "s1p": "s1n", "o1p": "o1n", "eqp": "eqn",
          "wtp": "wtn", "wbp": "wbn"}
MIRROR.update({n_net: p_net for p_net, n_net in list(MIRROR.items())})


# ---------------------------------------------------------------- capacitors

def capacitors(ota, pins):
    """Lay out the capacitors and list their pins; return the function that draws them at a y"""
    # Place the array about x = 0: Ci outside, Cs in the middle, dummies round the edge;
    # the Miller columns and the single capacitors of each side beyond it, p left and n right
    table = [
        ("strip", "zp", "o1p", -1), ("strip", None, "vssa", 1),
        ("strip", "s1p", "f1p", -1), ("strip", "s1n", "f1n", -1),
        ("split", ("tp", "tn"), ("d1p", "d1n"), 0),
        ("strip", "s1n", "f1n", 1), ("strip", "s1p", "f1p", 1),
        ("strip", None, "vssa", 1), ("strip", "zn", "o1n", 1),
    ]
    miller = ota["miller"][0]
    array = Array(UNIT, COLUMN_PITCH, ROW_PITCH, ROWS)
    x0 = -(len(table) * COLUMN_PITCH) / 2
    columns = []
    for k, (style, top, bottom, neck) in enumerate(table):
        x = x0 + (k + 0.5) * COLUMN_PITCH
        if style == "split":
            units = ["dummy", "tp", "tn", "tn", "tp", "dummy"]
        elif top is None:
            units = ["dummy"] * ROWS
        elif top in ("zp", "zn"):
            units = ["unit" if ROWS - 1 - miller <= k < ROWS - 1 else "dummy" for k in range(ROWS)]
        else:
            units = ["dummy", "unit", "unit", "unit", "unit", "dummy"]
        columns.append(Column(array, x, units, bottom, top, style, neck))
    singles = [(7.0, "o1p", "c1"), (5.0, "wtp", "wbp"), (12.1, "eqp", "vssa")]
    placed = []
    x_right = x0 - 12.5
    for side, top, bottom in singles:
        x_right -= side + 3.0
        placed.append((x_right, side, top, bottom))
        x_right -= 2.0
    x_left = -x0 + 12.5
    for side, top, bottom in singles:
        placed.append((x_left, side, MIRROR[top], MIRROR.get(bottom, bottom)))
        x_left += side + 5.0

    def draw(drawing, y0, pins):
        for column in columns:
            column.draw(drawing, y0, pins)
        # Draw the vssa band under the top row of dummies
        band = y0 + (ROWS - 1.5) * ROW_PITCH + UNIT / 2 + 1.42
        drawing.box("m3", columns[0].x - PLATE, band, columns[-1].x + PLATE,
                    y0 + ROWS * ROW_PITCH + 1.0, "vssa")
        for x, side, top, bottom in placed:
            single_capacitor(drawing, x, y0, side, top, bottom, pins)

    # List the pins, whose x does not depend on y
    draw(Drawing("scratch"), 0.0, pins)
    return lambda drawing, y0: draw(drawing, y0, [])


# ---------------------------------------------------------------- transistors

def rows_of(ota, m8_width):
    """The transistor rows of int1, bottom to top"""
    def unit(key, kind, threshold, left, gate, right):
        width, length = ota[key][1]
        return Mos(kind, threshold, width, length, left, gate, right)

    tails, sinks, pairs = ota["tail"][0], ota["sink"][0], ota["pair"][0]
    diodes, crosses, seconds = ota["diode"][0], ota["cross"][0], ota["second"][0]

    # Place sinks of both sides, tail and bias diode in one row, mirrored about the bias diode
    left = [unit("sink", "n", "std", "o1p" if k % 2 == 0 else "o1n", "c1", "vssa")
            for k in range(sinks)]
    right = [unit("sink", "n", "std", device.left, "c1", "vssa") for device in reversed(left)]
    tail = [unit("tail", "n", "std", "tail", "ib", "vssa") for _ in range(tails)]
    middle = tail[: tails // 2] + [unit("bias", "n", "std", "ib", "ib", "vssa")] + tail[tails // 2:]
    sink_row = Row([Mos("n", "std", 0.42, 0.15, "ib", "enb", "vssa")] + left + middle + right
                   + [Mos("n", "std", 0.42, 0.15, "o1p", "enb", "c1"), Mos("n", "std", 0.42, 0.15, "c1", "enb", "o1n")])

    # Place the input pair as ABBA quads between dummies
    def pair(side):
        return unit("pair", "n", "lvt", *(("xn", "s1p", "tail") if side == "p" else ("xp", "s1n", "tail")))

    order = []
    for k in range(pairs):
        order += ["p", "n"] if k % 2 == 0 else ["n", "p"]
    pair_dummy = lambda: unit("pair", "n", "lvt", "vssa", "vssa", "vssa")
    pair_row = Row([pair_dummy()] + [pair(side) for side in order] + [pair_dummy()])

    # Place the loads in common centroid, the clamps at the ends
    loads = {
        "diode_p": lambda: unit("diode", "p", "lvt", "xp", "xp", "vdda"),
        "diode_n": lambda: unit("diode", "p", "lvt", "xn", "xn", "vdda"),
        "cross_p": lambda: unit("cross", "p", "lvt", "xp", "xn", "vdda"),
        "cross_n": lambda: unit("cross", "p", "lvt", "xn", "xp", "vdda"),
    }
    sequence = centroid_order({"diode_p": diodes, "diode_n": diodes, "cross_p": crosses, "cross_n": crosses})
    load_dummy = lambda: unit("diode", "p", "lvt", "vdda", "vdda", "vdda")
    load_row = Row([Mos("p", "std", 0.42, 0.5, "zp", "en", "vdda"), Mos("p", "std", 0.42, 0.15, "xp", "en", "vdda")]
                   + [load_dummy()] + [loads[group]() if group else load_dummy() for group in sequence]
                   + [load_dummy()] + [Mos("p", "std", 0.42, 0.15, "xn", "en", "vdda"),
                                       Mos("p", "std", 0.42, 0.5, "zn", "en", "vdda")], flip=True)

    # Place M6 units of both sides alternately, mirrored about M11
    half = [unit("second", "p", "lvt", *(("o1p", "xp") if k % 2 == 0 else ("o1n", "xn")), "vdda")
            for k in range(seconds)]
    mirrored = [unit("second", "p", "lvt", device.left, device.gate, "vdda") for device in reversed(half)]
    second_row = Row(half + [unit("m11", "p", "lvt", "ra", "ra", "vdda")] + mirrored
                     + [Mos("p", "std", 0.42, 0.15, "ra", "en", "vdda")])

    # Place the M8 pair and M10 side by side in the ra well
    m8_length = ota["m8"][1][1]
    rz_row = Row([Mos("p", "lvt", m8_width, m8_length, "xp", "ibr", "zp"),
                  unit("m10", "p", "lvt", "ibr", "ibr", "ra"),
                  Mos("p", "lvt", m8_width, m8_length, "zn", "ibr", "xn")])

    # Place switches: p side on the left, outer plates' switches outermost, o1p's together;
    # the n side is its mirror image, the shared one on the axis
    p_side = [("c1", "wbp", "ph2", "ph2b"), ("wbp", "ib", "ph1", "ph1b"),
              ("vcm", "wtp", "ph1", "ph1b"), ("wtp", "o1p", "ph2", "ph2b"),
              ("o1p", "eqp", "ph1", "ph1b"), ("vcm", "o1p", "preset", "presetb"),
              ("o1p", "s1p", "rst", "rstb"), ("s1p", "tp", "ph2", "ph2b"),
              ("tp", "vcm", "ph1", "ph1b"), ("d1p", "inp", "ph1d", "ph1db")]
    n_side = [(MIRROR.get(b, b), MIRROR.get(a, a), on, off) for a, b, on, off in reversed(p_side)]
    switches = p_side + [("c1", "ib", "preset", "presetb")] + n_side
    n_devices = [Mos("n", "lvt", 1.0, 0.15, a, on, b) for a, b, on, off in switches]
    p_devices = [Mos("p", "lvt", 2.0, 0.35, a, off, b) for a, b, on, off in switches]

    # Add enable and preset logic at the right end, each n device under its p device
    n_devices += [Mos("n", "std", 0.42, 0.15, "vssa", "en", "enb"),
                  Mos("n", "std", 0.42, 0.15, "presetb", "rst", "na"),
                  Mos("n", "std", 0.42, 0.15, "na", "en", "vssa"),
                  Mos("n", "std", 0.42, 0.15, "vssa", "presetb", "preset")]
    p_devices += [Mos("p", "std", 0.42, 0.15, "vdda", "en", "enb"),
                  Mos("p", "std", 0.42, 0.15, "presetb", "rst", "vdda"),
                  Mos("p", "std", 0.42, 0.15, "vdda", "en", "presetb"),
                  Mos("p", "std", 0.42, 0.15, "vdda", "presetb", "preset")]
    return [sink_row, pair_row, load_row, second_row, rz_row, Row(n_devices), Row(p_devices, flip=True)]


def centroid_order(groups):
    """Order unit devices so that every group has its centroid in the middle; None is a dummy"""
    total = sum(groups.values())
    for length in (total, total + 1):
        slots = list(range(length))
        if length % 2:
            slots.remove(length // 2)
        target = {group: sum(slots) * count / total for group, count in groups.items()}
        sequence = [None] * length
        left, sums = dict(groups), {group: 0.0 for group in groups}

        def fill(k):
            if k == len(slots):
                return all(abs(sums[group] - target[group]) < 1e-9 for group in groups)
            rest = sorted(slots[k + 1:])
            for group in groups:
                if not left[group]:
                    continue
                left[group] -= 1
                sums[group] += slots[k]
                sequence[slots[k]] = group
                feasible = all(
                    sums[other] + sum(rest[:left[other]]) - 1e-9 <= target[other]
                    <= sums[other] + (sum(rest[-left[other]:]) if left[other] else 0) + 1e-9
                    for other in groups)
                if feasible and fill(k + 1):
                    return True
                left[group] += 1
                sums[group] -= slots[k]
                sequence[slots[k]] = None
            return False

        if fill(0):
            return sequence
    sys.exit("int1.py: no common-centroid order for the loads")


def build(m8_width=None):
    ota = read_ota(ROOT / "design" / "int1.spice", "ota1")
    if m8_width is None:
        m8_width = ota["m8"][1][0]
    rows = rows_of(ota, m8_width)
    capacitor_pins = []
    draw_capacitors = capacitors(ota, capacitor_pins)
    return wire("int1", rows, ("c1", "ib"), capacitor_pins, draw_capacitors, PORTS, QUIET)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--m8-width", type=float, help="width of each M8 in um (default: the schematic's)")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "int1.gds"))
    args = parser.parse_args()
    print("int1.py: reading ota1 from design/int1.spice", flush=True)
    write(build(args.m8_width), args.out, "int1.py")


if __name__ == "__main__":
    main()
