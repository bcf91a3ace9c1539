"""Model bench: the loop model on this corner's block runs"""

import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches" / "post"), str(ROOT)]

from amplifier import coupling, dc_gain, high_time, worst_slew  # noqa: E402
from noise import between, capacitors, measure, read_columns, read_values, series, unity_gain_frequency  # noqa: E402
from waves import WaveError, figure, read  # noqa: E402

from model import measure as loop_measure  # noqa: E402
from model import parameters as loop_parameters  # noqa: E402

CLOCK_HZ = 256e3
BAND_HZ = 1e3
VREF_DIFF = 0.8
FULL_SCALE_DIFF = 0.8
INPUT_DIFF = 0.4
STEP1_OUTPUT = 0.4
STEP2_OUTPUT = 0.5
STEP_TIMES = (2e-6, 12e-6)
STEP_SETTLE = 4e-6
LOOP_SEED = 1
CM_TOLERANCE = 0.02

# ngspice start-up lines, as every bench of the project runs with them
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise WaveError(f"{', '.join(missing)} not set")
    values = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise WaveError(f"{name}: no such file {values[name]}")
    return values


def subcircuit(text, name, done=None):
    """The .subckt block of name, with every subcircuit that it places from the same text ahead of it."""
    done = set() if done is None else done
    blocks = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            blocks[current] = []
        if current is not None:
            blocks[current].append(line)
        if words and words[0].lower() == ".ends":
            current = None
    if name not in blocks:
        raise WaveError(f"no subcircuit {name}")
    done.add(name)
    parts = []
    for line in blocks[name][1:]:
        words = line.split("$")[0].split()
        if words and words[0][0] in "xX":
            placed = [word for word in words[1:] if "=" not in word][-1]
            if placed in blocks and placed not in done:
                parts.append(subcircuit(text, placed, done))
    parts.append("\n".join(blocks[name]))
    return "\n".join(parts)


def flatten(path, seen=()):
    """A deck's text with every .include resolved, relative to its own folder or the project."""
    path = Path(path)
    if path in seen:
        raise WaveError(f"{path}: includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\.include\s+(\S+)", line, re.IGNORECASE)
        if not match:
            lines.append(line.replace("$ROOT", str(ROOT)))
            continue
        name = match.group(1).strip("\"'")
        target = next((place for place in (path.parent / name, ROOT / name) if place.is_file()), None)
        if target is None:
            raise WaveError(f"{path}: cannot find {name}")
        lines.append(flatten(target, (*seen, path)))
    return "\n".join(lines)


def simulate(folder, title, body):
    """Write a deck into its own folder and run ngspice there; a failed run raises."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "run.sp"
    deck.write_text(f"{title}\n{body}\n")
    started = time.monotonic()
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise WaveError(f"{folder.name}: ngspice exited with {result.returncode}")
    errors = [line for line in text.splitlines() if re.match(r"^\s*(error|fatal)", line, re.IGNORECASE)]
    if errors:
        raise WaveError(f"{folder.name}: {errors[0].strip()}")
    print(f"ngspice: the {folder.name} deck ran in {time.monotonic() - started:.0f} s", flush=True)


def ota_cells(header):
    """Header, ibias from this corner's netlist, and ota1 and ota2 from their own schematic files."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    parts = [f".include {header}", subcircuit(netlist, "ibias")]
    for ota, cell in (("ota1", "int1"), ("ota2", "int2")):
        parts.append(subcircuit((ROOT / "design" / f"{cell}.spice").read_text(), ota))
    return "\n".join(parts)


def deck_body(path):
    """A bench deck without its title and without its includes of the design's files."""
    lines = Path(path).read_text().splitlines()[1:]
    return "\n".join(line for line in lines if not re.match(r"^\.include\s+design/", line, re.IGNORECASE))


