import numpy as np
import pytest

from fielo import measure, squelch

VDD = 1.8
HYSTERESIS = 3e-3
DELAY = 0.2e-6


def level(t):
    times, values = zip(*squelch.LEVEL)
    return np.interp(t, times, values)


def bench_wave(a40=0.15, a30=0.18, sign=1):
    """A squelch run with a known answer: the comparison is -20 mV + 2 A^2 for an input of amplitude A."""
    t = np.arange(0, squelch.STOP, 0.5e-9)
    frequency = np.where((t >= squelch.TONE_START) & (t < squelch.SWITCH), 40e6, 30e6)
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(frequency[1:] * np.diff(t))])
    peak = level(t) * np.where(t < squelch.SWITCH, a40, a30)
    v_in = 0.6 + peak * np.sin(phase)
    # idle feedthrough, 50 mV at 35 MHz before the tone
    idle = np.where(t < squelch.TONE_START, 0.05, 0.0)
    v_in = v_in + idle * np.sin(2 * np.pi * 35e6 * t)

    diff = -0.02 + 2 * (peak + idle) ** 2
    carrier = np.zeros_like(t)
    state = False
    for index, value in enumerate(diff):
        state = value > HYSTERESIS or (state and value > -HYSTERESIS)
        carrier[index] = VDD * state
    carrier[(t >= squelch.TONE_START - 2e-9) & (t < squelch.TONE_START + DELAY)] = 0.0
    thr = np.full_like(t, 1.0)
    env = thr + diff
    if sign < 0:
        env, thr = thr, env
    return t, v_in, env, thr, carrier, np.full_like(t, 1.5e-6)


def test_known_window():
    found = squelch.figures(*bench_wave(), VDD, 5e-3, 600e-9, 1e6)
    assert found["idle_diff_mv"] == pytest.approx(-15, abs=0.3)
    assert found["signal_diff_mv"] == pytest.approx(25, abs=0.5)
    assert found["trip_diff_mv"] == pytest.approx(3, abs=0.3)
    assert found["release_diff_mv"] == pytest.approx(-3, abs=0.3)
    assert found["trip_mv"] == pytest.approx(1e3 * np.sqrt(0.023 / 2), abs=2)
    assert found["release_mv"] == pytest.approx(1e3 * np.sqrt(0.017 / 2), abs=2)
    assert found["idle_peak_mv"] == pytest.approx(50, abs=1)
    assert found["signal_40_mv"] == pytest.approx(150, abs=2)
    assert found["signal_30_mv"] == pytest.approx(180, abs=2)
    # 5 x 5 mV added to the idle tone's 50 mV
    assert found["noise_idle_mv"] == pytest.approx(1e3 * 2 * (0.075 ** 2 - 0.05 ** 2), abs=0.4)
    # 5 x slope 4A at 150 mV x 600 nV/rtHz over twice the pole's noise bandwidth
    assert found["noise_signal_mv"] == pytest.approx(5 * 0.6 * 600e-9 * np.sqrt(np.pi * 1e6) * 1e3, rel=0.1)
    assert found["idle_margin_mv"] == pytest.approx(-3 + 15 - 6.25, abs=0.8)
    assert found["signal_margin_mv"] == pytest.approx(25 - 3 - found["noise_signal_mv"], abs=0.6)
    assert found["carrier_delay_us"] == pytest.approx(0.2, abs=0.01)
    assert found["carrier_drops"] == 0
    assert found["idle_carrier_us"] == 0
    assert found["idd_ua"] == pytest.approx(1.5)


def test_smaller_tone_sets_the_signal_value_in_either_order():
    low_40 = squelch.figures(*bench_wave(a40=0.15, a30=0.18), VDD, 5e-3, 600e-9, 1e6)
    low_30 = squelch.figures(*bench_wave(a40=0.18, a30=0.15), VDD, 5e-3, 600e-9, 1e6)
    assert low_40["signal_diff_mv"] == pytest.approx(25, abs=0.5)
    assert low_30["signal_diff_mv"] == pytest.approx(25, abs=0.5)
    assert low_30["signal_40_mv"] > low_30["signal_30_mv"]


def test_double_noise_doubles_its_terms():
    one = squelch.figures(*bench_wave(), VDD, 5e-3, 600e-9, 1e6)
    two = squelch.figures(*bench_wave(), VDD, 5e-3, 1200e-9, 1e6)
    assert two["noise_signal_mv"] == pytest.approx(2 * one["noise_signal_mv"], rel=0.02)


