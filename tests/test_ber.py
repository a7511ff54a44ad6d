import numpy as np
import pytest

from fielo import baseband, ber, measure, model

PATTERN = model.PREAMBLE + ber.WAKE_CODE


def test_offset_names_keep_their_sign():
    assert [ber.offset_name(offset) for offset in (-0.02, 0.0, 0.02)] == ["minus20mv", "0mv", "plus20mv"]


def differences(bits, size=0.03):
    return np.where(np.asarray(bits) == 1, size, -size)


def counted(idle, frame, lead=0):
    return [1] * lead + [0] * (idle - lead) + [1] * frame


def test_a_clean_frame_wakes_after_a_quiet_idle():
    idle = np.full(40, 0.001)
    frame = differences(PATTERN + ber.TRAILER)
    false_wakes, woke, first, worst, ones, failed = ber.wake_check(idle, frame, 0.0, counted(40, 20))
    assert (false_wakes, woke, ones, failed) == (0, True, 1.0, 0)
    assert first == pytest.approx(0.03) and worst == pytest.approx(0.03)


def test_a_lost_first_preamble_bit_still_wakes():
    frame = differences(PATTERN + ber.TRAILER)
    frame[0] = 0.01
    false_wakes, woke, first, worst, _, _ = ber.wake_check(np.zeros(20), frame, -0.02, counted(20, 20))
    assert (false_wakes, woke) == (0, True)
    assert first == pytest.approx(-0.01)
    assert worst == pytest.approx(-0.01)
    _, woke, first, _, _, _ = ber.wake_check(np.zeros(20), frame, 0.02, counted(20, 20))
    assert woke and first == pytest.approx(0.03)


def test_the_frame_misses_when_its_run_is_short_of_six():
    frame = differences(PATTERN + ber.TRAILER)
    frame[:3] = -0.03
    false_wakes, woke, _, _, _, _ = ber.wake_check(np.zeros(20), frame, 0.0, counted(20, 20))
    assert (false_wakes, woke) == (0, False)


def test_the_idle_wakes_only_where_the_squelch_passes_it():
    idle = np.concatenate([differences([0, 0]), differences(PATTERN), differences([1, 1])])
    frame = differences(PATTERN + ber.TRAILER)
    false_wakes, woke, _, _, _, _ = ber.wake_check(idle, frame, 0.0, counted(idle.size, 20))
    assert (false_wakes, woke) == (0, True)
    false_wakes, woke, _, _, _, failed = ber.wake_check(idle, frame, 0.0, [1] * (idle.size + 20))
    assert (false_wakes, woke, failed) == (1, False, 0)


def test_a_word_cut_short_by_the_squelch_is_a_failed_word():
    idle = differences(PATTERN[:12])
    frame = differences(PATTERN + ber.TRAILER)
    _, woke, _, _, _, failed = ber.wake_check(idle, frame, 0.0, counted(12, 20, lead=11))
    assert woke and failed == 1


def test_the_tone_at_inj_follows_the_lead_and_the_frame():
    parameters = {"fe_gain_30": 100.0, "fe_gain_40": 80.0}
    count = int(round((model.IDLE_LEAD + ber.IDLE) / baseband.BIT_TIME))
    tone = ber.tone_at_inj(parameters, count, (1, 0))
    source = baseband.dbm_to_peak(model.IDLE_DBM) * 1e3
    assert tone[:2] == pytest.approx([90 * source] * 2)
    assert np.all(tone[2:count] == 0)
    assert tone[count:] == pytest.approx([80 * source, 100 * source])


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
    for length in (ber.IDLE, model.IDLE_LEAD):
        assert (length / baseband.BIT_TIME) == pytest.approx(round(length / baseband.BIT_TIME))
