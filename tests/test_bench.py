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


def test_defines_and_lines_go_into_the_run_copy_only(tmp_path):
    template = "title\nV1 a 0 PWL(@FSK start=1u bit=1u bits=10@FRAME@ f0=1meg f1=2meg@)\n.control\ntran 1n 1u\n.endc\n"
    deck = bench.compose(template, "h", "n", 27, 1.8, root=tmp_path, defines={"FRAME": "01"},
                         lines=[".ic v(xrx.vctrl)=0"])
    lines = deck.splitlines()
    assert lines.index(".ic v(xrx.vctrl)=0") == lines.index(".control") - 1
    assert "@" not in deck and deck.count(" 1e-06 0 ") == 1
    with pytest.raises(bench.BenchError):
        bench.compose(template, "h", "n", 27, 1.8, root=tmp_path, defines={"CODE": "01"})
    with pytest.raises(bench.BenchError):
        bench.compose("title\nR1 a 0 1k\n", "h", "n", 27, 1.8, root=tmp_path, lines=[".ic v(a)=0"])


def test_placeholder_defaults_and_wake_pins(tmp_path):
    template = "title\n.control\ntran 0.1n @STOP=42.5u@ 0 @STEP=0.25n@\n.endc\na [@WAKE_PINS@] b\n"
    deck = bench.compose(template, "h", "n", 27, 1.8, root=tmp_path, defines={"STEP": "0.125n"})
    assert "tran 0.1n 42.5u 0 0.125n" in deck
    pins = deck.split("a [")[1].split("]")[0].split()
    # length 0, errors 0, alternating 2, doubled 0, then word 0000000F
    assert len(pins) == 40 and pins[:8] == ["code_zero"] * 5 + ["code_one"] + ["code_zero"] * 2
    assert pins[8:36] == ["code_zero"] * 28 and pins[36:] == ["code_one"] * 4
    deck = bench.compose(template, "h", "n", 27, 1.8, root=tmp_path,
                         defines={"WAKE": "word=80000000 length=3 doubled=1"})
    pins = deck.split("a [")[1].split("]")[0].split()
    assert pins[:2] == ["code_one"] * 2 and pins[7] == "code_one"
    assert pins[8] == "code_one" and pins[9:] == ["code_zero"] * 31
    for bad in ("word=1FFFFFFFF", "length=4", "lenght=1", "errors=x"):
        with pytest.raises(measure.MeasureError):
            bench.compose(template, "h", "n", 27, 1.8, root=tmp_path, defines={"WAKE": bad})


def test_figures_keep_the_last_value_and_refuse_errors():
    assert bench.figures("a_b = 1.5\nnoise\na_b = 2\n") == {"a_b": 2.0}
    with pytest.raises(bench.BenchError):
        bench.figures("x = 1\nError: no such vector v(out)\n")
    with pytest.raises(bench.BenchError):
        bench.figures(" meas tran t1 when v(out)=0.9 rise=1 failed!\n")
    with pytest.raises(bench.BenchError):
        bench.figures("trim_code = nan_text\n")


def test_a_transient_operating_point_fails_the_run():
    # gmin and source stepping failed, so ngspice fell back to a transient operating point
    log = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\nx = 1\n"
    with pytest.raises(bench.BenchError, match="Transient op"):
        bench.figures(log)
    assert bench.figures("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nx = 1\n") == {"x": 1.0}


def write_rx(path, sent, decided, wake_high=True):
    """A whole-receiver waveform file with one decision a 2 us bit, clocked 1 us in.

    vctrl sits 50 mV above or below vavg as each sent bit asks, with a 10 mV peak-to-peak
    ripple at 30 MHz that crosses zero at every decision.
    """
    t = np.arange(0, 1e-6 + 2e-6 * (5 + len(sent)) + 0.5e-6, 5e-9)
    clock = np.where(np.round(t / 5e-9) % 400 >= 200, 1.8, 0.0)
    data = np.zeros_like(t)
    level = np.full_like(t, -1.0)
    bits = [0] * 5 + list(decided)
    for k, bit in enumerate(bits):
        data[(t >= 1e-6 + 2e-6 * k + 20e-9) & (t < 3e-6 + 2e-6 * k + 20e-9)] = 1.8 * bit
    for k, bit in enumerate([0] * 5 + list(sent)):
        level[(t >= 2e-6 * k) & (t < 2e-6 * (k + 1))] = 1.0 if bit else -1.0
    settle = np.where(t < 7e-6, 1.8, 0.0)
    # the squelch opens 0.4 us into the first sent bit; hold spans sent bits 6 to 9
    carrier = np.where(t >= 10.4e-6, 1.8, 0.0)
    hold = np.where((t >= 23e-6) & (t < 31e-6), 1.8, 0.0)
    wake = np.where(t > t[-1] - 1e-6, 1.8 if wake_high else 0.0, 0.0)
    # the clock edge is interpolated half a 5 ns step early
    vctrl = 0.8 + 0.05 * level + 0.005 * np.sin(2 * np.pi * 30e6 * (t - 1e-6 + 2.5e-9))
    vavg = np.full_like(t, 0.8)
    vref = np.full_like(t, 0.74)
    columns = np.column_stack([t, vctrl, vavg, vref, clock, data, settle, hold, carrier, wake])
    header = "time v(xrx.vctrl) v(xrx.vavg) v(xrx.vref) v(clk_s) v(data) v(settle) v(hold) v(carrier) v(wake)"
    np.savetxt(path, columns, header=header, comments="")


