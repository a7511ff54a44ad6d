import math

import numpy as np
import pytest

from fielo import correlator, falsewake, measure
from fielo.correlator import Settings
from fielo.falsewake import Chain

COIN = Chain(0.5, 0.5, 0.5)
# stationary: p(1) = 0.2 / (1 - 0.7 + 0.2)
STICKY = Chain(0.4, 0.7, 0.2)
WORST = Settings(errors=3, alternating=0)


def markov_bits(chain, count, seed):
    generator = np.random.default_rng(seed)
    draws = generator.random(count)
    bits = np.zeros(count, int)
    bits[0] = draws[0] < chain.ones
    for index in range(1, count):
        bits[index] = draws[index] < (chain.after_one if bits[index - 1] else chain.after_zero)
    return bits


def test_chain_is_counted_from_pairs():
    chain = falsewake.chain_of([0, 1] * 50)
    assert chain == (0.5, 0.0, 1.0)
    assert chain.correlation == -1.0
    chain = falsewake.chain_of([0, 0, 1, 1, 1, 0, 0, 1])
    assert chain.ones == pytest.approx(0.5)
    assert chain.after_one == pytest.approx(2 / 3) and chain.after_zero == pytest.approx(2 / 4)


def test_a_constant_stream_never_leaves_its_level():
    assert falsewake.chain_of([0] * 10) == (0.0, 1.0, 0.0)
    assert falsewake.chain_of([1] * 10) == (1.0, 1.0, 0.0)


@pytest.mark.parametrize("decisions", [[1], [0, 2, 1], [[0, 1], [1, 0]], [0.5, 1.0]])
def test_garbled_decisions_are_refused(decisions):
    with pytest.raises(measure.MeasureError):
        falsewake.chain_of(decisions)


def test_preamble_tails_end_in_zero():
    assert falsewake.preamble_tail(4) == (1, 0, 1, 0)
    assert falsewake.preamble_tail(7) == (0, 1, 0, 1, 0, 1, 0)


def test_coin_flips_match_as_counted_by_hand():
    assert falsewake.match_probability(Settings(), COIN) == pytest.approx(2 ** -14)
    assert falsewake.match_probability(WORST, COIN) == pytest.approx(8 * 2 ** -12)
    assert falsewake.match_probability(Settings(doubled=1), COIN) == pytest.approx(2 ** -22)
    # the first copy has 7 free bits (8 ways within one error), the second 8 (9 ways)
    assert falsewake.match_probability(Settings(doubled=1, errors=1), COIN) == pytest.approx(72 * 2 ** -22)
    assert falsewake.match_probability(Settings(word=0x8F), COIN) == 0


def test_a_sticky_chain_takes_each_step_from_its_own_bit():
    # tail 101010 from p(1), five changes, then 0000 1111 after the tail's 0
    expected = 0.4 * 0.3 ** 3 * 0.2 ** 2 * 0.8 ** 4 * 0.2 * 0.7 ** 3
    assert falsewake.match_probability(Settings(), STICKY) == pytest.approx(expected)
    swapped = Chain(0.6, 0.8, 0.3)
    assert falsewake.match_probability(Settings(), swapped) != pytest.approx(expected)


@pytest.mark.parametrize("chain, settings, count", [(COIN, WORST, 200_000), (STICKY, WORST, 200_000),
                                                   (COIN, Settings(errors=1, doubled=1, alternating=0), 500_000)])
def test_wakes_stay_under_the_bound_and_the_bound_counts_the_windows(chain, settings, count):
    bits = markov_bits(chain, count, seed=3)

    # the correlator restarted after each wake, as clear does
    stream = iter(correlator.stream_of(bits))
    wakes = 0
    while correlator.detect(stream, settings).wake is not None:
        wakes += 1

    tail = np.array(falsewake.preamble_tail(settings.run))
    pattern = np.array(settings.pattern * settings.copies)
    windows = np.lib.stride_tricks.sliding_window_view(bits, tail.size + pattern.size)
    word = windows[:, tail.size:]
    errors = [np.sum(word[:, start + 1:start + settings.bits] != pattern[start + 1:start + settings.bits], axis=1)
              for start in range(0, pattern.size, settings.bits)]
    firsts = np.all(word[:, ::settings.bits] == 0, axis=1)
    found = np.all(windows[:, :tail.size] == tail, axis=1) & firsts & np.all(np.array(errors) <= settings.allowed, axis=0)

    expected = count * falsewake.match_probability(settings, chain)
    assert expected > 20
    assert wakes <= np.count_nonzero(found)
    assert np.count_nonzero(found) == pytest.approx(expected, rel=4 / math.sqrt(expected))


