import numpy as np
import pytest

from fielo import measure, pfd

PHASES = [-0.95, -0.9, -0.8, -0.6, -0.4, -0.2, -0.1, -0.05, -0.01, -0.005, 0, 0.005, 0.01, 0.05, 0.1, 0.2, 0.4,
          0.6, 0.8, 0.9, 0.95]


def sweep(shape):
    currents = [shape(phase) for phase in PHASES]
    ones = [pfd.CYCLES] * len(PHASES)
    return PHASES, currents, ones, list(ones)


def test_ideal_pump_gives_its_current_per_cycle():
    found = pfd.characteristic(*sweep(lambda phase: 10e-6 * phase))
    assert found["gain_ua_per_cycle"] == pytest.approx(10)
    assert found["gain_fine_ua_per_cycle"] == pytest.approx(10)
    assert found["gain_ua_per_ns"] == pytest.approx(10 / (pfd.PERIOD * 1e9))
    assert found["dead_zone_ns"] == 0
    assert found["range_cycles"] == pytest.approx(0.95)
    assert found["pulse_errors"] == 0


def test_dead_zone_is_the_widest_error_without_current():
    found = pfd.characteristic(*sweep(lambda phase: 0.0 if abs(phase) <= 0.01 else 10e-6 * phase))
    assert found["dead_zone_ns"] == pytest.approx(0.01 * pfd.PERIOD * 1e9)
    assert found["gain_fine_ua_per_cycle"] == 0
    assert found["gain_ua_per_cycle"] == pytest.approx(10)


def test_range_takes_the_worse_side_in_both_orders():
    def folded(left, right):
        def shape(phase):
            edge = right if phase > 0 else left
            return 10e-6 * (phase if abs(phase) <= edge else -phase)
        return shape
    assert pfd.characteristic(*sweep(folded(0.6, 0.9)))["range_cycles"] == pytest.approx(0.6)
    assert pfd.characteristic(*sweep(folded(0.9, 0.6)))["range_cycles"] == pytest.approx(0.6)


def test_stray_and_missing_pulses_both_count():
    phases, currents, ups, dns = sweep(lambda phase: 10e-6 * phase)
    ups[3] += 1
    dns[5] -= 1
    assert pfd.characteristic(phases, currents, ups, dns)["pulse_errors"] == 2


def test_reversed_pump_and_missing_points_fail():
    with pytest.raises(measure.MeasureError):
        pfd.characteristic(*sweep(lambda phase: -10e-6 * phase))
    phases, currents, ups, dns = sweep(lambda phase: 10e-6 * phase)
    keep = [i for i, phase in enumerate(phases) if phase != 0.01]
    with pytest.raises(measure.MeasureError):
        pfd.characteristic(*([list(np.asarray(x)[keep]) for x in (phases, currents, ups, dns)]))


def pulses(t, delay, width, extra=None):
    """1.8 V pulses of width starting delay into each period, and one more at extra."""
    phase = np.mod(t - pfd.START - delay * pfd.PERIOD, pfd.PERIOD)
    wave = np.where((t >= pfd.START) & (phase < width), 1.8, 0.0)
    if extra is not None:
        wave[(t >= extra) & (t < extra + width)] = 1.8
    return wave


def test_point_mean_current_and_counts():
    t = np.arange(0, pfd.STOP + 1e-9, 0.02e-9)
    phase = 0.25
    up = pulses(t, 0, phase * pfd.PERIOD)
    dn = pulses(t, phase, 1e-9)
    current = np.where(up > 0.9, 10e-6, 0.0) - np.where(dn > 0.9, 10e-6, 0.0)
    supply = np.full_like(t, -7e-6)
    mean, idd, up_count, dn_count = pfd.point(t, current, up, dn, supply, phase, 0.9)
    assert mean == pytest.approx(10e-6 * (phase - 1e-9 / pfd.PERIOD), rel=0.03)
    assert idd == pytest.approx(7e-6)
    assert (up_count, dn_count) == (pfd.CYCLES, pfd.CYCLES)

    stray = pfd.STOP - 2.5 * pfd.PERIOD
    up = pulses(t, 0, 2e-9, extra=stray)
    assert pfd.point(t, current, up, dn, supply, phase, 0.9)[2] == pfd.CYCLES + 1


def test_short_waveform_and_missing_points_fail():
    t = np.arange(0, 0.5 * pfd.STOP, 0.1e-9)
    zero = np.zeros_like(t)
    with pytest.raises(measure.MeasureError):
        pfd.point(t, zero, zero, zero, zero, 0.0, 0.9)
    with pytest.raises(measure.MeasureError):
        pfd.points("no points here\n")
    assert pfd.points("pfd_point 0 -0.95\npfd_point 1 0\n") == [(0, -0.95), (1, 0.0)]
