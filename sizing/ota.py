#!/usr/bin/env python3
"""Sizes of the two Miller OTAs and their Rz replicas"""

import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "sizing"
CORNERS = {"tt": 1.8, "ss_cold": 1.7, "ss_hot": 1.7, "ff_hot": 1.9}

# Per OTA: currents (A), device W and L (um), capacitors (F)
OTAS = {
    "ota1": {"tail": 2.4e-6, "i6": 2.5e-6, "i10": 0.25e-6, "input": (12.0, 1), "m6": (14.2, 1),
             "m10": (2.0, 1), "m8": (14.6, 1), "cc": 1.5e-12, "cl": 1.0e-12},
    "ota2": {"tail": 0.6e-6, "i6": 0.64e-6, "i10": 0.25e-6, "input": (3.0, 1), "m6": (5.52, 1),
             "m10": (2.0, 1), "m8": (1.24, 1), "cc": 0.35e-12, "cl": 0.55e-12},
}


def load(corner):
    path = TABLES / f"gmid_{corner}.csv"
    if not path.is_file():
        sys.exit(f"ota: {path} is missing; run `make tables` first")
    table = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            key = (row["device"], float(row["l_um"]))
            table.setdefault(key, []).append({name: float(row[name]) for name in row if name != "device"})
    return table


def at_density(table, device, length, density):
    """Interpolate a row of the table at a current density (A/um)."""
    rows = sorted(table[(device, length)], key=lambda row: row["id_per_w"])
    for low, high in zip(rows, rows[1:]):
        if low["id_per_w"] <= density <= high["id_per_w"]:
            share = (math.log(density) - math.log(low["id_per_w"])) / (math.log(high["id_per_w"]) - math.log(low["id_per_w"]))
            return {name: low[name] + share * (high[name] - low[name]) for name in low}
    sys.exit(f"ota: density {density:.3g} A/um outside the {device} L {length} table")


def size(name, ota, corner, supply):
    table = load(corner)
    width, length = ota["input"]
    pair = at_density(table, "nfet_01v8_lvt", length, ota["tail"] / 2 / width)
    gm1 = pair["gm_id"] * ota["tail"] / 2
    width6, length6 = ota["m6"]
    second = at_density(table, "pfet_01v8_lvt", length6, ota["i6"] / width6)
    gm6 = second["gm_id"] * ota["i6"]
    width10, length10 = ota["m10"]
    replica = at_density(table, "pfet_01v8_lvt", length10, ota["i10"] / width10)

    # Target Rz puts the zero on the output pole
    rz_target = (ota["cc"] + ota["cl"]) / (gm6 * ota["cc"])

    # Estimate S8 from M10's overdrive: square law above threshold, current density below it
    # M10 runs in moderate inversion, where this is off by up to 2x; the drawn S8 is trimmed with the replica bench.
    overdrive = max(replica["vgs"] - replica["vth"], 2 * 0.026 * 1.3)
    kp = 2 * ota["i10"] / (width10 / length10 * overdrive ** 2)
    s8 = 1 / (kp * overdrive * rz_target)

    # Headroom of the replica stack
    va = supply - second["vgs"]
    m8_gate = va - replica["vgs"]
    gbw = gm1 / (2 * math.pi * ota["cc"])
    pole = gm6 / (2 * math.pi * ota["cl"])
    print(f"{name} {corner:8s} gm1 {gm1 * 1e6:5.2f} uS  GBW {gbw / 1e6:4.2f} MHz  gm6 {gm6 * 1e6:5.1f} uS  "
          f"p2 {pole / 1e6:4.2f} MHz  Rz {rz_target / 1e3:5.0f} kOhm  W8/L8 {s8:4.2f} (drawn {ota['m8'][0] / ota['m8'][1]:.2f})  "
          f"V_A {va:.2f} V  M8 gate {m8_gate:.2f} V", flush=True)


def main():
    for name, ota in OTAS.items():
        for corner, supply in CORNERS.items():
            size(name, ota, corner, supply)


if __name__ == "__main__":
    main()
