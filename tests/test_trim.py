import pytest

from fielo.measure import MeasureError
from fielo.post import ilro_trim


def even_codes(lsb=1.27, base=25.2):
    return {code: base + lsb * code for code in range(16)}


def test_even_steps_and_a_carry_gap():
    frequencies = even_codes()
    assert ilro_trim.steps(frequencies)[7] == pytest.approx(1.27)
    frequencies[8] += 1.8
    step = ilro_trim.steps(frequencies)
    assert step[7] == pytest.approx(3.07)
    assert step[8] == pytest.approx(-0.53)


def test_measure_picks_the_worst_in_both_orders(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    for large, small in ((7, 3), (3, 7)):
        frequencies = even_codes()
        for code in range(large + 1, 16):
            frequencies[code] += 2.5
        for code in range(small + 1, 16):
            frequencies[code] += 1.0
        figures = {f"freq_code_{code}": value for code, value in frequencies.items()}
        found = ilro_trim.measure(None, figures)
        assert found["max_step_mhz"] == pytest.approx(3.77)
        assert found["min_step_mhz"] == pytest.approx(1.27)


def test_falling_step_counts_by_size(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    frequencies = even_codes()
    frequencies[12] = frequencies[11] - 2.2
    figures = {f"freq_code_{code}": value for code, value in frequencies.items()}
    found = ilro_trim.measure(None, figures)
    assert found["max_step_mhz"] == pytest.approx(2.2 + 2.54)
    assert found["min_step_mhz"] == pytest.approx(-2.2)


def test_seeds_take_only_the_carry_pairs(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "4")
    frequencies = even_codes()
    frequencies[8] += 1.0
    figures = {f"freq_code_{code}": frequencies[code] for code in ilro_trim.CARRY_CODES}
    found = ilro_trim.measure(None, figures)
    assert found["max_step_mhz"] == pytest.approx(2.27)


def test_missing_or_garbled_codes_fail(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    figures = {f"freq_code_{code}": value for code, value in even_codes().items()}
    del figures["freq_code_9"]
    with pytest.raises(MeasureError):
        ilro_trim.measure(None, figures)
    figures["freq_code_9"] = float("nan")
    with pytest.raises(MeasureError):
        ilro_trim.measure(None, figures)
    with pytest.raises(MeasureError):
        ilro_trim.steps({3: 30.0, 7: 34.0})
