"""ILRO lock range against the injected amplitude, with the trim code held at the corner."""

import copy
import sys

import numpy as np

from . import baseband, measure, model

# Source amplitude and the half lock range we expect from it. The ring's range grows
# faster than the amplitude below 100 mV, so the guesses come from slow chirps at tt
# rather than from CI's 70 kHz per mV. The push-pull injection widened the range at 25,
# 50, 200 and 300 mV past three times the old guesses (1, 2, 12.5 and 18 MHz), so those went
# up. The others stand, because the chirp's rate moves the low edge.
HALF_RANGES = {0.025: 2.5e6, 0.05: 5e6, 0.1: 6.5e6, 0.15: 10e6, 0.2: 17e6, 0.3: 25e6}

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

# A strong tone well above the lock range can quench the ring (n3 swings by tens of mV)
# and out stops. lock_span would read the silence as lock, so the lock is read only up
# to the first gap this long in the output's edges.
QUIET = 0.2e-6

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


def lock_edges(t, out, level, start, rate, tolerance):
    """Low and high edge of one chirp's lock, read up to where the ring's output stops if it does."""
    edges = measure.crossings(t, out, level)
    edges = np.concatenate([[model.CHIRP_HOLD], edges[edges > model.CHIRP_HOLD], [t[-1]]])
    gaps = np.nonzero(np.diff(edges) > QUIET)[0]
    if gaps.size == 0:
        return baseband.lock_span(t, out, level, start, rate, model.CHIRP_HOLD, tolerance)

    stop = edges[gaps[0]]
    before = t <= stop + QUIET / 2
    try:
        return baseband.lock_span(t[before], out[before], level, start, rate, model.CHIRP_HOLD, tolerance)
    except measure.MeasureError as error:
        tone = start + rate * (stop - model.CHIRP_HOLD)
        raise measure.MeasureError(f"the ring's output stopped at {stop * 1e6:.2f} us, with the tone at "
                                   f"{tone / 1e6:.1f} MHz, before its lock could be read ({error})") from None


def lock_range(corner, misses):
    """Figures of every amplitude that could be measured; the others' reasons go to misses."""
    # first the free-running frequency alone, then the chirps about it
    alone = copy.copy(corner)
    alone.folder = corner.folder / "free_running"
    code, free, _, _ = model.ring_runs(alone, [])

    plans = [chirp(amplitude, free * 1e6) for amplitude in HALF_RANGES]
    chirps = [(amplitude, start, rate, model.CHIRP_HOLD + SWEEP)
              for amplitude, (start, rate, _) in zip(HALF_RANGES, plans)]
    held, free, ratio, waves = model.ring_runs(corner, chirps)
    if held != code:
        raise measure.MeasureError(f"the trim search held code {code:g} in one run and {held:g} in the next")

    figures = {"trim_code": held, "ilro_free_mhz": free, "ilro_inj_ratio": ratio}
    level = float(corner.vdd) / 2
    for amplitude, (start, rate, tolerance), (t, out) in zip(HALF_RANGES, plans, waves):
        try:
            low, high = lock_edges(t, out, level, start, rate, tolerance)
        except measure.MeasureError as error:
            misses.append(f"at {amplitude * 1e3:g} mV {error}")
            continue
        if not low < free * 1e6 < high:
            misses.append(f"at {amplitude * 1e3:g} mV the ring held lock from {low / 1e6:.2f} to {high / 1e6:.2f} MHz, "
                          f"which leaves out its free-running {free:.2f} MHz")
            continue
        figures[key(amplitude, "low")] = low / 1e6
        figures[key(amplitude, "high")] = high / 1e6
    return figures


# The figures of the amplitudes that were measured are printed even when another one
# misses, so a recorded sweep keeps them, but the bench still fails.
def main(argv=None):
    misses = []
    corner = model.corner_from_arguments(__doc__, argv, TIMEOUT)
    status = model.report("lock_range", lambda corner: lock_range(corner, misses), corner)
    for miss in misses:
        print(f"lock_range: {miss}", file=sys.stderr)
    return 1 if misses else status


if __name__ == "__main__":
    sys.exit(main())
