"""core layout: Iglarn's analog core, the drawn blocks placed and wired with gdstk

Places the drawn blocks (build/gds/BLOCK.gds, each from its own script) side by side in one row, with
their bottom edges on one line, and wires them in one channel below the row. Every net of the core
has one horizontal metal-4 track in the channel; each block port lands on it through a via stack on
the port's labelled metal-3 shape and a straight metal-5 column down to the track, and each macro pin
is a metal-5 column from its track to the core's bottom edge, labelled there. Columns stand at least
one metal-5 pitch apart, so no two wires of a layer cross.

The channel's track order keeps v1 and v2 next to the blocks, at the top, away from the clock
tracks at the bottom, with a vssa track between them and the quiet nets; refp, refn and vcm each lie
between two vssa tracks. A vssa tap ring surrounds the analog blocks, joined to vssa by the column
that joins the shield tracks; the logic buffers stand outside it, each under the substrate marker
81/53 that its own cell carries, which keeps vssd apart from vssa in the extraction. The core's lower
left corner is moved to the origin, and the script writes the LEF abstract: the core's size, each
pin's metal-5 column at the edge, and obstructions on every layer that the core uses.

    python3 layout/core.py [--out build/gds/core.gds] [--lef build/lef/core.lef]
"""

import argparse
import sys
from pathlib import Path

import gdstk

from drawing import LAYERS, ROOT, Drawing, Ring, snap

GDS = ROOT / "build" / "gds"

LEF_LAYERS = {(67, 20): "li1", (68, 20): "met1", (69, 20): "met2", (70, 20): "met3", (71, 20): "met4",
              (72, 20): "met5"}

# Rules used here (sky130 metal 3 to 5)
VIA3 = 0.2
VIA4 = 0.8
M4_PAD = 1.4          # encloses via4 by 0.3, over the 0.19 rule
M4_SPACE = 0.3
M3_SPACE = 0.3
EXTENSION_LIMIT = 120.0   # how far a port's track may be extended to reach a free column
COLUMN = 1.6          # metal 5 minimum width
COLUMN_PITCH = 3.2    # metal 5 width plus its 1.6 um spacing
TRACK = 1.2           # metal 4 track, encloses via4 by 0.2
TRACK_PITCH = 1.6
BLOCK_GAP = 12.0
CHANNEL_GAP = 6.0     # between the blocks' bottom edge and the first track, with the ring between
RING_GAP = 3.0        # between the analog blocks and the vssa ring round them
RING = 0.5            # width of the ring's tap
EDGE_GAP = 4.0        # between the last track and the core's bottom edge
PIN_LENGTH = 3.0      # of each pin's column, from the bottom edge

# Blocks from left to right: instance, cell
PLACEMENT = [("xbias", "ibias"), ("xint1", "int1"), ("xdac", "refsw"), ("xint2", "int2"), ("xcomp", "comp"),
             ("xclock", "clkgen"), ("xrst", "seqbuf"), ("xvalid", "seqbuf"), ("xdout", "seqbuf")]
LOGIC = ("xrst", "xvalid", "xdout")

