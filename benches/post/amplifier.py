"""OTA gain, slew and the macro's release, as the model takes them"""

import numpy as np

from noise import subcircuit_lines
from waves import WaveError, crossings

SLEW_WINDOW = 20e-9
EDGE_SKIP = 20e-9
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(word):
    """A SPICE value such as 9.4e-16 or 15f."""
    word = word.lower()
    scale = 1.0
    if word and word[-1] in SUFFIXES:
        word, scale = word[:-1], SUFFIXES[word[-1]]
    return float(word) * scale


def dc_gain(frequency, gain, highest=1.0):
    """Magnitude of the open-loop gain at the lowest frequency, which must lie at or below highest Hz."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2 or frequency[0] > highest:
        raise WaveError(f"the gain sweep starts above {highest} Hz")
    magnitude = float(np.abs(gain[0]))
    if not np.isfinite(magnitude) or magnitude <= 1:
        raise WaveError("no open-loop gain at the lowest frequency")
    return magnitude


def slew_rate(time, signal, start, stop, window=SLEW_WINDOW):
    """Steepest rate of change (V/s, magnitude) over window seconds, between start and stop."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if start < time[0] or stop > time[-1] or stop - start <= window:
        raise WaveError("the slew interval lies outside the record")
    grid = np.arange(start, stop, window / 4)
    values = np.interp(grid, time, signal)
    lag = 4
    rates = np.abs(values[lag:] - values[:-lag]) / (grid[lag:] - grid[:-lag])
    if rates.size == 0:
        raise WaveError("no samples in the slew interval")
    return float(rates.max())


def worst_slew(time, signal, steps, settle, skip=EDGE_SKIP):
    """Slowest of the steepest rates after each step time, each read over settle seconds.

    The drive's edge passes through the sampling and integrating capacitors at once and kicks the
    output, so each read starts skip seconds after its step.
    """
    if not steps:
        raise WaveError("no steps")
    return min(slew_rate(time, signal, step + skip, step + settle) for step in steps)


def release_cycles(time, clock, reset, valid, threshold):
    """Rising clock edges after reset falls, up to and including the one where valid rises."""
    falls = crossings(time, reset, threshold, rising=False)
    rises = crossings(time, valid, threshold, rising=True)
    if falls.size == 0:
        raise WaveError("rst never falls")
    if rises.size == 0:
        raise WaveError("valid never rises")
    release, start = falls[-1], rises[0]
    if start <= release:
        raise WaveError("valid rises before rst falls")
    edges = crossings(time, clock, threshold, rising=True)
    count = int(np.count_nonzero((edges > release) & (edges <= start + 0.25 * np.median(np.diff(edges)))))
    if count == 0:
        raise WaveError("no clock edge between the release and valid")
    return count


def high_time(time, signal, threshold):
    """Median width of the pulses of a clock phase above threshold."""
    rises = crossings(time, signal, threshold, rising=True)
    falls = crossings(time, signal, threshold, rising=False)
    if rises.size == 0 or falls.size == 0:
        raise WaveError("the phase never toggles")
    falls = falls[falls > rises[0]]
    count = min(rises.size, falls.size)
    if count < 3:
        raise WaveError("fewer than three pulses")
    widths = falls[:count] - rises[:count]
    if np.any(widths <= 0):
        raise WaveError("pulse edges out of order")
    return float(np.median(widths))


def coupling(text, subcircuit, net):
    """Extracted capacitance (C elements) from net to each other net, as a dict by net."""
    totals = {}
    for words, line in subcircuit_lines(text, subcircuit):
        if words[0][0] in "cC" and len(words) >= 4 and net in words[1:3]:
            other = words[2] if words[1] == net else words[1]
            if other == net:
                continue
            try:
                totals[other] = totals.get(other, 0.0) + spice_number(words[3])
            except ValueError:
                raise WaveError(f"{subcircuit}: capacitor value is not a number: {line.strip()}") from None
    return totals
