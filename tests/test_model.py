"""Tests of the loop model"""

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import noise  # noqa: E402
from model.integrator import leaky_integrator, settled_step  # noqa: E402
from model.loop import simulate  # noqa: E402
from model.measure import DEFAULT_TONE_BIN, in_band_noise, ones_density, sndr_db, spectrum  # noqa: E402
from model.parameters import ParameterError, from_dict, ideal, load, to_dict  # noqa: E402

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23


def changed(parameters, **sections):
    """Parameters with some keys replaced, e.g. ota1={"dc_gain": 100}."""
    data = to_dict(parameters)
    for section, values in sections.items():
        if isinstance(values, dict):
            data[section].update(values)
        else:
            data[section] = values
    return from_dict(data)


# Ideal loop

def test_ideal_loop_reads_84_db():
    figure = sndr_db(ideal(), seed=1)
    print(f"ideal loop, -6 dBFS, bin {DEFAULT_TONE_BIN}, 2^16 samples: {figure:.2f} dB", flush=True)
    assert 82 <= figure <= 88


def test_ideal_loop_first_cycles_follow_the_equations():
    # Check signs and coefficients: +0.4 V against the DAC's +-0.8 V, bit 1 at v2 = 0
    bits, v1, v2 = simulate(ideal(), np.full(4, 0.4), seed=1)
    print(f"v1 {v1}, v2 {v2}, bits {bits}", flush=True)
    assert v1 == pytest.approx([0.0, -0.1, 0.2, 0.5], abs=1e-9)
    assert v2 == pytest.approx([0.0, -0.2, -0.05, 0.25], abs=1e-9)
    assert list(bits) == [1, 0, 0, 1]
    assert bits.dtype.kind == "i"


def test_ideal_density_at_half_scale_is_exact():
    density = ones_density(ideal(), 0.4, seed=1)
    print(f"ideal loop at +0.4 V: ones density {density}", flush=True)
    assert density == 0.75


def test_negative_input_gives_fewer_ones():
    density = ones_density(ideal(), -0.4, seed=1)
    print(f"ideal loop at -0.4 V: ones density {density}", flush=True)
    assert density < 0.5
    assert density == 0.25


def test_tone_bin_must_be_in_band_and_coprime():
    with pytest.raises(ValueError, match="outside the band"):
        sndr_db(ideal(), seed=1, tone_bin=263)
    with pytest.raises(ValueError, match="prime"):
        sndr_db(ideal(), seed=1, tone_bin=64)


def test_inputs_must_be_finite():
    with pytest.raises(ValueError):
        simulate(ideal(), np.array([0.1, np.nan]), seed=1)
    with pytest.raises(ValueError):
        simulate(ideal(), np.zeros((2, 2)), seed=1)
    with pytest.raises(ValueError, match="seed"):
        simulate(ideal(), np.zeros(4), seed=None)


# Finite gain

def test_leaky_integrator_of_gain_100():
    # D = 4 + 5.1/100 = 4.051 pF, p = 4.041/4.051, gain Cs/D
    pole, scale = leaky_integrator([1e-12], 4e-12, 0.1e-12, 100.0)
    print(f"A = 100: pole {pole:.6f}, gain {1e-12 * scale:.5f}", flush=True)
    assert pole == pytest.approx(4.041 / 4.051, rel=1e-12)
    assert pole < 1
    assert 1e-12 * scale == pytest.approx(1 / 4.051, rel=1e-12)


def ntf_power(parameters, frequency, quantizer_gain=8.0):
    """|NTF|^2 of the linearised loop with leaky integrators.

    With v1 = g1 z^-1/(1 - p1 z^-1) (u - y), v2 = z^-1/(1 - p2 z^-1) (g2a v1 - g2b y) and
    y = c v2 + e:
        NTF = N / (N + c g2b z^-1 (1 - p1 z^-1) + c g1 g2a z^-2),  N = (1 - p1 z^-1)(1 - p2 z^-1)
    c = 8 makes the ideal NTF (1 - z^-1)^2.
    """
    int1, int2 = parameters.int1, parameters.int2
    gain1, gain2 = parameters.ota1.dc_gain, parameters.ota2.dc_gain
    denominator1 = int1.ci + (int1.ci + int1.cp + int1.cs) / gain1
    pole1 = (int1.ci + (int1.ci + int1.cp) / gain1) / denominator1
    denominator2 = int2.ci + (int2.ci + int2.cp + int2.cs_a + int2.cs_b) / gain2
    pole2 = (int2.ci + (int2.ci + int2.cp) / gain2) / denominator2
    g1, g2a, g2b = int1.cs / denominator1, int2.cs_a / denominator2, int2.cs_b / denominator2
    delay = np.exp(-2j * np.pi * frequency / parameters.clock_hz)
    numerator = (1 - pole1 * delay) * (1 - pole2 * delay)
    denominator = numerator + quantizer_gain * (g2b * delay * (1 - pole1 * delay) + g1 * g2a * delay ** 2)
    return np.abs(numerator / denominator) ** 2


