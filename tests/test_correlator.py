import itertools

import pytest

from fielo import correlator
from fielo.correlator import Settings, detect, stream_of

PREAMBLE = (1, 0, 1, 0, 1, 0, 1, 0)
WAKE_CODE = (0, 0, 0, 0, 1, 1, 1, 1)
BALANCED = [code for code in itertools.product((0, 1), repeat=8) if sum(code) == 4]


def word_of(bits):
    return int("".join(map(str, bits)), 2)


def run(bits, settings=Settings(), counted=None):
    return detect(stream_of(bits, counted), settings)


def test_defaults_are_the_specification_code():
    settings = Settings()
    assert settings.pattern == WAKE_CODE
    assert (settings.bits, settings.run, settings.allowed, settings.copies) == (8, 6, 0, 1)


def test_pins_map_to_length_alternation_and_capped_errors():
    assert [Settings(length=length).bits for length in range(4)] == [8, 16, 24, 32]
    assert [Settings(alternating=value).run for value in range(8)] == [4, 5, 6, 7, 8, 8, 8, 8]
    assert [Settings(errors=value).allowed for value in range(4)] == [0, 1, 1, 1]
    assert Settings(word=0x1234_00F0, length=1).pattern == (0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 1, 1, 0, 0, 0, 0)


@pytest.mark.parametrize("pins", [{"length": 4}, {"errors": -1}, {"alternating": 8}, {"doubled": 2},
                                  {"word": 2 ** 32}, {"errors": 1.0}])
def test_pins_out_of_range_are_refused(pins):
    with pytest.raises(ValueError):
        Settings(**pins)


def test_the_wake_frame_wakes_on_its_last_bit():
    outcome = run(PREAMBLE + WAKE_CODE + (0, 1))
    assert outcome == (15, 0)
    assert run((0, 1, 1, 0, 0) + PREAMBLE + WAKE_CODE).wake == 20


def test_a_lost_first_preamble_bit_leaves_a_run_of_seven():
    frame = (0,) + PREAMBLE[1:] + WAKE_CODE
    for alternating in range(8):
        settings = Settings(alternating=alternating)
        expected = 15 if settings.run <= 7 else None
        assert run(frame, settings).wake == expected, settings.run


def test_a_short_run_restarts_and_a_repeated_one_never_starts_a_word():
    assert run((1, 0, 1, 0, 1) + WAKE_CODE).wake is None
    assert run((1, 0, 1, 0, 1, 0, 1, 1) + PREAMBLE + WAKE_CODE).wake == 23


def test_allowed_errors_wake_and_one_more_does_not():
    one = (0, 0, 1, 0, 1, 1, 1, 1)
    two = (0, 0, 1, 0, 1, 0, 1, 1)
    for errors in range(4):
        settings = Settings(errors=errors)
        assert (run(PREAMBLE + one, settings).wake == 15) == (errors >= 1)
        assert run(PREAMBLE + two, settings) == (None, 1)


def test_the_first_bit_of_the_word_is_exact():
    settings = Settings(word=0x8F, errors=1)
    assert run(PREAMBLE + (1, 0, 0, 0, 1, 1, 1, 1), settings).wake is None
    assert run(PREAMBLE + (0, 0, 0, 0, 1, 1, 1, 1), settings) == (None, 1)


def test_doubled_needs_both_copies():
    settings = Settings(doubled=1, errors=1)
    assert run(PREAMBLE + WAKE_CODE + WAKE_CODE, settings).wake == 23
    assert run(PREAMBLE + WAKE_CODE + (0, 1, 0, 0, 1, 1, 1, 1), settings).wake == 23
    assert run(PREAMBLE + WAKE_CODE + (0, 1, 1, 0, 1, 1, 1, 1), settings) == (None, 1)
    # only the word's own first bit is exact; the second copy's first bit is an ordinary one
    assert run(PREAMBLE + WAKE_CODE + (1, 0, 0, 0, 1, 1, 1, 1), settings).wake == 23
    assert run(PREAMBLE + WAKE_CODE + (1, 1, 0, 0, 1, 1, 1, 1), settings) == (None, 1)
    assert run(PREAMBLE + WAKE_CODE, settings) == (None, 0)


def test_longer_words_are_sent_msb_first():
    settings = Settings(word=0x3C0F, length=1)
    word = (0, 0, 1, 1, 1, 1, 0, 0) + WAKE_CODE
    assert run(PREAMBLE + word, settings).wake == 23
    assert run(PREAMBLE + word[8:] + word[:8], settings) == (None, 1)


def test_a_decision_not_counted_re_arms():
    frame = PREAMBLE + WAKE_CODE
    for index in range(4, 8):
        counted = [1] * len(frame)
        counted[index] = 0
        assert run(frame, counted=counted) == (None, 0)
    counted = [1] * len(frame)
    counted[11] = 0
    assert run(frame, counted=counted) == (None, 1)
    assert run(frame + frame, counted=counted + [1] * len(frame)) == (31, 1)


