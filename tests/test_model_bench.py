"""Tests of the model bench's deck assembly"""

import importlib.util
from pathlib import Path

import pytest

from waves import WaveError

BENCH = Path(__file__).resolve().parents[1] / "benches" / "model_bench.py"
specification = importlib.util.spec_from_file_location("model_bench", BENCH)
model_bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(model_bench)

CELLS = """* cells
.subckt leaf a b
r1 a b 1k
.ends leaf
.subckt other a b
xl a b leaf
.ends other
.subckt top a b
xo a mid other
xl mid b leaf w=2
.ends top
"""


def test_subcircuit_brings_what_it_places_once():
    print("top with other and leaf", flush=True)
    text = model_bench.subcircuit(CELLS, "top")
    assert text.count(".subckt leaf") == 1
    assert text.count(".subckt other") == 1
    assert text.index(".subckt leaf") < text.index(".subckt other") < text.index(".subckt top")


def test_subcircuit_of_a_leaf_is_alone():
    assert model_bench.subcircuit(CELLS, "leaf").count(".subckt") == 1


def test_subcircuit_missing_fails():
    with pytest.raises(WaveError):
        model_bench.subcircuit(CELLS, "absent")


def test_flatten_resolves_nested_includes(tmp_path):
    print("deck with a nested include", flush=True)
    (tmp_path / "inner.spice").write_text("* inner\nr2 c d 2k\n")
    (tmp_path / "outer.spice").write_text("* outer\n.include inner.spice\nr1 a b 1k\n")
    deck = tmp_path / "deck.sp"
    deck.write_text(f"title\n.include {tmp_path / 'outer.spice'}\n")
    text = model_bench.flatten(deck)
    assert "r2 c d 2k" in text and "r1 a b 1k" in text
    assert ".include" not in text


def test_flatten_fails_on_a_missing_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include nowhere.spice\n")
    with pytest.raises(WaveError):
        model_bench.flatten(deck)
