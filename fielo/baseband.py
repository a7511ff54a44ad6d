"""Block parameters of the baseband model, its stimulus and its decisions."""

import re

import numpy as np

from . import measure

LOCK_TOLERANCE = 1.5e6
LOCK_WINDOW = 8
BIT_TIME = 2e-6
DECISION = 1e-6
CHIRP_POINT = re.compile(r"^chirp_point\s+(\d+)\s+(\S+)\s*$")

# The model's ring under a chirp: starting phases averaged, time step, rounds of the
# edge fit, and the least edge it keeps as a share of the narrower one read
READING_PHASES = 16
READING_STEP = 0.1e-9
READING_ROUNDS = 4
EDGE_FLOOR = 0.1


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


def adler_chirp(free, below, above, start_frequency, rate, start, stop, phases=READING_PHASES, step=READING_STEP):
    """(t, out) of the model's ring under a chirp, one column of out for each of phases starting phases.

    The ring is Adler's as the model has it, pulled down as far as below and up as far
    as above its free-running frequency.
    """
    t = np.arange(0.0, stop, step)
    tone = start_frequency + rate * np.maximum(t - start, 0.0)
    psi = np.arange(phases) / phases
    ring = np.zeros(phases)
    cycles = np.empty((t.size, phases))
    for index, frequency in enumerate(tone):
        drive = np.sin(2 * np.pi * psi)
        f_ring = free - drive * np.where(drive > 0, below, above)
        cycles[index] = ring
        ring = ring + f_ring * step
        psi = psi + (f_ring - frequency) * step
    return t, np.sin(2 * np.pi * cycles)


def adler_readings(free, below, above, start_frequency, rate, start, stop, tolerance=LOCK_TOLERANCE):
    """Mean lower and upper edge that lock_span reads from the model's ring under a chirp."""
    t, out = adler_chirp(free, below, above, start_frequency, rate, start, stop)
    found = []
    for column in out.T:
        try:
            found.append(lock_span(t, column, 0.0, start_frequency, rate, start, tolerance))
        except measure.MeasureError:
            continue
    if not found:
        raise measure.MeasureError(f"the model's ring, {below / 1e6:.2f} MHz below and {above / 1e6:.2f} MHz "
                                   "above its free-running frequency, never held the chirp")
    low, high = np.mean(found, axis=0)
    return float(low), float(high)


def edge_fit(free, low, high, start_frequency, rate, start, stop, rounds=READING_ROUNDS):
    """How far below and above free the model's ring must hold lock to read low and high under the same chirp.

    lock_span reads an upward chirp's edges wide, because the ring is pulled in before
    the tone reaches its lower edge and lets go after the tone passes its upper one. On
    the model bench's chirp the model's own ring reads its upper edge about 2 MHz wide
    and its lower edge about 1 MHz wide, give or take as much again with the beat's
    phase at the edge. Each round moves the model's edges by what its mean reading over
    the starting phases missed. Returns (below, above, worst miss of the last reading).
    """
    if not low < free < high:
        raise measure.MeasureError(f"the lock range {low / 1e6:.2f} to {high / 1e6:.2f} MHz does not hold "
                                   f"the free-running {free / 1e6:.2f} MHz")
    below, above = free - low, high - free
    floor = EDGE_FLOOR * min(below, above)
    for _ in range(rounds):
        read_low, read_high = adler_readings(free, below, above, start_frequency, rate, start, stop)
        below = max(below + read_low - low, floor)
        above = max(above + high - read_high, floor)
    read_low, read_high = adler_readings(free, below, above, start_frequency, rate, start, stop)
    return below, above, max(abs(read_low - low), abs(read_high - high))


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


def vco_fit(levels, frequencies, low=25e6, high=46e6):
    """Cubic of frequency against vctrl over the levels that bracket low to high.

    The fit takes every point from low to high and one more on each side, which keeps
    the flat foot of the curve at small vctrl out of it. Returns (v0, f0, k1, k2, k3,
    worst error, lowest level, highest level), with v0 the middle of the fitted levels.
    """
    levels = np.asarray(levels, float)
    frequencies = np.asarray(frequencies, float)
    if np.any(np.diff(levels) <= 0):
        raise measure.MeasureError("the VCO's levels must rise")
    inside = (frequencies >= low) & (frequencies <= high)
    if not inside.any():
        raise measure.MeasureError(f"no VCO point between {low / 1e6:g} and {high / 1e6:g} MHz")

    # The foot can wander about low (at ss_cold the first plateau read 25.2 MHz and the
    # next 24.6), so the fit takes the unbroken run of points in range below the highest one.
    # The top stops at 46 MHz because the VCO with the push-pull pair's off copies bends over
    # by 48 MHz at ss_cold, and a cubic through both bends folds back.
    top = np.nonzero(inside)[0][-1]
    bottom = top
    while bottom > 0 and inside[bottom - 1]:
        bottom -= 1
    first, last = max(bottom - 1, 0), min(top + 1, levels.size - 1)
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