def test_swapped_comparison_gives_no_margin():
    found = squelch.figures(*bench_wave(sign=-1), VDD, 5e-3, 600e-9, 1e6)
    assert found["idle_margin_mv"] < 0 and found["signal_margin_mv"] < 0


def test_short_wave_stuck_carrier_and_missing_noise_fail():
    t, v_in, env, thr, carrier, supply = bench_wave()
    short = t < squelch.STOP - 1e-6
    with pytest.raises(measure.MeasureError):
        squelch.figures(t[short], v_in[short], env[short], thr[short], carrier[short], supply[short], VDD,
                        5e-3, 600e-9, 1e6)
    with pytest.raises(measure.MeasureError):
        squelch.figures(t, v_in, env, thr, np.zeros_like(t), supply, VDD, 5e-3, 600e-9, 1e6)
    with pytest.raises(measure.MeasureError):
        squelch.figures(t, v_in, env, thr, np.full_like(t, VDD), supply, VDD, 5e-3, 600e-9, 1e6)
    with pytest.raises(measure.MeasureError):
        squelch.figures(t, v_in, env, thr, carrier, supply, VDD, 0.0, 600e-9, 1e6)
    with pytest.raises(measure.MeasureError):
        squelch.figures(t, v_in, env, thr, carrier, supply, VDD, 5e-3, float("nan"), 1e6)


def test_the_deck_takes_its_stimulus_from_the_measurement():
    from pathlib import Path

    from fielo import bench
    from fielo.post import squelch as post

    root = Path(__file__).resolve().parent.parent
    deck = bench.compose((root / "benches" / "squelch.sp").read_text(), "h", "n", 27, 1.8, root=root,
                         defines=post.DEFINES)
    assert "@" not in deck
    assert f"tran 0.1n {squelch.STOP:.9g} 0 1n" in deck


def idle_wave(idle_peak=-0.012, release=-0.004):
    """Idle at -20 mV with one excursion to idle_peak, then a tone that trips and a ramp down."""
    t = np.arange(0, squelch.IDLE_STOP, 2e-9)
    times, values = zip(*squelch.IDLE_LEVEL)
    diff = -0.02 + 0.05 * np.interp(t, times, values)
    diff += (idle_peak + 0.02) * np.exp(-(((t - 30e-6) / 0.5e-6) ** 2))
    carrier = np.zeros_like(t)
    state = False
    for index, value in enumerate(diff):
        state = value > 0.004 or (state and value > release)
        carrier[index] = VDD * state
    return t, 1.0 + diff, np.full_like(t, 1.0), carrier


def test_idle_run_known_margin_and_time_high():
    found = squelch.idle_run(*idle_wave(), VDD)
    assert found["idle_diff_mv"] == pytest.approx(-12, abs=0.2)
    assert found["release_diff_mv"] == pytest.approx(-4, abs=0.2)
    assert found["idle_margin_mv"] == pytest.approx(8, abs=0.3)
    assert found["carrier_high_us"] == 0
    found = squelch.idle_run(*idle_wave(idle_peak=0.01), VDD)
    assert found["idle_margin_mv"] < 0 and found["carrier_high_us"] > 0.2


def test_idle_run_without_a_release_fails():
    t, env, thr, carrier = idle_wave()
    with pytest.raises(measure.MeasureError):
        squelch.idle_run(t, env, thr, np.where(t > squelch.IDLE_RUN[1], VDD, 0.0), VDD)
    short = t < squelch.IDLE_STOP - 1e-6
    with pytest.raises(measure.MeasureError):
        squelch.idle_run(t[short], env[short], thr[short], carrier[short], VDD)


def test_the_idle_deck_takes_its_stimulus_and_noise(tmp_path):
    from pathlib import Path

    from fielo import bench
    from fielo.post import rx_idle

    root = Path(__file__).resolve().parent.parent
    cells = tmp_path / "cells.spice"
    cells.write_text("".join(path.read_text() for path in sorted((root / "ip").glob("fielo_*.spice"))))
    defines = {**rx_idle.DEFINES, "NOISE": "1.5e-4"}
    deck = bench.compose((root / "benches" / "rx_idle.sp").read_text(), "h", str(cells), 85, 1.62, root=root,
                         defines=defines, meter_dir=tmp_path)
    assert "@" not in deck
    assert "trrandom(2 2.5e-09 0 {noise_on*1.5e-4/50} 0)" in deck
    assert "idd_sq_ua" in deck
