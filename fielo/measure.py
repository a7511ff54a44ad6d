"""Waveform measurements shared by the benches: edges, frequency, lock and bits."""

from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def load(path, names):
    """Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns the named columns; the first column is the scale (time or frequency).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if not header or header[0] not in ("time", "frequency"):
        raise MeasureError(f"{path.name}: no vector names in its first line")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path.name}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path.name}: {len(header)} names but rows of another width")
    columns = {name.lower(): data[:, i] for i, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path.name}: no vector {', '.join(missing)} (has {', '.join(header)})")
    return [data[:, 0]] + [columns[name.lower()] for name in names]


def columns(path, count):
    """The scale and the first `count` vectors of a wrdata file, whatever their names."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    header = path.read_text().split("\n", 1)[0].split()
    if len(header) < count + 1:
        raise MeasureError(f"{path.name}: {len(header) - 1} vectors, {count} needed")
    return load(path, header[1:count + 1])


def crossings(t, v, level, rising=True):
    """Times at which v crosses level, by linear interpolation."""
    t = np.asarray(t, float)
    v = np.asarray(v, float) - level
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value vectors differ in length or are too short")
    if rising:
        index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        index = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    share = v[index] / (v[index] - v[index + 1])
    return t[index] + share * (t[index + 1] - t[index])


def frequency(t, v, level, start=0.0, stop=None):
    """Mean frequency from the rising crossings between start and stop."""
    edges = crossings(t, v, level)
    edges = edges[(edges >= start) & (edges <= (np.inf if stop is None else stop))]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising edges between {start:g} and {stop} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phases(edges, reference):
    """Phase in degrees of each edge after the reference edge that leads it."""
    edges = np.asarray(edges, float)
    reference = np.asarray(reference, float)
    if reference.size < 2:
        raise MeasureError("too few reference edges for a phase")
    edges = edges[(edges >= reference[0]) & (edges < reference[-1])]
    slot = np.searchsorted(reference, edges, side="right") - 1
    period = reference[slot + 1] - reference[slot]
    return 360.0 * (edges - reference[slot]) / period


def wrap(degrees):
    return (np.asarray(degrees, float) + 180.0) % 360.0 - 180.0


def locked_cycles(edges, reference, tolerance=30.0, tail=10):
    """Consecutive edges at the end whose phase stays within tolerance of the final phase.

    The final phase is the circular mean of the last `tail` edges.
    """
    phase = phases(edges, reference)
    if phase.size < tail:
        raise MeasureError(f"only {phase.size} edges with a reference edge before them")
    radians = np.radians(phase[-tail:])
    final = np.degrees(np.arctan2(np.sin(radians).mean(), np.cos(radians).mean()))
    off = np.abs(wrap(phase - final)) > tolerance
    if not off.any():
        return int(phase.size)
    return int(phase.size - 1 - np.nonzero(off)[0][-1])


def lock_time(edges, reference, start, tolerance=30.0, hold=100, tail=10):
    """Time from start to the first edge of the final run of locked edges.

    The run must be at least `hold` edges long, or the ring is judged never to lock.
    """
    edges = np.asarray(edges, float)
    phase_edges = edges[(edges >= reference[0]) & (edges < reference[-1])]
    count = locked_cycles(edges, reference, tolerance, tail)
    if count < hold:
        raise MeasureError(f"locked for only {count} edges at the end, fewer than {hold}")
    return max(phase_edges[-count] - start, 0.0)


def period_average(t, v, starts, period):
    """Mean of v over [start, start + period] for each start, on a non-uniform time grid."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    starts = np.asarray(starts, float)
    if starts.size and (starts.min() < t[0] or starts.max() + period > t[-1]):
        raise MeasureError("an averaging window lies outside the waveform")
    integral = np.concatenate([[0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)])
    return (np.interp(starts + period, t, integral) - np.interp(starts, t, integral)) / period


def sample(t, v, times):
    """Values of v at the given times, by linear interpolation."""
    times = np.asarray(times, float)
    t = np.asarray(t, float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasureError("a sample time lies outside the waveform")
    return np.interp(times, t, v)


def decisions(t, q, clock, threshold, delay):
    """Logic levels of q a fixed delay after each rising clock edge."""
    edges = crossings(t, clock, threshold)
    edges = edges[edges + delay <= t[-1]]
    return edges, (sample(t, q, edges + delay) > threshold).astype(int)


def bits_correct(sent, decided):
    sent = np.asarray(sent, int)
    decided = np.asarray(decided, int)
    if decided.size < sent.size:
        raise MeasureError(f"{decided.size} decisions for {sent.size} bits")
    return int(np.sum(sent == decided[: sent.size]))


def worst(values, target):
    """The value farthest from target, with its index."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no values, or a value that is not finite")
    index = int(np.argmax(np.abs(values - target)))
    return values[index], index


def settle_time(t, v, start, tolerance=0.05, final_window=1e-6):
    """Time from start until v stays within tolerance of its mean over the last final_window.

    Zero where v is already within tolerance at start.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size < 2 or t[-1] - t[0] < final_window or start > t[-1]:
        raise MeasureError("the waveform is too short to settle in")
    final = period_average(t, v, [t[-1] - final_window], final_window)[0]
    if final == 0:
        raise MeasureError("the final value is zero, so no relative tolerance applies")
    outside = np.nonzero(np.abs(v / final - 1) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        raise MeasureError("the value is still outside its tolerance at the end")
    return max(t[last + 1] - start, 0.0)