def test_the_idle_never_counts():
    assert run((1, 0) * 40 + WAKE_CODE, counted=[0] * 88) == (None, 0)


def test_a_failed_word_re_arms_with_no_previous_bit():
    settings = Settings(alternating=0)
    # the failed word ends in 0, so a fresh run of four is needed before the next 00
    assert run(PREAMBLE + (0, 1, 1, 1, 1, 1, 1, 0) + (1, 0, 1, 0) + WAKE_CODE, settings).wake == 27
    assert run(PREAMBLE + (0, 1, 1, 1, 1, 1, 1, 0) + (1, 0, 1) + WAKE_CODE, settings).wake is None


def test_the_counter_saturates():
    failing = PREAMBLE + (0, 1, 1, 1, 1, 1, 1, 1)
    outcome = run(failing * 300)
    assert outcome.failed == 300 and outcome.counter == 255


@pytest.mark.parametrize("item", [(2, 1), (1, 0.5), (1,), "x"])
def test_garbled_decisions_are_refused(item):
    with pytest.raises(ValueError):
        detect([(1, 1), item])


def test_a_counted_mask_of_another_length_is_refused():
    with pytest.raises(ValueError):
        stream_of([1, 0, 1], [1, 1])


def frames_of_every_ordered_pair(codes):
    """Codes in an order that puts every ordered pair of two different codes next to each other once."""
    edges = {code: [other for other in codes if other != code] for code in codes}
    stack, order = [codes[0]], []
    while stack:
        code = stack[-1]
        if edges[code]:
            stack.append(edges[code].pop())
        else:
            order.append(stack.pop())
    return order[::-1]


def test_every_ordered_pair_is_in_the_traffic_order():
    codes = BALANCED[:5]
    order = frames_of_every_ordered_pair(codes)
    pairs = set(zip(order, order[1:]))
    assert len(pairs) == len(order) - 1 == 20


@pytest.mark.parametrize("alternating", range(5))
def test_other_balanced_traffic_never_wakes_the_wake_code_at_one_error(alternating):
    settings = Settings(errors=1, alternating=alternating)
    traffic = frames_of_every_ordered_pair([code for code in BALANCED if code != WAKE_CODE])
    bits = [bit for code in traffic for bit in PREAMBLE + code]
    outcome = run(bits, settings)
    assert outcome.wake is None
    assert outcome.failed > 100
    assert run(bits + list(PREAMBLE + WAKE_CODE), settings).wake == len(bits) + 15


def test_a_run_past_the_preamble_lets_another_word_pass():
    # 10000111 carries the preamble's alternation on, and its 00 would start a word that
    # runs into the next preamble and reads 00011110 exactly; the 1 that makes the run nine
    # bits long lets that word pass instead
    settings = Settings(word=word_of((0, 0, 0, 1, 1, 1, 1, 0)))
    assert run(PREAMBLE + (1, 0, 0, 0, 0, 1, 1, 1) + PREAMBLE, settings) == (None, 0)
    # and the search starts again after it, so the next frame is found
    other = (0, 0, 0, 1, 1, 1, 1, 0)
    bits = PREAMBLE + (1, 0, 0, 0, 0, 1, 1, 1) + PREAMBLE + other
    assert run(bits, settings).wake == len(bits) - 1
    # a doubled word lets 2L - 1 bits pass
    doubled = Settings(word=word_of(other), doubled=1)
    bits = PREAMBLE + (1, 0, 0, 0, 0, 1, 1, 1) * 2 + PREAMBLE + other * 2
    assert run(bits, doubled).wake == len(bits) - 1


@pytest.mark.parametrize("alternating", [0, 4])
def test_other_balanced_traffic_never_wakes_any_word_at_one_error(alternating):
    words = [code for code in BALANCED if code[0] == 0]
    assert len(words) == 35
    for word in words:
        settings = Settings(word=word_of(word), errors=1, alternating=alternating)
        traffic = frames_of_every_ordered_pair([code for code in BALANCED if code != word])
        bits = [bit for code in traffic for bit in PREAMBLE + code]
        assert run(bits, settings).wake is None, word
        assert run(bits + list(PREAMBLE + word), settings).wake == len(bits) + 15, word


def test_two_errors_would_let_traffic_wake_an_eight_bit_word(monkeypatch):
    monkeypatch.setitem(correlator.CAP, 8, 2)
    settings = Settings(word=word_of(WAKE_CODE), errors=2)
    assert run(PREAMBLE + (0, 0, 0, 1, 0, 1, 1, 1), settings).wake == 15
