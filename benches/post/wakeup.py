"""Wake-up time from enable"""

import argparse
import sys

import numpy as np

from decisions import report as decisions_report
from overlap import report as overlap_report
from waves import WaveError, crossings, figure, read, run_folder

CLOCK_PERIOD = 1 / 256e3
WINDOW = 100e-6
BIAS_BAND = 0.05
OUTPUT_BAND = 0.02
FAILED = 1e3


def bias_band(gm_id, band=BIAS_BAND):
    """The bias current's band turned into volts on the bias diode's gate: band / (gm/ID)."""
    if not np.isfinite(gm_id) or gm_id <= 0:
        raise WaveError(f"bias diode gm/ID of {gm_id} 1/V")
    return band / gm_id


def last_cycle_outside(time, values, start, stop, band):
    """End of the last clock cycle whose average leaves +-band (in the values' unit) of the final cycle's average."""
    bounds = start + CLOCK_PERIOD * np.arange(int((stop - start) / CLOCK_PERIOD) + 1)
    if bounds.size < 3:
        raise WaveError("window shorter than two cycles")
    averages = []
    for low, high in zip(bounds[:-1], bounds[1:]):
        inside = (time >= low) & (time < high)
        if np.count_nonzero(inside) < 2:
            raise WaveError("a cycle holds fewer than two points")
        averages.append(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    averages = np.array(averages)
    outside = np.nonzero(np.abs(averages - averages[-1]) > band)[0]
    return 0.0 if outside.size == 0 else bounds[outside[-1] + 1] - start


def last_sample_outside(sample_time, values, start, band):
    """Time of the first sample after the last one that leaves band about the final sample."""
    outside = np.nonzero(np.abs(values - values[-1]) > band)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] + 1 >= values.size:
        return sample_time[-1] - start
    return sample_time[outside[-1] + 1] - start


def wake_time(waves, start, stop, threshold, band):
    """Latest of the four settling times after en rises at start; None where a check fails.
    band: the bias's band in volts on ib1."""
    time = waves["time"]
    reasons = []
    falls = crossings(time, waves["rst"], threshold, rising=False)
    falls = falls[(falls > start) & (falls < stop)]
    if falls.size == 0:
        return None, ["rst never falls"]
    release = falls[0]
    times = {"rst": release - start, "bias": last_cycle_outside(time, waves["bias"], start, stop, band)}

    # Sample common mode at the end of each phase 1
    ends = crossings(time, waves["ph1"], threshold, rising=False)
    ends = ends[(ends > start) & (ends < stop)] - 2e-9
    if ends.size < 5:
        return None, ["fewer than five phase 1 ends in the window"]
    worst = 0.0
    for block in (1, 2):
        common_mode = np.interp(ends, time, 0.5 * (waves[f"o{block}p"] + waves[f"o{block}n"]))
        worst = max(worst, last_sample_outside(ends, common_mode, start, OUTPUT_BAND))
    times["common_mode"] = worst

    # Check differential outputs while rst is high
    held = (time > start) & (time < release)
    last_out = 0.0
    for block in (1, 2):
        differential = waves[f"o{block}p"] - waves[f"o{block}n"]
        out = np.nonzero(held & (np.abs(differential) > OUTPUT_BAND))[0]
        if out.size:
            last_out = max(last_out, time[out[-1]] - start)
        phase_ends = ends[ends < release]
        if phase_ends.size == 0:
            return None, ["no complete phase before rst falls"]
        held_value = np.interp(phase_ends[-1], time, differential)
        if abs(held_value) > OUTPUT_BAND:
            reasons.append(f"int{block} differential output {held_value * 1e3:.1f} mV at the last phase before release")
    times["differential"] = last_out
    if reasons:
        return None, reasons
    return max(times.values()), [f"{name} {value * 1e6:.2f} us" for name, value in times.items()]


def wake_up(waves, say, glitch=True):
    """en rises, each wake-up's time (None where a check fails) and the worst, or FAILED.
    glitch: the record holds the en glitch and a second wake-up; else one wake-up alone."""
    time = waves["time"]
    threshold = 0.5 * float(waves["clk"].max())
    rises = crossings(time, waves["en"], threshold, rising=True)
    falls = crossings(time, waves["en"], threshold, rising=False)
    if glitch and (rises.size != 2 or falls.size != 1):
        raise WaveError("expected two rises and one fall of en")
    if not glitch and (rises.size != 1 or falls.size != 0):
        raise WaveError("expected one rise of en and no fall")
    band = bias_band(float(waves["gm_id"][-1]))
    say(f"bias band on ib1: +-{band * 1e3:.2f} mV (gm/ID {waves['gm_id'][-1]:.2f} 1/V)")
    worst = 0.0

    # Check that the glitch drops valid
    if glitch and np.interp(falls[0] - 1e-9, time, waves["valid"]) < threshold:
        say("valid was not high before the glitch")
        worst = FAILED
    if glitch and np.interp(rises[1] - 1e-9, time, waves["valid"]) > threshold:
        say("valid stayed high through the en glitch")
        worst = FAILED

    # Time each wake-up in its window
    times = []
    for number, start in enumerate(rises, start=1):
        value, notes = wake_time(waves, start, min(start + WINDOW, time[-1]), threshold, band)
        say(f"wake-up {number}: " + ", ".join(notes))
        times.append(value)
        worst = FAILED if value is None else max(worst, value)
    return rises, times, worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--single", action="store_true",
                        help="one wake-up without the glitch, and the decisions of the cycles after it")
    args = parser.parse_args()
    folder = run_folder()
    waves = read(folder / "wakeup.txt", ["en", "valid", "clk", "rst", "ph1", "o1p", "o1n", "o2p", "o2n", "bias", "gm_id"])
    _, _, worst = wake_up(waves, lambda text: print(text, flush=True), glitch=not args.single)
    figure("t_wake_us", worst * 1e6 if worst != FAILED else FAILED)

    # Check the DAC switches of the run, and the decisions after a single wake-up
    overlap_report(folder)
    if args.single:
        decisions_report(folder)

if __name__ == "__main__":
    try:
        main()
    except WaveError as error:
        sys.exit(f"wakeup: {error}")