# Each net of the core: the block ports on it
NETS = {
    "v1p": [("xint1", "o1p"), ("xint1", "f1p"), ("xint2", "o1p")],
    "v1n": [("xint1", "o1n"), ("xint1", "f1n"), ("xint2", "o1n")],
    "v2p": [("xint2", "o2p"), ("xint2", "f2p"), ("xcomp", "inp")],
    "v2n": [("xint2", "o2n"), ("xint2", "f2n"), ("xcomp", "inn")],
    "bit": [("xcomp", "bit"), ("xdac", "bit")],
    "bitb": [("xcomp", "bitb"), ("xdac", "bitb")],
    "d1p": [("xdac", "d1p"), ("xint1", "d1p")],
    "d1n": [("xdac", "d1n"), ("xint1", "d1n")],
    "d2p": [("xdac", "d2p"), ("xint2", "d2p")],
    "d2n": [("xdac", "d2n"), ("xint2", "d2n")],
    "ib1": [("xbias", "ib1"), ("xint1", "ib")],
    "ibr1": [("xbias", "ibr1"), ("xint1", "ibr")],
    "ib2": [("xbias", "ib2"), ("xint2", "ib")],
    "ibr2": [("xbias", "ibr2"), ("xint2", "ibr")],
    "vcm": [("xint1", "vcm"), ("xint2", "vcm")],
    "refp": [("xdac", "refp")],
    "refn": [("xdac", "refn")],
    "inp": [("xint1", "inp")],
    "inn": [("xint1", "inn")],
    "en": [("xbias", "en"), ("xclock", "en"), ("xint1", "en"), ("xint2", "en")],
    "rst": [("xrst", "out"), ("xint1", "rst"), ("xint2", "rst")],
    "rstb": [("xrst", "outb"), ("xint1", "rstb"), ("xint2", "rstb")],
    "ph1": [("xclock", "ph1"), ("xint1", "ph1"), ("xint2", "ph1")],
    "ph1b": [("xclock", "ph1b"), ("xint1", "ph1b"), ("xint2", "ph1b")],
    "ph1d": [("xclock", "ph1d"), ("xint1", "ph1d"), ("xint2", "ph1d")],
    "ph1db": [("xclock", "ph1db"), ("xint1", "ph1db"), ("xint2", "ph1db")],
    "ph2": [("xclock", "ph2"), ("xint1", "ph2"), ("xint2", "ph2")],
    "ph2b": [("xclock", "ph2b"), ("xint1", "ph2b"), ("xint2", "ph2b")],
    "ph2d": [("xclock", "ph2d"), ("xint1", "ph2d"), ("xint2", "ph2d"), ("xdac", "ph2d")],
    "ph2db": [("xclock", "ph2db"), ("xint1", "ph2db"), ("xint2", "ph2db"), ("xdac", "ph2db")],
    "phc": [("xclock", "phc"), ("xcomp", "clk")],
    "clk": [("xclock", "clk")],
    "rst_in": [("xrst", "in")],
    "valid_in": [("xvalid", "in")],
    "dout_in": [("xdout", "in")],
    "valid": [("xvalid", "out")],
    "dout": [("xdout", "out")],
    "vdda": [(instance, "vdda") for instance, cell in PLACEMENT if instance not in LOGIC],
    "vssa": [(instance, "vssa") for instance, cell in PLACEMENT if instance not in LOGIC],
    "vddd": [(instance, "vddd") for instance in LOGIC],
    "vssd": [(instance, "vssd") for instance in LOGIC],
}

# Macro pins on the bottom edge, in the order of the subcircuit
PINS = ["vdda", "vssa", "vddd", "vssd", "inp", "inn", "refp", "refn", "vcm", "clk", "en", "dout", "valid",
        "bit", "rst_in", "valid_in", "dout_in"]

# Channel tracks from the blocks down; "shield" is a vssa track of its own
TRACKS = ["v1p", "v1n", "v2p", "v2n", "shield", "d1p", "d1n", "d2p", "d2n", "bit", "bitb", "shield",
          "ib1", "ibr1", "ib2", "ibr2", "shield", "vcm", "shield", "refp", "shield", "refn", "shield",
          "inp", "inn", "vssa", "vdda", "en", "shield", "ph1", "ph1b", "ph1d", "ph1db", "ph2", "ph2b",
          "ph2d", "ph2db", "phc", "clk", "rst", "rstb", "rst_in", "valid_in", "dout_in", "valid", "dout",
          "vddd", "vssd"]


class Block:
    """One placed block: its cell, m4 shapes and labelled ports, moved to the core's coordinates"""

    def __init__(self, instance, cell, library):
        self.instance = instance
        self.cell = library[cell]
        (self.x0, self.y0), (self.x1, self.y1) = self.cell.bounding_box()
        self.dx = self.dy = 0.0

    def place(self, left):
        self.dx = snap(left - self.x0)
        self.dy = snap(-self.y0)

    def ports(self):
        """Each port's label point and the metal-3 rectangle under it, in core coordinates"""
        shapes = [polygon.bounding_box() for polygon in self.cell.polygons
                  if (polygon.layer, polygon.datatype) == LAYERS["m3"]]
        found = {}
        for label in self.cell.labels:
            if (label.layer, label.texttype) != (70, 5) or label.text in found:
                continue
            x, y = label.origin
            under = [box for box in shapes if box[0][0] <= x <= box[1][0] and box[0][1] <= y <= box[1][1]]
            if not under:
                sys.exit(f"core.py: {self.cell.name} port {label.text} has no metal 3 under its label")
            (x0, y0), (x1, y1) = max(under, key=lambda box: box[1][0] - box[0][0])
            found[label.text] = ((x + self.dx, y + self.dy), (x0 + self.dx, y0 + self.dy, x1 + self.dx, y1 + self.dy))
        return found

    def shapes(self, layer):
        return [(x0 + self.dx, y0 + self.dy, x1 + self.dx, y1 + self.dy)
                for (x0, y0), (x1, y1) in (polygon.bounding_box() for polygon in self.cell.polygons
                                           if (polygon.layer, polygon.datatype) == LAYERS[layer])]

    def metal3(self):
        return self.shapes("m3")

    def metal4(self):
        return self.shapes("m4")


