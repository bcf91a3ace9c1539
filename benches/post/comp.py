"""Comparator decisions at 1 mV: sign, decision time and phc width

Reads comp.txt (phc, bit, bitb, v2p, v2n, vdda, ph1, ph2d) from the run folder. At each rise of phc
the input v2 = v2p - v2n is read just before the edge, and the bit that the SR latch then holds (bit
high and bitb low for v2 above zero) must follow its sign until the next rise, with no flip on the
way. The decision time runs from phc crossing half rail to the later of bit and bitb crossing half
rail. The bench alternates the input's sign, so every decision changes the bit, but the first may
find the bit that the operating point left already right, and then has no time. The window is the
time from ph2d falling to ph1 rising around each decision, after which int2 moves v2 in the macro.
"""

import sys

import numpy as np

from waves import WaveError, crossings, figure, read, run_folder

LEAD = 2e-9               # s, v2 is read this long before phc crosses half rail
INPUT_MIN = 0.5e-3        # V, the bench's 1 mV, settled and clear of kickback
INPUT_MAX = 1.5e-3
COLUMNS = ["phc", "bit", "bitb", "v2p", "v2n", "vdda", "ph1", "ph2d"]


def phc_pulses(time, phc, level):
    """Rise times and widths of the phc pulses that end inside the record"""
    rises = crossings(time, phc, level, rising=True)
    falls = crossings(time, phc, level, rising=False)
    rises = rises[rises - LEAD >= time[0]]
    if rises.size == 0:
        raise WaveError("phc never rises")
    # Pair each rise with the next fall
    index = np.searchsorted(falls, rises)
    keep = index < falls.size
    rises, ends = rises[keep], falls[index[keep]]
    if rises.size == 0:
        raise WaveError("no phc pulse ends inside the record")
    if np.any(ends[:-1] >= rises[1:]):
        raise WaveError("phc pulses overlap")
    return rises, ends - rises


def measure(waves):
    """Figures and wrong decisions of one record: (dict of figures, list of notes)"""
    time = waves["time"]
    rail = float(np.median(waves["vdda"]))
    if rail <= 0:
        raise WaveError("vdda is not above zero")
    level = rail / 2
    rises, widths = phc_pulses(time, waves["phc"], level)

    # Read and check the input before each decision
    v2 = np.interp(rises - LEAD, time, waves["v2p"] - waves["v2n"])
    if np.any((np.abs(v2) < INPUT_MIN) | (np.abs(v2) > INPUT_MAX)):
        raise WaveError(f"input {v2.min() * 1e3:+.2f} to {v2.max() * 1e3:+.2f} mV at the decisions, "
                        f"outside {INPUT_MIN * 1e3:g} to {INPUT_MAX * 1e3:g} mV in size")
    if np.any(v2[1:] * v2[:-1] > 0):
        raise WaveError("input does not change sign every cycle")

    # Judge each decision up to the next one
    ends = np.append(rises[1:] - LEAD, time[-1])
    edges = {name: np.sort(np.concatenate((crossings(time, waves[name], level, True),
                                           crossings(time, waves[name], level, False))))
             for name in ("bit", "bitb")}
    notes, delays = [], {True: [], False: []}
    for k, (rise, end) in enumerate(zip(rises, ends)):
        expected = bool(v2[k] > 0)
        held = {name: bool(np.interp(end, time, waves[name]) > level) for name in ("bit", "bitb")}
        changes = {name: edges[name][(edges[name] > rise) & (edges[name] <= end)] for name in edges}
        where = f"at {rise * 1e6:.3f} us, v2 {v2[k] * 1e3:+.2f} mV"
        if held["bit"] != expected or held["bitb"] == expected:
            notes.append(f"wrong decision {where}: bit {int(held['bit'])}, bitb {int(held['bitb'])}")
        elif any(edge.size > 1 for edge in changes.values()):
            notes.append(f"latch flipped {where}")
        elif all(edge.size == 1 for edge in changes.values()):
            delays[expected].append(max(changes["bit"][0], changes["bitb"][0]) - rise)
        elif k > 0 or any(edge.size for edge in changes.values()):
            notes.append(f"bit and bitb did not both change {where}")

    if not delays[True] + delays[False]:
        raise WaveError("no decision changed the bit")

    # Find the window around each decision
    ph2d_falls = crossings(time, waves["ph2d"], level, rising=False)
    ph1_rises = crossings(time, waves["ph1"], level, rising=True)
    before = np.searchsorted(ph2d_falls, rises) - 1
    after = np.searchsorted(ph1_rises, rises)
    if np.any(before < 0) or np.any(after >= ph1_rises.size):
        raise WaveError("a decision lies outside the window from ph2d falling to ph1 rising")
    figures = {
        "decisions": int(rises.size),
        "decision_ns": max(delays[True] + delays[False]) * 1e9,
        "phc_width_ns": float(np.min(widths)) * 1e9,
        "window_ns": float(np.min(ph1_rises[after] - ph2d_falls[before])) * 1e9,
    }
    for sign, name in ((True, "decision_up_ns"), (False, "decision_down_ns")):
        if delays[sign]:
            figures[name] = max(delays[sign]) * 1e9
    return figures, notes


def main():
    folder = run_folder()
    waves = read(folder / "comp.txt", COLUMNS)
    figures, notes = measure(waves)
    print(f"checked {figures['decisions']} decisions at 1 mV of alternating sign", flush=True)
    for note in notes:
        print(note, flush=True)
    for name, value in figures.items():
        if name != "decisions":
            figure(name, value)
    if notes:
        sys.exit(f"comp: {len(notes)} decisions against the input")


if __name__ == "__main__":
    try:
        main()
    except WaveError as error:
        sys.exit(f"comp: {error}")
