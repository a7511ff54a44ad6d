import numpy as np
import pytest

from fielo import bench, lock, measure, rx


def test_include_and_placeholders(tmp_path):
    (tmp_path / "benches" / "include").mkdir(parents=True)
    (tmp_path / "benches" / "include" / "part.ctl").write_text("option temp=27\n")
    template = "title\n.include ip/rx.spice\n.control\n*@include benches/include/part.ctl\necho \"t = @TEMP@\"\n.endc\n"
    deck = bench.compose(template, "/h.spice", "/n.spice", 85, 1.62, root=tmp_path)
    lines = deck.splitlines()
    assert lines[:3] == ["title", ".include /h.spice", ".include /n.spice"]
    assert f".include {tmp_path}/ip/rx.spice" in lines
    assert "option temp=27" in lines and 'echo "t = 85"' in lines


def test_missing_include_and_unknown_placeholder_fail(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.compose("title\n*@include benches/include/none.ctl\n", "h", "n", 27, 1.8, root=tmp_path)
    with pytest.raises(bench.BenchError):
        bench.compose("title\necho @CODE@\n", "h", "n", 27, 1.8, root=tmp_path)


def test_figures_keep_the_last_value_and_refuse_errors():
    assert bench.figures("a_b = 1.5\nnoise\na_b = 2\n") == {"a_b": 2.0}
    with pytest.raises(bench.BenchError):
        bench.figures("x = 1\nError: no such vector v(out)\n")
    with pytest.raises(bench.BenchError):
        bench.figures(" meas tran t1 when v(out)=0.9 rise=1 failed!\n")
    with pytest.raises(bench.BenchError):
        bench.figures("trim_code = nan_text\n")


def write_rx(path, sent, decided, wake_high=True):
    """A whole-receiver waveform file with one decision a 2 us bit, clocked 1 us in."""
    t = np.arange(0, 1e-6 + 2e-6 * (5 + len(sent)) + 0.5e-6, 5e-9)
    clock = np.where((t % 2e-6) >= 1e-6, 1.8, 0.0)
    data = np.zeros_like(t)
    bits = [0] * 5 + list(decided)
    for k, bit in enumerate(bits):
        data[(t >= 1e-6 + 2e-6 * k + 20e-9) & (t < 3e-6 + 2e-6 * k + 20e-9)] = 1.8 * bit
    settle = np.where(t < 7e-6, 1.8, 0.0)
    wake = np.where(t > t[-1] - 1e-6, 1.8 if wake_high else 0.0, 0.0)
    vctrl = 0.8 + 0.1 * (data / 1.8 - 0.5)
    vavg = np.full_like(t, 0.8)
    columns = np.column_stack([t, vctrl, vavg, clock, data, settle, wake])
    header = "time v(xrx.vctrl) v(xrx.vavg) v(clk_s) v(data) v(settle) v(wake)"
    np.savetxt(path, columns, header=header, comments="")


def test_rx_frame_known_answer(tmp_path):
    sent = [int(b) for b in rx.PREAMBLE + "0011"]
    write_rx(tmp_path / "rx.txt", sent, sent)
    found, lines = rx.measure_frame(tmp_path / "rx.txt", "0011", 1.8, {"idd_analog_ua": 80.0})
    assert found["bits_correct"] == 12 and found["wake"] == 1
    assert found["idd_ua"] == pytest.approx(80.5)
    assert found["settle_end_us"] == pytest.approx(7.0, abs=0.01)
    assert sum("idle" in line for line in lines) == 5


def test_rx_frame_counts_wrong_bits(tmp_path):
    sent = [int(b) for b in rx.PREAMBLE + "0011"]
    decided = list(sent)
    decided[9], decided[11] = 1 - decided[9], 1 - decided[11]
    write_rx(tmp_path / "rx.txt", sent, decided, wake_high=False)
    found, _ = rx.measure_frame(tmp_path / "rx.txt", "0011", 1.8, {})
    assert found["bits_correct"] == 10 and found["wake"] == 0


def test_rx_frame_refuses_a_short_run(tmp_path):
    sent = [int(b) for b in rx.PREAMBLE + "0011"]
    write_rx(tmp_path / "rx.txt", sent, sent)
    with pytest.raises(measure.MeasureError):
        rx.measure_frame(tmp_path / "rx.txt", "00111111", 1.8, {})


def write_lock(path, slip_at):
    t = np.arange(0, 6e-6, 0.2e-9)
    tone = 0.15 * np.sin(2 * np.pi * 40e6 * t)
    phase = 2 * np.pi * 40e6 * t + np.where(t < slip_at, 2 * np.pi * 3e6 * t, 2 * np.pi * 3e6 * slip_at)
    out = 0.9 + 0.9 * np.sign(np.sin(phase - 1.0))
    np.savetxt(path, np.column_stack([t, out, tone]), header="time v(out) v(tone)", comments="")


def test_lock_cycles_and_time(tmp_path):
    write_lock(tmp_path / "lock.txt", 2e-6)
    cycles = lock.cycles(tmp_path / "lock.txt")
    assert cycles == pytest.approx(160, abs=3)
    assert lock.lock_time(tmp_path / "lock.txt", 0.0) == pytest.approx(2e-6, abs=30e-9)
    write_lock(tmp_path / "late.txt", 5.5e-6)
    with pytest.raises(measure.MeasureError):
        lock.lock_time(tmp_path / "late.txt", 0.0)