def band_power(parameters, seed, low_bin, high_bin):
    """Windowed power of the bitstream less its tone in bins low_bin .. high_bin - 1 of 2^16."""
    samples, discard = 2 ** 16, 20
    tone_hz = DEFAULT_TONE_BIN * parameters.clock_hz / samples
    cycles = np.arange(discard + samples) - discard
    inputs = 0.4 * np.sin(2 * np.pi * tone_hz / parameters.clock_hz * cycles)
    levels = 2.0 * simulate(parameters, inputs, seed).bits[discard:] - 1.0
    window = spectrum.blackman_harris(samples)
    _, fitted = spectrum.fit_tone(levels, tone_hz / parameters.clock_hz, window)
    return float(np.sum(np.abs(np.fft.rfft((levels - fitted) * window)[low_bin:high_bin]) ** 2))


def test_gain_of_100_raises_noise_as_the_leak_predicts():
    # Read 62 to 250 Hz, where the leak lifts the NTF by about 7 dB. Over the whole band it lifts
    # it by 0.9 dB, less than the 1-bit quantizer's own scatter; below 62 Hz the window's leakage of the
    # out-of-band noise sets the ideal loop's floor. Seeds vary the chaotic loop through 1 nV of
    # white noise at the input; six sets of eight seeds read -0.1 to +1.3 dB from the linear
    # prediction. It predicts 14.4 dB for a gain of 50 and 2.5 dB for 200, so a leak wrong by a
    # factor of 2 falls outside the 1.5 dB window.
    low_bin, high_bin, seeds = 16, 64, range(8)
    base = changed(ideal(), ota1={"thermal_v": 1e-9})
    leaky = changed(base, ota1={"dc_gain": 100.0}, ota2={"dc_gain": 100.0})
    frequency = np.arange(low_bin, high_bin) * base.clock_hz / 2 ** 16
    expected = 10 * np.log10(np.sum(ntf_power(leaky, frequency)) / np.sum(ntf_power(base, frequency)))
    ideal_power = sum(band_power(base, seed, low_bin, high_bin) for seed in seeds)
    leaky_power = sum(band_power(leaky, seed, low_bin, high_bin) for seed in seeds)
    rise = 10 * np.log10(leaky_power / ideal_power)
    whole = 10 * np.log10(sum(in_band_noise(leaky, seed) for seed in seeds)
                          / sum(in_band_noise(base, seed) for seed in seeds))
    print(f"A = 100: noise in 62 to 250 Hz up {rise:.2f} dB, leaky NTF predicts {expected:.2f} dB; "
          f"whole band up {whole:.2f} dB", flush=True)
    assert 5.5 < expected < 8.0
    assert rise == pytest.approx(expected, abs=1.5)


# Settling

def test_low_slew_rate_gives_slew_times_time():
    step, time, tau, slew = 0.4, 1.933e-6, 0.1e-6, 0.1e6
    print(f"slew only: {settled_step(step, time, tau, slew):.4f} V of 0.4 V", flush=True)
    assert settled_step(step, time, tau, slew) == pytest.approx(slew * time, rel=1e-12)
    assert settled_step(-step, time, tau, slew) == pytest.approx(-slew * time, rel=1e-12)


def test_high_slew_rate_settles_linearly():
    step, time, tau = 0.4, 1.933e-6, 0.1e-6
    assert settled_step(step, time, tau, 1e9) == pytest.approx(step * (1 - math.exp(-time / tau)), rel=1e-12)
    assert settled_step(step, 0.2e-6, tau, 1e9) == pytest.approx(step * (1 - math.exp(-2)), rel=1e-12)
    assert settled_step(-step, 0.2e-6, tau, 1e9) == pytest.approx(-step * (1 - math.exp(-2)), rel=1e-12)


