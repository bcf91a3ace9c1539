"""OTA noise, output pole and nulling zero"""

import math
import re
import sys
from pathlib import Path

import numpy as np

from waves import WaveError, figure, run_folder

ROOT = Path(__file__).resolve().parents[2]
OSR = 128
FLICKER_BAND = (4.0, 1e3)
FLICKER_REFERENCE_HZ = 10.0
FLOOR_HZ = 200e3
REFERENCE_SIDES_UM = (10.0, 20.0)

# Summing-node switches and wiring beyond the input pair's gate
SWITCH_ALLOWANCE = 30e-15

MIM = "sky130_fd_pr__cap_mim_m3_1"


def read_values(path, names):
    """Scalars that the deck echoed as 'name = value'."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^(\w+) = (\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise WaveError(f"{path}: {match.group(1)} is not a number: {match.group(2)}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise WaveError(f"{path}: no value for {', '.join(missing)}")
    return values


def read_columns(path, count):
    """Frequency and count further columns of an ngspice wrdata file with a header."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    rows = path.read_text().splitlines()[1:]
    try:
        data = np.array([[float(field) for field in row.split()] for row in rows if row.strip()])
    except ValueError as error:
        raise WaveError(f"{path.name}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] != 1 + count:
        raise WaveError(f"{path.name}: expected frequency and {count} columns")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path.name}: values that are not finite")
    return data[:, 0], [data[:, 1 + k] for k in range(count)]


def mim_model(small, large, sides=REFERENCE_SIDES_UM):
    """Area capacitance (F/um2) and width offset (um) from two square MIMs, C = ca (w + dw)(l + dw)."""
    if small <= 0 or large <= small:
        raise WaveError("reference MIMs out of order")
    ratio = math.sqrt(large / small)
    offset = (sides[1] - ratio * sides[0]) / (ratio - 1)
    return small / (sides[0] + offset) ** 2, offset


def subcircuit_lines(text, subcircuit):
    """(words, line) of every line inside one subcircuit of a netlist, with $ comments dropped."""
    found, inside, seen = [], False, False
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subcircuit
            seen = seen or inside
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            found.append((words, line))
    if not seen:
        raise WaveError(f"no subcircuit {subcircuit}")
    return found


def capacitors(text, subcircuit):
    """(node, node, w, l, count) of every MIM in one subcircuit of a netlist.

    count is the instance's m, which the merged extractions give a group of parallel units.
    """
    found = []
    for words, line in subcircuit_lines(text, subcircuit):
        if MIM in words:
            sizes = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
            try:
                count = float(sizes.get("m", "1"))
                found.append((words[1], words[2], float(sizes["w"]), float(sizes["l"]), count))
            except (KeyError, ValueError, IndexError):
                raise WaveError(f"{subcircuit}: MIM without w and l: {line.strip()}") from None
            if count < 1 or count != int(count):
                raise WaveError(f"{subcircuit}: MIM with a count that is not a whole number: {line.strip()}")
    return found


def between(found, first, second, model):
    """Total MIM capacitance between two nets, in either orientation."""
    area, offset = model
    total = sum(count * area * (w + offset) * (l + offset)
                for a, b, w, l, count in found if {a, b} == {first, second})
    if total <= 0:
        raise WaveError(f"no MIM between {first} and {second}")
    return total


def series(first, second):
    return first * second / (first + second)


