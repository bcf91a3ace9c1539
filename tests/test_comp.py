import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from comp import COLUMNS, measure
from waves import WaveError, read

RAIL = 1.8
PERIOD = 3.90625e-6
START = 1e-6
EDGE = 0.2e-9
SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "post" / "comp.py"


def comparator_record(signs=(1, -1, 1, -1, 1, -1), delays=(1.5e-9,), widths=(4e-9,), bitb_lag=0.1e-9,
                      start_bit=None, wrong=(), flip=None, windows=(12e-9,)):
    """A comparator run: phc crosses half rail at START + k PERIOD and holds for widths[k]; bit
    and bitb cross delays[k] and delays[k] + bitb_lag later; v2 = signs[k] mV, changing mid-cycle;
    ph2d falls 1 ns before phc rises and ph1 rises windows[k] after ph2d falls.
    Each signal is piecewise linear between the listed corners."""
    corners = {name: [(0.0, 0.0)] for name in ("phc", "bit", "bitb", "v2", "ph1", "ph2d")}
    corners["ph2d"] = [(0.0, RAIL)]
    level = int(signs[0] < 0) if start_bit is None else start_bit
    corners["bit"] = [(0.0, RAIL * level)]
    corners["bitb"] = [(0.0, RAIL * (1 - level))]
    corners["v2"] = [(0.0, signs[0] * 1e-3)]

    def ramp(name, at, value):
        before = corners[name][-1][1]
        corners[name] += [(at - EDGE / 2, before), (at + EDGE / 2, value)]

    for k, sign in enumerate(signs):
        rise = START + k * PERIOD
        ramp("ph2d", rise - 1e-9, 0.0)
        ramp("ph1", rise - 1e-9 + windows[k % len(windows)], RAIL)
        ramp("ph1", rise + PERIOD / 2, 0.0)
        ramp("ph2d", rise + PERIOD / 2 + 50e-9, RAIL)
        ramp("phc", rise, RAIL)
        ramp("phc", rise + widths[k % len(widths)], 0.0)
        target = int(sign > 0) ^ int(k in wrong)
        if target != level:
            at = rise + delays[k % len(delays)]
            ramp("bit", at, RAIL * target)
            ramp("bitb", at + bitb_lag, RAIL * (1 - target))
            level = target
        if flip == k:
            ramp("bit", rise + 100e-9, RAIL * (1 - level))
        if k + 1 < len(signs):
            ramp("v2", rise + PERIOD / 2, signs[k + 1] * 1e-3)
    end = START + len(signs) * PERIOD - PERIOD / 2
    time = np.unique(np.concatenate([[t for t, _ in points] for points in corners.values()] + [[end]]))
    waves = {"time": time}
    for name, points in corners.items():
        waves[name] = np.interp(time, *zip(*points))
    waves["v2p"] = 0.9 + waves["v2"] / 2
    waves["v2n"] = 0.9 - waves.pop("v2") / 2
    waves["vdda"] = np.full_like(time, RAIL)
    return waves


def write_record(folder, waves):
    lines = [" ".join(["time"] + COLUMNS)]
    for row in zip(waves["time"], *(waves[name] for name in COLUMNS)):
        lines.append(" ".join(f"{value:.12e}" for value in row))
    (folder / "comp.txt").write_text("\n".join(lines) + "\n")


def test_decision_time_and_phc_width_of_a_known_record():
    figures, notes = measure(comparator_record())
    assert notes == []
    # bitb follows bit by 0.1 ns, so the later of the two sets the time
    assert figures["decision_ns"] == pytest.approx(1.6, abs=0.01)
    assert figures["decision_up_ns"] == pytest.approx(1.6, abs=0.01)
    assert figures["decision_down_ns"] == pytest.approx(1.6, abs=0.01)
    assert figures["phc_width_ns"] == pytest.approx(4.0, abs=0.01)
    assert figures["window_ns"] == pytest.approx(12.0, abs=0.01)
    assert figures["decisions"] == 6


