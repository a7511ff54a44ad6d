import numpy as np
import pytest

from fielo import measure, pll


def step_wave(overshoot_up=0.2, overshoot_down=0.1, slip_up=False):
    """vctrl with damped steps at the bench's step times, and square ref and fb at the tone frequency."""
    t = np.arange(0, pll.STOP, 0.1e-9)
    v30, v40 = 0.7, 0.9
    vctrl = np.full_like(t, v30)
    after_up = (t >= pll.STEP_UP) & (t < pll.STEP_DOWN)
    after_down = t >= pll.STEP_DOWN
    for mask, start, final, step, overshoot in ((after_up, pll.STEP_UP, v40, v40 - v30, overshoot_up),
                                                (after_down, pll.STEP_DOWN, v30, v30 - v40, overshoot_down)):
        x = t[mask] - start
        vctrl[mask] = final + step * (-np.exp(-x / 0.1e-6) + overshoot * np.exp(-((x - 1e-6) / 0.15e-6) ** 2))
    frequency = np.where(t < pll.STEP_UP, 30e6, np.where(t < pll.STEP_DOWN, 40e6, 30e6))
    phase = np.concatenate([[0.0], np.cumsum(frequency[1:] * np.diff(t))])
    ref = 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * phase + 0.1))
    slip = pll.STEP_UP + 1e-6
    lag = phase - (np.clip((t - slip) / 0.5e-6, 0.0, 1.0) if slip_up else 0.0)
    fb = 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * lag))
    return t, vctrl, ref, fb, v30, v40


def test_overshoot_known_answer_in_both_directions():
    t, vctrl, ref, fb, v30, v40 = step_wave(0.2, 0.1)
    found = pll.step_figures(t, vctrl, ref, fb, v30, v40, v30)
    assert found["overshoot_up_pct"] == pytest.approx(20, abs=1.5)
    assert found["overshoot_down_pct"] == pytest.approx(10, abs=1.5)
    assert found["overshoot_pct"] == found["overshoot_up_pct"]
    t, vctrl, ref, fb, v30, v40 = step_wave(0.1, 0.2)
    found = pll.step_figures(t, vctrl, ref, fb, v30, v40, v30)
    assert found["overshoot_pct"] == found["overshoot_down_pct"] == pytest.approx(20, abs=1.5)
    assert found["slips"] == 0


def test_a_slipped_cycle_is_counted_on_its_own_step():
    t, vctrl, ref, fb, v30, v40 = step_wave(slip_up=True)
    found = pll.step_figures(t, vctrl, ref, fb, v30, v40, v30)
    assert (found["slips_up"], found["slips_down"], found["slips"]) == (1, 0, 1)


def test_swapped_tones_and_short_waveforms_fail():
    t, vctrl, ref, fb, v30, v40 = step_wave()
    with pytest.raises(measure.MeasureError):
        pll.step_figures(t, vctrl, ref, fb, v40, v30, v40)
    short = t < pll.STOP - 1e-6
    with pytest.raises(measure.MeasureError):
        pll.step_figures(t[short], vctrl[short], ref[short], fb[short], v30, v40, v30)


def test_period_average_of_a_sine_is_its_offset():
    t = np.linspace(0, 1e-6, 20001)
    v = 0.8 + 0.3 * np.sin(2 * np.pi * 40e6 * t)
    assert measure.period_average(t, v, [0.1e-6, 0.5e-6], 25e-9) == pytest.approx([0.8, 0.8], abs=1e-4)


def test_excursion_sees_a_spike_and_a_short_waveform_fails():
    t = np.arange(0, 3.5e-6, 0.05e-9)
    vctrl = 0.8 + 0.005 * np.sin(2 * np.pi * 40e6 * t)
    quiet = pll.excursion(t, vctrl, 2.6e-6, 3.5e-6, 25e-9)
    assert quiet[0] == pytest.approx(0.005, abs=5e-4)
    assert quiet[1] < 1e-3
    spike = (t > 3e-6) & (t < 3.025e-6)
    vctrl[spike] += 0.12
    raw, averaged = pll.excursion(t, vctrl, 2.6e-6, 3.5e-6, 25e-9)
    assert raw == pytest.approx(0.12, abs=0.01)
    assert averaged == pytest.approx(0.12, abs=0.01)
    with pytest.raises(measure.MeasureError):
        pll.excursion(t[t < 3e-6], vctrl[t < 3e-6], 2.6e-6, 3.5e-6, 25e-9)
