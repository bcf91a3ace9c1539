"""Tests of the comparator decision check"""

import numpy as np
import pytest

from decisions import check_decisions, report
from waves import WaveError

PERIOD = 1 / 256e3
VDD = 1.8
CASES = __import__("pathlib").Path(__file__).parent / "cases"


def loop_waves(v2_values, bits=None, step=1e-9, kick=0.0):
    """phc, v2p, v2n and bit of a clocked comparator, one decision a cycle.

    phc rises 25 ns into each cycle and falls at half the cycle. v2 takes its next value 500 ns
    after phc falls; the bit follows 1 ns after phc rises. kick moves v2 by that factor of
    itself from 3 ns after each rise until the next change, as a disturbance after the decision.
    """
    v2_values = np.asarray(v2_values, dtype=float)
    if bits is None:
        bits = (v2_values > 0).astype(int)
    cycles = len(v2_values)
    time = np.arange(0.0, cycles * PERIOD, step)
    phase = time / PERIOD
    cycle = np.floor(phase).astype(int)
    within = (phase - cycle) * PERIOD
    phc = np.where((within > 25e-9) & (within < PERIOD / 2), VDD, 0.0)

    # Index the value that each cycle's decision sees
    index = np.where(within < PERIOD / 2 + 500e-9, cycle, cycle + 1)
    index = np.clip(index, 0, cycles - 1)
    v2 = v2_values[index]
    after_rise = (within > 28e-9) & (within < PERIOD / 2 + 500e-9)
    v2 = np.where(after_rise, v2 * (1 + kick), v2)

    # Hold each bit from just after its decision
    held = np.where(within > 26e-9, cycle, cycle - 1)
    bit = np.where(held >= 0, VDD * np.asarray(bits)[np.clip(held, 0, cycles - 1)], 0.0)
    return {"time": time, "phc": phc, "v2p": 0.9 + v2 / 2, "v2n": 0.9 - v2 / 2, "bit": bit}


def values(cycles=16, seed=5):
    rng = np.random.default_rng(seed)
    return rng.uniform(0.05, 0.4, cycles) * rng.choice([-1.0, 1.0], cycles)


def test_right_decisions_count_none():
    figures, _ = check_decisions(loop_waves(values()))
    assert figures["decisions"] == 16
    assert figures["wrong_decisions"] == 0
    assert figures["wrong_decision_v2_mv"] == 0.0
    assert figures["latch_flips"] == 0


def test_planted_wrong_decisions_count_with_their_largest_v2():
    for first, second in ((0.05, 0.12), (0.12, 0.05)):
        levels = values()
        levels[3], levels[9] = first, -second
        bits = (levels > 0).astype(int)
        bits[3], bits[9] = 0, 1
        figures, notes = check_decisions(loop_waves(levels, bits))
        assert figures["wrong_decisions"] == 2
        assert figures["wrong_decision_v2_mv"] == pytest.approx(120.0, rel=1e-6)
        assert len(notes) == 2


def test_margin_is_30_mv():
    levels = values()
    levels[4], levels[6] = 0.02, -0.04
    bits = (levels > 0).astype(int)
    bits[4], bits[6] = 0, 1
    figures, _ = check_decisions(loop_waves(levels, bits))
    assert figures["wrong_decisions"] == 1
    assert figures["wrong_decision_v2_mv"] == pytest.approx(40.0, rel=1e-6)


def test_inverted_bit_is_wrong_everywhere():
    levels = values()
    figures, _ = check_decisions(loop_waves(levels, (levels < 0).astype(int)))
    assert figures["wrong_decisions"] == 16
    assert figures["wrong_decision_v2_mv"] == pytest.approx(np.max(np.abs(levels)) * 1e3, rel=1e-6)


def test_v2_is_read_before_the_rising_edge():
    # v2 turns over right after each decision; reading after the rise or at the fall would fail all
    figures, _ = check_decisions(loop_waves(values(), kick=-2.0))
    assert figures["wrong_decisions"] == 0


def test_flip_while_holding_is_caught():
    levels = values()
    waves = loop_waves(levels)
    window = (waves["time"] > 5 * PERIOD + 1e-6) & (waves["time"] < 6 * PERIOD + 24e-9)
    waves["bit"] = np.where(window, VDD - waves["bit"], waves["bit"])
    figures, notes = check_decisions(waves)
    assert figures["latch_flips"] == 1
    assert figures["wrong_decisions"] == 1
    assert any("flipped" in note for note in notes)


def test_glitch_and_back_counts_two_flips_and_no_wrong_decision():
    waves = loop_waves(values())
    window = (waves["time"] > 7 * PERIOD + 1e-6) & (waves["time"] < 7 * PERIOD + 1.2e-6)
    waves["bit"] = np.where(window, VDD - waves["bit"], waves["bit"])
    figures, _ = check_decisions(waves)
    assert figures["latch_flips"] == 2
    assert figures["wrong_decisions"] == 0


def test_phc_that_never_rises_fails():
    waves = loop_waves(values())
    waves["phc"] = np.zeros_like(waves["phc"])
    with pytest.raises(WaveError):
        check_decisions(waves)


def test_report_reads_a_written_file(tmp_path, capsys):
    waves = loop_waves(values(cycles=6), step=5e-9)
    columns = ["time", "phc", "v2p", "v2n", "bit"]
    rows = np.column_stack([waves[name] for name in columns])
    lines = [" ".join(f"{name:>16s}" for name in columns)] + [" ".join(f"{x:16.8e}" for x in row) for row in rows]
    (tmp_path / "decisions.txt").write_text("\n".join(lines) + "\n")
    figures = report(tmp_path)
    assert figures["wrong_decisions"] == 0
    assert "wrong_decisions = 0" in capsys.readouterr().out


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError, match="no such file"):
        report(tmp_path)


def test_missing_column_fails():
    with pytest.raises(WaveError, match="no column"):
        report(CASES, name="short_record.txt")


def test_garbled_file_fails():
    with pytest.raises(WaveError):
        report(CASES, name="garbled.txt")
