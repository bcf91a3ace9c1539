#!/usr/bin/env python3
"""Clock generator sizing from the gm/ID tables"""

import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "sizing"

# Corners: table name, supply
CORNERS = {"tt": 1.8, "ss_cold": 1.7, "ss_hot": 1.7, "ff_hot": 1.9}
TABLE_VDS = 0.6
TABLE_VGS_MAX = 1.8

# Loads and targets
LOAD_PHASE = 100e-15          # switch gates and wiring on each phase
EDGE_TARGET = 2e-9            # 10-90 % on the phase outputs, worst corner
DELAY_PHASE_TARGET = 4e-9     # ph falling to phd falling, typical: a few ns for bottom-plate sampling
NONOVERLAP_TARGET = 20e-9     # phd falling to the other phase rising, typical
MIM_DENSITY = 2e-15           # F per um2
MIM_SIDE_MIN = 2.0            # um

# Drains, Miller charge and wiring on each slow node beyond the gates it drives
SLOW_NODE_EXTRA = 5e-15

# Devices (um). Every PFET is at least 0.5 um long, because the 0.15 um pfet_01v8 leaks about a
# million times more at ff_hot and the outputs sit low in power-down.
PFET_LENGTH = 0.5
DRIVER = {"wn": 0.5, "wp": 4.0}
SLOW = {
    # name: device, width, length, what it drives
    "late1b": ("pfet_01v8", 0.42, 2.0),    # pulls up; ph1d = nand(start1b, late1b) falls
    "late2": ("nfet_01v8", 0.42, 4.0),     # pulls down; ph2db = nor(start2, late2) rises
    "busy1": ("nfet_01v8", 0.42, 8.0),     # pulls down; start2 = nor(clk, enb, busy1) rises
    "free1": ("pfet_01v8", 0.42, 8.0),     # pulls up; start1b = nand(clk, en, free1) falls
}

# Gates each slow node drives: (NFET width, NFET length, PFET width, PFET length)
SLOW_GATES = {
    "late1b": (1.0, 0.15, 4.0, PFET_LENGTH),
    "late2": (0.5, 0.15, 10.0, PFET_LENGTH),
    "busy1": (0.42, 0.15, 3.0, PFET_LENGTH),
    "free1": (1.0, 0.15, 1.5, PFET_LENGTH),
}

# Trip of the gate each slow node drives: NFET width and stack, PFET width and stack
TRIPS = {
    "late1b": (1.0, 2, 4.0, 1),
    "late2": (0.5, 1, 10.0, 2),
    "busy1": (0.42, 1, 3.0, 3),
    "free1": (1.0, 3, 1.5, 1),
}

# Measured over estimated delay of each stage, from a tt run of clkgen alone with 100 fF on each phase.
# The square law misses the narrow long devices and the stacked gates' trip points; busy1 drives a
# three-high PFET stack and reads 1.9 times its estimate.
CALIBRATION = {"late1b": 0.89, "late2": 1.23, "busy1": 1.87, "free1": 1.04}


def read_tables():
    tables = {}
    for corner in CORNERS:
        path = TABLES / f"gmid_{corner}.csv"
        if not path.exists():
            sys.exit(f"missing {path.relative_to(ROOT)}: run python3 sizing/characterize.py")
        table = {}
        with path.open() as handle:
            for row in csv.DictReader(handle):
                key = (row["device"], float(row["l_um"]))
                table.setdefault(key, []).append((float(row["vgs"]), float(row["id_per_w"]), float(row["vth"])))
        tables[corner] = table
        print(f"read {path.relative_to(ROOT)}", flush=True)
    return tables


def lookup(table, device, length, vgs):
    """Current per width and threshold at |VGS|, linear between points; clamped at the table's end (1.8 V)."""
    points = table[(device, length)]
    vgs = min(vgs, TABLE_VGS_MAX)
    if vgs <= points[0][0]:
        return points[0][1], points[0][2]
    for (v0, i0, t0), (v1, i1, t1) in zip(points, points[1:]):
        if v0 <= vgs <= v1:
            share = (vgs - v0) / (v1 - v0) if v1 > v0 else 0.0
            return i0 + share * (i1 - i0), t0 + share * (t1 - t0)
    return points[-1][1], points[-1][2]


def leakage(table, device, length):
    """Off current per width at VGS = 0 and VDS = 0.6 V."""
    return lookup(table, device, length, 0.0)[0]


def gate_capacitance(width, length):
    # Thin-oxide gate about 8.5 fF/um2, plus overlap
    return width * length * 8.5e-15 + 2 * width * 0.25e-15


def trip_point(table, vdd, wn, n_stack, wp, p_stack):
    """Input level where the gate's NFET path and PFET path carry equal current."""
    level = vdd / 2
    for step in range(1, 400):
        level = step * vdd / 400
        pull_down = lookup(table, "nfet_01v8", 0.15, level)[0] * wn / n_stack
        pull_up = lookup(table, "pfet_01v8", PFET_LENGTH, vdd - level)[0] * wp / p_stack
        if pull_down >= pull_up:
            break
    return level


