from pathlib import Path

import pytest

from measure import model, ramp

ROOT = Path(__file__).resolve().parents[1]
SETTLE = ramp.SETTLING_CONVERSIONS


def test_code_difference_finds_the_worst_level_in_either_order():
    transistors = [0] * SETTLE + [100, 200, 300, 400]
    assert model.code_difference([9] * SETTLE + [100, 202, 299, 400], transistors) == (2, SETTLE + 1)
    assert model.code_difference([9] * SETTLE + [101, 200, 300, 397], transistors) == (3, SETTLE + 3)


def test_code_difference_ignores_the_settling_conversions():
    transistors = [0] * SETTLE + [5, 6]
    assert model.code_difference([50] * SETTLE + [5, 6], transistors) == (0, SETTLE)


def test_code_difference_refuses_unequal_counts():
    with pytest.raises(model.ModelError):
        model.code_difference([1, 2, 3, 4], [1, 2, 3])


def test_ramp_deck_is_flattened_with_header_and_netlist_first(tmp_path):
    text = model.ramp_deck(ROOT, "/h/header.spice", "/n/cells.spice")
    lines = text.splitlines()
    assert lines[1:3] == [".include /h/header.spice", ".include /n/cells.spice"]
    assert ".subckt sar_adc" in text and "$ROOT" not in text
    assert str(ROOT / "build/rtl/sar_ctrl.vvp") in text


def test_flatten_fails_on_a_missing_include(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include nowhere.spice\n")
    with pytest.raises(OSError):
        model.flatten(tmp_path / "deck.sp", tmp_path)


def test_run_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main(["fft"]) == 1
