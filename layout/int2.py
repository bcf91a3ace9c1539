"""int2 layout: Iglarn's second integrator drawn with gdstk

Reads ota2's unit counts and sizes, the switch's devices and every MIM's side from
design/int2.spice, and draws int2 in one flat cell with the devices, rings and wiring that int1
uses (layout/drawing.py).

Cs2a, Cs2b and Ci2 are units of one size in one array of four rows, ringed by dummies except
below Cs2b. Ci2 takes rows 1 and 2 of four columns, p outside and n inside. The two middle columns
hold Cs2a in rows 1 and 2, p and n crossed, so every Ci2 and Cs2a side has its centroid on the
array's centre. One Cs2b unit a side sits in row 0 of the middle columns, mirrored about the axis,
with a plate that leaves the array downwards; a single unit cannot share the centroid. Cs2b is
drawn with the side that the schematic gives it. Cc, the load-equalising capacitor and the two
CMFB capacitors of each side sit beside the array, p left and n right.

    python3 layout/int2.py [--out build/gds/int2.gds]
"""

import re
import sys

from drawing import (ROOT, Array, Column, Drawing, Mos, Row, bottom_tab, draw_block, read_ota, short,
                     single_capacitor, snap, top_vias, wire)

SCHEMATIC = ROOT / "design" / "int2.spice"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# Gaps between unit capms: a bottom-plate line with 1.34 um to each capm, and a dummy's short
COLUMN_GAP = 4.47
ROW_GAP = 1.97
ROWS = 4

# Nets that get an empty track on each side: the output's wiring loads ota2
QUIET = ("o2p", "o2n", "f2p", "f2n")

# The n side's net for each net of the p side, and back
MIRROR = {"o1p": "o1n", "dap": "dan", "d2p": "d2n", "tp": "tn", "s2p": "s2n", "o2p": "o2n",
          "zp": "zn", "eqp": "eqn", "wtp": "wtn", "wbp": "wbn"}
MIRROR.update({n_net: p_net for p_net, n_net in list(MIRROR.items())})


# ---------------------------------------------------------------- schematic

def read_int2(path):
    """int2's ports, its switch's (w, l) by device, and each MIM's side by name"""
    text = re.sub(r"\n\+", " ", path.read_text())
    ports = re.search(r"^\.subckt int2 (.*)$", text, re.M).group(1).split()
    switch_body = re.search(r"^\.subckt int2_switch .*?^\.ends", text, re.S | re.M).group(0)
    switch = {name: (float(w), float(l)) for name, w, l in
              re.findall(r"^(xm[np])\s.*?\sw=([\d.]+)\s+l=([\d.]+)", switch_body, re.M)}
    body = re.search(r"^\.subckt int2 .*?^\.ends", text, re.S | re.M).group(0)
    mims = {}
    for name, w, l in re.findall(rf"^(x\w+)\s+\S+\s+\S+\s+{MIM}\s+w=([\d.]+)\s+l=([\d.]+)", body, re.M):
        if w != l:
            sys.exit(f"int2.py: {name} is not square")
        mims[name] = float(w)
    return ports, switch, mims


def units_of(mims, prefix, count):
    """The sides of the count units named prefix and a number; exits on another count"""
    sides = [side for name, side in mims.items() if re.fullmatch(prefix + r"\d*", name)]
    if len(sides) != count:
        sys.exit(f"int2.py: the array holds {count} {prefix} units, the schematic has {len(sides)}")
    return sides


# ---------------------------------------------------------------- capacitors

