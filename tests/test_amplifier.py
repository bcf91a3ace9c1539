"""Tests of the OTA gain, slew and release measurements of the model bench"""

import numpy as np
import pytest

from amplifier import coupling, dc_gain, high_time, release_cycles, slew_rate, spice_number, worst_slew
from waves import WaveError

PERIOD = 1 / 256e3


def ramp(time, start, rate, stop):
    """Flat, then rising at rate from start to stop, then flat."""
    return rate * (np.clip(time, start, stop) - start)


def test_dc_gain_reads_the_lowest_frequency():
    print("DC gain of a one-pole OTA", flush=True)
    frequency = np.geomspace(0.1, 1e7, 141)
    gain = -1200 / (1 + 1j * frequency / 500)
    assert dc_gain(frequency, gain) == pytest.approx(1200, rel=1e-3)


def test_dc_gain_needs_a_sweep_from_low_frequency():
    frequency = np.geomspace(10, 1e7, 121)
    with pytest.raises(WaveError):
        dc_gain(frequency, 1000 / (1 + 1j * frequency / 500))


def test_dc_gain_rejects_a_follower():
    frequency = np.geomspace(0.1, 1e7, 141)
    with pytest.raises(WaveError):
        dc_gain(frequency, np.full(frequency.size, 0.9 + 0j))


def test_slew_rate_of_a_ramp_either_way():
    print("slew of 5 V/us ramps", flush=True)
    time = np.linspace(0, 4e-6, 4001)
    rising = ramp(time, 1e-6, 5e6, 1.1e-6)
    assert slew_rate(time, rising, 0.5e-6, 3e-6) == pytest.approx(5e6, rel=0.02)
    assert slew_rate(time, -rising, 0.5e-6, 3e-6) == pytest.approx(5e6, rel=0.02)


def test_slew_rate_outside_the_record_fails():
    time = np.linspace(0, 4e-6, 4001)
    with pytest.raises(WaveError):
        slew_rate(time, time * 0, 3e-6, 5e-6)


def test_worst_slew_picks_the_slower_step_in_both_orders():
    print("slower of 5 and 3 V/us steps", flush=True)
    time = np.linspace(0, 20e-6, 20001)
    fast = ramp(time, 2e-6, 5e6, 2.1e-6)
    slow = -ramp(time, 12e-6, 3e6, 12.1e-6)
    assert worst_slew(time, fast + slow, (2e-6, 12e-6), 4e-6, skip=0) == pytest.approx(3e6, rel=0.02)
    swapped = ramp(time, 2e-6, 3e6, 2.1e-6) - ramp(time, 12e-6, 5e6, 12.1e-6)
    assert worst_slew(time, swapped, (2e-6, 12e-6), 4e-6, skip=0) == pytest.approx(3e6, rel=0.02)


def test_worst_slew_skips_the_kick_of_the_edge():
    print("a 2 ns kick, then a 2 V/us slew", flush=True)
    time = np.linspace(0, 8e-6, 80001)
    kick = ramp(time, 2e-6, 0.5 / 2e-9, 2.002e-6)
    wave = kick - ramp(time, 2.002e-6, 2e6, 2.5e-6)
    assert worst_slew(time, wave, (2e-6,), 4e-6) == pytest.approx(2e6, rel=0.02)


def clock_waves(reset_edge, valid_edge, cycles=60, points=40):
    time = np.arange(cycles * points) * PERIOD / points
    clock = np.where((time % PERIOD) < PERIOD / 2, 1.8, 0.0)
    reset = np.where(time < reset_edge * PERIOD + 50e-9, 1.8, 0.0)
    valid = np.where(time < valid_edge * PERIOD + 50e-9, 0.0, 1.8)
    return time, clock, reset, valid


def test_release_cycles_counts_edges_from_rst_to_valid():
    print("rst falls after edge 9, valid rises after edge 29", flush=True)
    time, clock, reset, valid = clock_waves(9, 29)
    assert release_cycles(time, clock, reset, valid, 0.9) == 20
    time, clock, reset, valid = clock_waves(9, 19)
    assert release_cycles(time, clock, reset, valid, 0.9) == 10


def test_release_cycles_fails_when_valid_comes_first():
    time, clock, reset, valid = clock_waves(29, 9)
    with pytest.raises(WaveError):
        release_cycles(time, clock, reset, valid, 0.9)


def test_release_cycles_fails_without_a_release():
    time, clock, _, valid = clock_waves(9, 29)
    with pytest.raises(WaveError):
        release_cycles(time, clock, np.full(time.size, 1.8), valid, 0.9)


def test_high_time_of_a_forty_percent_phase():
    print("phase high for 40% of the period", flush=True)
    time = np.linspace(0, 10 * PERIOD, 100001)
    phase = np.where((time % PERIOD) > 0.55 * PERIOD, 1.8, 0.0) * (time % PERIOD < 0.95 * PERIOD)
    assert high_time(time, phase, 0.9) == pytest.approx(0.4 * PERIOD, rel=1e-3)


def test_high_time_fails_on_a_still_phase():
    time = np.linspace(0, 10 * PERIOD, 1001)
    with pytest.raises(WaveError):
        high_time(time, np.zeros(time.size), 0.9)


NETLIST = """.subckt block s f o
C1 s f 1e-15
C2 f s 2.5e-15
C3 s o 4f
C4 o f 9e-15
.ends block
"""


def test_coupling_sums_both_orientations_by_net():
    print("extracted coupling of s", flush=True)
    totals = coupling(NETLIST, "block", "s")
    assert totals["f"] == pytest.approx(3.5e-15)
    assert totals["o"] == pytest.approx(4e-15)
    assert "s" not in totals


def test_coupling_fails_on_a_garbled_value_or_a_missing_block():
    with pytest.raises(WaveError):
        coupling(NETLIST.replace("4f", "four"), "block", "s")
    with pytest.raises(WaveError):
        coupling(NETLIST, "other", "s")


def test_spice_number_suffixes():
    assert spice_number("15f") == pytest.approx(15e-15)
    assert spice_number("2.2p") == pytest.approx(2.2e-12)
    assert spice_number("1e-15") == pytest.approx(1e-15)
