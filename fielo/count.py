"""Reads the test-mode count that fielo_count shifts out."""

import numpy as np

from . import measure

WIDTH = 12
SYNC_EDGES = 2


def readout(t, gate, sclk, sdo, threshold):
    """The count on sdo, replaying the readout domain's gate synchroniser.

    The register loads on the sclk edge that sees the synchronised gate fall, which
    is the edge after the first one that samples the gate low plus SYNC_EDGES - 1,
    and each later edge shifts one bit out, MSB first.
    """
    edges = measure.crossings(t, sclk, threshold)
    sampled = measure.sample(t, gate, edges - 1e-9) > threshold
    high = np.nonzero(sampled)[0]
    if high.size == 0:
        raise measure.MeasureError("the readout clock never saw the gate high")
    low_after = np.nonzero(~sampled[high[0]:])[0]
    if low_after.size == 0:
        raise measure.MeasureError("the readout clock never saw the gate fall")
    load = high[0] + low_after[0] + SYNC_EDGES
    if load + WIDTH > edges.size:
        raise measure.MeasureError("the run ends before the count is shifted out")
    middles = (edges[load:load + WIDTH] + edges[load + 1:load + WIDTH + 1]) / 2
    bits = measure.sample(t, sdo, middles) > threshold
    return int("".join("1" if bit else "0" for bit in bits), 2)
