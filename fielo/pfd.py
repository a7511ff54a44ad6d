"""Detector and pump: mean current against phase error, gain, dead zone and stray pulses."""

import re

import numpy as np

from . import measure

PERIOD = 1 / 35e6
START = 5e-9
STOP = 300e-9
CYCLES = 6
POINT = re.compile(r"^pfd_point\s+(\d+)\s+(\S+)\s*$")


def points(log):
    """(index, phase in cycles) of each point the deck ran, in order."""
    found = []
    for line in log.splitlines():
        match = POINT.match(line.strip())
        if match:
            found.append((int(match.group(1)), float(match.group(2))))
    if not found:
        raise measure.MeasureError("the deck ran no phase points")
    return found


def point(t, current, up, dn, supply, phase, level):
    """Mean pump current, detector supply current and pulse counts over the last CYCLES periods.

    Windows open a quarter period before each source edge, so each holds exactly one
    rising edge of up (ref) and of dn (fb) when the detector works.
    """
    if t[-1] < STOP - 1e-12:
        raise measure.MeasureError(f"waveform ends at {t[-1]:.3g} s, before {STOP:.3g} s")
    first = int(np.floor((STOP - START) / PERIOD)) - CYCLES
    counts = {}
    for name, wave, delay in (("up", up, max(0.0, -phase)), ("dn", dn, max(0.0, phase))):
        start = START + (first + delay) * PERIOD - PERIOD / 4
        edges = measure.crossings(t, wave, level)
        counts[name] = int(np.count_nonzero((edges >= start) & (edges < start + CYCLES * PERIOD)))
    start = STOP - CYCLES * PERIOD
    keep = t >= start
    duration = t[keep][-1] - t[keep][0]
    mean = np.trapezoid(current[keep], t[keep]) / duration
    idd = -np.trapezoid(supply[keep], t[keep]) / duration
    return mean, idd, counts["up"], counts["dn"]


def nearest(phases, value):
    index = int(np.argmin(np.abs(phases - value)))
    if abs(phases[index] - value) > 1e-9:
        raise measure.MeasureError(f"no point at {value} cycle")
    return index


def characteristic(phases, currents, up_counts, dn_counts):
    """Figures of the mean current (A) against phase (cycles, positive when ref leads)."""
    phases = np.asarray(phases, float)
    currents = np.asarray(currents, float)
    order = np.argsort(phases)
    phases, currents = phases[order], currents[order]
    up_counts = np.asarray(up_counts)[order]
    dn_counts = np.asarray(dn_counts)[order]
    zero = currents[nearest(phases, 0.0)]
    gain = (currents[nearest(phases, 0.05)] - currents[nearest(phases, -0.05)]) / 0.1
    fine = (currents[nearest(phases, 0.01)] - currents[nearest(phases, -0.01)]) / 0.02
    wide = (currents[nearest(phases, 0.1)] - currents[nearest(phases, -0.1)]) / 0.2
    if not wide > 0:
        raise measure.MeasureError(f"the pump current falls as ref leads more ({wide * 1e6:.3g} uA/cycle)")

    # dead zone: the widest small error that gets less than half the wide-range gain
    dead = 0.0
    for phase, current in zip(phases, currents):
        if 0 < abs(phase) <= 0.05 and np.sign(phase) * (current - zero) < 0.5 * wide * abs(phase):
            dead = max(dead, abs(phase))

    # range: how far the current keeps its sign and grows with the error, on the worse side
    ranges = []
    for side in (1, -1):
        reach, last = 0.0, 0.0
        for phase, current in sorted(((p, c) for p, c in zip(phases, currents) if p * side >= 0.05),
                                     key=lambda pair: abs(pair[0])):
            drive = side * (current - zero)
            if drive <= last:
                break
            reach, last = abs(phase), drive
        ranges.append(reach)

    stray = int(np.sum(np.abs(up_counts - CYCLES)) + np.sum(np.abs(dn_counts - CYCLES)))
    return {
        "gain_ua_per_cycle": gain * 1e6,
        "gain_ua_per_ns": gain * 1e6 / (PERIOD * 1e9),
        "gain_fine_ua_per_cycle": fine * 1e6,
        "zero_ua": zero * 1e6,
        "dead_zone_ns": dead * PERIOD * 1e9,
        "range_cycles": min(ranges),
        "pulse_errors": stray,
    }
