"""In-band spectrum of a bitstream"""

import numpy as np


def blackman_harris(length):
    n = np.arange(length)
    phase = 2 * np.pi * n / length
    return 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)


def fit_tone(samples, cycles_per_sample, weights=None):
    """Least-squares DC, sine and cosine at a known frequency; returns amplitude and fitted wave.

    With weights, the fit minimises the weighted residual, so a window applied afterwards sees no DC
    or tone left in it.
    """
    n = np.arange(len(samples))
    basis = np.column_stack([np.ones(len(samples)), np.sin(2 * np.pi * cycles_per_sample * n),
                             np.cos(2 * np.pi * cycles_per_sample * n)])
    if weights is None:
        weights = np.ones(len(samples))
    coefficients, *_ = np.linalg.lstsq(basis * weights[:, None], samples * weights, rcond=None)
    return float(np.hypot(coefficients[1], coefficients[2])), basis @ coefficients


def residual_band_power(residual, band_bins):
    """One-sided power of the windowed residual in bins 1..band_bins."""
    window = blackman_harris(len(residual))
    spectrum = np.fft.rfft(residual * window)
    power = 2 * np.abs(spectrum) ** 2 / (len(residual) * np.sum(window ** 2))
    return float(np.sum(power[1:band_bins + 1]))


def sqdr_db(samples, clock_hz, tone_hz, band_hz):
    """Tone power over the in-band power of everything else, in dB.

    The fitted DC and tone are subtracted before the window, so neither leaks into the band
    and every harmonic inside the band counts against the figure. The fit is weighted by the window:
    a plain fit leaves a windowed DC of the loop's start and end states, whose main lobe covers
    bins 1 to 3 of a 2048-cycle record and read an ideal loop 40 dB low at some start phases.
    """
    samples = np.asarray(samples, dtype=float)
    length = len(samples)
    if length < 64:
        raise ValueError("record too short")
    amplitude, fitted = fit_tone(samples, tone_hz / clock_hz, blackman_harris(length))
    band_bins = int(np.floor(band_hz * length / clock_hz))
    if band_bins < 4:
        raise ValueError("fewer than four bins in band")
    noise = residual_band_power(samples - fitted, band_bins)
    if noise <= 0:
        raise ValueError("no residual in band")
    return 10 * np.log10(amplitude ** 2 / 2 / noise)


def spectrum_db(samples):
    """Windowed spectrum in dB of full scale, for plots."""
    samples = np.asarray(samples, dtype=float)
    window = blackman_harris(len(samples))
    spectrum = np.abs(np.fft.rfft(samples * window)) / (np.sum(window) / 2)
    return 20 * np.log10(np.maximum(spectrum, 1e-12))