def read_blocks():
    """Each block's cell from its own GDS, one copy of each cell"""
    library = gdstk.Library("blocks")
    cells = {}
    for _, cell in PLACEMENT:
        if cell in cells:
            continue
        path = GDS / f"{cell}.gds"
        if not path.exists():
            sys.exit(f"core.py: {path} is missing; draw the block first (make layout)")
        print(f"core.py: reading {path.relative_to(ROOT)}", flush=True)
        for item in gdstk.read_gds(path).cells:
            if item.name in cells:
                sys.exit(f"core.py: cell name {item.name} appears in two blocks")
            cells[item.name] = item
            library.add(item)
    return cells


def pad_fits(x, y, metal4):
    """A metal-4 pad centred at (x, y) keeps its spacing to every metal-4 shape of the block"""
    half = M4_PAD / 2 + M4_SPACE
    for box in metal4:
        if box[0] < x + half and x - half < box[2] and box[1] < y + half and y - half < box[3]:
            return False
    return True


def reach(track, metal3, limit):
    """How far the port's metal-3 track may be extended left and right before it nears another net"""
    x0, y0, x1, y1 = track
    own = [box for box in metal3 if box[0] <= x1 and x0 <= box[2] and box[1] <= y1 and y0 <= box[3]]
    left, right = x0 - limit, x1 + limit
    for box in metal3:
        if box in own or box[1] >= y1 + M3_SPACE or box[3] <= y0 - M3_SPACE:
            continue
        if box[2] <= x0:
            left = max(left, box[2] + M3_SPACE + 0.2)
        elif box[0] >= x1:
            right = min(right, box[0] - M3_SPACE - 0.2)
    return left, right


def choose_columns(blocks, low, high):
    """One column for each block port: x on its metal-3 track, or on the track extended, where the pad
    fits, a pitch from every other column. Shapes of every block count, so no extension or pad
    reaches a neighbour."""
    wanted = []
    metal3 = [box for block in blocks for box in block.metal3()]
    metal4 = [box for block in blocks for box in block.metal4()]
    for block in blocks:
        ports = block.ports()
        for net, members in NETS.items():
            for instance, port in members:
                if instance != block.instance:
                    continue
                if port not in ports:
                    sys.exit(f"core.py: {block.cell.name} has no label {port}")
                (label_x, label_y), track = ports[port]
                x0, y0, x1, y1 = track
                y = (y0 + y1) / 2
                if y1 - y0 < VIA3 + 0.12:
                    sys.exit(f"core.py: {block.cell.name} port {port} is on metal 3 too narrow for a via")
                left, right = reach(track, metal3, EXTENSION_LIMIT)
                left, right = max(left, low), min(right, high)
                half = M4_PAD / 2 + M4_SPACE
                near = [box for box in metal4 if box[1] < y + half and y - half < box[3]]
                candidates = []
                x = snap(left)
                while x <= right:
                    if pad_fits(x, y, near):
                        candidates.append(x)
                    x = snap(x + 0.1)
                if not candidates:
                    sys.exit(f"core.py: no room for a via stack on {block.cell.name} port {port}")
                wanted.append((net, block, port, label_x, y, track, candidates))

    # Assign the ports with the fewest places first, each at the place nearest its label
    taken = []
    chosen = []
    for net, block, port, label_x, y, track, candidates in sorted(wanted, key=lambda item: len(item[6])):
        free = [x for x in candidates if all(abs(x - other) >= COLUMN_PITCH for other in taken)]
        if not free:
            sys.exit(f"core.py: no free column for {block.instance} port {port}")
        x = min(free, key=lambda value: (not track[0] <= value <= track[2], abs(value - label_x)))
        taken.append(x)
        chosen.append((net, block.instance, port, x, y, track))
    return chosen, taken


