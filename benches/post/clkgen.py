"""Clock generator timing gaps and power-down levels

Reads clkgen.txt (clk, en, vdda and the nine phase outputs) from the run folder. Each clock cycle
while en is high has a ph1 half, from clk rising to clk falling, and a ph2 half, from clk falling
to the next rise; en falling starts one more ph2 half that ends in power-down. Edges are read at
half rail. In each ph1 half ph2 and ph2d fall, phc pulses once and ph1 and ph1d rise; in each ph2
half ph1 and ph1d fall and ph2 and ph2d rise. The ph2 half in which en falls ends there, and the
half cycle after en falls is a ph1 half. The gaps are ph1d falling to ph2 rising, ph2d falling to ph1 rising, and phc falling to ph1
rising. Anywhere in the record, ph1 or ph1d high together with ph2, ph2d or phc high is an overlap. From one clock period after en falls to the end, ph1 and ph1d must
stay high and ph2, ph2d and phc low, each complement opposite its phase.
"""

import sys

import numpy as np

from waves import WaveError, crossings, figure, read, run_folder

PERIOD = 1 / 256e3
LEVEL_MARGIN = 0.1        # of the rail: a held level stays this close to its rail
PHASES = ["ph1", "ph1d", "ph2", "ph2d", "phc"]
COMPLEMENTS = {"ph1b": "ph1", "ph1db": "ph1d", "ph2b": "ph2", "ph2db": "ph2d"}
COLUMNS = ["clk", "en", "vdda"] + PHASES + list(COMPLEMENTS)


def edges(time, signal, level, start, end, rising):
    """Crossings of level in one direction within [start, end)"""
    found = crossings(time, signal, level, rising)
    return found[(found >= start) & (found < end)]


def one_edge(time, waves, name, level, start, end, rising, notes):
    """The single edge of a phase in a half cycle, or None with a note"""
    found = edges(time, waves[name], level, start, end, rising)
    if found.size != 1:
        notes.append(f"{name} {'rises' if rising else 'falls'} {found.size} times between "
                     f"{start * 1e6:.3f} and {end * 1e6:.3f} us")
        return None
    return float(found[0])


def overlap_spans(time, high_a, high_b):
    """Time in which both conditions hold"""
    both = high_a & high_b
    return float(np.sum(np.diff(time)[both[:-1] & both[1:]]))


def measure(waves):
    """Figures and faults of one record: (dict of figures, list of notes)"""
    time = waves["time"]
    rail = float(np.median(waves["vdda"]))
    if rail <= 0:
        raise WaveError("vdda is not above zero")
    level = rail / 2
    notes = []

    # Find the halves from the clock and en
    en_falls = crossings(time, waves["en"], level, rising=False)
    if en_falls.size != 1:
        raise WaveError(f"en falls {en_falls.size} times; the bench lets it fall once")
    en_fall = float(en_falls[0])
    clk_rises = crossings(time, waves["clk"], level, rising=True)
    clk_falls = crossings(time, waves["clk"], level, rising=False)
    halves = []
    for rise in clk_rises[clk_rises < en_fall]:
        after = clk_falls[clk_falls > rise]
        if not after.size or after[0] >= en_fall:
            raise WaveError("en falls in a ph1 half; the bench lets it fall in ph2")
        halves.append(("ph1", rise, float(after[0])))
        later = clk_rises[clk_rises > after[0]]
        halves.append(("ph2", float(after[0]), min(float(later[0]) if later.size else time[-1], en_fall)))
    if not any(kind == "ph1" for kind, *_ in halves) or not any(kind == "ph2" for kind, *_ in halves):
        raise WaveError("no whole clock cycle before en falls")
    if en_fall + PERIOD > time[-1]:
        raise WaveError("the record ends less than a clock period after en falls")
    halves.append(("ph1", en_fall, en_fall + PERIOD / 2))

    # Read each half's edges and gaps
    gaps = {"ph1d_ph2": [], "ph2d_ph1": [], "phc_ph1": []}
    for kind, start, end in halves:
        if kind == "ph2":
            ph1d_fall = one_edge(time, waves, "ph1d", level, start, end, False, notes)
            one_edge(time, waves, "ph1", level, start, end, False, notes)
            one_edge(time, waves, "ph2d", level, start, end, True, notes)
            ph2_rise = one_edge(time, waves, "ph2", level, start, end, True, notes)
            if None not in (ph1d_fall, ph2_rise):
                gaps["ph1d_ph2"].append(ph2_rise - ph1d_fall)
            continue
        ph2d_fall = one_edge(time, waves, "ph2d", level, start, end, False, notes)
        one_edge(time, waves, "ph2", level, start, end, False, notes)
        phc_fall = one_edge(time, waves, "phc", level, start, end, False, notes)
        one_edge(time, waves, "phc", level, start, end, True, notes)
        one_edge(time, waves, "ph1d", level, start, end, True, notes)
        ph1_rise = one_edge(time, waves, "ph1", level, start, end, True, notes)
        if None not in (ph2d_fall, ph1_rise):
            gaps["ph2d_ph1"].append(ph1_rise - ph2d_fall)
        if None not in (phc_fall, ph1_rise):
            gaps["phc_ph1"].append(ph1_rise - phc_fall)

    # Look for overlaps over the whole record
    high = {name: waves[name] > level for name in PHASES}
    first = high["ph1"] | high["ph1d"]
    for name in ("ph2", "ph2d", "phc"):
        spent = overlap_spans(time, first, high[name])
        if spent > 0:
            notes.append(f"ph1 or ph1d overlaps {name} for {spent * 1e9:.2f} ns")

    # Check the power-down levels
    held = time >= en_fall + PERIOD
    for name in PHASES:
        value = waves[name][held]
        if name in ("ph1", "ph1d"):
            if value.min() < rail * (1 - LEVEL_MARGIN):
                notes.append(f"{name} falls to {value.min():.3f} V in power-down, where it holds high")
        elif value.max() > rail * LEVEL_MARGIN:
            notes.append(f"{name} rises to {value.max():.3f} V in power-down, where it holds low")
    for name, phase in COMPLEMENTS.items():
        apart = np.abs(waves[name][held] + waves[phase][held] - rail)
        if apart.max() > rail * LEVEL_MARGIN:
            notes.append(f"{name} is not the complement of {phase} in power-down")

    figures = {"cycles": sum(1 for kind, *_ in halves if kind == "ph1") - 1}
    for name, values in gaps.items():
        if not values:
            raise WaveError(f"no gap from {name.replace('_', ' to ')} in the record")
        figures[f"gap_{name}_ns"] = min(values) * 1e9
    figures["gap_ns"] = min(figures[f"gap_{name}_ns"] for name in gaps)
    for name, values in gaps.items():
        if min(values) <= 0:
            notes.append(f"gap from {name.replace('_', ' to ')} is {min(values) * 1e9:.2f} ns")
    return figures, notes


def main():
    folder = run_folder()
    waves = read(folder / "clkgen.txt", COLUMNS)
    figures, notes = measure(waves)
    print(f"checked {figures['cycles']} clock cycles and the power-down after en falls", flush=True)
    for note in notes:
        print(note, flush=True)
    if notes:
        # Leave the row without its figure
        sys.exit(f"clkgen: {len(notes)} timing or level faults")
    for name, value in figures.items():
        if name != "cycles":
            figure(name, value)


if __name__ == "__main__":
    try:
        main()
    except WaveError as error:
        sys.exit(f"clkgen: {error}")