class SampleColumn(Column):
    """A middle column of the array: Cs2a units in rows 1 to ROWS - 2 with their bottoms on the
    lines beside the column, as a split column, a dummy on the vssa band in the top row, and one
    Cs2b unit in row 0 under the first top net's strip, whose plate goes down to a tab of its own"""

    def __init__(self, array, x, units, bottom, top, cs2b, side):
        super().__init__(array, x, units, bottom, top, "split")
        self.cs2b, self.side = cs2b, side

    def draw(self, drawing, y0, pins):
        x, array = self.x, self.array
        unit, plate, rows = array.unit, array.plate, array.rows
        left_strip, right_strip, left_vias, right_vias = array.strips(x)
        centre = lambda k: y0 + (k + 0.5) * array.row_pitch
        lines = {"left": x - array.column_pitch / 2, "right": x + array.column_pitch / 2}
        for net, side in ((self.bottom[0], "left"), (self.bottom[1], "right")):
            line_x = lines[side]
            drawing.box("m3", line_x - 0.5, y0 - 4.0, line_x + 0.5, centre(rows - 2) + unit / 2 + 0.42, net)
            bottom_tab(drawing, line_x, y0 - 3.0, net, pins, width=1.0)

        # Draw Cs2b at the left edge of its site, so that its strip reaches it at any side
        left = x - unit / 2
        drawing.box("capm", left, centre(0) - self.side / 2, left + self.side, centre(0) + self.side / 2)
        drawing.box("m3", x - plate, y0 - 4.0, x + plate, centre(0) + unit / 2 + 0.3, self.cs2b)
        top_vias(drawing, *left_vias, centre(0), self.side)
        bottom_tab(drawing, x, y0 - 3.0, self.cs2b, pins)

        # Draw Cs2a units and the top dummy
        for k in range(1, rows):
            drawing.box("capm", x - unit / 2, centre(k) - unit / 2, x + unit / 2, centre(k) + unit / 2)
            name = self.units[k]
            if name == "dummy":
                short(drawing, x, centre(k), 1, "vssa", unit)
                continue
            side = "left" if name == self.top[0] else "right"
            line_x = lines[side]
            drawing.box("m3", min(line_x, x - plate), centre(k) - unit / 2 - 0.3,
                        max(line_x, x + plate), centre(k) + unit / 2 + 0.3,
                        self.bottom[0] if side == "left" else self.bottom[1])
            top_vias(drawing, *(left_vias if side == "left" else right_vias), centre(k), unit)
        for net, (strip_left, strip_right) in ((self.top[0], left_strip), (self.top[1], right_strip)):
            drawing.box("m4", strip_left, centre(rows - 2) + unit / 2 - 0.2, strip_right, y0 - 8.0, net)
            pins.append((net, (strip_left + strip_right) / 2, 2.5))


