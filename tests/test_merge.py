"""Tests of the parallel device merge"""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

from merge import MergeError, merge  # noqa: E402

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "merge.py"
FINGER = "sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2"
EDGE = "sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.58 w=1 l=2"


def netlist(*lines):
    return "\n".join(["* cell, extracted by Magic", ".subckt cell d g s b"] + list(lines) + [".ends cell"]) + "\n"


def test_identical_fingers_become_one_instance():
    text, before, after = merge(netlist(f"X0 d g s b {FINGER}", f"X1 d g s b {FINGER}", f"X2 d g s b {FINGER}"))
    print(text, flush=True)
    assert (before, after) == (3, 1)
    assert f"X0 d g s b {FINGER} m=3 mult=3" in text
    assert "X1" not in text and "X2" not in text


def test_width_is_never_summed():
    text, _, _ = merge(netlist(f"X0 d g s b {FINGER}", f"X1 d g s b {FINGER}"))
    assert " w=1 " in text and "w=2" not in text


def test_edge_finger_with_other_diffusion_stays_apart():
    text, before, after = merge(netlist(f"X0 d g s b {FINGER}", f"X1 d g s b {EDGE}", f"X2 d g s b {FINGER}"))
    assert (before, after) == (3, 2)
    assert f"X0 d g s b {FINGER} m=2 mult=2" in text
    assert f"X1 d g s b {EDGE}\n" in text


def test_other_gates_and_bodies_stay_apart():
    text, _, after = merge(netlist(f"X0 d g s b {FINGER}", f"X1 d h s b {FINGER}", f"X2 d g s s {FINGER}"))
    assert after == 3
    assert "m=" not in text


def test_swapped_drain_and_source_merge_where_diffusions_are_equal():
    text, before, after = merge(netlist(f"X0 d g s b {FINGER}", f"X1 s g d b {FINGER}"))
    assert (before, after) == (2, 1)
    assert f"X0 d g s b {FINGER} m=2 mult=2" in text


def test_swapped_drain_and_source_stay_apart_where_diffusions_differ():
    text, _, after = merge(netlist(f"X0 d g s b {EDGE}", f"X1 s g d b {EDGE}"))
    assert after == 2
    assert "m=" not in text


def test_dummy_on_one_net_is_dropped():
    text, before, after = merge(netlist(f"X0 d g s b {FINGER}", f"X1 b b b b {FINGER}", f"X2 b b b b {EDGE}"))
    assert (before, after) == (3, 1)
    assert "X1" not in text and "X2" not in text
    assert f"X0 d g s b {FINGER}\n" in text


def test_gate_tied_to_drain_is_no_dummy():
    text, _, after = merge(netlist(f"X0 b b s b {FINGER}"))
    assert after == 1 and "X0" in text


def test_wire_capacitors_and_lone_devices_pass_unchanged():
    capacitor = "X5 s f sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66"
    wire = "C0 s vssa 1.2f"
    source = netlist(capacitor, wire, wire.replace("C0", "C1"), f"X0 d g s b {FINGER}")
    text, _, _ = merge(source)
    assert text == source


MIM = "sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66"


def test_parallel_capacitor_units_become_one_instance():
    text, _, _ = merge(netlist(f"X0 d g s b {FINGER}", f"X5 s f {MIM}", f"X6 s f {MIM}", f"X7 s f {MIM}"))
    print(text, flush=True)
    assert f"X5 s f {MIM} m=3 mf=3" in text
    assert "X6" not in text and "X7" not in text


def test_capacitor_units_of_other_plates_or_size_stay_apart():
    small = MIM.replace("15.66", "7")
    text, _, _ = merge(netlist(f"X0 d g s b {FINGER}", f"X5 s f {MIM}", f"X6 f s {MIM}", f"X7 s f {small}"))
    assert "m=" not in text
    assert all(name in text for name in ("X5", "X6", "X7"))


def test_dummy_capacitor_unit_on_one_net_is_dropped():
    text, _, _ = merge(netlist(f"X0 d g s b {FINGER}", f"X5 s f {MIM}", f"X6 b b {MIM}", f"X7 b b {MIM}"))
    assert "X6" not in text and "X7" not in text
    assert f"X5 s f {MIM}\n" in text


def test_merged_capacitor_is_not_merged_again():
    with pytest.raises(MergeError):
        merge(netlist(f"X0 d g s b {FINGER}", f"X5 s f {MIM} m=2 mf=2"))


def test_netlist_without_transistors_fails():
    with pytest.raises(MergeError):
        merge(netlist("C0 s vssa 1.2f"))


def test_garbled_parameter_fails():
    with pytest.raises(MergeError):
        merge(netlist(f"X0 d g s b {FINGER} 0.5"))


def test_merged_netlist_is_not_merged_again():
    with pytest.raises(MergeError):
        merge(netlist(f"X0 d g s b {FINGER} m=2 mult=2"))


def test_script_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_script_marks_its_output_as_generated(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(netlist(f"X0 d g s b {FINGER}", f"X1 d g s b {FINGER}"))
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "2 transistors become 1" in result.stdout
    assert (tmp_path / "out.spice").read_text().startswith("* Generated by layout/merge.py")
