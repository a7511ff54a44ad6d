import numpy as np
import pytest

from fielo import slicer
from fielo.measure import MeasureError


def ramp_run(offset_mv, start_mv=-16.0, step_mv=1.0, decisions=33, inverted=False):
    """A clock every 2 us, the input rising step_mv a decision, q deciding against offset_mv."""
    t = np.arange(0, 2e-6 * decisions + 1e-6, 10e-9)
    clock = np.where(np.round(t / 10e-9) % 200 >= 100, 1.8, 0.0)
    inp = 0.75 + 1e-3 * (start_mv + step_mv * np.floor(t / 2e-6))
    inn = np.full_like(t, 0.75)
    decided = 1e3 * (inp - inn) > offset_mv
    if inverted:
        decided = ~decided
    q = np.zeros_like(t)
    for k in range(decisions):
        # each decision lands 50 ns after its edge and holds until the next
        window = (t >= 2e-6 * k + 1.05e-6) & (t < 2e-6 * (k + 1) + 1.05e-6)
        level = decided[np.searchsorted(t, 2e-6 * k + 1e-6)]
        q[window] = 1.8 * level
    return t, inp, inn, clock, q


@pytest.mark.parametrize("offset_mv", [3.2, -7.6])
def test_offset_known_answer_both_signs(offset_mv):
    value, flips = slicer.offset(*ramp_run(offset_mv), 0.9)
    assert value == pytest.approx(offset_mv, abs=0.5)
    assert flips == 1


def test_offset_catches_a_factor_of_two_and_a_swapped_input():
    value, _ = slicer.offset(*ramp_run(6.3), 0.9)
    assert abs(value - 12.6) > 3 and abs(value + 6.3) > 3
    t, inp, inn, clock, q = ramp_run(6.3)
    with pytest.raises(MeasureError):
        slicer.offset(t, inn, inp, clock, q, 0.9)


def test_offset_beyond_the_ramp_or_an_inverted_output_fails():
    with pytest.raises(MeasureError):
        slicer.offset(*ramp_run(20.0), 0.9)
    with pytest.raises(MeasureError):
        slicer.offset(*ramp_run(-20.0), 0.9)
    with pytest.raises(MeasureError):
        slicer.offset(*ramp_run(2.0, inverted=True), 0.9)


def test_offset_needs_clock_edges():
    t, inp, inn, clock, q = ramp_run(1.0)
    with pytest.raises(MeasureError):
        slicer.offset(t, inp, inn, np.zeros_like(t), q, 0.9)