def capacitors(mims, miller_side, pins):
    """Lay out the capacitors and list their pins; return the function that draws them at a y"""
    unit = units_of(mims, "xcap", 2)[0]
    if set(units_of(mims, "xcan", 2) + units_of(mims, "xcip", 4) + units_of(mims, "xcin", 4)) != {unit}:
        sys.exit("int2.py: Cs2a and Ci2 units differ in size")
    cs2b = units_of(mims, "xcbp", 1) + units_of(mims, "xcbn", 1)
    array = Array(unit, snap(unit + COLUMN_GAP), snap(unit + ROW_GAP), ROWS)
    pitch = array.column_pitch

    # Place the columns about x = 0: dummies, Ci2 p, Ci2 n, the two sampling columns, Ci2 n, Ci2 p, dummies;
    # the sampling columns share their middle line, dan
    ci2 = ["dummy", "unit", "unit", "dummy"]
    x0 = -4 * pitch
    place = lambda k: x0 + (k + 0.5) * pitch
    columns = [
        Column(array, place(0), ["dummy"] * ROWS, "vssa"),
        Column(array, place(1), ci2, "f2p", "s2p", neck=-1),
        Column(array, place(2), ci2, "f2n", "s2n", neck=-1),
        SampleColumn(array, place(3), ["cs2b", "tp", "tn", "dummy"], ("dap", "dan"), ("tp", "tn"),
                     "d2p", cs2b[0]),
        SampleColumn(array, place(4), ["cs2b", "tn", "tp", "dummy"], ("dan", "dap"), ("tn", "tp"),
                     "d2n", cs2b[1]),
        Column(array, place(5), ci2, "f2n", "s2n", neck=1),
        Column(array, place(6), ci2, "f2p", "s2p", neck=1),
        Column(array, place(7), ["dummy"] * ROWS, "vssa"),
    ]

    # Place Cc nearest the array, then the CMFB capacitors and the load-equalising one
    singles = [(miller_side, "zp", "o2p"), (mims["xcmp"], "o2p", "c2"), (mims["xcwp"], "wtp", "wbp"),
               (mims["xcep"], "eqp", "vssa")]
    placed = []
    x_left = x0 - 12.5
    for side, top, bottom in singles:
        x_left -= side + 3.0
        placed.append((x_left, side, top, bottom))
        x_left -= 2.0
    x_right = -x0 + 12.5
    for side, top, bottom in singles:
        placed.append((x_right, side, MIRROR[top], MIRROR.get(bottom, bottom)))
        x_right += side + 5.0

    def draw(drawing, y0, pins):
        for column in columns:
            column.draw(drawing, y0, pins)
        # Draw the vssa band under the top row of dummies
        band = y0 + (ROWS - 1.5) * array.row_pitch + unit / 2 + 1.42
        drawing.box("m3", columns[0].x - array.plate, band, columns[-1].x + array.plate,
                    y0 + ROWS * array.row_pitch + 1.0, "vssa")
        for x, side, top, bottom in placed:
            single_capacitor(drawing, x, y0, side, top, bottom, pins)

    # List the pins, whose x does not depend on y
    draw(Drawing("scratch"), 0.0, pins)
    return lambda drawing, y0: draw(drawing, y0, [])


# ---------------------------------------------------------------- transistors