def test_likeliest_word_follows_the_chain():
    quiet = Chain(0.1, 0.5, 0.05)
    settings, probability = falsewake.likeliest_word(quiet)
    assert settings.pattern == (0,) * 8 and settings.run == 4 and settings.allowed == 1
    assert probability == pytest.approx(falsewake.match_probability(settings, quiet))
    busy = Chain(0.9, 0.95, 0.5)
    settings, _ = falsewake.likeliest_word(busy, errors=0)
    assert settings.pattern == (0,) + (1,) * 7
    settings, _ = falsewake.likeliest_word(busy, errors=1)
    assert settings.pattern == (0, 0) + (1,) * 6
    _, probability = falsewake.likeliest_word(COIN)
    assert probability == pytest.approx(8 * 2 ** -12)


def test_worst_settings_need_no_larger_cap_on_longer_words(monkeypatch):
    assert falsewake.worst_settings_hold()
    monkeypatch.setitem(correlator.CAP, 16, 2)
    assert not falsewake.worst_settings_hold()


def test_squelch_pass_takes_the_smaller_margin():
    probability, margin = falsewake.squelch_pass(40.0, 30.0, 6.0, 4.0)
    assert margin == pytest.approx(6.0)
    assert probability == pytest.approx(2.8665e-7, rel=1e-4)
    probability, margin = falsewake.squelch_pass(40.0, 30.0, 18.0, 4.0)
    assert margin == pytest.approx(3.0)
    assert probability == pytest.approx(1.3499e-3, rel=1e-4)


@pytest.mark.parametrize("figures", [(30.0, 40.0, 6.0, 4.0), (40.0, 30.0, 6.0, 0.0), (40.0, 30.0, math.nan, 4.0),
                                     (40.0, -1.0, 6.0, 4.0)])
def test_squelch_figures_that_make_no_sense_are_refused(figures):
    with pytest.raises(measure.MeasureError):
        falsewake.squelch_pass(*figures)


def test_wakes_a_day_count_every_decision_of_the_stretch():
    log10 = falsewake.log10_per_day(1.0, Settings(), 2 ** -14)
    assert 10 ** log10 == pytest.approx(500_000 * 86_400 / 16384)
    log10 = falsewake.log10_per_day(0.1, Settings(), 2 ** -14)
    assert 10 ** log10 == pytest.approx(500_000 * 86_400 / 16384 * 1e-14)
    log10 = falsewake.log10_per_day(0.1, Settings(doubled=1, alternating=6), 1.0)
    assert log10 == pytest.approx(math.log10(500_000 * 86_400) - 24)
    assert falsewake.log10_per_day(0.5, Settings(), 0.0) == -math.inf
    with pytest.raises(ValueError):
        falsewake.log10_per_day(0.0, Settings(), 1.0)


def test_tiny_rates_are_written_out_and_never_as_zero():
    assert falsewake.plain(-400.5) == "3.16228e-401"
    assert falsewake.plain(0.0) == "1.00000e+0"
    assert falsewake.plain(math.log10(2.5e-79)) == "2.50000e-79"
    assert float(falsewake.plain(-3.0000000001)) == pytest.approx(1e-3)
    for bad in (math.nan, -math.inf):
        with pytest.raises(ValueError):
            falsewake.plain(bad)


def test_decision_correlation_follows_the_pole():
    assert falsewake.decision_correlation(1.6e6) == pytest.approx(math.exp(-2 * math.pi * 3.2))
    assert falsewake.decision_correlation(0.1e6) == pytest.approx(math.exp(-2 * math.pi * 0.2))
    with pytest.raises(measure.MeasureError):
        falsewake.decision_correlation(0.0)
