"""Comparator decisions against the sign of v2

Reads decisions.txt (phc, v2p, v2n, bit) from the run folder. A decision is wrong when |v2| just
before the rise of phc exceeds the margin and the bit that the SR latch holds after it, read once
the decision has settled and again just before the next rise of phc, goes against the sign of v2.
bit is high for v2p above v2n.
"""

import sys

import numpy as np

from waves import WaveError, crossings, figure, read, run_folder

MARGIN = 30e-3            # V, far above the comparator's offset
LEAD = 2e-9               # s, v2 is read this long before phc crosses half its swing
SETTLE = 20e-9            # s, the latch has taken the bit this long after phc crosses
COLUMNS = ["phc", "v2p", "v2n", "bit"]


def check_decisions(waves, margin=MARGIN, lead=LEAD, settle=SETTLE):
    """Count wrong decisions and latch flips; returns a dict of figures and a list of notes."""
    time = waves["time"]
    swing = float(np.max(waves["phc"]))
    if swing <= 0:
        raise WaveError("phc never leaves zero")
    threshold = 0.5 * swing
    rises = crossings(time, waves["phc"], threshold, rising=True)
    rises = rises[rises - lead >= time[0]]
    if rises.size == 0:
        raise WaveError("phc never rises")
    if rises[-1] + settle > time[-1]:
        rises = rises[:-1]
    if rises.size == 0:
        raise WaveError("no decision settles inside the record")

    # Read v2 before each decision
    v2 = np.interp(rises - lead, time, waves["v2p"] - waves["v2n"])

    # Read the held bit after each decision and before the next
    hold_start = rises + settle
    hold_end = np.append(rises[1:] - lead, time[-1])
    if np.any(hold_end <= hold_start):
        raise WaveError("phc rises again before a decision settles")
    bit = waves["bit"]
    first = np.interp(hold_start, time, bit) > threshold
    last = np.interp(hold_end, time, bit) > threshold
    changes = np.sort(np.concatenate((crossings(time, bit, threshold, rising=True),
                                      crossings(time, bit, threshold, rising=False))))
    flips = np.searchsorted(changes, hold_end, side="right") - np.searchsorted(changes, hold_start, side="left")

    # Judge each decision beyond the margin
    expected = v2 > 0
    decided = np.abs(v2) > margin
    wrong = decided & ((first != expected) | (last != expected))
    notes = [f"wrong decision at {rises[k] * 1e6:.3f} us: v2 {v2[k] * 1e3:+.1f} mV, bit {int(first[k])} then {int(last[k])}"
             for k in np.nonzero(wrong)[0]]
    notes += [f"latch flipped {flips[k]} times while holding from {rises[k] * 1e6:.3f} us"
              for k in np.nonzero(flips)[0]]
    figures = {
        "decisions": int(rises.size),
        "decisions_beyond_margin": int(np.count_nonzero(decided)),
        "wrong_decisions": int(np.count_nonzero(wrong)),
        "wrong_decision_v2_mv": float(np.max(np.abs(v2[wrong]))) * 1e3 if np.any(wrong) else 0.0,
        "latch_flips": int(np.sum(flips)),
    }
    return figures, notes


def report(folder, name="decisions.txt"):
    """Print the decision figures of a run folder."""
    waves = read(folder / name, COLUMNS)
    figures, notes = check_decisions(waves)
    print(f"checked {figures['decisions']} decisions, {figures['decisions_beyond_margin']} beyond "
          f"{MARGIN * 1e3:.0f} mV", flush=True)
    for note in notes[:20]:
        print(note, flush=True)
    if len(notes) > 20:
        print(f"... {len(notes) - 20} more", flush=True)
    for key in ("wrong_decisions", "wrong_decision_v2_mv", "latch_flips"):
        figure(key, figures[key])
    return figures


def main():
    report(run_folder())


if __name__ == "__main__":
    try:
        main()
    except WaveError as error:
        sys.exit(f"decisions: {error}")