def test_rx_frame_known_answer(tmp_path):
    sent = [int(b) for b in rx.PREAMBLE + "0011"]
    write_rx(tmp_path / "rx.txt", sent, sent)
    found, lines = rx.measure_frame(tmp_path / "rx.txt", "0011", 1.8, {"idd_analog_ua": 80.0})
    assert found["bits_correct"] == 12 and found["wake"] == 1
    assert found["idd_ua"] == pytest.approx(80.0 + rx.LOGIC_ESTIMATE_UA)
    assert found["settle_end_us"] == pytest.approx(7.0, abs=0.01)
    assert sum("idle" in line for line in lines) == 5
    assert found["margin_min_mv"] == pytest.approx(50.0, abs=0.1)
    assert found["ripple_max_mv"] == pytest.approx(10.0, abs=0.2)
    assert found["margin_net_min_mv"] == pytest.approx(45.0, abs=0.3)
    ripple_before_release = 5 * np.sin(2 * np.pi * 30e6 * (7e-6 - 2.5e-9 - 10e-9 - 1e-6 + 2.5e-9))
    # linear interpolation of the ripple on a 5 ns grid is good to about 0.5 mV
    assert found["settle_vctrl_vref_mv"] == pytest.approx(750 + ripple_before_release - 740, abs=1.0)
    assert found["settle_vavg_vctrl_mv"] == pytest.approx(50.0, abs=0.2)
    assert found["carrier_delay_us"] == pytest.approx(0.4, abs=0.01)
    assert found["carrier_idle_high"] == 0
    assert found["hold_rise_us"] == pytest.approx(23.0, abs=0.01)
    assert found["hold_fall_us"] == pytest.approx(31.0, abs=0.01)


def test_rx_frame_counts_wrong_bits(tmp_path):
    sent = [int(b) for b in rx.PREAMBLE + "0011"]
    decided = list(sent)
    decided[9], decided[11] = 1 - decided[9], 1 - decided[11]
    write_rx(tmp_path / "rx.txt", sent, decided, wake_high=False)
    found, _ = rx.measure_frame(tmp_path / "rx.txt", "0011", 1.8, {})
    assert found["bits_correct"] == 10 and found["wake"] == 0


def test_rx_frame_margin_is_signed_by_the_sent_bit(tmp_path):
    # vctrl on the wrong side of vavg for one sent 0 gives a negative margin
    sent = [int(b) for b in rx.PREAMBLE + "0011"]
    wrong = list(sent)
    wrong[9] = 1
    write_rx(tmp_path / "rx.txt", wrong, sent)
    found, _ = rx.measure_frame(tmp_path / "rx.txt", "0011", 1.8, {})
    assert found["margin_min_mv"] == pytest.approx(-50.0, abs=0.1)
    assert found["margin_net_min_mv"] == pytest.approx(-55.0, abs=0.3)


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


def test_a_process_define_applies_at_its_process_only(tmp_path, monkeypatch):
    seen = {}

    def fake_run(name, workdir, header, netlist, temp, vdd, timeout, defines, lines, post_name):
        seen[name] = dict(defines)
        return {}

    monkeypatch.setattr(bench, "run", fake_run)
    common = ["rx_short", "--dir", str(tmp_path), "--header", "h", "--netlist", "n", "--temp", "0", "--vdd", "1.98",
              "--define", "FRAME=0011", "--process-define", "ff:STEP=0.125n"]
    monkeypatch.setenv("SIGNOFF_PROCESS", "ff")
    assert bench.main(common) == 0 and seen["rx_short"] == {"FRAME": "0011", "STEP": "0.125n"}
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    assert bench.main(common) == 0 and seen["rx_short"] == {"FRAME": "0011"}
    for bad in ("STEP=0.125n", "ff:", ":STEP=1n", "ff:step=1n"):
        with pytest.raises(SystemExit):
            bench.main(common[:-1] + [bad])


def test_the_receiver_source_level_defaults_to_the_sensitivity():
    chain = (bench.ROOT / "benches" / "include" / "rx_chain.inc").read_text().splitlines()
    template = "title\n" + "\n".join(line for line in chain if "arf" in line or "level_dbm" in line) + "\n"
    deck = bench.compose(template, "h", "n", 27, 1.8, root=bench.ROOT)
    assert ".param level_dbm=-45" in deck and ".param arf=3.56m" in deck
    deck = bench.compose(template, "h", "n", 27, 1.8, root=bench.ROOT, defines={"LEVEL_DBM": "-15"})
    assert ".param level_dbm=-15" in deck and "{arf * pow(10, (level_dbm + 45) / 20)}" in deck
