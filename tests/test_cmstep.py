import numpy as np
import pytest

from cmstep import overshoot_pct
from waves import WaveError

PERIOD = 1 / 256e3


def sampled_step(peak_share, sign=1.0):
    sample_time = np.arange(60) * PERIOD + 100e-6
    values = np.full(sample_time.size, 0.9)
    after = np.nonzero(sample_time > 150e-6)[0]
    values[after] = 0.9 + sign * 0.05
    values[after[0]] = 0.9 + sign * 0.05 * (1 + peak_share)
    return sample_time, values


def test_twenty_percent_overshoot_reads_twenty():
    sample_time, values = sampled_step(0.2)
    assert overshoot_pct(sample_time, values, 150e-6)[0] == pytest.approx(20.0, rel=1e-6)


def test_downward_step_reads_the_same():
    sample_time, values = sampled_step(0.2, sign=-1.0)
    overshoot, step = overshoot_pct(sample_time, values, 150e-6, expected=-0.05)
    assert overshoot == pytest.approx(20.0, rel=1e-6)
    assert step == pytest.approx(-0.05)


def test_undershoot_is_no_overshoot():
    sample_time, values = sampled_step(-0.4)
    assert overshoot_pct(sample_time, values, 150e-6)[0] == pytest.approx(0.0, abs=1e-9)


def test_larger_peak_reads_larger():
    first = overshoot_pct(*sampled_step(0.1), 150e-6)[0]
    second = overshoot_pct(*sampled_step(0.4), 150e-6)[0]
    assert second == pytest.approx(4 * first, rel=1e-6)


def test_no_response_fails():
    sample_time = np.arange(60) * PERIOD + 100e-6
    with pytest.raises(WaveError, match="did not follow"):
        overshoot_pct(sample_time, np.full(60, 0.9), 150e-6)


def test_partial_response_fails():
    for share in (0.8, 1.2):
        sample_time, values = sampled_step(0.0)
        values = 0.9 + (values - 0.9) * share
        with pytest.raises(WaveError, match="did not follow"):
            overshoot_pct(sample_time, values, 150e-6)


def test_response_within_the_tolerance_is_read():
    for share in (0.88, 1.12):
        sample_time, values = sampled_step(0.0)
        values = 0.9 + (values - 0.9) * share
        assert overshoot_pct(sample_time, values, 150e-6)[1] == pytest.approx(0.05 * share)


def test_wrong_direction_fails():
    sample_time, values = sampled_step(0.0, sign=-1.0)
    with pytest.raises(WaveError, match="did not follow"):
        overshoot_pct(sample_time, values, 150e-6)


def test_too_few_samples_fail():
    sample_time = np.arange(8) * PERIOD + 148e-6
    with pytest.raises(WaveError, match="too few"):
        overshoot_pct(sample_time, np.full(8, 0.9), 150e-6)