def test_slew_then_linear_joins_at_t0():
    # t0 = 0.4 / 1 V/us - 0.1 us = 0.3 us; one tau after it, SR tau e^-1 is left
    step, tau, slew = 0.4, 0.1e-6, 1e6
    assert settled_step(step, 0.3e-6, tau, slew) == pytest.approx(0.3, rel=1e-9)
    assert settled_step(step, 0.4e-6, tau, slew) == pytest.approx(0.4 - 0.1 * math.exp(-1), rel=1e-9)


def test_loop_step_is_limited_by_slew():
    # First cycle: ideal int1 step 0.25 x (0.4 - 0.8) = -0.1 V
    time = ideal().settling_s
    slow = changed(ideal(), ota1={"slew_v_per_s": 1e4, "gbw_hz": 1e8})
    fast = changed(ideal(), ota1={"slew_v_per_s": 1e9, "gbw_hz": 1e8})
    slow_step = simulate(slow, np.full(2, 0.4), seed=1).first_integrator[1]
    fast_step = simulate(fast, np.full(2, 0.4), seed=1).first_integrator[1]
    print(f"int1 first step: {slow_step:.5f} V at 0.01 V/us, {fast_step:.5f} V at 1000 V/us", flush=True)
    assert slow_step == pytest.approx(-1e4 * time, rel=1e-9)
    assert fast_step == pytest.approx(-0.1, rel=1e-9)


# Noise

def test_ktc_draw_of_int1_is_4kt_over_cs1():
    budget = load(CASES / "model_budget.json")
    draws = noise.draw(budget, 2 ** 18, np.random.default_rng(5))
    expected = 4 * BOLTZMANN * (27 + 273.15) / 1e-12
    print(f"int1 kT/C: variance {np.var(draws.ktc_first):.4e} V^2 against 4kT/Cs1 {expected:.4e}", flush=True)
    assert np.var(draws.ktc_first) == pytest.approx(expected, rel=0.02)
    expected_second = 4 * BOLTZMANN * (27 + 273.15) * 0.75e-12 / 0.5e-12 ** 2
    assert np.var(draws.ktc_second) == pytest.approx(expected_second, rel=0.02)


def test_ktc_in_band_is_the_budget_figure():
    # The architecture's budget: 11.4 uV at 27 C
    figure = noise.input_noise(load(CASES / "model_budget.json"))["ktc"]
    print(f"int1 kT/C in band: {figure * 1e6:.2f} uV", flush=True)
    assert figure == pytest.approx(11.4e-6, rel=0.01)


