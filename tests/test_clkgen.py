import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from clkgen import COLUMNS, measure
from waves import WaveError, read

RAIL = 1.8
PERIOD = 1 / 256e3
START = 1e-6
EDGE = 1e-9
EN_FALL = START + 3.75 * PERIOD
SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "post" / "clkgen.py"


def clock_record(gap12=(20e-9,), gap21=(25e-9,), pulse_end=(15e-9,), cycles=4, skip=None, pd_level=None):
    """A clock generator run: clk rises at START + k PERIOD; in the ph1 half ph2 falls 1 ns after clk,
    ph2d 3 ns after, phc pulses from ph2d falling until pulse_end[k] before ph1 rises, and ph1 and
    ph1d rise gap21[k] after ph2d falls; in the ph2 half ph1 falls 1 ns after clk, ph1d 3 ns after,
    and ph2 and ph2d rise gap12[k] after ph1d falls. en falls in the middle of the ph2 half of
    cycle 3, ending it; the generator then runs one more ph1 half and holds through a clock cycle. skip names a phase
    whose rise of cycle 1 is left out; pd_level moves ph2 to that level in power-down."""
    corners = {name: [(0.0, 0.0)] for name in ("clk", "ph1", "ph1d", "phc")}
    for name in ("ph2", "ph2d", "en"):
        corners[name] = [(0.0, RAIL)]

    def ramp(name, at, value):
        before = corners[name][-1][1]
        corners[name] += [(at - EDGE / 2, before), (at + EDGE / 2, value)]

    def ph1_half(k, start):
        ramp("ph2", start + 1e-9, 0.0)
        ph2d_fall = start + 3e-9
        ramp("ph2d", ph2d_fall, 0.0)
        rise = ph2d_fall + gap21[k % len(gap21)]
        ramp("phc", ph2d_fall + 1e-9, RAIL)
        ramp("phc", rise - pulse_end[k % len(pulse_end)], 0.0)
        for name in ("ph1d", "ph1"):
            if not (skip == name and k == 1):
                ramp(name, rise, RAIL)

    for k in range(cycles):
        rise = START + k * PERIOD
        fall = rise + PERIOD / 2
        if rise < EN_FALL:
            ramp("clk", rise, RAIL)
            ph1_half(k, rise)
        ramp("clk", fall, 0.0)
        if fall < EN_FALL:
            ramp("ph1", fall + 1e-9, 0.0)
            ph1d_fall = fall + 3e-9
            ramp("ph1d", ph1d_fall, 0.0)
            for name in ("ph2d", "ph2"):
                if not (skip == name and k == 1):
                    ramp(name, ph1d_fall + gap12[k % len(gap12)], RAIL)
        if rise < EN_FALL <= rise + PERIOD:
            ramp("en", EN_FALL, 0.0)
            ph1_half(k + 1, EN_FALL)
    ramp("clk", START + cycles * PERIOD, RAIL)
    ramp("clk", START + (cycles + 0.5) * PERIOD, 0.0)
    end = START + (cycles + 1) * PERIOD
    if pd_level is not None:
        ramp("ph2", EN_FALL + 1.1 * PERIOD, pd_level)
    time = np.unique(np.concatenate([np.linspace(0, end, 40001)] +
                                    [[t for t, _ in points] for points in corners.values()]))
    waves = {"time": time}
    for name, points in corners.items():
        waves[name] = np.interp(time, *zip(*points))
    for name, phase in (("ph1b", "ph1"), ("ph1db", "ph1d"), ("ph2b", "ph2"), ("ph2db", "ph2d")):
        waves[name] = RAIL - waves[phase]
    waves["vdda"] = np.full_like(time, RAIL)
    return waves


def write_record(folder, waves):
    lines = [" ".join(["time"] + COLUMNS)]
    for row in zip(waves["time"], *(waves[name] for name in COLUMNS)):
        lines.append(" ".join(f"{value:.12e}" for value in row))
    (folder / "clkgen.txt").write_text("\n".join(lines) + "\n")


