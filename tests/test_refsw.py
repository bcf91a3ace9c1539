"""Tests of the DAC plate settling"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from refsw import COLUMNS, plate_settling
from waves import WaveError

VDD = 1.8
REFP, REFN = 1.3, 0.5
TAU = 2e-9                # s, a single-pole plate
DELAY = 3e-9              # s, from ph2d to the switch closing
PERIOD = 1 / 256e3
SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "post" / "refsw.py"


def record(taus=None, phases=2, delay=DELAY):
    """ph2d, the plates and the switch gates of the bench: the bit alternates from high, each plate
    starts at the other reference and follows a single pole after delay. taus: {(plate, phase): tau}"""
    taus = taus or {}
    rises = [(k + 0.5) * PERIOD for k in range(phases)]
    # Sample finely for 200 ns after each rise of ph2d, as a simulator's step control does
    coarse = np.arange(0.0, (phases + 0.5) * PERIOD, 10e-9)
    fine = [np.arange(rise - 10e-9, rise + 200e-9, 0.02e-9) for rise in rises]
    time = np.unique(np.round(np.concatenate([coarse] + fine), 15))
    ph2d = np.zeros_like(time)
    waves = {"time": time}
    for rise in rises:
        ph2d[(time >= rise) & (time < rise + 0.45 * PERIOD)] = VDD
    waves["ph2d"] = ph2d
    for plate in ("d1p", "d1n", "d2p", "d2n"):
        level = np.full_like(time, REFN if plate.endswith("p") else REFP)
        for k, rise in enumerate(rises):
            bit = k % 2 == 0
            target = REFP if bit == plate.endswith("p") else REFN
            start = rise + delay
            tau = taus.get((plate, k), TAU)
            moving = time >= start
            level[moving] = target + (REFP + REFN - target - target) * np.exp(-(time[moving] - start) / tau)
        waves[plate] = level
    straight = np.zeros_like(time)
    for k, rise in enumerate(rises):
        if k % 2 == 0:
            straight[(time >= rise) & (time < rise + 0.45 * PERIOD)] = VDD
    crossed = ph2d - straight
    waves.update(on=straight, on_n=VDD - straight, cross=crossed, cross_n=VDD - crossed)
    return waves


def test_single_pole_settles_in_delay_and_ln_1000_tau():
    worst = plate_settling(record())
    assert len(worst) == 8
    for settle in worst.values():
        assert settle == pytest.approx(DELAY + TAU * np.log(1000), abs=0.1e-9)


def test_doubled_time_constant_is_seen():
    slow = record(taus={("d1n", 1): 2 * TAU})
    worst = plate_settling(slow)
    assert worst[("d1n", "rise")] == pytest.approx(DELAY + 2 * TAU * np.log(1000), abs=0.1e-9)
    assert worst[("d1p", "fall")] == pytest.approx(DELAY + TAU * np.log(1000), abs=0.1e-9)


def test_worst_is_taken_in_either_order():
    # d1p rises in phases 0 and 2: the slow one sets its entry, whichever comes first
    for slow_phase in (0, 2):
        worst = plate_settling(record(phases=3, taus={("d1p", slow_phase): 3e-9}))
        assert worst[("d1p", "rise")] == pytest.approx(DELAY + 3e-9 * np.log(1000), abs=0.1e-9)
        assert worst[("d1n", "fall")] == pytest.approx(DELAY + TAU * np.log(1000), abs=0.1e-9)


def test_worst_plate_sets_the_figure_either_way_round():
    one = plate_settling(record(taus={("d1p", 0): 5e-9, ("d2n", 1): 3e-9}))
    other = plate_settling(record(taus={("d1p", 0): 3e-9, ("d2n", 1): 5e-9}))
    assert max(one.values()) == one[("d1p", "rise")]
    assert max(other.values()) == other[("d2n", "rise")]
    assert max(one.values()) == pytest.approx(max(other.values()), abs=0.05e-9)
    assert max(one.values()) == pytest.approx(DELAY + 5e-9 * np.log(1000), abs=0.1e-9)


def test_time_runs_from_the_rise_of_ph2d():
    late = plate_settling(record(delay=20e-9))
    assert max(late.values()) == pytest.approx(20e-9 + TAU * np.log(1000), abs=0.1e-9)


def test_plate_that_does_not_step_fails():
    waves = record()
    waves["d2p"] = np.full_like(waves["time"], REFP)
    with pytest.raises(WaveError, match="d2p in the phase 2 from 1.953 us: no step"):
        plate_settling(waves)


def test_plate_that_steps_half_way_fails():
    waves = record()
    waves["d1n"] = 0.5 * (waves["d1n"] + 0.9)
    with pytest.raises(WaveError, match="d1n in the phase 2 from 1.953 us moves -0.400 V"):
        plate_settling(waves)


def test_one_direction_only_fails():
    with pytest.raises(WaveError, match="never falls"):
        plate_settling(record(phases=1))


def test_no_phase_two_fails():
    waves = record()
    waves["ph2d"] = np.zeros_like(waves["time"])
    with pytest.raises(WaveError, match="no whole phase 2"):
        plate_settling(waves)


def write_record(folder, waves):
    rows = np.column_stack([waves["time"]] + [waves[name] for name in COLUMNS])
    np.savetxt(folder / "refsw.txt", rows, header=" ".join(["time"] + COLUMNS), comments="")


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


def test_script_prints_the_figures(tmp_path):
    write_record(tmp_path, record())
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["t_settle_ns"]) == pytest.approx((DELAY + TAU * np.log(1000)) * 1e9, abs=0.1)
    assert float(figures["overlap_ns"]) == 0.0


def test_script_fails_on_a_missing_record(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_script_fails_on_a_garbled_record(tmp_path):
    write_record(tmp_path, record())
    path = tmp_path / "refsw.txt"
    lines = path.read_text().splitlines()
    lines[1000] = lines[1000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "refsw:" in result.stderr


def test_script_fails_on_a_missing_column(tmp_path):
    waves = record()
    rows = np.column_stack([waves["time"]] + [waves[name] for name in COLUMNS[:-1]])
    np.savetxt(tmp_path / "refsw.txt", rows, header=" ".join(["time"] + COLUMNS[:-1]), comments="")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "no column cross_n" in result.stderr
