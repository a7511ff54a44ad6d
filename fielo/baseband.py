"""Block parameters of the baseband model, its stimulus and its decisions."""

import re

import numpy as np

from . import measure

LOCK_TOLERANCE = 1.5e6
LOCK_WINDOW = 8
BIT_TIME = 2e-6
DECISION = 1e-6
CHIRP_POINT = re.compile(r"^chirp_point\s+(\d+)\s+(\S+)\s*$")


def dbm_to_peak(dbm, source=50.0):
    """Open-circuit peak voltage of a source that has dbm available into a matched load."""
    return np.sqrt(8 * source * 1e-3 * 10 ** (dbm / 10))


def chirp_points(log):
    """(index, source amplitude in V) of each sweep the ILRO deck ran, in order."""
    found = []
    for line in log.splitlines():
        match = CHIRP_POINT.match(line.strip())
        if match:
            found.append((int(match.group(1)), float(match.group(2))))
    if not found:
        raise measure.MeasureError("the ILRO deck ran no sweeps")
    return found


def lock_span(t, out, level, start_frequency, rate, start, tolerance=LOCK_TOLERANCE):
    """Lowest and highest tone frequency of the longest stretch in which the ring holds lock to a swept tone.

    The tone holds start_frequency until start, then rises at rate (Hz/s). The ring's
    phase against the tone is taken at each of its rising edges, and a window of
    LOCK_WINDOW periods is locked when that phase moves by less than tolerance (in Hz)
    on average across it.
    """
    edges = measure.crossings(t, out, level)
    edges = edges[edges > start]
    if edges.size < 2 * LOCK_WINDOW:
        raise measure.MeasureError(f"only {edges.size} ring edges during the sweep")
    tone_phase = start_frequency * edges + 0.5 * rate * (edges - start) ** 2
    phase = tone_phase - np.arange(edges.size)
    drift = (phase[LOCK_WINDOW:] - phase[:-LOCK_WINDOW]) / (edges[LOCK_WINDOW:] - edges[:-LOCK_WINDOW])
    locked = np.abs(drift) < tolerance

    runs, first, run = [], 0, 0
    for index, flag in enumerate(np.append(locked, False)):
        if flag:
            first = index if run == 0 else first
            run += 1
        elif run:
            runs.append([first, first + run])
            run = 0
    if not runs:
        raise measure.MeasureError(f"the ring never held lock for {2 * LOCK_WINDOW} periods of the sweep")

    # Near its free-running frequency the ring's phase can slide faster than the
    # tolerance without slipping a cycle, so runs joined by less than half a cycle are one.
    merged = [runs[0]]
    for low, high in runs[1:]:
        if abs(phase[low] - phase[merged[-1][1] - 1 + LOCK_WINDOW]) < 0.5:
            merged[-1][1] = high
        else:
            merged.append([low, high])
    low, high = max(merged, key=lambda item: item[1] - item[0])
    if high - low < LOCK_WINDOW:
        raise measure.MeasureError(f"the ring never held lock for {2 * LOCK_WINDOW} periods of the sweep")
    if low == 0 or high == locked.size:
        raise measure.MeasureError("the ring is locked at an end of the sweep, so the sweep is too narrow")
    tone = start_frequency + rate * (edges - start)
    return tone[low], tone[high - 1 + LOCK_WINDOW]


def lock_fit(amplitudes, half_ranges):
    """Half lock range proportional to the injected amplitude, by least squares through zero.

    Returns (half range at A_ref, A_ref), with A_ref the first amplitude. The ring's
    span does not follow a steeper law at every corner (at ff_hot it narrowed from
    100 to 150 mV), so no exponent is fitted.
    """
    amplitudes = np.asarray(amplitudes, float)
    half_ranges = np.asarray(half_ranges, float)
    if amplitudes.size < 2 or np.any(amplitudes <= 0) or np.any(half_ranges <= 0):
        raise measure.MeasureError("a lock fit needs two or more positive amplitudes and ranges")
    slope = np.sum(amplitudes * half_ranges) / np.sum(amplitudes ** 2)
    return float(slope * amplitudes[0]), float(amplitudes[0])


def plateaus(t, out, vctrl, level, step, count, settle, lead=0.0):
    """VCO frequency and vctrl over each of count plateaus of length step from lead, after settle."""
    edges = measure.crossings(t, out, level)
    frequencies, levels = [], []
    for index in range(count):
        start, stop = lead + index * step + settle, lead + (index + 1) * step
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < 4:
            raise measure.MeasureError(f"only {inside.size} VCO edges on plateau {index}")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
        levels.append(measure.period_average(t, vctrl, [inside[0]], inside[-1] - inside[0])[0])
    return np.array(levels), np.array(frequencies)


