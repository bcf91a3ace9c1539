"""DAC switch overlap

Reads switches.txt (on, on_n, cross, cross_n: refsw's gates) from the run folder. The straight set
conducts while on is above ON_LEVEL or on_n is below the rail less ON_LEVEL, and the crossed set
likewise. The figure is the time in the run that both sets conduct, which joins refp to refn
through the bottom plates. ON_LEVEL sits below the switches' thresholds, since the lowest source a
switch sees is refn at 0.5 V, so a partly open switch counts as conducting.
"""

import sys

import numpy as np

from waves import WaveError, crossings, figure, read, run_folder

ON_LEVEL = 0.4            # V from the off rail
COLUMNS = ["on", "on_n", "cross", "cross_n"]


def overlap_time(waves, level=ON_LEVEL):
    """Seconds in which both switch sets conduct, exact for piecewise-linear records."""
    time = waves["time"]
    rail = float(max(np.max(waves["on_n"]), np.max(waves["cross_n"])))
    if rail <= 2 * level:
        raise WaveError(f"the PMOS gates never rise above {2 * level:.1f} V")
    limits = {"on": level, "cross": level, "on_n": rail - level, "cross_n": rail - level}

    # Split the record at every crossing of a limit, so each condition is constant between points
    points = [time]
    for name, limit in limits.items():
        for rising in (True, False):
            points.append(crossings(time, waves[name], limit, rising))
    points = np.unique(np.concatenate(points))
    middle = 0.5 * (points[:-1] + points[1:])
    value = {name: np.interp(middle, time, waves[name]) for name in COLUMNS}

    # Sum the spans where both sets conduct
    straight = (value["on"] > limits["on"]) | (value["on_n"] < limits["on_n"])
    crossed = (value["cross"] > limits["cross"]) | (value["cross_n"] < limits["cross_n"])
    return float(np.sum(np.diff(points)[straight & crossed]))


def report(folder, name="switches.txt"):
    """Print the overlap of a run folder in ns."""
    waves = read(folder / name, COLUMNS)
    span = waves["time"][-1] - waves["time"][0]
    overlap = overlap_time(waves)
    print(f"checked the DAC switch gates over {span * 1e6:.1f} us", flush=True)
    figure("dac_overlap_ns", overlap * 1e9)
    return overlap


def main():
    report(run_folder())


if __name__ == "__main__":
    try:
        main()
    except WaveError as error:
        sys.exit(f"overlap: {error}")
