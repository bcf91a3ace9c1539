import numpy as np
import pytest

from helpers import CLOCK_HZ, ideal_modulator
from spectrum import sqdr_db


def tone(length, amplitude, tone_hz=250.0, phase=0.3):
    return amplitude * np.sin(2 * np.pi * tone_hz / CLOCK_HZ * np.arange(length) + phase)


def test_ideal_second_order_bitstream():
    # An ideal loop reaches about 84 dB at -6 dBFS over 2^16 cycles; 2048 cycles read within about 6 dB
    bits = ideal_modulator(tone(2048 + 64, 0.5))[64:]
    figure = sqdr_db(2.0 * bits - 1.0, CLOCK_HZ, 250.0, 1e3)
    assert 76 < figure < 90


def test_ideal_loop_holds_at_every_start_phase():
    # An unweighted DC fit read 45 dB at some start phases of a 2048-cycle record
    print("ideal loop over 16 start phases", flush=True)
    figures = []
    for step in range(16):
        bits = ideal_modulator(tone(2048 + 20, 0.5, phase=2 * np.pi * step / 16))[20:]
        figures.append(sqdr_db(2.0 * bits - 1.0, CLOCK_HZ, 250.0, 1e3))
    assert min(figures) > 78
    assert 82 < np.median(figures) < 87


def test_white_noise_floor_is_exact():
    rng = np.random.default_rng(7)
    length, sigma = 4096, 1e-3
    samples = tone(length, 0.5) + rng.normal(0, sigma, length)
    band_bins = int(1e3 * length / CLOCK_HZ)
    expected = 10 * np.log10(0.125 / (sigma ** 2 * 2 * band_bins / length))
    assert sqdr_db(samples, CLOCK_HZ, 250.0, 1e3) == pytest.approx(expected, abs=1.0)


def test_doubled_noise_power_costs_3_db():
    rng = np.random.default_rng(11)
    noise = rng.normal(0, 1e-3, 4096)
    first = sqdr_db(tone(4096, 0.5) + noise, CLOCK_HZ, 250.0, 1e3)
    second = sqdr_db(tone(4096, 0.5) + np.sqrt(2) * noise, CLOCK_HZ, 250.0, 1e3)
    assert first - second == pytest.approx(3.01, abs=0.05)


def test_in_band_harmonic_counts():
    clean = tone(4096, 0.5) + np.random.default_rng(3).normal(0, 1e-5, 4096)
    distorted = clean + 0.5e-3 * np.sin(2 * np.pi * 750 / CLOCK_HZ * np.arange(4096))
    # A third harmonic 60 dB below the tone sets the figure near 60 dB
    assert sqdr_db(distorted, CLOCK_HZ, 250.0, 1e3) == pytest.approx(60.0, abs=0.5)


def test_out_of_band_harmonic_does_not_count():
    clean = tone(4096, 0.5) + np.random.default_rng(3).normal(0, 1e-5, 4096)
    far = clean + 0.5e-3 * np.sin(2 * np.pi * 5000 / CLOCK_HZ * np.arange(4096))
    assert sqdr_db(far, CLOCK_HZ, 250.0, 1e3) > 90


def test_sign_of_tone_does_not_matter():
    bits = ideal_modulator(tone(2112, 0.5))[64:]
    inverted = ideal_modulator(-tone(2112, 0.5))[64:]
    first = sqdr_db(2.0 * bits - 1.0, CLOCK_HZ, 250.0, 1e3)
    second = sqdr_db(2.0 * inverted - 1.0, CLOCK_HZ, 250.0, 1e3)
    assert abs(first - second) < 3


def test_short_record_fails():
    with pytest.raises(ValueError):
        sqdr_db(np.ones(32), CLOCK_HZ, 250.0, 1e3)