def vco_fit(levels, frequencies, low=25e6, high=47e6):
    """Cubic of frequency against vctrl over the levels that bracket low to high.

    The fit takes every point from low to high and one more on each side, which keeps
    the flat foot of the curve at small vctrl out of it. Returns (v0, f0, k1, k2, k3,
    worst error, lowest level, highest level), with v0 the middle of the fitted levels.
    """
    levels = np.asarray(levels, float)
    frequencies = np.asarray(frequencies, float)
    if np.any(np.diff(levels) <= 0):
        raise measure.MeasureError("the VCO's levels must rise")
    inside = np.nonzero((frequencies >= low) & (frequencies <= high))[0]
    if inside.size == 0:
        raise measure.MeasureError(f"no VCO point between {low / 1e6:g} and {high / 1e6:g} MHz")
    first, last = max(inside[0] - 1, 0), min(inside[-1] + 1, levels.size - 1)
    levels, frequencies = levels[first:last + 1], frequencies[first:last + 1]
    if levels.size < 5:
        raise measure.MeasureError(f"{levels.size} VCO points around the tones, five or more needed")
    if np.any(np.diff(frequencies) <= 0):
        raise measure.MeasureError("the VCO's frequency does not rise with vctrl at every point")
    v0 = float(np.round((levels[0] + levels[-1]) / 2, 3))
    coefficients = np.polyfit(levels - v0, frequencies, 3)
    grid = np.linspace(levels[0], levels[-1], 101) - v0
    if np.any(np.polyval(np.polyder(coefficients), grid) <= 0):
        raise measure.MeasureError("the fitted VCO curve folds back between its points")
    error = np.max(np.abs(np.polyval(coefficients, levels - v0) - frequencies))
    k3, k2, k1, f0 = coefficients
    return v0, float(f0), float(k1), float(k2), float(k3), float(error), float(levels[0]), float(levels[-1])


def vco_level(fit, frequency, low, high):
    """vctrl at which the fitted VCO runs at frequency, by bisection between low and high."""
    v0, f0, k1, k2, k3 = fit[:5]

    def curve(v):
        return np.polyval([k3, k2, k1, f0], v - v0) - frequency

    if curve(low) * curve(high) > 0:
        raise measure.MeasureError(f"the fitted VCO does not reach {frequency / 1e6:.1f} MHz between "
                                   f"{low} and {high} V")
    for _ in range(60):
        middle = (low + high) / 2
        if curve(low) * curve(middle) <= 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def ripple(t, v, stop, period, width=0.2e-6, step=0.05e-9):
    """v less its running mean over one period, for width before stop, on a uniform grid of step."""
    span = int(round(period / step))
    grid = np.linspace(stop - width - period, stop, int(round((width + period) / step)) + 1)
    values = measure.sample(t, v, grid)
    mean = np.convolve(values, np.ones(span + 1) / (span + 1), mode="valid")
    return values[span // 2:span // 2 + mean.size] - mean


def window_mean(t, v, stop, width=0.5e-6):
    return float(measure.period_average(t, v, [stop - width], width)[0])


def balanced_bits(count, seed):
    """Random bits in groups of eight, each with four ones and four zeros."""
    if count % 8:
        raise ValueError("the bit count must be a multiple of eight")
    generator = np.random.default_rng(seed)
    groups = [generator.permutation([0, 0, 0, 0, 1, 1, 1, 1]) for _ in range(count // 8)]
    return np.concatenate(groups).astype(int)


def frequency_pwl(segments, edge=1e-9):
    """PWL points in MHz for a list of (duration, frequency in Hz), stepping in edge between them."""
    points = [(0.0, segments[0][1] / 1e6)]
    time = 0.0
    for index, (duration, frequency) in enumerate(segments):
        if index:
            points.append((time + edge, frequency / 1e6))
        time += duration
        points.append((time, frequency / 1e6))
    return " ".join(f"{t:.9g} {f:.6g}" for t, f in points)


def bit_segments(bits, lead, low=30e6, high=40e6, idle=35e6):
    """(duration, frequency) segments: the idle tone for lead, then one bit each BIT_TIME."""
    segments = [(lead, idle)]
    for bit in bits:
        frequency = high if bit else low
        if segments[-1][1] == frequency:
            segments[-1] = (segments[-1][0] + BIT_TIME, frequency)
        else:
            segments.append((BIT_TIME, frequency))
    return segments


def decide(t, vctrl, vavg, start, count):
    """Slicer decisions and vctrl - vavg at DECISION into each bit from start."""
    times = start + np.arange(count) * BIT_TIME + DECISION
    difference = measure.sample(t, vctrl, times) - measure.sample(t, vavg, times)
    return (difference > 0).astype(int), difference
