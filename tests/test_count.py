import numpy as np
import pytest

from fielo import count, measure

GATES = [(2e-6, 22.05e-6), (23e-6, 43.05e-6)]


def readout_wave(values, gates=GATES, stop=46.2e-6):
    """sclk, gate and sdo as fielo_count drives them, one count shifted out after each gate."""
    t = np.arange(0, stop, 1e-9)
    sclk = np.where(((t - 0.1e-6) % 200e-9) < 100e-9, 1.8, 0.0) * (t >= 0.1e-6)
    gate = np.zeros_like(t)
    for rise, fall in gates:
        gate[(t > rise) & (t < fall)] = 1.8
    edges = measure.crossings(t, sclk, 0.9)
    sdo = np.zeros_like(t)
    for value, (rise, fall) in zip(values, gates):
        load = np.nonzero(edges - 1e-9 > fall)[0][0] + count.SYNC_EDGES
        for k, bit in enumerate(format(value, "012b")):
            sdo[(t >= edges[load + k] + 2e-9) & (t < edges[load + k + 1] + 2e-9)] = 1.8 * int(bit)
    return t, gate, sclk, sdo


def test_two_counts_in_order():
    t, gate, sclk, sdo = readout_wave([700, 727])
    assert count.readouts(t, gate, sclk, sdo, 0.9) == [700, 727]
    t, gate, sclk, sdo = readout_wave([727, 700])
    assert count.readouts(t, gate, sclk, sdo, 0.9) == [727, 700]


def test_bit_order_and_factor_of_two():
    reversed_bits = int(format(667, "012b")[::-1], 2)
    t, gate, sclk, sdo = readout_wave([667, reversed_bits])
    assert count.readouts(t, gate, sclk, sdo, 0.9) == [667, reversed_bits]
    t, gate, sclk, sdo = readout_wave([700, 1399])
    assert count.readouts(t, gate, sclk, sdo, 0.9)[1] == 1399


def test_accumulated_second_count_shows():
    t, gate, sclk, sdo = readout_wave([700, 1427])
    first, second = count.readouts(t, gate, sclk, sdo, 0.9)
    assert abs(second / 20e-6 - 36.35e6) / 36.35e6 > 0.9


def test_refuses_missing_gate_fall_and_short_runs():
    t, gate, sclk, sdo = readout_wave([700, 727])
    with pytest.raises(measure.MeasureError):
        count.readouts(t, np.where(t > 2e-6, 1.8, 0.0), sclk, sdo, 0.9)
    with pytest.raises(measure.MeasureError):
        count.readouts(t, np.zeros_like(t), sclk, sdo, 0.9)
    short = t < 45e-6
    with pytest.raises(measure.MeasureError):
        count.readouts(t[short], gate[short], sclk[short], sdo[short], 0.9)


def write_run(path, values, tones=(35e6, 36.35e6)):
    t, gate, sclk, sdo = readout_wave(values)
    phase = 2 * np.pi * np.cumsum(np.where(t < 22.01e-6, tones[0], tones[1])) * 1e-9
    out = 0.9 + 0.9 * np.sin(phase)
    rows = np.column_stack([t, out, gate, sclk, sdo])
    with open(path / "ilro_count.txt", "w") as handle:
        handle.write("time v(out) v(gate_src) v(sclk) v(sdo)\n")
        np.savetxt(handle, rows, fmt="%.9g")


def test_post_judges_the_second_count(tmp_path, monkeypatch):
    from fielo.post import ilro_count

    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_run(tmp_path, [700, 727])
    found = ilro_count.measure(tmp_path, {})
    assert found["spice_freq_2_mhz"] == pytest.approx(36.35, abs=0.01)
    assert found["count_err_pct"] == pytest.approx(abs(727 / 20.05e-6 - 36.35e6) / 36.35e6 * 100, abs=0.02)
    assert found["count_err_pct"] < 0.5

    write_run(tmp_path, [700, 1427])
    assert ilro_count.measure(tmp_path, {})["count_err_pct"] > 90
    write_run(tmp_path, [1427, 727])
    found = ilro_count.measure(tmp_path, {})
    assert found["count_err_1_pct"] > 90 and found["count_err_pct"] < 0.5


def test_post_refuses_a_garbled_run(tmp_path, monkeypatch):
    from fielo.post import ilro_count

    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(measure.MeasureError):
        ilro_count.measure(tmp_path, {})
    (tmp_path / "ilro_count.txt").write_text("time v(out) v(gate_src)\n0 0 0\n1e-9 0 0\n")
    with pytest.raises(measure.MeasureError):
        ilro_count.measure(tmp_path, {})
