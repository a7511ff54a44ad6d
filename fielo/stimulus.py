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
