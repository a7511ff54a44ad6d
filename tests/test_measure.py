import numpy as np
import pytest

from fielo import measure


def square(frequency, duration, phase_deg=0.0, step=0.1e-9):
    t = np.arange(0.0, duration, step)
    return t, 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * frequency * t - np.radians(phase_deg)) + 1e-12)


def test_frequency_known_answer():
    t, v = square(35e6, 2e-6)
    assert measure.frequency(t, v, 0.9) == pytest.approx(35e6, rel=1e-3)


def test_frequency_catches_factor_of_two():
    t, v = square(30e6, 2e-6)
    assert abs(measure.frequency(t, v, 0.9) - 60e6) > 20e6
    assert abs(measure.frequency(t, v, 0.9) - 15e6) > 10e6


def test_rising_and_falling_edges_differ():
    t = np.linspace(0, 1, 1001)
    v = np.where((t > 0.2) & (t < 0.7), 1.0, 0.0)
    assert measure.crossings(t, v, 0.5, rising=True)[0] == pytest.approx(0.2, abs=2e-3)
    assert measure.crossings(t, v, 0.5, rising=False)[0] == pytest.approx(0.7, abs=2e-3)


def test_phase_sign():
    _, reference = None, np.arange(0, 100e-9 * 50, 100e-9)
    late = reference[:-1] + 25e-9
    assert measure.phases(late, reference) == pytest.approx(np.full(late.size, 90.0))
    early = reference[1:-1] - 25e-9
    assert measure.phases(early, reference) == pytest.approx(np.full(early.size, 270.0))


def test_locked_cycles_counts_the_tail_only():
    reference = np.arange(0, 300) * 1e-7
    edges = reference[:-1] + 1e-8
    edges[:120] += 4e-8  # drifting before lock
    assert measure.locked_cycles(edges, reference) == 299 - 120


def test_locked_cycles_rejects_a_wrong_frequency():
    reference = np.arange(0, 300) * 1e-7
    edges = np.arange(0, 290) * 1.03e-7 + 1e-9
    assert measure.locked_cycles(edges, reference) < 30


def test_lock_time():
    reference = np.arange(0, 400) * 1e-7
    edges = reference[:-1] + 1e-8
    edges[:50] += 3e-8
    assert measure.lock_time(edges, reference, start=0.0) == pytest.approx(edges[50])
    with pytest.raises(measure.MeasureError):
        measure.lock_time(edges[:60], reference, start=0.0, hold=100)


def test_worst_in_both_orders():
    assert measure.worst([34.0, 38.5, 32.0], 35.0) == (38.5, 1)
    assert measure.worst([32.0, 38.5, 34.0], 35.0) == (38.5, 1)
    assert measure.worst([38.0, 31.5], 35.0) == (31.5, 1)
    assert measure.worst([31.5, 38.0], 35.0) == (31.5, 0)


def test_decisions_and_bits():
    t = np.linspace(0, 10e-6, 10001)
    clock = np.where((t % 2e-6) > 1e-6, 1.8, 0.0)
    sent = [1, 0, 1, 1]
    q = np.zeros_like(t)
    for k, bit in enumerate(sent):
        q[(t >= 1e-6 + 2e-6 * k + 0.1e-6) & (t < 3e-6 + 2e-6 * k)] = 1.8 * bit
    edges, bits = measure.decisions(t, q, clock, 0.9, 0.5e-6)
    assert list(bits[:4]) == sent
    assert measure.bits_correct(sent, bits) == 4
    assert measure.bits_correct([0, 1, 0, 0], bits) == 0
    with pytest.raises(measure.MeasureError):
        measure.bits_correct(sent + [0, 0, 0], bits[:4])


def test_load_reads_names(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(out) v(tone)\n 0 0 1\n 1e-9 1.8 0\n 2e-9 0 1\n")
    t, out, tone = measure.load(path, ["v(out)", "v(tone)"])
    assert list(out) == [0, 1.8, 0] and list(tone) == [1, 0, 1]


@pytest.mark.parametrize("text", ["", "time v(out)\n0 1\n1e-9 x\n", "time v(out)\n0 1 2\n1 2 3\n", "0 1\n1 2\n"])
def test_load_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.load(path, ["v(out)"])


def test_load_refuses_missing_file_and_vector(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.load(tmp_path / "none.txt", ["v(out)"])
    path = tmp_path / "wave.txt"
    path.write_text("time v(out)\n0 1\n1 2\n")
    with pytest.raises(measure.MeasureError):
        measure.load(path, ["v(vctrl)"])


def test_frequency_needs_edges():
    t = np.linspace(0, 1e-6, 100)
    with pytest.raises(measure.MeasureError):
        measure.frequency(t, np.zeros_like(t), 0.9)


def test_fsk_phase_known_answer():
    from fielo.stimulus import fsk_phase
    points = fsk_phase(10e-6, 2e-6, "10", 30e6, 40e6)
    assert points[1] == (10e-6, 0.0)
    assert points[2][1] == pytest.approx(2 * np.pi * 80)
    assert points[3][1] == pytest.approx(2 * np.pi * 140)
    swapped = fsk_phase(10e-6, 2e-6, "01", 30e6, 40e6)
    assert swapped[2][1] == pytest.approx(2 * np.pi * 60)


def test_fsk_placeholder_and_garbled_bits():
    from fielo.stimulus import expand_fsk
    text = expand_fsk("Vph ph 0 PWL(@FSK start=1u bit=2u bits=1 f0=30meg f1=40meg@)")
    assert text.startswith("Vph ph 0 PWL(0 0 1e-06 0 3e-06 502.65")
    for bad in ("@FSK start=1u bit=2u bits=12 f0=30meg f1=40meg@", "@FSK start=1u bits=1 f0=30meg f1=40meg@"):
        with pytest.raises(ValueError):
            expand_fsk(bad)


def test_settle_time_known_answer_and_failures():
    t = np.linspace(0, 10e-6, 10001)
    v = 2e-6 * (1 - np.exp(-t / 1e-6))
    # 5 % of the final value is left at 3 time constants
    assert measure.settle_time(t, v, 0.0) == pytest.approx(3.0e-6, rel=0.01)
    assert measure.settle_time(t, v, 2e-6) == pytest.approx(1.0e-6, rel=0.03)
    assert measure.settle_time(t, v, 5e-6) == 0.0
    assert measure.settle_time(t, -v, 0.0) == pytest.approx(3.0e-6, rel=0.01)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, np.where(t > 9.95e-6, 1.0, 2.0), 0.0)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t[:5], v[:5], 0.0)
