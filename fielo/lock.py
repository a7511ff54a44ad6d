"""Lock of the ILRO to an injected tone, from a wrdata file of its output and the tone."""

import numpy as np

from . import measure

TOLERANCE_DEG = 30.0


def edges(path):
    t, out, tone = measure.columns(path, 2)
    out_level = 0.5 * (out.max() + out.min())
    tone_level = float(np.median(tone))
    return measure.crossings(t, out, out_level), measure.crossings(t, tone, tone_level)


def cycles(path):
    out_edges, tone_edges = edges(path)
    return measure.locked_cycles(out_edges, tone_edges, TOLERANCE_DEG)


def lock_time(path, start, hold=100):
    out_edges, tone_edges = edges(path)
    return measure.lock_time(out_edges, tone_edges, start, TOLERANCE_DEG, hold)
