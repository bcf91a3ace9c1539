"""Ones density after valid"""

from waves import WaveError

WINDOW_CYCLES = 200


def ones_density(bits):
    if len(bits) == 0:
        raise WaveError("no bits")
    return float(sum(bits)) / len(bits)