def unity_gain_frequency(frequency, gain):
    """Frequency where |gain| first falls through 1, interpolated on log axes."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise WaveError("gain is below 1 at the lowest frequency")
    falls = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if falls.size == 0:
        raise WaveError("gain never falls through 1")
    k = falls[0]
    share = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    return math.exp(math.log(frequency[k]) + share * (math.log(frequency[k + 1]) - math.log(frequency[k])))


def noise_parts(frequency, density, unity_gain, beta, noise_gain, osr=OSR):
    """In-band flicker and folded thermal noise (V rms) and the thermal floor (V/rtHz).

    The floor is the density at FLOOR_HZ less the flicker extrapolated from FLICKER_REFERENCE_HZ as 1/f.
    Flicker is the density above that floor, integrated over FLICKER_BAND. Thermal noise folds into the
    band from the closed-loop noise bandwidth pi/2 beta GBW, and 1/OSR of it stays there.
    """
    if not frequency[0] <= FLICKER_BAND[0] or not frequency[-1] >= FLOOR_HZ:
        raise WaveError("noise sweep does not cover the band and the floor")
    power = density ** 2
    flicker_coefficient = np.interp(FLICKER_REFERENCE_HZ, frequency, power) * FLICKER_REFERENCE_HZ
    floor = np.interp(FLOOR_HZ, frequency, power) - flicker_coefficient / FLOOR_HZ
    if floor <= 0:
        raise WaveError("no thermal floor under the flicker")
    grid = np.geomspace(FLICKER_BAND[0], FLICKER_BAND[1], 400)
    excess = np.maximum(np.interp(grid, frequency, power) - floor, 0.0)
    flicker = math.sqrt(np.trapezoid(excess, grid)) * noise_gain
    thermal = math.sqrt(floor * math.pi / 2 * beta * unity_gain / osr) * noise_gain
    return flicker, thermal, math.sqrt(floor)


def pole_zero(gm6, gds8, cc, load):
    """Output pole gm6/CL and nulling zero 1/(Cc (Rz - 1/gm6)), in Hz; a negative zero lies in the right half-plane."""
    if min(gm6, gds8, cc, load) <= 0:
        raise WaveError("operating point values must be positive")
    rz = 1 / gds8
    pole = gm6 / (2 * math.pi * load)
    zero = 1 / (2 * math.pi * cc * (rz - 1 / gm6))
    return pole, zero


def ota_loads(model, cgg):
    """Per OTA: summing-node capacitance, feedback factor in ph2, noise gain, and the load in each phase."""
    int1 = capacitors((ROOT / "design" / "int1.spice").read_text(), "int1")
    int2 = capacitors((ROOT / "design" / "int2.spice").read_text(), "int2")
    cs1 = between(int1, "tp", "d1p", model)
    ci1 = between(int1, "s1p", "f1p", model)
    cm1 = between(int1, "o1p", "c1", model)
    cw1 = between(int1, "wtp", "wbp", model)
    ce1 = between(int1, "eqp", "vssa", model)
    cs2a = between(int2, "tp", "dap", model)
    cs2b = between(int2, "tp", "d2p", model)
    ci2 = between(int2, "s2p", "f2p", model)
    cm2 = between(int2, "o2p", "c2", model)
    cw2 = between(int2, "wtp", "wbp", model)
    ce2 = between(int2, "eqp", "vssa", model)
    cp1 = cgg["ota1"] + SWITCH_ALLOWANCE
    cp2 = cgg["ota2"] + SWITCH_ALLOWANCE
    return {
        "ota1": {"cp": cp1, "beta": ci1 / (ci1 + cs1 + cp1), "noise_gain": (cs1 + cp1) / cs1,
                 "ph1": series(ci1, cp1) + cs2a + ce1 + cm1, "ph2": series(ci1, cs1 + cp1) + cm1 + cw1},
        "ota2": {"cp": cp2, "beta": ci2 / (ci2 + cs2a + cs2b + cp2), "noise_gain": (cs2a + cs2b + cp2) / (cs2a + cs2b),
                 "ph1": series(ci2, cp2) + ce2 + cm2, "ph2": series(ci2, cs2a + cs2b + cp2) + cm2 + cw2},
    }


def measure(folder):
    """Per OTA: loads, unity-gain frequency, noise parts and operating point, from a run of the noise deck."""
    names = [f"ota{k}_{name}" for k in (1, 2) for name in ("gm6", "gds8", "i6", "cgg_pair", "cc", "m8_gate", "va")]
    values = read_values(folder / "run.log", names + ["mim_small", "mim_large"])
    model = mim_model(values["mim_small"], values["mim_large"])
    loads = ota_loads(model, {ota: values[f"{ota}_cgg_pair"] for ota in ("ota1", "ota2")})
    frequency, gains = read_columns(folder / "noise_gain.txt", 4)
    results = {}
    for number, ota in ((1, "ota1"), (2, "ota2")):
        load = loads[ota]
        gain = gains[2 * number - 2] + 1j * gains[2 * number - 1]
        unity_gain = unity_gain_frequency(frequency, gain)
        noise_frequency, (density,) = read_columns(folder / f"noise_{ota}.txt", 1)
        flicker, thermal, floor = noise_parts(noise_frequency, density, unity_gain, load["beta"], load["noise_gain"])
        results[ota] = {"load": load, "unity_gain": unity_gain, "flicker": flicker, "thermal": thermal,
                        "floor": floor, **{name: values[f"{ota}_{name}"] for name in
                                           ("gm6", "gds8", "i6", "cgg_pair", "cc", "m8_gate", "va")}}
    return results, model


def main():
    results, _ = measure(run_folder())
    for ota, result in results.items():
        load = result["load"]
        print(f"{ota}: Cp {load['cp'] * 1e15:.1f} fF, beta {load['beta']:.3f}, noise gain {load['noise_gain']:.3f}", flush=True)
        figure(f"{ota}_gbw_mhz", result["unity_gain"] / 1e6)
        figure(f"{ota}_floor_nv", result["floor"] * 1e9)
        figure(f"{ota}_flicker_uv", result["flicker"] * 1e6)
        figure(f"{ota}_thermal_uv", result["thermal"] * 1e6)
        figure(f"{ota}_i6_ua", result["i6"] * 1e6)
        figure(f"{ota}_m8_gate_v", result["m8_gate"])
        figure(f"{ota}_va_v", result["va"])
        figure(f"{ota}_gm6_rz", result["gm6"] / result["gds8"])
        for phase in (1, 2):
            pole, zero = pole_zero(result["gm6"], result["gds8"], result["cc"], load[f"ph{phase}"])
            print(f"{ota} ph{phase}: load {load[f'ph{phase}'] * 1e12:.3f} pF", flush=True)
            figure(f"{ota}_pole_ph{phase}_mhz", pole / 1e6)
            figure(f"{ota}_zero_ph{phase}_mhz", zero / 1e6)
            figure(f"{ota}_zero_pole_ph{phase}", zero / pole)

if __name__ == "__main__":
    try:
        main()
    except WaveError as error:
        sys.exit(f"noise: {error}")
