"""ILRO lock range against the injected amplitude, with the trim code held at the corner."""

import copy
import sys

from . import baseband, measure, model

# Source amplitude and the half lock range we expect from it. The ring's range grows
# faster than the amplitude below 100 mV, so the guesses come from slow chirps at tt
# rather than from CI's 70 kHz per mV.
HALF_RANGES = {0.025: 1e6, 0.05: 2e6, 0.1: 6.5e6, 0.15: 10e6, 0.2: 12.5e6, 0.3: 18e6}

# chirp span in guessed half ranges either side of the free-running frequency
REACH = 3
FLOOR = 5e6
SWEEP = 5.5e-6

# CI's 1.5 MHz lock tolerance is wider than the whole half range at 25 mV, where the
# ring's pull before it locks would pass for lock, so the narrow sweeps judge lock at
# 0.5 MHz. Going tighter cuts off the ends of the range, because a locked ring still
# drifts about 0.3 MHz against the chirp while its phase swings across the range.
NARROW = 6e6
NARROW_TOLERANCE = 0.5e6

# A corner takes about 10 minutes alone. The bench driver's 80 minutes leave room for the
# other runs of a recorded sweep on the same cores.
TIMEOUT = 80 * 60


def chirp(amplitude, free):
    """(start, rate, lock tolerance) of the tone for one amplitude, rounded as the deck receives them."""
    half = HALF_RANGES[amplitude]
    start = max(free - REACH * half, FLOOR)
    stop = free + REACH * half
    tolerance = NARROW_TOLERANCE if half < NARROW else baseband.LOCK_TOLERANCE
    return float(f"{start:.6g}"), float(f"{(stop - start) / SWEEP:.6g}"), tolerance


def key(amplitude, edge):
    return f"lock_{edge}_{round(amplitude * 1e3):03d}mv_mhz"


def lock_range(corner):
    # first the free-running frequency alone, then the chirps about it
    alone = copy.copy(corner)
    alone.folder = corner.folder / "free_running"
    code, free, _, _ = model.ring_spans(alone, [])

    plans = [chirp(amplitude, free * 1e6) for amplitude in HALF_RANGES]
    chirps = [(amplitude, start, rate, model.CHIRP_HOLD + SWEEP)
              for amplitude, (start, rate, _) in zip(HALF_RANGES, plans)]
    held, free, ratio, spans = model.ring_spans(corner, chirps, [plan[2] for plan in plans])
    if held != code:
        raise measure.MeasureError(f"the trim search held code {code:g} in one run and {held:g} in the next")

    figures = {"trim_code": held, "ilro_free_mhz": free, "ilro_inj_ratio": ratio}
    for amplitude, (low, high) in zip(HALF_RANGES, spans):
        if not low < free * 1e6 < high:
            raise measure.MeasureError(f"at {amplitude * 1e3:g} mV the ring held lock from {low / 1e6:.2f} to "
                                       f"{high / 1e6:.2f} MHz, which leaves out its free-running {free:.2f} MHz")
        figures[key(amplitude, "low")] = low / 1e6
        figures[key(amplitude, "high")] = high / 1e6
    return figures


def main(argv=None):
    return model.report("lock_range", lock_range, model.corner_from_arguments(__doc__, argv, TIMEOUT))


if __name__ == "__main__":
    sys.exit(main())
