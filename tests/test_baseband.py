import numpy as np
import pytest

from fielo import baseband, measure


def ring_wave(frequency, stop=3e-6, step=0.1e-9):
    """Square-ish ring output whose instantaneous frequency is frequency(t)."""
    t = np.arange(0, stop, step)
    phase = np.cumsum(frequency(t)) * step
    return t, 0.9 + 0.9 * np.sin(2 * np.pi * phase)


def swept_ring(low, high, start=20e6, rate=15e12, hold=0.3e-6, free=35e6):
    def frequency(t):
        tone = start + rate * np.maximum(t - hold, 0)
        return np.where((tone >= low) & (tone <= high) & (t > hold), tone, free)

    return ring_wave(frequency)


def test_source_level_at_minus_45_dbm():
    assert baseband.dbm_to_peak(-45) == pytest.approx(3.557e-3, rel=1e-3)
    assert baseband.dbm_to_peak(-51) / baseband.dbm_to_peak(-45) == pytest.approx(0.5012, rel=1e-3)


def test_chirp_points_are_read_from_the_log():
    log = "noise\nchirp_point 0 0.05\nother = 1\nchirp_point 1 0.1\n"
    assert baseband.chirp_points(log) == [(0, 0.05), (1, 0.1)]
    with pytest.raises(measure.MeasureError):
        baseband.chirp_points("nothing here")


def test_lock_span_finds_both_edges_of_the_locked_run():
    t, out = swept_ring(28e6, 42e6)
    low, high = baseband.lock_span(t, out, 0.9, 20e6, 15e12, 0.3e-6)
    # within two periods of the sweep, about 1 MHz
    assert low == pytest.approx(28e6, abs=1e6)
    assert high == pytest.approx(42e6, abs=1e6)


def test_lock_span_refuses_a_run_that_reaches_the_end_of_the_sweep():
    t, out = swept_ring(25e6, 80e6)
    with pytest.raises(measure.MeasureError, match="end of the sweep"):
        baseband.lock_span(t, out, 0.9, 20e6, 15e12, 0.3e-6)


def test_lock_span_refuses_a_ring_that_never_locks():
    t, out = ring_wave(lambda t: np.full_like(t, 35e6))
    with pytest.raises(measure.MeasureError, match="never held lock"):
        baseband.lock_span(t, out, 0.9, 20e6, 15e12, 0.3e-6)


# the model bench's chirp
CHIRP = (19e6, 38e6 / 2.4e-6, 0.3e-6, 2.7e-6)


def test_the_model_ring_locks_only_between_its_own_edges():
    for tone, locked in ((31.5e6, True), (30.5e6, False), (42.5e6, True), (43.5e6, False)):
        t, out = baseband.adler_chirp(35e6, 4e6, 8e6, tone, 0.0, 0.0, 3e-6)
        assert out.shape == (t.size, baseband.READING_PHASES)
        for column in out.T:
            edges = measure.crossings(t, column, 0.0)
            edges = edges[edges > 1.5e-6]
            ring = (edges.size - 1) / (edges[-1] - edges[0])
            assert (abs(ring - tone) < 0.05e6) == locked


def test_a_fast_chirp_reads_the_edges_wide():
    low, high = baseband.adler_readings(35e6, 4e6, 8e6, *CHIRP)
    assert low < 31e6 and high > 43e6 + 1e6


def test_edge_fit_takes_back_what_the_chirp_reads_too_wide():
    low, high = baseband.adler_readings(35e6, 4e6, 8e6, *CHIRP)
    below, above, miss = baseband.edge_fit(35e6, low, high, *CHIRP)
    assert below == pytest.approx(4e6, abs=0.5e6)
    assert above == pytest.approx(8e6, abs=0.3e6)
    assert miss < 0.5e6


def test_edge_fit_needs_a_range_about_the_free_running_frequency():
    with pytest.raises(measure.MeasureError, match="does not hold"):
        baseband.edge_fit(35e6, 36e6, 44e6, *CHIRP)


def cubic_vco(v):
    return 35e6 + 70e6 * (v - 0.75) + 20e6 * (v - 0.75) ** 2 - 30e6 * (v - 0.75) ** 3


def test_plateaus_and_cubic_fit_recover_the_vco_curve():
    levels = [0.45, 0.55, 0.65, 0.75, 0.85, 0.95, 1.05]
    step = 0.5e-6

    def control(t):
        return np.array(levels)[np.minimum((t // step).astype(int), len(levels) - 1)]

    t, out = ring_wave(lambda t: cubic_vco(control(t)), stop=len(levels) * step, step=0.05e-9)
    found_levels, found = baseband.plateaus(t, out, control(t), 0.9, step, len(levels), 0.15e-6)
    assert found_levels == pytest.approx(levels, abs=1e-6)
    assert found == pytest.approx(cubic_vco(np.array(levels)), rel=2e-3)

    v0, f0, k1, k2, k3, error, low, high = baseband.vco_fit(found_levels, found)
    assert (v0, low, high) == pytest.approx((0.75, 0.55, 0.95))
    assert f0 == pytest.approx(35e6, rel=2e-3)
    assert k1 == pytest.approx(70e6, rel=1e-2)
    assert error < 0.2e6


def test_vco_fit_refuses_a_curve_that_folds_back():
    with pytest.raises(measure.MeasureError, match="does not rise"):
        baseband.vco_fit([0.4, 0.5, 0.6, 0.7, 0.8], [25e6, 30e6, 29e6, 35e6, 40e6])


def test_vco_fit_leaves_out_the_flat_foot():
    levels = np.array([0.35, 0.45, 0.55, 0.65, 0.75, 0.85, 0.95, 1.05])
    frequencies = np.maximum(cubic_vco(levels), 16e6)
    frequencies[0] = 15.5e6
    fit = baseband.vco_fit(levels, frequencies)
    assert (fit[6], fit[7]) == (0.55, 0.95)
    assert fit[5] < 0.5e6


def test_vco_fit_leaves_out_a_foot_that_dips_back_under_the_low_end():
    # the ss_cold plateaus of the model bench after the push-pull injection came in
    levels = np.round(np.arange(0.45, 1.06, 0.05), 2)
    frequencies = np.array([25.21, 24.62, 25.39, 27.05, 29.66, 32.84, 36.12, 39.17, 41.78, 43.90, 45.58,
                            46.88, 47.83]) * 1e6
    fit = baseband.vco_fit(levels, frequencies)
    assert (fit[6], fit[7]) == (0.5, 1.0)

def test_vco_level_inverts_the_fit():
    levels = np.linspace(0.45, 1.05, 7)
    fit = baseband.vco_fit(levels, cubic_vco(levels))
    for frequency in (30e6, 40e6):
        assert cubic_vco(baseband.vco_level(fit, frequency, 0.0, 1.8)) == pytest.approx(frequency, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        baseband.vco_level(fit, 300e6, 0.4, 1.1)


def test_balanced_bits_repeat_and_hold_four_ones_in_each_eight():
    bits = baseband.balanced_bits(1000, 1)
    assert bits.size == 1000
    assert np.all(bits.reshape(-1, 8).sum(axis=1) == 4)
    assert np.array_equal(bits, baseband.balanced_bits(1000, 1))
    assert not np.array_equal(bits, baseband.balanced_bits(1000, 2))
    with pytest.raises(ValueError):
        baseband.balanced_bits(12, 1)


def test_bit_segments_merge_runs_and_keep_the_length():
    segments = baseband.bit_segments([1, 1, 0, 1], 1e-6)
    assert segments == [(1e-6, 35e6), (4e-6, 40e6), (2e-6, 30e6), (2e-6, 40e6)]
    assert sum(duration for duration, _ in segments) == pytest.approx(9e-6)


def test_frequency_pwl_steps_in_megahertz():
    text = baseband.frequency_pwl([(1e-6, 35e6), (2e-6, 30e6)])
    values = [float(x) for x in text.split()]
    times, levels = values[0::2], values[1::2]
    assert times == pytest.approx([0, 1e-6, 1.001e-6, 3e-6])
    assert levels == [35, 35, 30, 30]
    assert np.all(np.diff(times) > 0)


def test_decisions_sample_one_microsecond_into_each_bit():
    t = np.linspace(0, 10e-6, 10001)
    bits = np.array([1, 0, 0, 1, 1])
    vctrl = 0.7 + 0.1 * np.where(bits[np.minimum((t // 2e-6).astype(int), 4)] == 1, 1, -1)
    vavg = np.full_like(t, 0.7)
    decided, difference = baseband.decide(t, vctrl, vavg, 0.0, 5)
    assert np.array_equal(decided, bits)
    assert difference == pytest.approx(0.1 * np.where(bits == 1, 1, -1))


def test_a_tighter_tolerance_keeps_a_narrow_lock_from_reading_wide():
    # locked from 34 to 36 MHz, swept from 30 MHz at 4 MHz/us
    t, out = swept_ring(34e6, 36e6, start=30e6, rate=4e12, free=35e6)
    low, high = baseband.lock_span(t, out, 0.9, 30e6, 4e12, 0.3e-6)
    assert high - low > 2.5e6
    low, high = baseband.lock_span(t, out, 0.9, 30e6, 4e12, 0.3e-6, tolerance=0.25e6)
    assert low == pytest.approx(34e6, abs=0.3e6) and high == pytest.approx(36e6, abs=0.3e6)


def test_ripple_is_taken_about_the_trend():
    t = np.linspace(0, 1e-6, 20001)
    v = 0.7 + 0.05 * t / 1e-6 + 0.005 * np.sin(2 * np.pi * 35e6 * t)
    ripple = baseband.ripple(t, v, 1e-6, 1 / 35e6)
    assert np.ptp(ripple) == pytest.approx(0.010, rel=0.01)
    assert abs(np.mean(ripple)) < 1e-4
    assert ripple.size == pytest.approx(0.2e-6 / 0.05e-9, abs=2)
    with pytest.raises(measure.MeasureError):
        baseband.ripple(t, v, 1.1e-6, 1 / 35e6)
