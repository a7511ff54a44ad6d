import importlib.util
import os
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("run_times", Path(__file__).resolve().parents[1] / "sweeps" / "run_times.py")
run_times = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_times)


def make_run(root, bench, corner, start, end):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    command = folder / "run.log.cmd"
    command.write_text("ngspice")
    os.utime(command, (start, start))
    log = folder / "run.log"
    log.write_text("done")
    os.utime(log, (end, end))


def test_times_are_set_against_rx_short_at_tt(tmp_path):
    make_run(tmp_path, "rx_short", "tt", 1000, 1600)
    make_run(tmp_path, "rx_short", "ss_cold", 1000, 1900)
    make_run(tmp_path, "squelch", "tt", 1600, 1660)
    benches, unread = run_times.collect(tmp_path)
    reference = run_times.reference_time(tmp_path)
    assert reference == pytest.approx(600)
    text = run_times.table(benches, unread, "test", reference, ["squelch"])
    assert "| rx_short | 2 | 10.0 | 15.0 | 25 | 2.50 |" in text
    assert "| squelch | 1 | 1.0 | 1.0 | 1 | 0.10 |" in text
    # 60 s new against 1500 s of the rest
    assert "0.10 times rx_short at tt and 4 % of the other" in text


def test_a_missing_reference_or_new_bench_fails(tmp_path):
    make_run(tmp_path, "squelch", "tt", 0, 60)
    with pytest.raises(SystemExit):
        run_times.reference_time(tmp_path)
    make_run(tmp_path, "rx_short", "tt", 0, 600)
    benches, unread = run_times.collect(tmp_path)
    with pytest.raises(SystemExit):
        run_times.table(benches, unread, "test", 600, ["rx_idle"])
