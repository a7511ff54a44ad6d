"""Largest frequency step between neighbouring trim codes."""

import math
import os

from fielo.measure import MeasureError

ALL_CODES = tuple(range(16))
CARRY_CODES = (3, 4, 7, 8, 11, 12)


def steps(frequencies):
    """Steps f(code + 1) - f(code) in MHz, for every pair of neighbours present."""
    found = {}
    for code, value in frequencies.items():
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"code {code} has no frequency ({value})")
        if code + 1 in frequencies:
            found[code] = frequencies[code + 1] - value
    if not found:
        raise MeasureError("no two neighbouring codes were measured")
    return found


def measure(workdir, figures):
    expected = CARRY_CODES if os.environ.get("SIGNOFF_SEED") else ALL_CODES
    frequencies = {code: figures.get(f"freq_code_{code}") for code in expected}
    missing = [code for code, value in frequencies.items() if value is None]
    if missing:
        raise MeasureError(f"codes {missing} were not measured")
    step = steps(frequencies)
    return {"max_step_mhz": max(abs(value) for value in step.values()), "min_step_mhz": min(step.values())}