def test_gaps_of_a_known_record():
    figures, notes = measure(clock_record())
    assert notes == []
    assert figures["gap_ph1d_ph2_ns"] == pytest.approx(20.0, abs=0.05)
    assert figures["gap_ph2d_ph1_ns"] == pytest.approx(25.0, abs=0.05)
    assert figures["gap_phc_ph1_ns"] == pytest.approx(15.0, abs=0.05)
    assert figures["gap_ns"] == pytest.approx(15.0, abs=0.05)
    assert figures["cycles"] == 4


def test_least_gap_in_either_order():
    for gap12 in ((30e-9, 12e-9, 30e-9, 30e-9), (12e-9, 30e-9, 30e-9, 30e-9)):
        figures, notes = measure(clock_record(gap12=gap12, gap21=(40e-9,), pulse_end=(20e-9,)))
        assert notes == []
        assert figures["gap_ph1d_ph2_ns"] == pytest.approx(12.0, abs=0.05)
        assert figures["gap_ns"] == pytest.approx(12.0, abs=0.05)
    for pulse_end in ((18e-9, 11e-9), (11e-9, 18e-9)):
        figures, _ = measure(clock_record(pulse_end=pulse_end))
        assert figures["gap_phc_ph1_ns"] == pytest.approx(11.0, abs=0.05)
        assert figures["gap_ns"] == pytest.approx(11.0, abs=0.05)


def test_gap_after_en_falls_counts():
    # gap21's fifth entry belongs to the half cycle that en starts
    figures, notes = measure(clock_record(gap21=(25e-9, 25e-9, 25e-9, 25e-9, 9e-9), pulse_end=(5e-9,)))
    assert notes == []
    assert figures["gap_ph2d_ph1_ns"] == pytest.approx(9.0, abs=0.05)


def test_overlap_is_reported():
    # ph2 rising 2 ns before ph1d falls
    _, notes = measure(clock_record(gap12=(20e-9, -2e-9)))
    assert any("overlaps ph2" in note for note in notes)
    assert any("gap from ph1d to ph2" in note for note in notes)


def test_missing_phase_is_reported():
    for name in ("ph1", "ph2d"):
        _, notes = measure(clock_record(skip=name))
        assert any(note.startswith(f"{name} rises 0 times") for note in notes)


def test_wrong_power_down_level_is_reported():
    _, notes = measure(clock_record(pd_level=RAIL))
    assert any("ph2 rises to 1.800 V in power-down" in note for note in notes)
    assert any("overlaps ph2" in note for note in notes)
    waves = clock_record()
    waves["ph1b"] = waves["ph1"].copy()
    _, notes = measure(waves)
    assert notes == ["ph1b is not the complement of ph1 in power-down"]


def test_record_without_en_fall_fails():
    waves = clock_record()
    waves["en"] = np.full_like(waves["time"], RAIL)
    with pytest.raises(WaveError, match="en falls 0 times"):
        measure(waves)


def test_missing_column_and_garbled_line_fail(tmp_path):
    write_record(tmp_path, clock_record())
    with pytest.raises(WaveError, match="no column"):
        read(tmp_path / "clkgen.txt", COLUMNS + ["phc_end"])
    lines = (tmp_path / "clkgen.txt").read_text().splitlines()
    lines[7] = lines[7].replace("e", "x", 1)
    (tmp_path / "clkgen.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError):
        read(tmp_path / "clkgen.txt", COLUMNS)


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


def test_script_prints_the_gap_and_withholds_it_on_an_overlap(tmp_path):
    write_record(tmp_path, clock_record())
    good = run_script(tmp_path)
    assert good.returncode == 0, good.stderr
    assert "gap_ns = 15" in good.stdout
    write_record(tmp_path, clock_record(gap12=(20e-9, -2e-9)))
    bad = run_script(tmp_path)
    assert bad.returncode != 0
    assert "gap_ns" not in bad.stdout


def test_script_fails_without_its_record(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr
