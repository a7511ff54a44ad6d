"""Overshoot, settling and cycle slips of the PLL after steps of its reference frequency."""

import numpy as np

from . import measure

STEP_UP = 2.5e-6
STEP_DOWN = 5e-6
STOP = 7.5e-6
LOW = 30e6
HIGH = 40e6
RESOLUTION = 0.5e-9


def segment(t, vctrl, start, stop, period, final, step):
    """Overshoot past final (% of step) and settling time of vctrl averaged over one period.

    step is signed: positive for a rise of vctrl, negative for a fall.
    """
    starts = np.arange(start, stop - period, RESOLUTION)
    average = measure.period_average(t, vctrl, starts, period)
    overshoot = 100 * np.max((average - final) * np.sign(step)) / abs(step)
    late = np.nonzero(np.abs(average - final) > 0.1 * abs(step))[0]
    settle = (starts[late[-1]] + period / 2 - start) if late.size else 0.0
    return overshoot, settle


def slips(t, ref, fb, start, stop):
    """Difference of rising-edge counts of ref and fb between start and stop."""
    level = 0.5 * (np.max(ref) + np.min(ref))
    count = [np.count_nonzero((edges > start) & (edges <= stop))
             for edges in (measure.crossings(t, ref, level), measure.crossings(t, fb, level))]
    return abs(count[0] - count[1])


def step_figures(t, vctrl, ref, fb, v30, v40, v30b):
    if not v40 > v30 or not v40 > v30b:
        raise measure.MeasureError(f"vctrl is not higher at 40 MHz ({v40:.3f} V) than at 30 MHz ({v30:.3f} V)")
    up, settle_up = segment(t, vctrl, STEP_UP, STEP_DOWN, 1 / HIGH, v40, v40 - v30)
    down, settle_down = segment(t, vctrl, STEP_DOWN, STOP, 1 / LOW, v30b, v30b - v40)

    # windows bounded by ref falling edges, half a cycle from either rising edge in lock
    first = STEP_UP - 0.5 / LOW
    middle = STEP_DOWN - 0.5 / HIGH
    last = STOP - 0.5 / LOW
    slips_up = slips(t, ref, fb, first, middle)
    slips_down = slips(t, ref, fb, middle, last)
    return {
        "overshoot_up_pct": up,
        "overshoot_down_pct": down,
        "overshoot_pct": max(up, down),
        "settle_ns": max(settle_up, settle_down) * 1e9,
        "slips_up": slips_up,
        "slips_down": slips_down,
        "slips": max(slips_up, slips_down),
    }


def excursion(t, vctrl, start, stop, period):
    """Largest departure of vctrl from its mean between start and stop, raw and averaged over one period."""
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 10 or t[-1] < stop - 0.1e-9:
        raise measure.MeasureError(f"no waveform from {start:.3g} to {stop:.3g} s")
    final = np.mean(vctrl[keep])
    raw = np.max(np.abs(vctrl[keep] - final))
    starts = np.arange(start, stop - period, RESOLUTION)
    averaged = np.max(np.abs(measure.period_average(t, vctrl, starts, period) - final))
    return raw, averaged
