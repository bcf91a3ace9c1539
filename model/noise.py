"""Noise draws of the loop model"""

import dataclasses
import math

import numpy as np

BOLTZMANN = 1.380649e-23
FLICKER_LOW_HZ = 4.0


def ktc_variance_first(parameters):
    """Per-sample differential variance of int1's sampling noise, referred to the input (V^2).

    Cs1 is charged twice a cycle (sampling in ph1, transfer in ph2) and each time takes a charge
    of variance kT Cs1 per side, so each side carries 2 kT / Cs1 at the input and the difference
    of the two independent sides 4 kT / Cs1.
    """
    return 4 * BOLTZMANN * parameters.temperature_k / parameters.int1.cs


def ktc_variance_second(parameters):
    """Per-sample differential variance of int2's sampling noise, referred to int2's input v1 (V^2).

    Cs2a and Cs2b are each charged in both phases: charge variance 2 kT (Cs2a + Cs2b) per side,
    4 kT (Cs2a + Cs2b) differential; divided by Cs2a^2 it is a voltage at v1:
    4 kT (Cs2a + Cs2b) / Cs2a^2.
    """
    int2 = parameters.int2
    return 4 * BOLTZMANN * parameters.temperature_k * (int2.cs_a + int2.cs_b) / int2.cs_a ** 2


def white_sequence(standard, rms_in_band, osr):
    """White noise of in-band rms rms_in_band: per-sample variance rms_in_band^2 x OSR.

    standard holds unit normal draws.
    """
    return np.asarray(standard) * (rms_in_band * math.sqrt(osr))


def synthesis_length(count, clock_hz, low_hz=FLICKER_LOW_HZ):
    """Power of two at least count whose bin spacing is at most low_hz / 2."""
    needed = max(count, int(math.ceil(2 * clock_hz / low_hz)))
    return 1 << (needed - 1).bit_length()


def flicker_sequence(standard, rms_in_band, clock_hz, band_hz, count, low_hz=FLICKER_LOW_HZ):
    """1/f noise whose rms in low_hz .. band_hz is exactly rms_in_band over the synthesised record.

    standard holds unit normal draws of shape (2, L/2 + 1) with L = synthesis_length(count, ...).
    Each rfft bin k >= 1 gets (a_k + j b_k) / sqrt(f_k), so the one-sided density is c / f; DC
    is zero. The record of L samples is scaled so that its power in the band,
    (2 / L^2) sum |X_k|^2 over low_hz <= f_k <= band_hz, equals rms_in_band^2, and its first count
    samples are returned.
    """
    length = synthesis_length(count, clock_hz, low_hz)
    standard = np.asarray(standard)
    if standard.shape != (2, length // 2 + 1):
        raise ValueError(f"flicker draws have shape {standard.shape}, expected {(2, length // 2 + 1)}")
    frequency = np.arange(length // 2 + 1) * clock_hz / length

    # Shape the spectrum as 1/f in power
    shape = np.zeros_like(frequency)
    shape[1:] = 1.0 / np.sqrt(frequency[1:])
    spectrum = shape * (standard[0] + 1j * standard[1])

    # Scale to the in-band figure
    band = (frequency >= low_hz) & (frequency <= band_hz)
    band_power = 2.0 * np.sum(np.abs(spectrum[band]) ** 2) / length ** 2
    record = np.fft.irfft(spectrum, length) * (rms_in_band / math.sqrt(band_power))
    return record[:count]


@dataclasses.dataclass(frozen=True)
class Draws:
    """Noise sequences in volts, one value a cycle: ..._first at the input, ..._second at v1."""

    ktc_first: np.ndarray
    ktc_second: np.ndarray
    thermal_first: np.ndarray
    thermal_second: np.ndarray
    flicker_first: np.ndarray
    flicker_second: np.ndarray

    @property
    def first(self):
        """Sum added to the input of int1."""
        return self.ktc_first + self.thermal_first + self.flicker_first

    @property
    def second(self):
        """Sum added to the input of int2 (v1)."""
        return self.ktc_second + self.thermal_second + self.flicker_second


def draw(parameters, count, rng):
    """All noise of a run of count cycles from one generator.

    Every sequence is drawn in a fixed order whatever its size, even at zero, so a seed gives the
    same underlying draws for any parameters and noise scales exactly with its figures.
    """
    length = synthesis_length(count, parameters.clock_hz)
    osr = parameters.osr

    # Draw unit normals in a fixed order
    standard_ktc_first = rng.standard_normal(count)
    standard_ktc_second = rng.standard_normal(count)
    standard_thermal_first = rng.standard_normal(count)
    standard_thermal_second = rng.standard_normal(count)
    standard_flicker_first = rng.standard_normal((2, length // 2 + 1))
    standard_flicker_second = rng.standard_normal((2, length // 2 + 1))

    # Scale each to its figure
    return Draws(
        ktc_first=standard_ktc_first * math.sqrt(ktc_variance_first(parameters)),
        ktc_second=standard_ktc_second * math.sqrt(ktc_variance_second(parameters)),
        thermal_first=white_sequence(standard_thermal_first, parameters.ota1.thermal_v, osr),
        thermal_second=white_sequence(standard_thermal_second, parameters.ota2.thermal_v, osr),
        flicker_first=flicker_sequence(standard_flicker_first, parameters.ota1.flicker_v,
                                       parameters.clock_hz, parameters.band_hz, count),
        flicker_second=flicker_sequence(standard_flicker_second, parameters.ota2.flicker_v,
                                        parameters.clock_hz, parameters.band_hz, count),
    )


def input_noise(parameters):
    """In-band rms (V) of each noise source that reaches the input unshaped, and their total.

    int1's kT/C is sqrt(4 kT / (Cs1 OSR)); ota1's figures are the bench's, already at the input.
    int2's noise, at v1, is shaped by the first integrator's feedback and left out.
    """
    figures = {
        "ktc": math.sqrt(ktc_variance_first(parameters) / parameters.osr),
        "ota_thermal": parameters.ota1.thermal_v,
        "ota_flicker": parameters.ota1.flicker_v,
    }
    figures["total"] = math.sqrt(sum(value ** 2 for value in figures.values()))
    return figures