def slow_time(table, vdd, name, capacitance):
    """Long device moving its node from one rail to the next gate's trip point, uncalibrated.

    Square law fitted to the table at VDS = 0.6 V, integrated over the swing.
    """
    device, width, length = SLOW[name]
    current, vth = lookup(table, device, length, vdd)
    overdrive = max(vdd - vth, 0.05)
    at_table = overdrive * TABLE_VDS - TABLE_VDS ** 2 / 2 if TABLE_VDS < overdrive else overdrive ** 2 / 2
    gain = current * width / at_table
    trip = trip_point(table, vdd, *TRIPS[name])
    # An NFET falls from vdd to the trip; a PFET rises from 0 to it
    swing = vdd - trip if device.startswith("n") else trip
    steps = 200
    total = 0.0
    for k in range(steps):
        across = vdd - (k + 0.5) * swing / steps
        law = overdrive * across - across ** 2 / 2 if across < overdrive else overdrive ** 2 / 2
        total += swing / steps / (gain * law)
    return capacitance * total


def node_capacitance(name, mim):
    wn, ln, wp, lp = SLOW_GATES[name]
    return gate_capacitance(wn, ln) + gate_capacitance(wp, lp) + SLOW_NODE_EXTRA + mim


def stage_delay(table, vdd, load, wn, wp):
    """Short-channel inverter, 50 % delay: half the swing at the table's current."""
    current_n = lookup(table, "nfet_01v8", 0.15, vdd)[0] * wn
    current_p = lookup(table, "pfet_01v8", PFET_LENGTH, vdd)[0] * wp
    return load * vdd / 2 / min(current_n, current_p), current_n, current_p


def mim_side(capacitance):
    mim = max(capacitance, MIM_DENSITY * MIM_SIDE_MIN ** 2)
    return round((mim / MIM_DENSITY) ** 0.5 * 4) / 4


def main():
    tables = read_tables()
    typical = tables["tt"]
    vdd = CORNERS["tt"]

    # Compare PFET leakage at ff_hot
    for length in (0.15, PFET_LENGTH):
        print(f"pfet_01v8 L = {length} um off at ff_hot: {leakage(tables['ff_hot'], 'pfet_01v8', length) * 1e9:.3g} nA/um", flush=True)

    # Check the two phase delays at tt, which have no MIM
    for name in ("late1b", "late2"):
        delay = CALIBRATION[name] * slow_time(typical, vdd, name, node_capacitance(name, 0.0))
        print(f"{name}: ph to phd {delay * 1e9:.1f} ns at tt, target {DELAY_PHASE_TARGET * 1e9:.0f} ns", flush=True)

    # Size the two hold MIMs at tt: the hold, one gate and a driver make the non-overlap
    fixed = 2 * stage_delay(typical, vdd, LOAD_PHASE, DRIVER["wn"], DRIVER["wp"])[0]
    sides = {}
    for name in ("busy1", "free1"):
        per_farad = slow_time(typical, vdd, name, 1.0)
        total = (NONOVERLAP_TARGET / CALIBRATION[name] - fixed) / per_farad
        sides[name] = mim_side(total - node_capacitance(name, 0.0))
        print(f"{name}: node {total * 1e15:.0f} fF, MIM {sides[name]} x {sides[name]} um "
              f"({MIM_DENSITY * sides[name] ** 2 * 1e15:.0f} fF)", flush=True)

    # Report every corner
    print(f"{'corner':8s} {'edge ns':>8s} {'ph1-ph1d':>9s} {'ph2-ph2d':>9s} {'gap 1-2':>8s} {'gap 2-1':>8s}")
    for corner, supply in CORNERS.items():
        table = tables[corner]
        edge_delay, current_n, current_p = stage_delay(table, supply, LOAD_PHASE + 5e-15, DRIVER["wn"], DRIVER["wp"])
        edge = (LOAD_PHASE + 5e-15) * 0.8 * supply / min(current_n, current_p)
        delay1 = CALIBRATION["late1b"] * slow_time(table, supply, "late1b", node_capacitance("late1b", 0.0))
        delay2 = CALIBRATION["late2"] * slow_time(table, supply, "late2", node_capacitance("late2", 0.0))
        gaps = {}
        for name in ("busy1", "free1"):
            mim = MIM_DENSITY * sides[name] ** 2
            slow = slow_time(table, supply, name, node_capacitance(name, mim))
            gaps[name] = CALIBRATION[name] * (slow + 2 * edge_delay)
        print(f"{corner:8s} {edge * 1e9:8.2f} {delay1 * 1e9:9.1f} {delay2 * 1e9:9.1f} "
              f"{gaps['busy1'] * 1e9:8.1f} {gaps['free1'] * 1e9:8.1f}", flush=True)
        if edge > EDGE_TARGET:
            print(f"  edge at {corner} exceeds {EDGE_TARGET * 1e9:.0f} ns", flush=True)


if __name__ == "__main__":
    main()
