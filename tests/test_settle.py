import numpy as np
import pytest

from settle import held_settling, settling_time
from waves import WaveError

TAU = 100e-9


def exponential_step(sign=1.0, step=0.4, start=1e-6, end=3e-6):
    time = np.linspace(0, 4e-6, 40001)
    signal = np.where(time < start, 0.0, sign * step * (1 - np.exp(-(time - start) / TAU)))
    return time, signal, start, end


def test_single_pole_settles_in_ln_1000_tau():
    time, signal, start, end = exponential_step()
    settle, step = settling_time(time, signal, start, end)
    # The final value is taken 5 ns before the end, itself 2e-9 short of the ideal
    assert settle == pytest.approx(TAU * np.log(1000), rel=0.01)
    assert step == pytest.approx(0.4, rel=1e-3)


def test_negative_step_settles_the_same():
    time, signal, start, end = exponential_step(sign=-1.0)
    settle, step = settling_time(time, signal, start, end)
    assert settle == pytest.approx(TAU * np.log(1000), rel=0.01)
    assert step < 0


def test_doubled_time_constant_doubles_the_figure():
    time, signal, start, end = exponential_step()
    slow = np.where(time < start, 0.0, 0.4 * (1 - np.exp(-(time - start) / (2 * TAU))))
    assert settling_time(time, slow, start, end)[0] == pytest.approx(2 * settling_time(time, signal, start, end)[0], rel=0.01)


def test_late_glitch_sets_the_figure():
    time, signal, start, end = exponential_step()
    glitch = signal + np.where((time > 2.5e-6) & (time < 2.51e-6), 0.01, 0.0)
    assert settling_time(time, glitch, start, end)[0] == pytest.approx(1.51e-6, abs=2e-9)


def test_window_outside_record_fails():
    time, signal, _, _ = exponential_step()
    with pytest.raises(WaveError):
        settling_time(time, signal, 1e-6, 5e-6)


def test_flat_signal_fails():
    time = np.linspace(0, 4e-6, 1001)
    with pytest.raises(WaveError, match="no step"):
        settling_time(time, np.zeros_like(time), 1e-6, 3e-6)


def held_step(hold, tau=0.26e-6, release=1e-6, start=2e-6):
    """o1p, o1n, ph2 and rst of the step bench: a single-pole step from the rise of ph2, held for hold."""
    time = np.linspace(0, start + hold + 1e-6, 200001)
    ph2 = np.where((time > start) & (time < start + hold), 1.8, 0.0)
    rst = np.where(time < release, 1.8, 0.0)
    output = np.where(time < start, 0.0, 0.4 * (1 - np.exp(-(time - start) / tau)))
    return {"time": time, "o1p": 0.9 + output / 2, "o1n": 0.9 - output / 2, "ph2": ph2, "rst": rst}


def test_held_phase_reads_the_tail_against_its_settled_value():
    # ln(1000) x 0.26 us = 1.796 us; judged at the end of a 1.93 us phase the same tail reads 1.67 us
    _, _, settle, step = held_settling(held_step(9.9e-6))
    assert settle == pytest.approx(1.796e-6, abs=0.01e-6)
    assert step == pytest.approx(0.4, rel=1e-3)
    short = held_step(1.93e-6)
    assert settling_time(short["time"], short["o1p"] - short["o1n"], 2e-6, 3.93e-6)[0] == pytest.approx(1.67e-6, abs=0.01e-6)


def test_faster_tail_reads_in_proportion():
    slow = held_settling(held_step(9.9e-6, tau=0.26e-6))[2]
    fast = held_settling(held_step(9.9e-6, tau=0.13e-6))[2]
    assert slow == pytest.approx(2 * fast, rel=0.01)


def test_phase_of_ordinary_length_fails():
    with pytest.raises(WaveError, match="shorter than"):
        held_settling(held_step(1.93e-6))


def test_no_release_fails():
    waves = held_step(9.9e-6)
    waves["rst"] = np.full_like(waves["time"], 1.8)
    with pytest.raises(WaveError, match="rst never falls"):
        held_settling(waves)
