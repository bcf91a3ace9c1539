"""Tests of the DAC switch overlap"""

import numpy as np
import pytest

from overlap import overlap_time, report
from waves import WaveError

VDD = 1.8
EDGE = 1e-9


def ramp(time, rises, falls, high=VDD):
    """A gate that rises over EDGE at each time of rises and falls over EDGE at each of falls."""
    level = np.zeros_like(time)
    for start in rises:
        level += np.clip((time - start) / EDGE, 0.0, 1.0)
    for start in falls:
        level -= np.clip((time - start) / EDGE, 0.0, 1.0)
    return high * level


def gates(on_windows, cross_windows, stop=400e-9, step=0.1e-9):
    """on, on_n, cross and cross_n with each NMOS gate high in its windows, PMOS gates inverted."""
    time = np.arange(0.0, stop, step)
    on = ramp(time, [w[0] for w in on_windows], [w[1] for w in on_windows])
    cross = ramp(time, [w[0] for w in cross_windows], [w[1] for w in cross_windows])
    return {"time": time, "on": on, "on_n": VDD - on, "cross": cross, "cross_n": VDD - cross}


def test_apart_sets_give_zero():
    waves = gates([(50e-9, 100e-9)], [(200e-9, 250e-9)])
    assert overlap_time(waves) == 0.0


def test_known_overlap_is_read_to_a_tenth_of_a_nanosecond():
    # on falls from 100 ns, cross rises from 90 ns: each conducts within 0.4/1.8 of an edge of its far rail
    waves = gates([(50e-9, 100e-9)], [(90e-9, 250e-9)])
    expected = (100e-9 + EDGE * (1 - 0.4 / VDD)) - (90e-9 + EDGE * 0.4 / VDD)
    assert overlap_time(waves) == pytest.approx(expected, abs=0.1e-9)


def test_overlap_counts_in_both_orders_and_adds():
    first = overlap_time(gates([(50e-9, 100e-9)], [(95e-9, 250e-9)]))
    second = overlap_time(gates([(95e-9, 250e-9)], [(50e-9, 100e-9)]))
    both = overlap_time(gates([(50e-9, 100e-9), (300e-9, 350e-9)], [(95e-9, 150e-9), (340e-9, 380e-9)]))
    assert first == pytest.approx(second, abs=1e-12)
    assert first > 5e-9
    assert both == pytest.approx(first + overlap_time(gates([(300e-9, 350e-9)], [(340e-9, 380e-9)])), abs=0.1e-9)


def test_a_pmos_gate_alone_counts():
    waves = gates([(50e-9, 100e-9)], [])
    waves["cross_n"] = np.where((waves["time"] > 60e-9) & (waves["time"] < 80e-9), 0.0, VDD)
    assert overlap_time(waves) == pytest.approx(20e-9, abs=0.2e-9)


def test_swapped_pmos_sense_is_seen():
    # PMOS gates that follow their NMOS gates instead of inverting them hold both sets on at rest
    waves = gates([(50e-9, 100e-9)], [(200e-9, 250e-9)])
    waves["on_n"], waves["cross_n"] = waves["on"], waves["cross"]
    assert overlap_time(waves) > 200e-9


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(WaveError):
        report(tmp_path)
    (tmp_path / "switches.txt").write_text("time on on_n cross\n0 0 1.8 0\n1e-9 0 1.8 0\n2e-9 0 1.8 0\n")
    with pytest.raises(WaveError):
        report(tmp_path)
    (tmp_path / "switches.txt").write_text("time on on_n cross cross_n\n0 0 1.8 0 x\n1e-9 0 1.8 0 1.8\n2e-9 0 1.8 0 1.8\n")
    with pytest.raises(WaveError):
        report(tmp_path)


def test_gates_that_never_rise_fail():
    waves = gates([(50e-9, 100e-9)], [])
    waves["on_n"] = waves["cross_n"] = np.zeros_like(waves["time"])
    with pytest.raises(WaveError):
        overlap_time(waves)