def rows_of(ota, switch):
    """The transistor rows of int2, bottom to top"""
    def unit(key, kind, threshold, left, gate, right):
        width, length = ota[key][1]
        return Mos(kind, threshold, width, length, left, gate, right)

    def small(kind, left, gate, right):
        return Mos(kind, "std", 0.42, 0.15, left, gate, right)

    tails, sinks, seconds = ota["tail"][0], ota["sink"][0], ota["second"][0]
    for key in ("pair", "diode", "cross"):
        if ota[key][0] != 1:
            sys.exit(f"int2.py: the rows hold one {key} unit a side, ota2 has {ota[key][0]}")

    # Place sinks of both sides, tail and bias diode in one row, mirrored about the bias diode
    left = [unit("sink", "n", "std", "o2p" if k % 2 == 0 else "o2n", "c2", "vssa") for k in range(sinks)]
    right = [unit("sink", "n", "std", device.left, "c2", "vssa") for device in reversed(left)]
    tail = [unit("tail", "n", "std", "tail", "ib", "vssa") for _ in range(tails)]
    middle = tail[: tails // 2] + [unit("bias", "n", "std", "ib", "ib", "vssa")] + tail[tails // 2:]
    sink_row = Row([small("n", "ib", "enb", "vssa")] + left + middle + right
                   + [small("n", "o2p", "enb", "c2"), small("n", "c2", "enb", "o2n")])

    # Place the input pair between dummies
    pair_dummy = lambda: unit("pair", "n", "lvt", "vssa", "vssa", "vssa")
    pair_row = Row([pair_dummy(), unit("pair", "n", "lvt", "xn", "s2p", "tail"),
                    unit("pair", "n", "lvt", "xp", "s2n", "tail"), pair_dummy()])

    # Place the loads mirrored, each side's two devices interleaved with the other's
    load_dummy = lambda: unit("diode", "p", "lvt", "vdda", "vdda", "vdda")
    loads = [unit("diode", "p", "lvt", "xp", "xp", "vdda"), unit("cross", "p", "lvt", "xn", "xp", "vdda"),
             unit("cross", "p", "lvt", "xp", "xn", "vdda"), unit("diode", "p", "lvt", "xn", "xn", "vdda")]
    load_row = Row([Mos("p", "std", 0.42, 0.5, "zp", "en", "vdda"), small("p", "xp", "en", "vdda"), load_dummy()]
                   + loads + [load_dummy(), small("p", "xn", "en", "vdda"), Mos("p", "std", 0.42, 0.5, "zn", "en", "vdda")],
                   flip=True)

    # Place M6 units of both sides alternately, mirrored about M11; the dummy on the left puts
    # the gates midway between the load row's, which share their channel
    half = [unit("second", "p", "lvt", *(("o2p", "xp") if k % 2 == 0 else ("o2n", "xn")), "vdda")
            for k in range(seconds)]
    mirrored = [unit("second", "p", "lvt", device.left, device.gate, "vdda") for device in reversed(half)]
    second_row = Row([unit("second", "p", "lvt", "vdda", "vdda", "vdda")] + half
                     + [unit("m11", "p", "lvt", "ra", "ra", "vdda")] + mirrored + [small("p", "ra", "en", "vdda")])

    # Place the M8 pair and M10 side by side in the ra well
    rz_row = Row([unit("m8", "p", "lvt", "xp", "ibr", "zp"), unit("m10", "p", "lvt", "ibr", "ibr", "ra"),
                  unit("m8", "p", "lvt", "zn", "ibr", "xn")])

    # Place switches: p side on the left, CMFB and output switches outermost, the sampling switches
    # at the axis; the n side is its mirror image, the shared one on the axis
    p_side = [("c2", "wbp", "ph2", "ph2b"), ("wbp", "ib", "ph1", "ph1b"),
              ("vcm", "wtp", "ph1", "ph1b"), ("wtp", "o2p", "ph2", "ph2b"),
              ("o2p", "eqp", "ph1", "ph1b"), ("vcm", "o2p", "preset", "presetb"),
              ("o2p", "s2p", "rst", "rstb"), ("s2p", "tp", "ph2", "ph2b"),
              ("tp", "vcm", "ph1", "ph1b"), ("vcm", "d2p", "ph1d", "ph1db"),
              ("vcm", "dap", "ph2d", "ph2db"), ("dap", "o1p", "ph1d", "ph1db")]
    n_side = [(MIRROR.get(b, b), MIRROR.get(a, a), on, off) for a, b, on, off in reversed(p_side)]
    switches = p_side + [("c2", "ib", "preset", "presetb")] + n_side
    n_devices = [Mos("n", "lvt", *switch["xmn"], a, on, b) for a, b, on, off in switches]
    p_devices = [Mos("p", "lvt", *switch["xmp"], a, off, b) for a, b, on, off in switches]

    # Add enable and preset logic at the right end, each n device under its p device
    n_devices += [small("n", "vssa", "en", "enb"), small("n", "presetb", "rst", "na"),
                  small("n", "na", "en", "vssa"), small("n", "vssa", "presetb", "preset")]
    p_devices += [small("p", "vdda", "en", "enb"), small("p", "presetb", "rst", "vdda"),
                  small("p", "vdda", "en", "presetb"), small("p", "vdda", "presetb", "preset")]
    return [sink_row, pair_row, load_row, second_row, rz_row, Row(n_devices), Row(p_devices, flip=True)]


def build():
    ota = read_ota(SCHEMATIC, "ota2")
    ports, switch, mims = read_int2(SCHEMATIC)
    capacitor_pins = []
    draw_capacitors = capacitors(mims, ota["miller"][1][0], capacitor_pins)
    return wire("int2", rows_of(ota, switch), ("c2", "ib"), capacitor_pins, draw_capacitors, ports, QUIET)


def main():
    draw_block("int2", build, __doc__, "ota2 and int2")


if __name__ == "__main__":
    main()
