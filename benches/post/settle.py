"""Settling time of the first integrator's step"""

import sys

import numpy as np

from waves import WaveError, crossings, figure, read, run_folder

TOLERANCE = 1e-3
END_MARGIN = 5e-9
MIN_HOLD = 5e-6           # s, the step deck holds its phase 2 for 9.9 us


def settling_time(time, signal, start, end, tolerance=TOLERANCE):
    """Time from start until signal last leaves tolerance x step of its value at end.

    The step is taken from END_MARGIN before start, ahead of the kick that the phase edge couples in.

    The value END_MARGIN before end is taken as final, so the phase's closing edge is left out.
    """
    if not time[0] <= start < end <= time[-1]:
        raise WaveError("settling window lies outside the record")
    final = np.interp(end - END_MARGIN, time, signal)
    initial = np.interp(start - END_MARGIN, time, signal)
    step = final - initial
    if step == 0:
        raise WaveError("no step")
    band = tolerance * abs(step)
    inside = (time >= start) & (time <= end - END_MARGIN)
    window_time = time[inside]
    error = np.abs(signal[inside] - final)
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0, step
    last = outside[-1]
    if last + 1 >= window_time.size:
        return window_time[-1] - start, step
    t0, t1 = window_time[last], window_time[last + 1]
    e0, e1 = error[last], error[last + 1]
    return t0 + (e0 - band) * (t1 - t0) / (e0 - e1) - start, step


def phase_two_window(time, ph2, rst):
    """Start and end of the first phase 2 after rst falls."""
    threshold = 0.5 * float(ph2.max())
    release = crossings(time, rst, threshold, rising=False)
    if release.size == 0:
        raise WaveError("rst never falls")
    rises = crossings(time, ph2, threshold, rising=True)
    falls = crossings(time, ph2, threshold, rising=False)
    rises = rises[rises > release[0]]
    if rises.size == 0:
        raise WaveError("no phase 2 after release")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise WaveError("phase 2 does not end in the record")
    return rises[0], falls[0]


def held_settling(waves):
    """Settling of o1p - o1n in the first phase 2 after release, which the bench holds to settle.

    The final value comes from the end of the held phase; a phase of ordinary length would judge a
    slow tail against a value that it has not reached yet.
    """
    start, end = phase_two_window(waves["time"], waves["ph2"], waves["rst"])
    if end - start < MIN_HOLD:
        raise WaveError(f"phase 2 lasts {(end - start) * 1e6:.2f} us, shorter than the "
                        f"{MIN_HOLD * 1e6:.0f} us hold that settles the output")
    settle, step = settling_time(waves["time"], waves["o1p"] - waves["o1n"], start, end)
    return start, end, settle, step


def main():
    folder = run_folder()
    waves = read(folder / "step.txt", ["o1p", "o1n", "ph2", "rst"])
    start, end, settle, step = held_settling(waves)
    print(f"phase 2 from {start * 1e6:.4f} us to {end * 1e6:.4f} us", flush=True)
    figure("step_v", step)
    figure("t_settle_us", settle * 1e6)


if __name__ == "__main__":
    try:
        main()
    except WaveError as error:
        sys.exit(f"step: {error}")
