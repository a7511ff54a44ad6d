"""Decisions, wake and current of the whole-receiver benches."""

import numpy as np

from . import measure

PREAMBLE = "10101010"
BIT_TIME = 2e-6
FIRST_BIT = 10e-6
LOGIC_ESTIMATE_UA = 0.5


def measure_frame(path, frame, vdd, figures):
    """Figures of a whole-receiver run that sent the preamble and then frame."""
    sent = [int(bit) for bit in PREAMBLE + frame]
    t, vctrl, vavg, clock, data, settle, wake = measure.load(
        path, ["v(xrx.vctrl)", "v(xrx.vavg)", "v(clk_s)", "v(data)", "v(settle)", "v(wake)"])
    threshold = vdd / 2
    rising = measure.crossings(t, clock, threshold)
    falling = measure.crossings(t, clock, threshold, rising=False)
    if rising.size == 0 or falling.size == 0:
        raise measure.MeasureError("the slicer clock never toggled")

    # each decision is read where the wake logic shifts it, just before the falling edge
    lines = []
    decided = []
    first = int(np.searchsorted(rising, FIRST_BIT))
    for k, edge in enumerate(rising):
        after = falling[falling > edge]
        if after.size == 0:
            break
        bit = int(measure.sample(t, data, [after[0] - 10e-9])[0] > threshold)
        difference = 1e3 * float(measure.sample(t, vctrl - vavg, [edge])[0])
        index = k - first
        label = "idle" if index < 0 else f"sent {sent[index]}" if index < len(sent) else "after"
        lines.append(f"edge {k:2d} at {edge * 1e6:6.2f} us  vctrl-vavg {difference:+7.1f} mV  {label:7s} decided {bit}")
        if 0 <= index < len(sent):
            decided.append(bit)

    found = {
        "bits_correct": measure.bits_correct(sent, decided),
        "bits_sent": len(sent),
        "wake": int(wake[-1] > threshold),
        "settle_end_us": float(measure.crossings(t, settle, threshold, rising=False)[0] * 1e6)
        if measure.crossings(t, settle, threshold, rising=False).size else -1.0,
    }
    if "idd_analog_ua" in figures:
        found["idd_logic_estimate_ua"] = LOGIC_ESTIMATE_UA
        found["idd_ua"] = figures["idd_analog_ua"] + LOGIC_ESTIMATE_UA
    return found, lines
