"""Squelch window: idle and signal values at the comparison against its thresholds, from one transient."""

import numpy as np

from . import measure

# Stimulus, as fractions of -51 dBm: idle, 40 MHz and then 30 MHz at -51 dBm, a slow ramp down to
# nothing for the release and a slow ramp up for the trip. The ramps run fast outside the
# amplitudes where the thresholds can lie.
TONE_START = 1.0e-6
SWITCH = 2.0e-6
TONE_STOP = 3.0e-6
LEVEL = ((0.0, 0.0), (TONE_START - 1e-9, 0.0), (TONE_START, 1.0), (TONE_STOP, 1.0),
         (3.1e-6, 0.75), (6.1e-6, 0.12), (6.2e-6, 0.0),
         (6.3e-6, 0.12), (8.9e-6, 0.75), (9.9e-6, 1.3))
STOP = LEVEL[-1][0]
DOWN = (TONE_STOP, 6.2e-6)
UP = (6.2e-6, STOP)

# windows end clear of the next change by more than half the smoothing
IDLE = (0.2e-6, TONE_START - 0.1e-6)
SIGNAL_40 = (SWITCH - 0.5e-6, SWITCH - 0.1e-6)
SIGNAL_30 = (TONE_STOP - 0.5e-6, TONE_STOP - 0.1e-6)

# The comparison is read through the preamplifier's own bandwidth, and the amplitude over a
# window that holds at least one period of either tone.
SMOOTH = 0.1e-6
SPAN = 40e-9
GRID = 0.5e-9
NOISE_SIGMAS = 5
SLOPE_SPAN = 20e-3

DEFINES = {"LEVEL": " ".join(f"{t:.9g} {level:g}" for t, level in LEVEL), "STOP": f"{STOP:.9g}"}


def smooth(t, v, window=SMOOTH):
    """Centred moving average of v over window, on the waveform's own time points."""
    t = np.asarray(t, float)
    edge = 0.501 * window
    inside = (t >= t[0] + edge) & (t <= t[-1] - edge)
    out = np.array(v, float)
    out[inside] = measure.period_average(t, v, t[inside] - window / 2, window)
    return out


