"""Bench stimuli that ngspice has no source for: phase-continuous FSK."""

import math
import re

from .measure import MeasureError

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise MeasureError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def fsk_phase(start, bit_time, bits, f0, f1):
    """Breakpoints (time, phase in radians) of a phase-continuous FSK tone.

    Phase is held at zero before start; each bit then runs at f1 for a 1 and f0 for a 0.
    """
    if not bits or set(bits) - {"0", "1"}:
        raise MeasureError(f"bits must be a string of 0 and 1, not {bits!r}")
    if bit_time <= 0 or start < 0:
        raise MeasureError("bit time must be positive and start not negative")
    points = [(0.0, 0.0), (start, 0.0)]
    phase = 0.0
    for k, bit in enumerate(bits):
        phase += 2 * math.pi * (f1 if bit == "1" else f0) * bit_time
        points.append((start + (k + 1) * bit_time, phase))
    return points


def expand_fsk(text):
    """Replaces '@FSK start=.. bit=.. bits=.. f0=.. f1=..@' with PWL breakpoints."""

    def replace(match):
        fields = dict(item.split("=", 1) for item in match.group(1).split())
        missing = {"start", "bit", "bits", "f0", "f1"} - fields.keys()
        if missing:
            raise MeasureError(f"FSK placeholder lacks {sorted(missing)}")
        points = fsk_phase(number(fields["start"]), number(fields["bit"]), fields["bits"],
                           number(fields["f0"]), number(fields["f1"]))
        return " ".join(f"{t:.9g} {phase:.12g}" for t, phase in points)

    return re.sub(r"@FSK\s+([^@]*)@", replace, text)


# The correlator's register defaults: the specification's 8-bit code 00001111, no allowed
# error, six alternating bits, single word
WAKE_DEFAULTS = {"word": "0000000F", "length": "0", "errors": "0", "alternating": "2", "doubled": "0"}
# in the order of the d_cosim wrapper's ports after rst_n, clk_s, data, carrier and clear
WAKE_WIDTHS = {"length": 2, "errors": 2, "alternating": 3, "doubled": 1, "word": 32}


def wake_pins(setting=""):
    """Tie nodes for the correlator's setting pins, MSB first, from 'word=HEX length=N ...'."""
    fields = dict(WAKE_DEFAULTS)
    for item in setting.split():
        key, equals, value = item.partition("=")
        if not equals or key not in fields:
            raise MeasureError(f"unknown wake setting {item!r}")
        fields[key] = value
    pins = []
    for key, width in WAKE_WIDTHS.items():
        try:
            value = int(fields[key], 16 if key == "word" else 10)
        except ValueError:
            raise MeasureError(f"wake setting {key} is not a number: {fields[key]!r}") from None
        if not 0 <= value < 1 << width:
            raise MeasureError(f"wake setting {key}={fields[key]} does not fit {width} bits")
        pins += ["code_one" if value >> bit & 1 else "code_zero" for bit in reversed(range(width))]
    return " ".join(pins)