def test_worst_decision_and_shortest_pulse_in_either_order():
    for delays, widths, windows in (((1.2e-9, 2.0e-9), (4e-9, 3e-9), (12e-9, 20e-9)),
                                    ((2.0e-9, 1.2e-9), (3e-9, 4e-9), (20e-9, 12e-9))):
        figures, _ = measure(comparator_record(delays=delays, widths=widths, windows=windows))
        assert figures["decision_ns"] == pytest.approx(2.1, abs=0.01)
        assert figures["phc_width_ns"] == pytest.approx(3.0, abs=0.01)
        assert figures["window_ns"] == pytest.approx(12.0, abs=0.01)


def test_each_sign_keeps_its_own_worst():
    # Decisions alternate +, -, so the first delay belongs to rising bits and the second to falling ones
    figures, _ = measure(comparator_record(delays=(1.2e-9, 2.0e-9)))
    assert figures["decision_up_ns"] == pytest.approx(1.3, abs=0.01)
    assert figures["decision_down_ns"] == pytest.approx(2.1, abs=0.01)


def test_first_decision_that_finds_the_bit_right_has_no_time():
    # A first change would take 5 ns; no change is timed as 0
    figures, notes = measure(comparator_record(start_bit=1, delays=(5e-9,) + (1.5e-9,) * 5))
    assert notes == []
    assert figures["decision_ns"] == pytest.approx(1.6, abs=0.01)


def test_decision_against_the_input_is_reported():
    _, notes = measure(comparator_record(wrong=(3,)))
    assert any("wrong decision" in note and "-1.00 mV" in note for note in notes)


def test_bit_that_misses_a_change_is_reported():
    # The first decision leaves the bit at 0 against +1 mV; every later one then stays one behind
    _, notes = measure(comparator_record(start_bit=0, wrong=(0,)))
    assert notes and "wrong decision at 1.000 us" in notes[0]


def test_latch_flip_while_holding_is_reported():
    _, notes = measure(comparator_record(flip=2))
    assert any("wrong decision" in note or "flipped" in note for note in notes)


def test_input_outside_one_millivolt_fails():
    waves = comparator_record()
    waves["v2p"] = 0.9 + 10 * (waves["v2p"] - 0.9)
    waves["v2n"] = 0.9 + 10 * (waves["v2n"] - 0.9)
    with pytest.raises(WaveError, match="outside"):
        measure(waves)


def test_input_that_keeps_its_sign_fails():
    with pytest.raises(WaveError, match="sign"):
        measure(comparator_record(signs=(1, 1, -1, -1)))


def test_record_without_phc_fails():
    waves = comparator_record()
    waves["phc"] = np.zeros_like(waves["time"])
    with pytest.raises(WaveError, match="phc never rises"):
        measure(waves)


def test_decision_after_ph1_rises_fails():
    waves = comparator_record()
    waves["ph1"] = np.zeros_like(waves["time"])
    with pytest.raises(WaveError, match="window"):
        measure(waves)


def test_missing_column_and_garbled_line_fail(tmp_path):
    write_record(tmp_path, comparator_record())
    with pytest.raises(WaveError, match="no column"):
        read(tmp_path / "comp.txt", COLUMNS + ["phc_late"])
    lines = (tmp_path / "comp.txt").read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    (tmp_path / "comp.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError):
        read(tmp_path / "comp.txt", COLUMNS)


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


def test_script_prints_figures_and_fails_on_a_wrong_decision(tmp_path):
    write_record(tmp_path, comparator_record())
    good = run_script(tmp_path)
    assert good.returncode == 0, good.stderr
    assert "decision_ns = 1.6" in good.stdout
    write_record(tmp_path, comparator_record(wrong=(4,)))
    bad = run_script(tmp_path)
    assert bad.returncode != 0
    assert "against the input" in bad.stderr


def test_script_fails_without_its_record(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr
