"""Reference model of the frame-aligned wake correlator (fielo_wake), decision by decision."""

from dataclasses import dataclass
from typing import NamedTuple, Optional

# Allowed errors per copy of the word, by word length. Two balanced 8-bit codes differ in an
# even number of bits, and a longer word can hold another code and the preamble byte, so
# traffic lands two bits from the word at every length.
CAP = {8: 1, 16: 1, 24: 1, 32: 1}

COUNTER_LIMIT = 255


@dataclass(frozen=True)
class Settings:
    word: int = 0x0000000F
    length: int = 0
    errors: int = 0
    alternating: int = 2
    doubled: int = 0

    def __post_init__(self):
        limits = {"word": (0, 2 ** 32 - 1), "length": (0, 3), "errors": (0, 3), "alternating": (0, 7),
                  "doubled": (0, 1)}
        for name, (low, high) in limits.items():
            value = getattr(self, name)
            if not isinstance(value, int) or isinstance(value, bool) or not low <= value <= high:
                raise ValueError(f"{name} must be a whole number from {low} to {high}, not {value!r}")

    @property
    def bits(self):
        return 8 * (self.length + 1)

    @property
    def run(self):
        return 4 + self.alternating if self.alternating <= 4 else 8

    @property
    def allowed(self):
        return min(self.errors, CAP[self.bits])

    @property
    def copies(self):
        return 2 if self.doubled else 1

    @property
    def pattern(self):
        """word[L-1:0] as bits in the order they are sent, MSB first."""
        return tuple((self.word >> bit) & 1 for bit in range(self.bits - 1, -1, -1))


class Outcome(NamedTuple):
    wake: Optional[int]
    failed: int

    @property
    def counter(self):
        return min(self.failed, COUNTER_LIMIT)


# a preamble is eight alternating bits, so a run that a 1 lengthens past it opens another
# station's word (ours begin with 0)
PREAMBLE_BITS = 8


def copy_passes(bits, pattern, allowed, first=True):
    """One copy of the word: at most `allowed` mismatches, and the word's own first bit exact.

    The second copy of a doubled word has no exact bit: its first bit is an ordinary one.
    """
    if first and bits[0] != pattern[0]:
        return False
    start = 1 if first else 0
    return sum(bit != expected for bit, expected in zip(bits[start:], pattern[start:])) <= allowed


def detect(stream, settings=Settings()):
    """Runs the correlator over (decision, counted) pairs.

    Returns the index of the decision on which wake rises (None if it never does)
    and the number of words that failed before it.
    """
    pattern = settings.pattern
    size = settings.bits * settings.copies
    previous, run, word, skip = None, 0, None, 0
    failed = 0

    for index, item in enumerate(stream):
        try:
            decision, counted = item
        except (TypeError, ValueError):
            raise ValueError(f"decision {index} is not a (decision, counted) pair: {item!r}") from None
        if decision not in (0, 1) or counted not in (0, 1):
            raise ValueError(f"decision {index} must hold 0 or 1 twice, not {item!r}")
        bit = int(decision)

        # a decision that does not count re-arms, and cuts a word short
        if not counted:
            failed += word is not None
            previous, run, word, skip = None, 0, None, 0
            continue

        # another station's word passes by, and the search starts again after it
        if skip:
            skip -= 1
            if not skip:
                previous, run = None, 0
            continue

        if word is not None:
            word.append(bit)
            if len(word) < size:
                continue
            copies = [word[start:start + settings.bits] for start in range(0, size, settings.bits)]
            if all(copy_passes(copy, pattern, settings.allowed, first=number == 0)
                   for number, copy in enumerate(copies)):
                return Outcome(index, failed)
            failed += 1
            previous, run, word = None, 0, None
            continue

        # alternation, and the word's start on the first repeated 0
        if previous is None:
            run = 1
        elif bit != previous:
            run += 1
            if bit == 1 and run > PREAMBLE_BITS:
                skip = size - 1
                continue
        elif bit == 0 and run >= settings.run:
            word = [bit]
            continue
        else:
            run = 1
        previous = bit

    return Outcome(None, failed)


def stream_of(decisions, counted=None):
    """(decision, counted) pairs, every decision counted unless a mask is given."""
    decisions = list(decisions)
    counted = [1] * len(decisions) if counted is None else list(counted)
    if len(counted) != len(decisions):
        raise ValueError(f"{len(decisions)} decisions but {len(counted)} counted flags")
    return list(zip(decisions, counted))
