"""DAC plate settling

Reads refsw.txt (ph2d, the four bottom plates d1p, d1n, d2p, d2n, and refsw's gates on, on_n, cross,
cross_n) from the run folder. In every phase 2 of the record each plate must step by about 0.8 V,
and over the record each plate must step both up and down. A plate's settling time runs from ph2d
crossing half rail to the last time the plate leaves 0.1% of its step about its value at the end of
the phase; the figure is the worst over the plates and both directions. The time that both switch
sets conduct together is reported beside it.
"""

import sys

import numpy as np

from overlap import overlap_time
from settle import settling_time
from waves import WaveError, crossings, figure, read, run_folder

TOLERANCE = 1e-3
STEP = 0.8                # V, refp - refn
STEP_SLACK = 0.1          # V, a plate that moves by less or more did not start at the other reference
PLATES = ["d1p", "d1n", "d2p", "d2n"]
COLUMNS = ["ph2d"] + PLATES + ["on", "on_n", "cross", "cross_n"]


def phase_two_windows(time, ph2d):
    """Rise and fall of every ph2d pulse that starts and ends inside the record"""
    level = 0.5 * float(np.max(ph2d))
    rises = crossings(time, ph2d, level, rising=True)
    falls = crossings(time, ph2d, level, rising=False)
    windows = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            windows.append((float(rise), float(later[0])))
    if not windows:
        raise WaveError("no whole phase 2 in the record")
    return windows


def plate_settling(waves, tolerance=TOLERANCE):
    """Worst settling by plate and direction: {(plate, 'rise' or 'fall'): seconds}"""
    time = waves["time"]
    worst = {}
    for start, end in phase_two_windows(time, waves["ph2d"]):
        for plate in PLATES:
            where = f"{plate} in the phase 2 from {start * 1e6:.3f} us"
            try:
                settle, step = settling_time(time, waves[plate], start, end, tolerance)
            except WaveError as error:
                raise WaveError(f"{where}: {error}") from None
            if abs(abs(step) - STEP) > STEP_SLACK:
                raise WaveError(f"{where} moves {step:+.3f} V, not a step of {STEP:g} V")
            key = (plate, "rise" if step > 0 else "fall")
            worst[key] = max(worst.get(key, 0.0), settle)
    missing = [f"{plate} never {direction}s" for plate in PLATES for direction in ("rise", "fall")
               if (plate, direction) not in worst]
    if missing:
        raise WaveError(", ".join(missing))
    return worst


def main():
    waves = read(run_folder() / "refsw.txt", COLUMNS)
    windows = phase_two_windows(waves["time"], waves["ph2d"])
    worst = plate_settling(waves)
    print(f"checked {len(windows)} phases 2 on {len(PLATES)} plates", flush=True)
    for (plate, direction), settle in sorted(worst.items()):
        print(f"{plate} {direction}: {settle * 1e9:.2f} ns", flush=True)
    for direction in ("rise", "fall"):
        figure(f"t_settle_{direction}_ns", max(t for (_, d), t in worst.items() if d == direction) * 1e9)
    figure("t_settle_ns", max(worst.values()) * 1e9)
    figure("overlap_ns", overlap_time(waves) * 1e9)


if __name__ == "__main__":
    try:
        main()
    except WaveError as error:
        sys.exit(f"refsw: {error}")
