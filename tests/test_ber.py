import numpy as np
import pytest

from fielo import baseband, ber, measure, model

PATTERN = model.PREAMBLE + ber.WAKE_CODE


def test_matches_name_the_last_bit_of_each_window():
    stream = [1, 1, 0, 1, 1, 0, 1]
    assert list(ber.matches(stream, [1, 0])) == [2, 5]
    assert list(ber.matches(stream, [0, 1, 1])) == [4]
    assert ber.matches([1], [1, 0]).size == 0


def test_offset_names_keep_their_sign():
    assert [ber.offset_name(offset) for offset in (-0.02, 0.0, 0.02)] == ["minus20mv", "0mv", "plus20mv"]


def differences(bits, size=0.03):
    return np.where(np.asarray(bits) == 1, size, -size)


def test_a_clean_frame_wakes_and_a_quiet_idle_does_not():
    idle = np.full(40, 0.001)
    false_wakes, woke, first, worst, ones = ber.wake_check(idle, differences(PATTERN + ber.TRAILER), 0.0)
    assert (false_wakes, woke, ones) == (0, True, 1.0)
    assert first == pytest.approx(0.03) and worst == pytest.approx(0.03)


def test_the_offset_moves_the_first_bit_and_can_cost_the_wake():
    frame = differences(PATTERN)
    frame[0] = 0.01
    _, woke, first, worst, _ = ber.wake_check(np.zeros(20), frame, -0.02)
    assert not woke
    assert first == pytest.approx(-0.01)
    assert worst == pytest.approx(-0.01)
    _, woke, first, _, _ = ber.wake_check(np.zeros(20), frame, 0.02)
    assert woke and first == pytest.approx(0.03)


def test_a_pattern_inside_the_idle_is_a_false_wake_and_a_late_match_is_not_a_wake():
    idle = np.concatenate([differences([0, 0]), differences(PATTERN), differences([1, 1])])
    frame = differences((0,) + PATTERN)
    false_wakes, woke, _, _, _ = ber.wake_check(idle, frame, 0.0)
    assert false_wakes == 1
    assert not woke


def test_idle_decisions_split_at_the_frame():
    t = np.linspace(0, 20e-6, 2001)
    vctrl = np.where(t < 10e-6, 0.0, 1.0) + t
    vavg = t.copy()
    idle, frame = ber.idle_decisions(t, vctrl, vavg, 10e-6, 5)
    assert idle.size == 5 and frame.size == 5
    assert np.allclose(idle, 0) and np.allclose(frame, 1)


def test_idle_decisions_need_the_whole_frame():
    t = np.linspace(0, 12e-6, 1201)
    with pytest.raises(measure.MeasureError):
        ber.idle_decisions(t, t, t, 10e-6, 5)


def test_levels_are_whole_dbm_and_the_idle_holds_whole_bits():
    assert all(float(level).is_integer() for level in ber.LEVELS)
    for length in (ber.IDLE, ber.IDLE_LEAD):
        assert (length / baseband.BIT_TIME) == pytest.approx(round(length / baseband.BIT_TIME))
