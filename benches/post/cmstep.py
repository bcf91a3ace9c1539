"""Overshoot of each integrator's output common mode on a vcm step"""

import sys

import numpy as np

from overlap import report as overlap_report
from waves import WaveError, crossings, figure, read, run_folder

STEP_TIME = 120e-6
STEP = 0.05               # V, the bench's step of vcm
# The input and the references keep their 0.9 V common mode while vcm steps, so every cycle moves a
# common-mode charge that the SC CMFB holds a steady error against: the outputs follow by 90 to 96%.
FOLLOW = 0.15             # the output common mode must move within this share of STEP
SETTLED_SAMPLES = 8            # cycles averaged on each side: the bit pattern moves the sampled CM by a few mV


def overshoot_pct(sample_time, common_mode, step_time, expected=STEP, settled=SETTLED_SAMPLES):
    """Peak beyond the final value, in percent of the step; samples are taken once a cycle.

    The common mode must have followed the expected step to within FOLLOW first, so that a loop
    that barely responds is not read as one without overshoot.
    """
    before = common_mode[sample_time < step_time]
    after = common_mode[sample_time > step_time]
    if before.size < settled or after.size < 2 * settled:
        raise WaveError("too few samples around the step")
    initial = before[-settled:].mean()
    final = after[-settled:].mean()
    step = final - initial
    if abs(step - expected) > FOLLOW * abs(expected):
        raise WaveError(f"the common mode did not follow the step: {step * 1e3:.2f} mV against "
                        f"{expected * 1e3:.0f} mV")
    beyond = np.max((after - final) * np.sign(step))
    return max(0.0, beyond) / abs(step) * 100, step


def main():
    folder = run_folder()
    waves = read(folder / "cmstep.txt", ["o1p", "o1n", "o2p", "o2n", "ph1"])
    time = waves["time"]
    # Sample at the end of each phase 1, where the outputs are held
    ends = crossings(time, waves["ph1"], 0.5 * float(waves["ph1"].max()), rising=False)
    ends = ends[ends > 10e-6] - 2e-9
    for block in (1, 2):
        common_mode = np.interp(ends, time, 0.5 * (waves[f"o{block}p"] + waves[f"o{block}n"]))
        overshoot, step = overshoot_pct(ends, common_mode, STEP_TIME)
        figure(f"step{block}_mv", step * 1e3)
        figure(f"overshoot{block}_pct", overshoot)

    # Check the DAC switches of the run
    overlap_report(folder)


if __name__ == "__main__":
    try:
        main()
    except WaveError as error:
        sys.exit(f"cmstep: {error}")