def free_column(near, taken, low, high):
    """The free column nearest to near within [low, high]"""
    for k in range(2000):
        x = snap(near + (k // 2 + 1) * 0.4 * (1 if k % 2 else -1)) if k else snap(near)
        if low <= x <= high and all(abs(x - other) >= COLUMN_PITCH for other in taken):
            return x
    sys.exit(f"core.py: no free column near {near:.1f}")


def build():
    cells = read_blocks()
    core = Drawing("core")

    # Place the blocks left to right, bottom edges on y = 0
    blocks = []
    row_left = left = RING_GAP + RING + 2.0
    for instance, cell in PLACEMENT:
        block = Block(instance, cell, cells)
        block.place(left)
        blocks.append(block)
        core.cell.add(gdstk.Reference(cells[cell], (block.dx, block.dy)))
        left += block.x1 - block.x0 + BLOCK_GAP
    right = left - BLOCK_GAP
    for name, cell in cells.items():
        core.library.add(cell)
    print(f"core.py: placed {len(blocks)} blocks over {right:.1f} um", flush=True)

    # Stack the tracks down from the channel's top
    track_y = {}
    for index, net in enumerate(TRACKS):
        track_y.setdefault(net if net != "shield" else ("shield", index), -CHANNEL_GAP - TRACK / 2 - index * TRACK_PITCH)
    bottom = -CHANNEL_GAP - len(TRACKS) * TRACK_PITCH - EDGE_GAP
    missing = [net for net in NETS if net not in track_y]
    if missing:
        sys.exit(f"core.py: nets without a track: {', '.join(missing)}")

    # Land each block port: via3, metal-4 pad, via4 and a metal-5 column down to its track
    ports, taken = choose_columns(blocks, row_left + COLUMN, right - COLUMN)
    spans = {}
    for net, instance, port, x, y, (x0, y0, x1, y1) in ports:
        if not x0 + 0.2 <= x <= x1 - 0.2:
            core.box("m3", min(x - 0.2, x0), y0, max(x + 0.2, x1), y1)
        track = track_y[net]
        core.box("via3", x - VIA3 / 2, y - VIA3 / 2, x + VIA3 / 2, y + VIA3 / 2)
        core.box("m4", x - M4_PAD / 2, y - M4_PAD / 2, x + M4_PAD / 2, y + M4_PAD / 2)
        core.box("via4", x - VIA4 / 2, y - VIA4 / 2, x + VIA4 / 2, y + VIA4 / 2)
        core.box("m5", x - COLUMN / 2, track - COLUMN / 2, x + COLUMN / 2, y + COLUMN / 2)
        core.box("via4", x - VIA4 / 2, track - VIA4 / 2, x + VIA4 / 2, track + VIA4 / 2)
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))

    # Bring each macro pin down to the bottom edge, near the middle of its track
    pins = {}
    for net in PINS:
        low, high = spans.get(net, (right / 2, right / 2))
        x = free_column((low + high) / 2, taken, row_left, right)
        taken.append(x)
        track = track_y[net]
        core.box("m5", x - COLUMN / 2, bottom, x + COLUMN / 2, track + COLUMN / 2)
        core.box("via4", x - VIA4 / 2, track - VIA4 / 2, x + VIA4 / 2, track + VIA4 / 2)
        core.label("m5", x, bottom + PIN_LENGTH / 2, net)
        pins[net] = x
        spans[net] = (min(low, x), max(high, x))

    # Ring the analog blocks with vssa taps, clear of the logic buffers' marked substrate
    analog = [block for block in blocks if block.instance not in LOGIC]
    ring = Ring("p", "vssa", [])
    ring.x0 = min(block.x0 + block.dx for block in analog) - RING_GAP - RING
    ring.x1 = max(block.x1 + block.dx for block in analog) + RING_GAP + RING
    ring.y0 = -RING_GAP - RING
    ring.y1 = max(block.y1 + block.dy for block in analog) + RING_GAP + RING
    ring.draw(core)

    # Join the shields and the ring to vssa with one column through every vssa track
    shields = [key for key in track_y if isinstance(key, tuple)]
    x = free_column(spans["vssa"][0], taken, ring.x0 + 2.0, ring.x1 - 2.0)
    taken.append(x)
    rails = [track_y[key] for key in shields] + [track_y["vssa"]]
    tap = ring.y0 + RING / 2
    core.box("m5", x - COLUMN / 2, min(rails) - COLUMN / 2, x + COLUMN / 2, tap + COLUMN / 2)
    for y in rails + [tap]:
        core.box("via4", x - VIA4 / 2, y - VIA4 / 2, x + VIA4 / 2, y + VIA4 / 2)
    for layer, size in (("via1", 0.15), ("m2", 0.6), ("via2", 0.2), ("m3", 0.6), ("via3", VIA3), ("m4", M4_PAD)):
        core.box(layer, x - size / 2, tap - size / 2, x + size / 2, tap + size / 2)
    low, high = spans["vssa"]
    spans["vssa"] = (min(low, x), max(high, x))

    # Draw the tracks: each net's over its columns, the shields over the whole channel
    for net, (low, high) in spans.items():
        y = track_y[net]
        core.box("m4", low - TRACK / 2 - 0.2, y - TRACK / 2, high + TRACK / 2 + 0.2, y + TRACK / 2)
        core.label("m4", low, y, net)
    for key in shields:
        y = track_y[key]
        core.box("m4", ring.x0, y - TRACK / 2, ring.x1, y + TRACK / 2)

    # Move the core's lower left corner to the origin
    (x0, y0), _ = core.cell.bounding_box()
    dx, dy = -snap(x0), -snap(y0)
    for polygon in core.cell.polygons:
        polygon.translate(dx, dy)
    for label in core.cell.labels:
        label.origin = (label.origin[0] + dx, label.origin[1] + dy)
    for reference in core.cell.references:
        reference.origin = (reference.origin[0] + dx, reference.origin[1] + dy)
    pins = {net: snap(x + dx) for net, x in pins.items()}

    print(f"core.py: {len(ports)} block ports and {len(pins)} pins on {len(TRACKS)} tracks, "
          f"{len(taken)} metal-5 columns", flush=True)
    return core, pins, 0.0


