import re
from pathlib import Path

import numpy as np
import pytest

from fielo import baseband, lockrange, measure, model


def test_each_chirp_spans_three_guessed_half_ranges_either_side_of_the_free_running_frequency():
    # 100 mV: 6.5 MHz guessed, so 15 to 54 MHz in 5.5 us, with CI's lock tolerance
    assert lockrange.chirp(0.1, 34.5e6) == (15e6, 7.09091e12, 1.5e6)
    # 25 mV: 2.5 MHz guessed, 27.5 to 42.5 MHz, and the narrow sweeps' tolerance
    assert lockrange.chirp(0.025, 35e6) == (27.5e6, 2.72727e12, 0.5e6)
    # 300 mV: 25 MHz guessed, and the start is held at the 5 MHz floor
    assert lockrange.chirp(0.3, 35e6) == (5e6, 1.90909e13, 1.5e6)


def test_figure_names_carry_three_digits_of_millivolts():
    assert lockrange.key(0.025, "low") == "lock_low_025mv_mhz"
    assert lockrange.key(0.3, "high") == "lock_high_300mv_mhz"


class Ring:
    """A corner whose deck writes the log and a ring that locks within 80 % of each guessed half range."""

    def __init__(self, folder, free=34.6e6, points=None, figures=None, codes=(7.0, 7.0), stops=None):
        self.folder, self.vdd, self.free, self.points, self.codes = Path(folder), "1.8", free, points, list(codes)
        self.figures = figures or {"ilro_free_mhz": free / 1e6, "ilro_inj_ratio": 0.988}
        self.stops = stops or {}

    def run(self, name, defines):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        log = []
        chirps = [[float(line.split("=")[1]) for line in block.splitlines() if line.startswith("alterparam")]
                  for block in defines["CHIRPS"].split("reset")[:-1]]
        for index, (amplitude, start, rate) in enumerate(chirps):
            if self.points is None or index < self.points:
                log.append(f"chirp_point {index} {amplitude:g}")
            half = 0.8 * lockrange.HALF_RANGES[amplitude]
            t = np.arange(0, model.CHIRP_HOLD + lockrange.SWEEP, 0.2e-9)
            tone = start + rate * np.maximum(t - model.CHIRP_HOLD, 0)
            locked = (np.abs(tone - self.free) <= half) & (t > model.CHIRP_HOLD)
            phase = np.cumsum(np.where(locked, tone, self.free)) * 0.2e-9
            out = np.where(t < self.stops.get(amplitude, 1), 0.9 + 0.9 * np.sin(2 * np.pi * phase), 0)
            np.savetxt(folder / f"{name}_{index}", np.column_stack([t, out]), header="time v(out)", comments="")
        (folder / f"{name}.log").write_text("\n".join(log) + "\n")
        return dict(self.figures, trim_code=self.codes.pop(0))


def test_lock_range_reads_each_amplitude_from_its_own_sweep(tmp_path):
    misses = []
    figures = lockrange.lock_range(Ring(tmp_path), misses)
    assert not misses and (tmp_path / "free_running" / "model_ilro").is_dir()
    assert figures["trim_code"] == 7 and figures["ilro_free_mhz"] == pytest.approx(34.6)
    for amplitude, half in lockrange.HALF_RANGES.items():
        half = 0.8 * half / 1e6
        # within the tone's move over one lock window
        window = lockrange.chirp(amplitude, 34.6e6)[1] * baseband.LOCK_WINDOW / 34.6e6 / 1e6
        assert figures[lockrange.key(amplitude, "low")] == pytest.approx(34.6 - half, abs=window)
        assert figures[lockrange.key(amplitude, "high")] == pytest.approx(34.6 + half, abs=window)


def test_an_output_that_stops_while_locked_is_a_miss_and_the_other_amplitudes_stand(tmp_path):
    misses = []
    figures = lockrange.lock_range(Ring(tmp_path, stops={0.3: 2.5e-6}), misses)
    assert len(misses) == 1
    assert re.match(r"at 300 mV the ring's output stopped at 2\.4\d us, .* before its lock", misses[0])
    assert lockrange.key(0.3, "high") not in figures and lockrange.key(0.2, "high") in figures


def test_an_output_that_stops_after_the_lock_has_ended_leaves_the_lock_standing(tmp_path):
    misses = []
    figures = lockrange.lock_range(Ring(tmp_path, stops={0.3: 5e-6}), misses)
    assert not misses and figures[lockrange.key(0.3, "high")] == pytest.approx(34.6 + 20, abs=4)


def test_the_bench_prints_what_it_measured_and_fails_on_a_miss(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(model, "corner_from_arguments", lambda *args: Ring(tmp_path, stops={0.025: 2e-6}))
    assert lockrange.main([]) == 1
    captured = capsys.readouterr()
    assert "lock_low_300mv_mhz = " in captured.out and "lock_low_025mv_mhz" not in captured.out
    assert captured.err.startswith("lock_range: at 25 mV the ring's output stopped")


def test_a_trim_code_that_moves_between_the_runs_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="held code 7 in one run and 8 in the next"):
        lockrange.lock_range(Ring(tmp_path, codes=(7.0, 8.0)), [])


def test_a_short_log_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="4 ILRO sweeps ran, 6 asked for"):
        lockrange.lock_range(Ring(tmp_path, points=4), [])


def test_a_missing_log_fails(tmp_path):
    class Silent(Ring):
        def run(self, name, defines):
            return dict(self.figures, trim_code=7.0)

    with pytest.raises(measure.MeasureError, match="no log"):
        lockrange.lock_range(Silent(tmp_path), [])


def test_a_garbled_waveform_fails(tmp_path):
    class Garbled(Ring):
        def run(self, name, defines):
            figures = super().run(name, defines)
            (self.folder / name / f"{name}_2").write_text("time v(out)\n0 0.1\n1e-9 garbled\n")
            return figures

    with pytest.raises(measure.MeasureError, match="unreadable number"):
        lockrange.lock_range(Garbled(tmp_path), [])


def test_a_missing_figure_fails_and_prints_no_figure(tmp_path, monkeypatch, capsys):
    ring = Ring(tmp_path, figures={"ilro_inj_ratio": 0.988})
    monkeypatch.setattr(model, "corner_from_arguments", lambda *args: ring)
    assert lockrange.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err == "lock_range: model_ilro printed no ilro_free_mhz\n"
