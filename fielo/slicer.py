"""Input-referred offset of the slicer from a ramped input."""

import numpy as np

from . import measure


def offset(t, inp, inn, clock, q, threshold, read_delay=0.9e-6):
    """Differential input in mV at the decision where q turns from 0 to 1 for good.

    The input is read at each rising clock edge and the decision read_delay later.
    The offset is the mean of the last difference decided 0 and the first decided 1
    after it, so a ramp of 1 mV a decision resolves it to 0.5 mV.
    """
    edges = measure.crossings(t, clock, threshold)
    edges = edges[edges + read_delay <= t[-1]]
    if edges.size < 3:
        raise measure.MeasureError(f"only {edges.size} clock edges")
    difference = 1e3 * (measure.sample(t, inp, edges) - measure.sample(t, inn, edges))
    if np.any(np.diff(difference) <= 0):
        raise measure.MeasureError("the input difference does not rise from one decision to the next")
    decided = measure.sample(t, q, edges + read_delay) > threshold
    if decided.all() or not decided.any():
        raise measure.MeasureError(f"every decision was {int(decided[0])} from {difference[0]:.1f} to {difference[-1]:.1f} mV")
    last_zero = np.nonzero(~decided)[0][-1]
    if last_zero == decided.size - 1:
        raise measure.MeasureError("the last decision is 0, so the offset lies beyond the ramp")
    return 0.5 * (difference[last_zero] + difference[last_zero + 1]), int(np.count_nonzero(np.diff(decided.astype(int)) != 0))