def drawn_capacitors(mim, noise_results):
    """Capacitors of both integrators from this corner's netlist, and each OTA's output load in ph2."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    int1, int2 = capacitors(text, "int1"), capacitors(text, "int2")
    values = {
        "cs1": between(int1, "tp", "d1p", mim),
        "ci1": between(int1, "s1p", "f1p", mim) + coupling(text, "int1", "s1p").get("f1p", 0.0),
        "cp1": noise_results["ota1"]["load"]["cp"],
        "cl1": between(int1, "o1p", "c1", mim) + between(int1, "wtp", "wbp", mim),
        "cs2a": between(int2, "tp", "dap", mim),
        "cs2b": between(int2, "tp", "d2p", mim),
        "ci2": between(int2, "s2p", "f2p", mim) + coupling(text, "int2", "s2p").get("f2p", 0.0),
        "cp2": noise_results["ota2"]["load"]["cp"],
        "cl2": between(int2, "o2p", "c2", mim) + between(int2, "wtp", "wbp", mim),
    }
    return values


def amplifiers(folder, cells, caps):
    """DC gain, unity-gain frequency and slew rate of each OTA, loaded as in ph2."""
    cs2 = caps["cs2a"] + caps["cs2b"]
    params = {"cs1": caps["cs1"], "ci1": caps["ci1"], "cp1": caps["cp1"], "cl1": caps["cl1"],
              "cs2": cs2, "ci2": caps["ci2"], "cp2": caps["cp2"], "cl2": caps["cl2"],
              "load1": series(caps["ci1"], caps["cs1"] + caps["cp1"]) + caps["cl1"],
              "load2": series(caps["ci2"], cs2 + caps["cp2"]) + caps["cl2"],
              "step1_diff": STEP1_OUTPUT * caps["ci1"] / caps["cs1"],
              "step2_diff": STEP2_OUTPUT * caps["ci2"] / cs2}
    lines = "\n".join(f".param {name}={value:.6g}" for name, value in params.items())
    simulate(folder, "Iglarn OTA gain, unity-gain frequency and slew for the model",
             f"{cells}\n{lines}\n{deck_body(ROOT / 'benches' / 'model_ota.sp')}")
    operating = read_values(folder / "run.log", ["ota1_output_cm", "ota2_output_cm"])
    frequency, gains = read_columns(folder / "model_gain.txt", 4)
    steps = read(folder / "model_slew.txt", ["out1", "out2"])
    results = {}
    for number in (1, 2):
        ota = f"ota{number}"
        if abs(operating[f"{ota}_output_cm"] - 0.9) > CM_TOLERANCE:
            raise WaveError(f"{ota}: output common mode {operating[f'{ota}_output_cm']:.3f} V is off vcm")
        gain = gains[2 * number - 2] + 1j * gains[2 * number - 1]
        results[ota] = {
            "dc_gain": dc_gain(frequency, gain),
            "gbw_hz": unity_gain_frequency(frequency, gain),
            "slew_v_per_s": worst_slew(steps["time"], steps[f"out{number}"], STEP_TIMES, STEP_SETTLE),
        }
    return results


def phase_two_width(folder, header):
    """ph2's width from a few cycles of this corner's clock generator, each phase on 100 fF."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    simulate(folder, "Iglarn clock phases for the model",
             f".include {header}\n{subcircuit(netlist, 'clkgen')}\n{deck_body(ROOT / 'benches' / 'model_clock.sp')}")
    waves = read(folder / "model_clock.txt", ["ph2"])
    return high_time(waves["time"], waves["ph2"], 0.5 * float(waves["ph2"].max()))


def loop_at_corner(folder, header, ph2_width):
    """Measure both OTAs and read the drawn capacitors at this corner, and write the model's parameters."""
    values = environment()
    cells = ota_cells(header)

    # Measure each OTA's noise as the noise bench does
    print("model: OTA noise", flush=True)
    simulate(folder / "noise", "Iglarn OTA noise for the model", f"{cells}\n{deck_body(ROOT / 'benches' / 'noise.sp')}")
    noise_results, mim = measure(folder / "noise")
    caps = drawn_capacitors(mim, noise_results)
    for name, value in caps.items():
        figure(f"{name}_ff", value * 1e15)

    # Measure gain, GBW and slew
    print("model: OTA gain, GBW and slew", flush=True)
    amplifier = amplifiers(folder / "amplifier", cells, caps)
    figure("ph2_width_us", ph2_width * 1e6)

    # Write the model's parameters
    parameters = {
        "clock_hz": CLOCK_HZ, "band_hz": BAND_HZ, "vref_diff": VREF_DIFF, "full_scale_diff": FULL_SCALE_DIFF,
        "temperature_c": float(values["SIGNOFF_TEMP"]), "nonoverlap_s": 0.5 / CLOCK_HZ - ph2_width,
        "int1": {"cs": caps["cs1"], "ci": caps["ci1"], "cp": caps["cp1"]},
        "int2": {"cs_a": caps["cs2a"], "cs_b": caps["cs2b"], "ci": caps["ci2"], "cp": caps["cp2"]},
    }
    for ota in ("ota1", "ota2"):
        parameters[ota] = {**amplifier[ota], "thermal_v": noise_results[ota]["thermal"],
                           "flicker_v": noise_results[ota]["flicker"]}
        figure(f"{ota}_dc_gain_db", 20 * math.log10(amplifier[ota]["dc_gain"]))
        figure(f"{ota}_gbw_mhz", amplifier[ota]["gbw_hz"] / 1e6)
        figure(f"{ota}_slew_v_per_us", amplifier[ota]["slew_v_per_s"] / 1e6)
        figure(f"{ota}_thermal_uv", noise_results[ota]["thermal"] * 1e6)
        figure(f"{ota}_flicker_uv", noise_results[ota]["flicker"] * 1e6)
    path = folder / "model_parameters.json"
    path.write_text(json.dumps(parameters, indent=2) + "\n")
    return loop_parameters.load(path)


def main():
    folder = Path(environment()["SIGNOFF_DIR"])
    header = environment()["SIGNOFF_HEADER"]

    # Time phase 2 on the clock generator alone
    print("model: clock phases", flush=True)
    ph2_width = phase_two_width(folder / "clock", header)
    loop = loop_at_corner(folder, header, ph2_width)

    # Run the model
    # The noise in the model is an estimate from .noise: ngspice's devices are silent in transient.
    print("model: loop model, -6 dBFS over 2^16 samples (OTA noise estimated from .noise)", flush=True)
    figure("sndr_db", loop_measure.sndr_db(loop, LOOP_SEED))


if __name__ == "__main__":
    try:
        main()
    except (WaveError, loop_parameters.ParameterError) as error:
        sys.exit(f"model: {error}")