def write_lef(core, pins, bottom, path):
    """The abstract: size, pins on metal 5 at the bottom edge, obstructions on every used layer"""
    (x0, y0), (x1, y1) = core.cell.bounding_box()
    if abs(x0) > 1e-6 or abs(y0) > 1e-6:
        sys.exit(f"core.py: the core's lower left corner is at ({x0:.3f}, {y0:.3f}), not the origin")
    width, height = x1 - x0, y1 - y0
    used = sorted({(polygon.layer, polygon.datatype) for polygon in core.cell.get_polygons()} & set(LEF_LAYERS))
    directions = {"inp": "INPUT", "inn": "INPUT", "refp": "INPUT", "refn": "INPUT", "vcm": "INPUT",
                  "clk": "INPUT", "en": "INPUT", "rst_in": "INPUT", "valid_in": "INPUT", "dout_in": "INPUT",
                  "dout": "OUTPUT", "valid": "OUTPUT", "bit": "OUTPUT"}
    lines = ["# Iglarn analog core: LEF abstract, generated by layout/core.py", "VERSION 5.8 ;",
             'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "MACRO core", "  CLASS BLOCK ;",
             "  ORIGIN 0 0 ;", f"  SIZE {width:.3f} BY {height:.3f} ;", "  SYMMETRY X Y ;"]
    for net in PINS:
        x = pins[net]
        use = {"vdda": "POWER", "vddd": "POWER", "vssa": "GROUND", "vssd": "GROUND"}.get(net, "SIGNAL")
        direction = "INOUT" if use != "SIGNAL" else directions[net]
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
                  "      LAYER met5 ;",
                  f"        RECT {x - COLUMN / 2:.3f} {bottom:.3f} {x + COLUMN / 2:.3f} {bottom + PIN_LENGTH:.3f} ;",
                  "    END", f"  END {net}"]
    lines += ["  OBS"]
    for layer in used:
        name = LEF_LAYERS[layer]
        low = bottom + PIN_LENGTH if name == "met5" else y0
        lines += [f"    LAYER {name} ;", f"      RECT {x0:.3f} {low:.3f} {x1:.3f} {y1:.3f} ;"]
    lines += ["  END", "END core", "END LIBRARY", ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    print(f"core.py: wrote {path}, {width:.1f} x {height:.1f} um", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(GDS / "core.gds"))
    parser.add_argument("--lef", default=str(ROOT / "build" / "lef" / "core.lef"))
    args = parser.parse_args()
    core, pins, bottom = build()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    core.library.write_gds(out)
    (x0, y0), (x1, y1) = core.cell.bounding_box()
    print(f"core.py: wrote {out}, {x1 - x0:.1f} x {y1 - y0:.1f} um", flush=True)
    write_lef(core, pins, bottom, args.lef)


if __name__ == "__main__":
    main()
