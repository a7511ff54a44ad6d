from pathlib import Path

import pytest

from fielo import measure, model


def test_trim_defines_take_the_code_bit_by_bit():
    assert model.trim_defines(10) == {"TRIM0": "0", "TRIM1": "1", "TRIM2": "0", "TRIM3": "1"}
    assert model.trim_defines(0) == {f"TRIM{bit}": "0" for bit in range(4)}


def test_model_card_lists_every_parameter():
    text = model.card({"cp_gain": 9.1e-6, "vco_k1": 8.7e7})
    assert text.splitlines() == [".model fielo fielo_bb", "+ cp_gain=9.1e-06", "+ vco_k1=87000000"]


def test_need_names_what_a_deck_left_out():
    assert model.need({"a": 1.0, "b": 2.0}, ["b", "a"], "deck") == [2.0, 1.0]
    with pytest.raises(measure.MeasureError, match="deck printed no c"):
        model.need({"a": 1.0}, ["a", "c"], "deck")


def test_chirp_lines_drive_the_model_deck():
    lines = model.chirp_lines([(0.1, 19e6, 38e6 / 2.4e-6, 2.7e-6)]).splitlines()
    assert lines == ["alterparam amp=0.1", "alterparam fstart=1.9e+07", "alterparam rate=1.58333e+13", "reset",
                     "tran 0.2n 2.7e-06", 'echo "chirp_point 0 0.1"', "wrdata model_ilro_0 v(out)"]
    deck = (Path(__file__).resolve().parent.parent / "benches" / "model_ilro.sp").read_text()
    assert "@CHIRPS@" in deck and "@CHIRP_START@" not in deck
