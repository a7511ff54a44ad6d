"""Decisions, wake and current of the whole-receiver benches."""

import numpy as np

from . import measure

PREAMBLE = "10101010"
BIT_TIME = 2e-6
FIRST_BIT = 10e-6
# The logic's current in receive mode at tt, an estimate: the OpenROAD flow's power report
# gave 1.56 uW at 1.8 V for the correlator (signoff sim of logic_flow on commit 2713262), and
# benches share no results, so the figure is carried here
LOGIC_ESTIMATE_UA = 0.867
# two periods of the 30 MHz tone, which hold every pump pulse near a decision
RIPPLE_WINDOW = 66.7e-9


def local_ripple(t, vctrl, edge, half_window=RIPPLE_WINDOW / 2):
    """Mean and peak-to-peak of vctrl in mV over a window centred on a decision."""
    inside = (t >= edge - half_window) & (t <= edge + half_window)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"too few points of vctrl around {edge * 1e6:.2f} us")
    start = max(edge - half_window, t[0])
    mean = measure.period_average(t, vctrl, [start], min(2 * half_window, t[-1] - start))[0]
    window = vctrl[inside]
    return 1e3 * mean, 1e3 * float(window.max() - window.min())


def measure_frame(path, frame, vdd, figures):
    """Figures of a whole-receiver run that sent the preamble and then frame."""
    sent = [int(bit) for bit in PREAMBLE + frame]
    t, vctrl, vavg, vref, clock, data, settle, hold, carrier, wake = measure.load(
        path, ["v(xrx.vctrl)", "v(xrx.vavg)", "v(xrx.vref)", "v(clk_s)", "v(data)", "v(settle)", "v(hold)",
               "v(carrier)", "v(wake)"])
    threshold = vdd / 2
    rising = measure.crossings(t, clock, threshold)
    falling = measure.crossings(t, clock, threshold, rising=False)
    if rising.size == 0 or falling.size == 0:
        raise measure.MeasureError("the slicer clock never toggled")

    # each decision is read where the wake logic shifts it, just before the falling edge
    lines = []
    decided = []
    margins = []
    first = int(np.searchsorted(rising, FIRST_BIT))
    for k, edge in enumerate(rising):
        after = falling[falling > edge]
        if after.size == 0:
            break
        bit = int(measure.sample(t, data, [after[0] - 10e-9])[0] > threshold)
        passed = int(measure.sample(t, carrier, [edge])[0] > threshold)
        held = int(measure.sample(t, hold, [edge])[0] > threshold)
        difference = 1e3 * float(measure.sample(t, vctrl - vavg, [edge])[0])
        mean, ripple = local_ripple(t, vctrl, edge)
        index = k - first
        label = "idle" if index < 0 else f"sent {sent[index]}" if index < len(sent) else "after"
        lines.append(f"edge {k:2d} at {edge * 1e6:6.2f} us  vctrl-vavg {difference:+7.1f} mV  ripple {ripple:5.1f} mV"
                     f"  {label:7s} decided {bit}  carrier {passed}  hold {held}")
        if 0 <= index < len(sent):
            decided.append(bit)
            sign = 1 if sent[index] else -1
            average = 1e3 * float(measure.sample(t, vavg, [edge])[0])
            margins.append((sign * difference, ripple, sign * (mean - average) - ripple / 2))

    release = measure.crossings(t, settle, threshold, rising=False)
    # the squelch must open within the first bit and stay shut between settle and the tone
    carrier_rise = measure.crossings(t, carrier, threshold)
    carrier_rise = carrier_rise[carrier_rise > FIRST_BIT - 0.5 * BIT_TIME]
    # from the end of settle, before which the logic counts no decision
    before = (t >= release[0] if release.size else t >= 0) & (t < FIRST_BIT)
    hold_rise = measure.crossings(t, hold, threshold)
    hold_fall = measure.crossings(t, hold, threshold, rising=False)
    found = {
        "bits_correct": measure.bits_correct(sent, decided),
        "bits_sent": len(sent),
        "wake": int(wake[-1] > threshold),
        "settle_end_us": float(release[0] * 1e6) if release.size else -1.0,
        "margin_min_mv": min(margin for margin, _, _ in margins),
        "ripple_max_mv": max(ripple for _, ripple, _ in margins),
        "margin_net_min_mv": min(net for _, _, net in margins),
        "carrier_delay_us": float(carrier_rise[0] - FIRST_BIT) * 1e6 if carrier_rise.size else -1.0,
        "carrier_idle_high": int(np.any(carrier[before] > threshold)),
        "hold_rise_us": float(hold_rise[0]) * 1e6 if hold_rise.size else -1.0,
        "hold_fall_us": float(hold_fall[0]) * 1e6 if hold_fall.size else -1.0,
    }
    if release.size:
        # the hold must have brought vctrl to vref, and the follower vavg to vctrl
        found["settle_vctrl_vref_mv"] = 1e3 * float(measure.sample(t, vctrl - vref, [release[0] - 10e-9])[0])
        found["settle_vavg_vctrl_mv"] = 1e3 * float(measure.sample(t, vavg - vctrl, [release[0]])[0])
    if "idd_analog_ua" in figures:
        found["idd_logic_estimate_ua"] = LOGIC_ESTIMATE_UA
        found["idd_ua"] = figures["idd_analog_ua"] + LOGIC_ESTIMATE_UA
    return found, lines
