"""Reads the test-mode counts that fielo_count shifts out."""

import numpy as np

from . import measure

WIDTH = 12
SYNC_EDGES = 2


def readouts(t, gate, sclk, sdo, threshold):
    """The count on sdo after each fall of the gate, replaying the readout domain's synchroniser.

    The register loads on the sclk edge that sees the synchronised gate fall, which
    is the edge after the first one that samples the gate low plus SYNC_EDGES - 1,
    and each later edge shifts one bit out, MSB first.
    """
    edges = measure.crossings(t, sclk, threshold)
    sampled = measure.sample(t, gate, edges - 1e-9) > threshold
    if not sampled.any():
        raise measure.MeasureError("the readout clock never saw the gate high")
    first_low = np.nonzero(sampled[:-1] & ~sampled[1:])[0] + 1
    if first_low.size == 0:
        raise measure.MeasureError("the readout clock never saw the gate fall")

    counts = []
    for index in first_low:
        load = index + SYNC_EDGES
        if load + WIDTH >= edges.size:
            raise measure.MeasureError("the run ends before the count is shifted out")
        middles = (edges[load:load + WIDTH] + edges[load + 1:load + WIDTH + 1]) / 2
        bits = measure.sample(t, sdo, middles) > threshold
        counts.append(int("".join("1" if bit else "0" for bit in bits), 2))
    return counts
