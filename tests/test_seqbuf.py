import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from seqbuf import COLUMNS, measure
from waves import WaveError, read

RAIL = 1.7
RISE_AT = 5e-9
FALL_AT = 25e-9
EDGE = 1e-9
SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "post" / "seqbuf.py"


def buffer_record(rise_delay=0.6e-9, fall_delay=0.7e-9, outb_lead=0.2e-9, out_edge=0.5e-9, invert=False,
                  miss_fall=False):
    """A buffer run: in ramps over EDGE centred on RISE_AT and FALL_AT; out crosses half rail
    rise_delay and fall_delay later with a ramp of out_edge (0 to 100%), outb outb_lead earlier the
    other way. invert swaps out's sense; miss_fall leaves out high after the input falls."""
    time = np.linspace(0.0, 45e-9, 9001)

    def ramp(centre, width, rising):
        part = np.clip((time - centre) / width + 0.5, 0.0, 1.0)
        return part if rising else 1.0 - part

    def pulse(rise, fall, width):
        return RAIL * np.minimum(ramp(rise, width, True), ramp(fall, width, False))

    waves = {"time": time, "in": pulse(RISE_AT, FALL_AT, EDGE)}
    out_fall = FALL_AT + fall_delay if not miss_fall else time[-1] + 1e-9
    out = pulse(RISE_AT + rise_delay, out_fall, out_edge)
    outb = RAIL - pulse(RISE_AT + rise_delay - outb_lead, FALL_AT + fall_delay - outb_lead, out_edge)
    waves["rst"], waves["rstb"] = (RAIL - out, RAIL - outb) if invert else (out, outb)
    waves["vddd"] = np.full_like(time, RAIL)
    return waves


def write_record(folder, waves):
    lines = [" ".join(["time"] + COLUMNS)]
    for row in zip(waves["time"], *(waves[name] for name in COLUMNS)):
        lines.append(" ".join(f"{value:.12e}" for value in row))
    (folder / "seqbuf.txt").write_text("\n".join(lines) + "\n")


def test_delays_and_edge_of_a_known_record():
    figures = measure(buffer_record())
    assert figures["delay_rise_ns"] == pytest.approx(0.6, abs=0.01)
    assert figures["delay_fall_ns"] == pytest.approx(0.7, abs=0.01)
    assert figures["delay_ns"] == pytest.approx(0.7, abs=0.01)
    assert figures["delay_outb_rise_ns"] == pytest.approx(0.4, abs=0.01)
    assert figures["delay_outb_fall_ns"] == pytest.approx(0.5, abs=0.01)
    # A linear ramp of 0.5 ns passes 10 to 90% in 0.4 ns
    assert figures["edge_ns"] == pytest.approx(0.4, abs=0.01)


def test_worse_delay_in_either_order():
    for rise, fall in ((1.3e-9, 0.5e-9), (0.5e-9, 1.3e-9)):
        figures = measure(buffer_record(rise_delay=rise, fall_delay=fall))
        assert figures["delay_ns"] == pytest.approx(1.3, abs=0.01)


def test_inverted_output_fails():
    with pytest.raises(WaveError, match="out does not follow"):
        measure(buffer_record(invert=True))


def test_missed_edge_fails():
    with pytest.raises(WaveError, match="out does not follow the input's fall"):
        measure(buffer_record(miss_fall=True))


def test_input_without_an_edge_fails():
    waves = buffer_record()
    waves["in"] = np.zeros_like(waves["time"])
    with pytest.raises(WaveError, match="input rises 0 times"):
        measure(waves)


def test_missing_column_and_garbled_line_fail(tmp_path):
    write_record(tmp_path, buffer_record())
    with pytest.raises(WaveError, match="no column"):
        read(tmp_path / "seqbuf.txt", COLUMNS + ["out_late"])
    lines = (tmp_path / "seqbuf.txt").read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    (tmp_path / "seqbuf.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError):
        read(tmp_path / "seqbuf.txt", COLUMNS)


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


def test_script_prints_figures_and_fails_on_an_inverted_output(tmp_path):
    write_record(tmp_path, buffer_record())
    good = run_script(tmp_path)
    assert good.returncode == 0, good.stderr
    assert "delay_ns = 0.7" in good.stdout
    write_record(tmp_path, buffer_record(invert=True))
    bad = run_script(tmp_path)
    assert bad.returncode != 0
    assert "out does not follow" in bad.stderr


def test_script_fails_without_its_record(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr
