"""Tests of the logic bench's log reading"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "rtl"))

import logic_bench  # noqa: E402
from logic_bench import BenchError, read_figures  # noqa: E402

GOOD_LOG = """seq_tb: phase sweep done at 19666720.0 ns: 14 wake-ups, 6123 checks, 0 failed
seq_tb: glitches before rst fell 420, between rst and valid 300, after valid 180
checks = 567756
failures = 3
rtl/seq_tb.sv:270: $finish called at 18123351700 (100ps)
"""


def test_good_log_reads_both_figures():
    assert read_figures(GOOD_LOG, ("failures", "checks")) == {"failures": 3, "checks": 567756}


def test_both_orders_read_the_same():
    first = "failures = 7\nchecks = 12\n"
    second = "checks = 12\nfailures = 7\n"
    for log in (first, second):
        assert read_figures(log, ("failures", "checks")) == {"failures": 7, "checks": 12}


def test_reset_figures_in_both_orders():
    for log in ("unknown_outputs = 2\nsamples = 369\n", "samples = 369\nunknown_outputs = 2\n"):
        assert read_figures(log, ("unknown_outputs", "samples")) == {"unknown_outputs": 2, "samples": 369}


def test_missing_line_fails():
    log = GOOD_LOG.replace("failures = 3\n", "")
    with pytest.raises(BenchError, match="no 'failures = N' line"):
        read_figures(log, ("failures", "checks"))


def test_empty_log_fails():
    with pytest.raises(BenchError):
        read_figures("", ("unknown_outputs", "samples"))


@pytest.mark.parametrize("value", ["x", "3x", "1.5", "-1", "", "1e3", "3 4"])
def test_garbled_number_fails(value):
    with pytest.raises(BenchError, match="not a whole number"):
        read_figures(f"checks = 10\nfailures = {value}\n", ("failures", "checks"))


def test_repeated_line_fails():
    with pytest.raises(BenchError, match="2 'failures = N' lines"):
        read_figures("checks = 10\nfailures = 0\nfailures = 4\n", ("failures", "checks"))


def test_similar_name_is_not_read():
    with pytest.raises(BenchError, match="no 'failures = N' line"):
        read_figures("checks = 10\nold_failures = 0\n", ("failures", "checks"))


def test_missing_simulator_exits_non_zero(monkeypatch, capsys):
    monkeypatch.setattr(logic_bench.shutil, "which", lambda tool: None if tool == "vvp" else "/bin/" + tool)
    assert logic_bench.main() != 0
    output = capsys.readouterr().out
    assert "vvp not found" in output
    assert "failures =" not in output
