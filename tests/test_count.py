import numpy as np
import pytest

from fielo import count, measure


def readout_wave(value, gate_fall=22.05e-6, stop=26e-6):
    t = np.arange(0, stop, 1e-9)
    sclk = np.where(((t - 0.1e-6) % 200e-9) < 100e-9, 1.8, 0.0) * (t >= 0.1e-6)
    gate = np.where((t > 2e-6) & (t < gate_fall), 1.8, 0.0)
    edges = measure.crossings(t, sclk, 0.9)
    sampled = np.interp(edges - 1e-9, t, gate) > 0.9
    first_low = np.nonzero(sampled)[0][0] + np.nonzero(~sampled[np.nonzero(sampled)[0][0]:])[0][0]
    load = first_low + count.SYNC_EDGES
    sdo = np.zeros_like(t)
    bits = format(value, "012b")
    for k, bit in enumerate(bits):
        sdo[(t >= edges[load + k] + 2e-9) & (t < edges[load + k + 1] + 2e-9)] = 1.8 * int(bit)
    return t, gate, sclk, sdo


def test_readout_known_answer_and_bit_order():
    t, gate, sclk, sdo = readout_wave(667)
    assert count.readout(t, gate, sclk, sdo, 0.9) == 667
    t, gate, sclk, sdo = readout_wave(int(format(667, "012b")[::-1], 2))
    assert count.readout(t, gate, sclk, sdo, 0.9) != 667


def test_readout_catches_factor_of_two():
    t, gate, sclk, sdo = readout_wave(1334)
    assert count.readout(t, gate, sclk, sdo, 0.9) == 1334


def test_readout_refuses_missing_gate_fall_and_short_runs():
    t, gate, sclk, sdo = readout_wave(667)
    gate = np.where(t > 2e-6, 1.8, 0.0)
    with pytest.raises(measure.MeasureError):
        count.readout(t, gate, sclk, sdo, 0.9)
    t, gate, sclk, sdo = readout_wave(667)
    short = t < 23e-6
    t, gate, sclk, sdo = t[short], gate[short], sclk[short], sdo[short]
    with pytest.raises(measure.MeasureError):
        count.readout(t, gate, sclk, sdo, 0.9)
