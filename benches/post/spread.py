"""Spread of the sine figure for an ideal loop"""

import math
import sys

import numpy as np

from sine import BAND_HZ, CLOCK_HZ, RECORD_CYCLES, TONE_HZ
from spectrum import sqdr_db

DISCARD_CYCLES = 20
AMPLITUDE = 0.5
PHASES = 32


def ideal_bits(inputs):
    """Boser-Wooley loop with delaying integrators, a1 = b1 = 0.25, a2 = 0.5, b2 = 0.25, as levels of +-1."""
    first = second = 0.0
    levels = np.empty(len(inputs))
    for index, value in enumerate(inputs):
        level = 1.0 if second >= 0 else -1.0
        levels[index] = level
        second += 0.5 * first - 0.25 * level
        first += 0.25 * (value - level)
    return levels


def figures(phases=PHASES):
    """SQDR of the sine record for each start phase of the tone."""
    samples = np.arange(DISCARD_CYCLES + RECORD_CYCLES)
    results = []
    for step in range(phases):
        phase = 2 * math.pi * step / phases
        inputs = AMPLITUDE * np.sin(2 * math.pi * TONE_HZ / CLOCK_HZ * samples + phase)
        levels = ideal_bits(inputs)[DISCARD_CYCLES:]
        results.append(sqdr_db(levels, CLOCK_HZ, TONE_HZ, BAND_HZ))
    return np.array(results)


def main():
    print(f"ideal loop, -6 dBFS at {TONE_HZ:g} Hz, {RECORD_CYCLES} cycles, {PHASES} start phases", flush=True)
    values = figures()
    print(f"sqdr_min_db = {values.min():.1f}")
    print(f"sqdr_max_db = {values.max():.1f}")
    print(f"sqdr_median_db = {np.median(values):.1f}")


if __name__ == "__main__":
    sys.exit(main())
