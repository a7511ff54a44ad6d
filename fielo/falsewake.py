"""False wakes a day from idle decision statistics, the squelch's pass rate and the correlator's rules."""

import itertools
import math
from typing import NamedTuple

import numpy as np

from . import correlator, measure

DECISIONS_PER_DAY = 500_000 * 86_400

# The squelch's idle-margin row holds release, less the comparator's offset, at least this
# many noise sigmas above the idle feedthrough.
SQUELCH_SIGMAS = 5.0

# Below this correlation from one decision to the next, the squelch's passes are taken as
# independent: at 5 sigma it raises the chance of a second pass by well under 1 %.
INDEPENDENT = 1e-3
BIT_TIME = 2e-6


class Chain(NamedTuple):
    """Idle decisions as a two-state Markov chain: p(1), P(1 after 1) and P(1 after 0)."""
    ones: float
    after_one: float
    after_zero: float

    @property
    def correlation(self):
        return self.after_one - self.after_zero

    def start(self, bit):
        return self.ones if bit else 1 - self.ones

    def step(self, previous, bit):
        one = self.after_one if previous else self.after_zero
        return one if bit else 1 - one


def chain_of(decisions):
    """The chain that idle decisions follow, counted from their pairs.

    A level that never occurs has no successor to count, so it keeps to itself: a
    stream of zeros alone gives a chain that never leaves 0.
    """
    bits = np.asarray(decisions)
    if bits.ndim != 1 or bits.size < 2:
        raise measure.MeasureError("idle statistics need two or more decisions")
    if not np.all((bits == 0) | (bits == 1)):
        raise measure.MeasureError("idle decisions must be 0 or 1")
    bits = bits.astype(int)
    previous, following = bits[:-1], bits[1:]
    ones, zeros = np.count_nonzero(previous == 1), np.count_nonzero(previous == 0)
    after_one = np.count_nonzero(following[previous == 1]) / ones if ones else 1.0
    after_zero = np.count_nonzero(following[previous == 0]) / zeros if zeros else 0.0
    return Chain(float(np.mean(bits)), float(after_one), float(after_zero))


def preamble_tail(run):
    """The last `run` alternating bits before a word, which always end in 0."""
    return tuple((run - 1 - index) % 2 for index in range(run))


def match_probability(settings, chain):
    """Probability that the chain's next run + words bits are an alternating run and a passing word.

    Every wake ends such a stretch, so this bounds the wakes per decision from above,
    whatever the detector did before the stretch.
    """
    tail = preamble_tail(settings.run)
    probability = chain.start(tail[0])
    for previous, bit in zip(tail, tail[1:]):
        probability *= chain.step(previous, bit)

    # (last bit, mismatches in this copy) -> probability
    states = {(tail[-1], 0): probability}
    pattern = settings.pattern
    for copy in range(settings.copies):
        for position, expected in enumerate(pattern):
            following = {}
            for (previous, mismatches), value in states.items():
                for bit in (0, 1):
                    # the word starts on a repeated 0 and its first bit is exact; a second
                    # copy's first bit is an ordinary one
                    if position == 0 and copy == 0 and (bit != 0 or bit != expected):
                        continue
                    if position == 0:
                        count = 0 if copy == 0 else int(bit != expected)
                    else:
                        count = mismatches + (bit != expected)
                    if count > settings.allowed:
                        continue
                    key = (bit, count)
                    following[key] = following.get(key, 0.0) + value * chain.step(previous, bit)
            states = following
    return sum(states.values())


def likeliest_word(chain, length=0, errors=3, alternating=0, doubled=0):
    """The word of the given length (first bit 0) that the chain matches most often, and that probability."""
    bits = 8 * (length + 1)
    best = None
    for rest in itertools.product((0, 1), repeat=bits - 1):
        word = int("".join(map(str, rest)), 2)
        settings = correlator.Settings(word=word, length=length, errors=errors, alternating=alternating,
                                       doubled=doubled)
        probability = match_probability(settings, chain)
        if best is None or probability > best[1]:
            best = (settings, probability)
    return best


def worst_settings_hold():
    """The worst pins are the shortest word, fewest alternating bits and a single copy.

    A longer run, a second copy or a longer word each only lengthen the stretch that must
    match, as long as no longer word is allowed more errors than an 8-bit one.
    """
    caps = correlator.CAP
    return all(caps[bits] <= caps[8] for bits in caps)


def squelch_pass(trip_mv, release_mv, idle_peak_mv, noise_rms_mv):
    """Bound on the probability that carrier is high at one idle decision, and the margin in sigmas.

    Carrier can only be high while the amplitude at inj is above release, so release is the
    level for every decision, also once a pass has tripped it. The margin taken is the
    smaller of the measured one and the idle-margin row's, so the bound holds for every die
    that meets that row.
    """
    for name, value in (("trip", trip_mv), ("release", release_mv), ("idle peak", idle_peak_mv),
                        ("noise", noise_rms_mv)):
        if not np.isfinite(value):
            raise measure.MeasureError(f"the squelch's {name} is {value}")
    if not noise_rms_mv > 0:
        raise measure.MeasureError(f"the squelch's noise is {noise_rms_mv} mV rms")
    if not trip_mv >= release_mv > 0:
        raise measure.MeasureError(f"the squelch trips at {trip_mv} mV and releases at {release_mv} mV")
    margin = (release_mv - idle_peak_mv) / noise_rms_mv
    sigmas = min(margin, SQUELCH_SIGMAS)
    return 0.5 * math.erfc(sigmas / math.sqrt(2)), margin


def decision_correlation(pole_hz, bit_time=BIT_TIME):
    """Correlation of the squelch's envelope noise one decision apart, behind a single pole."""
    if not pole_hz > 0:
        raise measure.MeasureError(f"the squelch's envelope pole is {pole_hz} Hz")
    return math.exp(-2 * math.pi * pole_hz * bit_time)


def log10_per_day(pass_probability, settings, match):
    """log10 of the false wakes a day: every decision of the stretch passes the squelch, and the bits match.

    The squelch's passes are taken as independent from one decision to the next, which
    holds where its envelope forgets its noise well within a bit (decision_correlation).
    """
    if not 0 < pass_probability <= 1:
        raise ValueError(f"a pass probability of {pass_probability}")
    if match <= 0:
        return -math.inf
    stretch = settings.run + settings.bits * settings.copies
    return math.log10(DECISIONS_PER_DAY) + stretch * math.log10(pass_probability) + math.log10(match)


def plain(log10):
    """A rate given as its log10, written out in full even where a float would underflow."""
    if not np.isfinite(log10):
        raise ValueError(f"log10 of {log10}")
    exponent = math.floor(log10)
    mantissa = 10 ** (log10 - exponent)
    if mantissa >= 9.999995:
        mantissa, exponent = 1.0, exponent + 1
    return f"{mantissa:.5f}e{exponent:+d}"