def amplitude(t, v, times, span=SPAN):
    """Half the peak-to-peak of v over [time - span/2, time + span/2] for each time."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    low = np.searchsorted(t, np.asarray(times) - span / 2)
    high = np.searchsorted(t, np.asarray(times) + span / 2)
    if np.any(high - low < 2):
        raise measure.MeasureError("too few points for an amplitude")
    return np.array([(v[a:b].max() - v[a:b].min()) / 2 for a, b in zip(low, high)])


def window(t, start, stop):
    mask = (t >= start) & (t <= stop)
    if np.count_nonzero(mask) < 10:
        raise measure.MeasureError(f"the waveform has no points between {start:g} and {stop:g} s")
    return mask


def edges(t, carrier, vdd, start, stop, rising):
    found = measure.crossings(t, carrier, vdd / 2, rising=rising)
    return found[(found >= start) & (found <= stop)]


def curve(t, v_in, diff, segment):
    """Comparison against input amplitude on a ramp up, where env follows the amplitude closely.

    The points are sorted by amplitude and made monotonic, so that ripple cannot fold the
    curve. Returns (amplitudes, values) on an even grid.
    """
    start, stop = segment
    times = np.arange(start + SPAN, stop - SPAN, 5e-9)
    amplitudes = amplitude(t, v_in, times)
    values = np.interp(times, t, diff)
    order = np.argsort(amplitudes)
    amplitudes, values = amplitudes[order], np.maximum.accumulate(values[order])
    if not amplitudes[-1] > amplitudes[0]:
        raise measure.MeasureError("the ramp's amplitude does not grow")
    grid = np.linspace(amplitudes[0], amplitudes[-1], 400)
    return grid, np.interp(grid, amplitudes, values)


def at_value(grid, values, value):
    """Largest amplitude at which the curve is still at or below value."""
    below = np.nonzero(values <= value)[0]
    if below.size == 0:
        return grid[0]
    return grid[below[-1]]


def figures(t, v_in, env, thr, carrier, supply, vdd, noise_rms, noise_density, env_pole):
    """The squelch's figures.

    Voltages in volts and the supply current in amperes. noise_rms is the noise at the input
    over the detector's band (V rms), noise_density its density at the tones (V/rtHz) and
    env_pole the rectifier's pole (Hz).
    """
    t = np.asarray(t, float)
    if t.size < 100 or t[-1] < STOP - 10e-9:
        raise measure.MeasureError(f"the waveform ends at {t[-1]:g} s, before {STOP:g} s")
    if not (noise_rms > 0 and noise_density > 0 and env_pole > 0):
        raise measure.MeasureError(f"noise {noise_rms:g} V, {noise_density:g} V/rtHz, pole {env_pole:g} Hz")
    diff = smooth(t, np.asarray(env, float) - np.asarray(thr, float))

    idle = window(t, *IDLE)
    idle_value = diff[idle].max()
    idle_peak = np.max(np.abs(v_in[idle] - v_in[idle].mean()))
    idle_high = measure.period_average(t, np.asarray(carrier) > vdd / 2, [IDLE[0]], IDLE[1] - IDLE[0])[0]

    values, levels = [], []
    for start, stop in (SIGNAL_40, SIGNAL_30):
        mask = window(t, start, stop)
        values.append(diff[mask].min())
        levels.append((v_in[mask].max() - v_in[mask].min()) / 2)
    signal_value = min(values)

    rises = edges(t, carrier, vdd, TONE_START, SWITCH, True)
    if rises.size == 0:
        raise measure.MeasureError("carrier does not rise during the 40 MHz tone")
    if np.asarray(carrier)[np.searchsorted(t, TONE_START) - 1] > vdd / 2:
        raise measure.MeasureError("carrier is already high when the tone starts")
    drops = edges(t, carrier, vdd, rises[0], TONE_STOP, False).size

    releases = edges(t, carrier, vdd, *DOWN, False)
    trips = edges(t, carrier, vdd, *UP, True)
    if releases.size == 0 or trips.size == 0:
        raise measure.MeasureError(f"the ramps gave {releases.size} releases and {trips.size} trips")
    release_time, trip_time = releases[-1], trips[0]
    release_value = np.interp(release_time, t, diff)
    trip_value = np.interp(trip_time, t, diff)
    release_level = amplitude(t, v_in, [release_time])[0]
    trip_level = amplitude(t, v_in, [trip_time])[0]

    # Idle: the noise counted as a tone of NOISE_SIGMAS times its rms, added to the largest idle
    # input through the ramp's curve. Beside a tone, env follows the envelope, whose noise is the
    # density at the tone over twice the rectifier's noise bandwidth, through the curve's slope.
    grid, shape = curve(t, v_in, diff, UP)
    idle_level = at_value(grid, shape, idle_value)
    swing = NOISE_SIGMAS * noise_rms
    noise_idle = np.interp(idle_level + swing, grid, shape) - np.interp(idle_level, grid, shape)
    signal_level = at_value(grid, shape, signal_value)
    if signal_level + SLOPE_SPAN > grid[-1]:
        raise measure.MeasureError("the smallest signal lies above the ramp's reach")
    slope = (np.interp(signal_level + SLOPE_SPAN, grid, shape)
             - np.interp(signal_level - SLOPE_SPAN, grid, shape)) / (2 * SLOPE_SPAN)
    envelope = noise_density * np.sqrt(np.pi * env_pole)
    noise_signal = NOISE_SIGMAS * slope * envelope

    idle_current = measure.period_average(t, supply, [IDLE[0]], IDLE[1] - IDLE[0])[0]
    return {
        "idle_margin_mv": 1e3 * (release_value - idle_value - noise_idle),
        "signal_margin_mv": 1e3 * (signal_value - trip_value - noise_signal),
        "trip_mv": 1e3 * trip_level,
        "release_mv": 1e3 * release_level,
        "trip_diff_mv": 1e3 * trip_value,
        "release_diff_mv": 1e3 * release_value,
        "idle_diff_mv": 1e3 * idle_value,
        "signal_diff_mv": 1e3 * signal_value,
        "noise_idle_mv": 1e3 * noise_idle,
        "noise_signal_mv": 1e3 * noise_signal,
        "slope": slope,
        "idle_peak_mv": 1e3 * idle_peak,
        "signal_40_mv": 1e3 * levels[0],
        "signal_30_mv": 1e3 * levels[1],
        "carrier_delay_us": 1e6 * (rises[0] - TONE_START),
        "carrier_drops": drops,
        "idle_carrier_us": 1e6 * idle_high * (IDLE[1] - IDLE[0]),
        "idd_ua": 1e6 * idle_current,
    }


# Whole receiver in idle: the noise estimate from IDLE_RUN[0], then a -51 dBm tone at 40 MHz
# that ramps away, which shows the release threshold in the same run
IDLE_RUN = (10e-6, 50e-6)
IDLE_LEVEL = ((0.0, 0.0), (IDLE_RUN[1], 0.0), (IDLE_RUN[1] + 1e-9, 1.0), (51e-6, 1.0), (54e-6, 0.0),
              (54.5e-6, 0.0))
IDLE_STOP = IDLE_LEVEL[-1][0]


def idle_run(t, env, thr, carrier, vdd):
    """Release threshold above the largest comparison value in idle, and the time carrier was high."""
    t = np.asarray(t, float)
    if t.size < 100 or t[-1] < IDLE_STOP - 10e-9:
        raise measure.MeasureError(f"the waveform ends at {t[-1]:g} s, before {IDLE_STOP:g} s")
    diff = smooth(t, np.asarray(env, float) - np.asarray(thr, float))
    start, stop = IDLE_RUN[0], IDLE_RUN[1] - SMOOTH
    idle = window(t, start, stop)
    idle_value = diff[idle].max()
    high = measure.period_average(t, np.asarray(carrier) > vdd / 2, [start], stop - start)[0] * (stop - start)

    rises = edges(t, carrier, vdd, IDLE_RUN[1], 51e-6, True)
    falls = edges(t, carrier, vdd, 51e-6, IDLE_STOP, False)
    if rises.size == 0 or falls.size == 0:
        raise measure.MeasureError(f"the closing tone gave {rises.size} trips and {falls.size} releases")
    release_value = np.interp(falls[-1], t, diff)
    return {
        "idle_margin_mv": 1e3 * (release_value - idle_value),
        "release_diff_mv": 1e3 * release_value,
        "idle_diff_mv": 1e3 * idle_value,
        "carrier_high_us": 1e6 * high,
    }