def in_band_rms(record, clock_hz, low_hz, high_hz):
    length = len(record)
    frequency = np.arange(length // 2 + 1) * clock_hz / length
    band = (frequency >= low_hz) & (frequency <= high_hz)
    return math.sqrt(2 * np.sum(np.abs(np.fft.rfft(record)[band]) ** 2) / length ** 2)


def test_thermal_draw_has_its_in_band_rms():
    rng = np.random.default_rng(9)
    record = noise.white_sequence(rng.standard_normal(2 ** 17), 10e-6, 128)
    figure = in_band_rms(record, 256e3, 0.0, 1e3)
    print(f"thermal: per-sample rms {np.std(record) * 1e6:.1f} uV, in band {figure * 1e6:.2f} uV of 10", flush=True)
    assert np.var(record) == pytest.approx(128 * 1e-10, rel=0.02)
    assert figure == pytest.approx(10e-6, rel=0.1)


def test_flicker_draw_is_one_over_f_with_its_in_band_rms():
    clock_hz, count = 256e3, 2 ** 17
    length = noise.synthesis_length(count, clock_hz)
    assert length == count
    rng = np.random.default_rng(4)
    record = noise.flicker_sequence(rng.standard_normal((2, length // 2 + 1)), 13e-6, clock_hz, 1e3, count)
    figure = in_band_rms(record, clock_hz, 4.0, 1e3)
    low_decade = in_band_rms(record, clock_hz, 10.0, 100.0)
    high_decade = in_band_rms(record, clock_hz, 100.0, 1e3)
    print(f"flicker: in band {figure * 1e6:.2f} uV of 13; decades 10-100 Hz {low_decade * 1e6:.2f} uV, "
          f"100-1000 Hz {high_decade * 1e6:.2f} uV", flush=True)
    assert figure == pytest.approx(13e-6, rel=1e-6)
    # Check equal power per decade; white noise would give 0.1, 1/f^2 noise 10
    assert 0.6 < (low_decade / high_decade) ** 2 < 1.6


def test_budget_noise_reads_the_architecture_figure():
    # Quantization 17.8 uV, kT/C 11.4, ota1 thermal 10.5 and flicker 13: about 80.4 dB
    budget = load(CASES / "model_budget.json")
    figures = [sndr_db(budget, seed) for seed in range(4)]
    print(f"budget: {', '.join(f'{value:.2f}' for value in figures)} dB, mean {np.mean(figures):.2f}", flush=True)
    assert np.mean(figures) == pytest.approx(80.4, abs=0.8)


def test_doubled_noise_power_costs_3_db():
    # Double the OTA powers and the absolute temperature, which doubles kT/C
    noisy = changed(load(CASES / "model_budget.json"), ota1={"thermal_v": 150e-6, "flicker_v": 150e-6})
    doubled = changed(noisy, ota1={"thermal_v": 150e-6 * math.sqrt(2), "flicker_v": 150e-6 * math.sqrt(2)})
    doubled = changed(doubled, temperature_c=2 * noisy.temperature_k - 273.15)
    first, second = sndr_db(noisy, seed=2), sndr_db(doubled, seed=2)
    print(f"noise-dominated: {first:.2f} dB, doubled noise power {second:.2f} dB, cost {first - second:.2f} dB",
          flush=True)
    assert first - second == pytest.approx(3.0, abs=0.3)


def test_same_seed_same_bits_and_another_seed_other_bits():
    budget = load(CASES / "model_budget.json")
    inputs = 0.4 * np.sin(2 * np.pi * 61 / 4096 * np.arange(4096))
    first = simulate(budget, inputs, seed=7).bits
    again = simulate(budget, inputs, seed=7).bits
    other = simulate(budget, inputs, seed=8).bits
    print(f"seeds 7 and 8 differ in {np.sum(first != other)} of 4096 bits", flush=True)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_noise_off_ignores_the_seed():
    inputs = 0.4 * np.sin(2 * np.pi * 61 / 4096 * np.arange(4096))
    assert np.array_equal(simulate(ideal(), inputs, seed=7).bits, simulate(ideal(), inputs, seed=8).bits)


# Parameter files

def test_ideal_file_equals_ideal():
    assert load(CASES / "model_ideal.json") == ideal()


def test_missing_file_fails():
    with pytest.raises(ParameterError, match="no such file"):
        load(CASES / "model_absent.json")


def test_garbled_file_fails():
    with pytest.raises(ParameterError, match="not JSON"):
        load(CASES / "model_garbled.json")


def test_incomplete_file_names_the_key():
    with pytest.raises(ParameterError, match=r"ota2\.flicker_v: missing key"):
        load(CASES / "model_incomplete.json")


def test_wrong_type_names_the_key():
    with pytest.raises(ParameterError, match=r"ota1\.gbw_hz: not a number"):
        load(CASES / "model_wrong_type.json")


def test_unknown_key_and_bad_values_name_the_key():
    data = to_dict(ideal())
    with pytest.raises(ParameterError, match=r"int1\.cf: unknown key"):
        from_dict({**data, "int1": {**data["int1"], "cf": 1e-12}})
    with pytest.raises(ParameterError, match=r"int2\.ci: must be positive"):
        from_dict({**data, "int2": {**data["int2"], "ci": 0.0}})
    with pytest.raises(ParameterError, match=r"ota2\.thermal_v: must not be negative"):
        from_dict({**data, "ota2": {**data["ota2"], "thermal_v": -1e-6}})
    with pytest.raises(ParameterError, match=r"clock_hz: not a number"):
        from_dict({**data, "clock_hz": True})
    with pytest.raises(ParameterError, match=r"nonoverlap_s"):
        from_dict({**data, "nonoverlap_s": 2e-6})
    assert issubclass(ParameterError, ValueError)


def test_file_round_trip(tmp_path):
    budget = load(CASES / "model_budget.json")
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(to_dict(budget)))
    assert load(path) == budget


# Command line

def test_command_prints_both_figures():
    result = subprocess.run([sys.executable, "-m", "model", str(CASES / "model_ideal.json"), "--seed", "3"],
                            cwd=ROOT, capture_output=True, text=True, check=False)
    print(result.stdout, flush=True)
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(lines["sndr_db"]) == pytest.approx(84.4, abs=0.1)
    assert float(lines["ones_density"]) == 0.75
    assert "estimate from .noise" in result.stdout


def test_command_fails_on_a_garbled_file():
    result = subprocess.run([sys.executable, "-m", "model", str(CASES / "model_garbled.json")],
                            cwd=ROOT, capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert "not JSON" in result.stderr
