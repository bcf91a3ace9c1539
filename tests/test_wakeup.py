import numpy as np
import pytest

from wakeup import CLOCK_PERIOD, bias_band, last_cycle_outside, last_sample_outside, wake_time, wake_up
from waves import WaveError


BAND = 2.5e-3  # 5% of the current on a diode at gm/ID 20 /V


def bias_voltage(settle_cycles, start=2e-6, cycles=25, final=0.6):
    time = np.linspace(0, start + cycles * CLOCK_PERIOD, 20001)
    voltage = np.where(time < start + settle_cycles * CLOCK_PERIOD, 0.5 * final, final)
    return time, voltage, start, start + cycles * CLOCK_PERIOD


def test_band_is_five_percent_over_gm_id():
    assert bias_band(20.0) == pytest.approx(2.5e-3)
    assert bias_band(10.0) == pytest.approx(5e-3)


def test_band_of_a_garbled_gm_id_fails():
    for gm_id in (0.0, -20.0, float("nan")):
        with pytest.raises(WaveError):
            bias_band(gm_id)


def test_bias_settling_reads_the_end_of_the_last_cycle_outside():
    time, voltage, start, stop = bias_voltage(settle_cycles=4)
    assert last_cycle_outside(time, voltage, start, stop, BAND) == pytest.approx(4 * CLOCK_PERIOD, rel=1e-6)


def test_bias_two_millivolts_off_is_inside():
    time, voltage, start, stop = bias_voltage(settle_cycles=4)
    voltage = np.where(voltage < 0.5, 0.6 - 2e-3, voltage)
    assert last_cycle_outside(time, voltage, start, stop, BAND) == 0.0


def test_bias_three_millivolts_off_is_outside_both_ways():
    for offset in (-3e-3, 3e-3):
        time, voltage, start, stop = bias_voltage(settle_cycles=7)
        voltage = np.where(voltage < 0.5, 0.6 + offset, voltage)
        assert last_cycle_outside(time, voltage, start, stop, BAND) == pytest.approx(7 * CLOCK_PERIOD, rel=1e-6)


def test_last_sample_outside_reads_the_next_sample():
    sample_time = np.arange(10) * 1e-6
    values = np.array([0.1, 0.05, 0.03, 0.0, 0.0, 0.025, 0.0, 0.0, 0.0, 0.0])
    assert last_sample_outside(sample_time, values, 0.0, 0.02) == pytest.approx(6e-6)
    assert last_sample_outside(sample_time, -values, 0.0, 0.02) == pytest.approx(6e-6)


def test_window_shorter_than_two_cycles_fails():
    time, voltage, start, _ = bias_voltage(settle_cycles=1)
    with pytest.raises(WaveError):
        last_cycle_outside(time, voltage, start, start + 1.5 * CLOCK_PERIOD, BAND)


def macro(release_cycle, held_differential, start=2e-6, cycles=25, vdd=1.8):
    time = np.linspace(0, start + cycles * CLOCK_PERIOD, 50001)
    phase = ((time - start) / CLOCK_PERIOD) % 1.0
    release = start + release_cycle * CLOCK_PERIOD
    waves = {
        "time": time,
        "rst": np.where(time < release, vdd, 0.0),
        "ph1": np.where(phase < 0.5, vdd, 0.0),
        "bias": np.where(time < start + CLOCK_PERIOD, 0.0, 0.6),
        "o1p": np.full(time.size, 0.9),
        "o1n": np.full(time.size, 0.9),
        "o2p": np.where(time < release, 0.9 + held_differential / 2, 0.9),
        "o2n": np.where(time < release, 0.9 - held_differential / 2, 0.9),
    }
    return waves, start, time[-1]


def test_wake_time_is_the_release_when_all_else_settles():
    waves, start, stop = macro(release_cycle=10.25, held_differential=0.0)
    value, _ = wake_time(waves, start, stop, 0.9, BAND)
    assert value == pytest.approx(10.25 * CLOCK_PERIOD, rel=1e-3)


def test_output_unreset_at_release_fails():
    waves, start, stop = macro(release_cycle=10.25, held_differential=0.2)
    value, notes = wake_time(waves, start, stop, 0.9, BAND)
    assert value is None
    assert "int2" in notes[0]


def test_missing_release_fails():
    waves, start, stop = macro(release_cycle=40, held_differential=0.0)
    value, notes = wake_time(waves, start, stop, 0.9, BAND)
    assert value is None and notes == ["rst never falls"]


def enable_record(rises, falls, start=2e-6, cycles=25, vdd=1.8):
    """A macro record with en rising at rises and falling at falls, all else settled at once."""
    waves, _, _ = macro(release_cycle=10.25, held_differential=0.0, start=start, cycles=cycles, vdd=vdd)
    time = waves["time"]
    en = np.zeros(time.size)
    for edge in sorted([(t, vdd) for t in rises] + [(t, 0.0) for t in falls]):
        en = np.where(time >= edge[0], edge[1], en)
    waves.update(en=en, clk=np.full(time.size, vdd), valid=np.zeros(time.size), gm_id=np.full(time.size, 20.0))
    return waves


def test_single_wake_up_is_timed_without_a_glitch():
    waves = enable_record(rises=[2e-6], falls=[])
    rises, times, worst = wake_up(waves, lambda text: None, glitch=False)
    assert rises.size == 1
    assert worst == pytest.approx(10.25 * CLOCK_PERIOD, rel=1e-3)


def test_single_wake_up_refuses_a_record_with_a_glitch():
    waves = enable_record(rises=[2e-6, 60e-6], falls=[50e-6])
    with pytest.raises(WaveError):
        wake_up(waves, lambda text: None, glitch=False)


def test_glitch_record_refuses_a_single_wake_up():
    waves = enable_record(rises=[2e-6], falls=[])
    with pytest.raises(WaveError):
        wake_up(waves, lambda text: None)
