"""Figures of the loop model"""

import importlib.util
import math
from pathlib import Path

import numpy as np

from model.loop import simulate

ROOT = Path(__file__).resolve().parents[1]
SPECTRUM_PATH = ROOT / "benches" / "post" / "spectrum.py"
DEFAULT_TONE_BIN = 61


def _load_spectrum():
    # Load the project's measurement from its path; it is a script folder, not a package
    if not SPECTRUM_PATH.is_file():
        raise FileNotFoundError(f"{SPECTRUM_PATH}: no such file")
    specification = importlib.util.spec_from_file_location("iglarn_spectrum", SPECTRUM_PATH)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


spectrum = _load_spectrum()


def tone_inputs(parameters, samples, level_dbfs, tone_bin, discard):
    """Coherent sine, tone_hz = tone_bin x clock / samples, amplitude full scale x 10^(dBFS/20)."""
    band_bins = int(math.floor(parameters.band_hz * samples / parameters.clock_hz))
    if not 1 <= tone_bin < band_bins:
        raise ValueError(f"tone_bin {tone_bin} is outside the band's bins 1 to {band_bins - 1}")
    if math.gcd(tone_bin, samples) != 1:
        raise ValueError(f"tone_bin {tone_bin} shares a factor with {samples} samples; use a prime bin")
    amplitude = parameters.full_scale_diff * 10 ** (level_dbfs / 20)
    tone_hz = tone_bin * parameters.clock_hz / samples
    cycles = np.arange(discard + samples) - discard
    return amplitude * np.sin(2 * np.pi * tone_hz / parameters.clock_hz * cycles), tone_hz


def sndr_db(parameters, seed, samples=2 ** 16, level_dbfs=-6, tone_bin=DEFAULT_TONE_BIN, discard=20):
    """SNDR (dB) of the +-1 bitstream: the fitted tone over everything else in band.

    The loop runs discard cycles and then samples cycles; the tone has zero phase at the first
    measured sample, so the record holds a whole number of its periods. The figure is sqdr_db of
    the project's spectrum measurement (Blackman-Harris window).
    """
    inputs, tone_hz = tone_inputs(parameters, samples, level_dbfs, tone_bin, discard)
    bits = simulate(parameters, inputs, seed).bits[discard:]
    return spectrum.sqdr_db(2.0 * bits - 1.0, parameters.clock_hz, tone_hz, parameters.band_hz)


def in_band_noise(parameters, seed, samples=2 ** 16, level_dbfs=-6, tone_bin=DEFAULT_TONE_BIN, discard=20):
    """In-band power of the +-1 bitstream less its fitted DC and tone, as sqdr_db counts it."""
    inputs, tone_hz = tone_inputs(parameters, samples, level_dbfs, tone_bin, discard)
    levels = 2.0 * simulate(parameters, inputs, seed).bits[discard:] - 1.0
    weights = spectrum.blackman_harris(samples)
    _, fitted = spectrum.fit_tone(levels, tone_hz / parameters.clock_hz, weights)
    band_bins = int(math.floor(parameters.band_hz * samples / parameters.clock_hz))
    return spectrum.residual_band_power(levels - fitted, band_bins)


def ones_density(parameters, vin_diff, seed, discard=20, count=200):
    """Fraction of ones in cycles discard .. discard + count - 1 at a DC input of vin_diff (V)."""
    if discard < 0 or count <= 0:
        raise ValueError("discard must be at least 0 and count at least 1")
    bits = simulate(parameters, np.full(discard + count, float(vin_diff)), seed).bits
    return float(np.mean(bits[discard:discard + count]))
