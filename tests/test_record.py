import importlib.util
from pathlib import Path

spec = importlib.util.spec_from_file_location("record", Path(__file__).resolve().parent.parent / "sweeps" / "record.py")
record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(record)


def test_a_section_is_replaced_and_the_others_kept():
    document = "# Title\n\nintro\n\n## Corner crossings\n\nold\n\n## Start from a rail\n\nkept\n"
    document = record.replace_section(document, "Corner crossings", "## Corner crossings\n\nnew\n\n")
    assert "old" not in document and "new" in document and "kept" in document
    assert document.index("new") < document.index("kept")
    document = record.replace_section(document, "Slow supply ramp", "## Slow supply ramp\n\nadded\n")
    assert document.endswith("## Slow supply ramp\n\nadded\n") and document.count("## ") == 3


def test_every_sweep_names_a_document_and_a_configuration():
    for name, (target, heading, about, config, benches, corners, samples) in record.SWEEPS.items():
        assert target.startswith("doc/") and (record.ROOT / config).is_file()
        assert benches.split() and corners.split(",") and samples.isdigit()


def test_each_document_keeps_its_own_title():
    assert record.TITLES["curves.md"] == "Recorded curves"
    for target, *_ in record.SWEEPS.values():
        path = record.ROOT / target
        assert Path(target).name in record.TITLES
        if path.is_file():
            assert f"\n# {record.TITLES[path.name]}\n" in path.read_text()


def test_the_lock_range_is_set_out_as_a_table(tmp_path):
    log = tmp_path / "spec" / "lock_range" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("trim_code = 7\nilro_free_mhz = 34.5586\nlock_low_025mv_mhz = 33.8125\n"
                   "lock_high_025mv_mhz = 35.5494\nlock_low_300mv_mhz = 22.9988\nlock_high_300mv_mhz = 58.4678\n")
    table = record.lock_range_table(tmp_path, ["tt", "ff_hot"]).splitlines()
    assert table[2:] == ["| Source amplitude | tt | ff_hot |", "|---|---|---|",
                         "| held trim code | 7 | failed |", "| free-running | 34.56 | failed |",
                         "| 25 mV | 33.81 to 35.55 | failed |", "| 300 mV | 23.00 to 58.47 | failed |"]


def test_a_garbled_figure_is_left_out(tmp_path):
    log = tmp_path / "spec" / "lock_range" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("trim_code = 7\nilro_free_mhz = garbled\nlock_low_025mv_mhz = .\n")
    assert record.bench_figures(tmp_path, "lock_range", ["tt"]) == {"tt": {"trim_code": 7.0}}


def test_an_empty_table_of_rows_is_left_out():
    empty = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
    text = record.section_text("lock-range", ["signoff", "sim"], 60, "lock_range tt: trim_code=7", empty)
    assert "Rows as signoff printed them" not in text and "trim_code=7" in text


def test_bit_errors_and_the_idle_are_set_out_with_every_figure(tmp_path):
    log = tmp_path / "spec" / "ber" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("bits = 4000\nerrors_45dbm = 0\nerrors_61dbm = 280\nidle_395_minus20mv_woke = 0\n"
                   "idle_395_minus20mv_false_wakes = 0\nidle_395_minus20mv_first_margin_mv = -15.5438\n"
                   "idle_305_plus20mv_woke = 1\nidle_305_plus20mv_false_wakes = 2\n"
                   "idle_305_plus20mv_first_margin_mv = 125.89\n")
    text = record.ber_tables(tmp_path, ["tt", "ff_hot"])
    lines = text.splitlines()
    assert "| -45 dBm | 0 of 4000 | failed |" in lines and "| -61 dBm | 280 of 4000 | failed |" in lines
    assert lines.index("| 30.5 MHz, +20 mV | woke, 2 false, 125.9 mV | failed |") \
        < lines.index("| 39.5 MHz, -20 mV | missed, 0 false, -15.5 mV | failed |")
    assert "ber ff_hot: no figures" in lines
    assert any(line.startswith("ber tt: bits=4000, errors_45dbm=0, errors_61dbm=280") for line in lines)


def test_the_made_by_line_names_the_commit():
    assert record.revision().startswith(("commit ", "no known commit"))


def test_whole_receiver_runs_are_set_out_with_their_margins(tmp_path):
    log = tmp_path / "spec" / "word_32" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("bits_correct = 40\nbits_sent = 40\nwake = 1\nmargin_min_mv = 41.25\nmargin_net_min_mv = 36.5\n"
                   "ripple_max_mv = 12.5\nhold_rise_us = 22.003\nhold_fall_us = 90.003\n")
    table = record.CURVES["words"](tmp_path, ["tt", "ff_cold"]).splitlines()
    assert table[-2] == "| word_32 | tt | 40 of 40 | raised | 41.2 | 36.5 | 12.5 | 22.0 to 90.0 us |"
    assert table[-1] == "| word_32 | ff_cold | failed | | | | | |"


def test_a_rewrite_keeps_the_record_of_the_run_and_swaps_the_table():
    document = ("# Frames\n\n## Long words\n\nabout\n\nMade by `make words`, which ran `x` in 47 minutes at commit 1.\n\n"
                "old table\n\nRows as signoff printed them:\n\n| row |\n\nFigures and verdicts as printed:\n\n```\nout\n```\n\n"
                "## Time step\n\nkept\n")
    text = record.rewrite_section(document, "Long words", "| new table |")
    assert "old table" not in text and "| new table |" in text and "in 47 minutes at commit 1." in text
    assert text.index("| new table |") < text.index("Rows as signoff") and text.endswith("## Time step\n\nkept\n")
    assert record.rewrite_section(text, "Long words", "| new table |") == text
    import pytest
    with pytest.raises(SystemExit):
        record.rewrite_section(document, "Corner crossings", "| t |")


def test_the_header_names_every_target_of_its_document():
    document = "<!-- Generated by sweeps/record.py (make frames); old -->\n# Frames\n\nbody\n"
    text = record.with_header(document, "doc/frames.md")
    assert text.splitlines()[0].startswith("<!-- Generated by sweeps/record.py (make frames frames-step levels words);")
    assert text.endswith("# Frames\n\nbody\n")
    assert record.with_header("# Not ours\n", "doc/frames.md") == "# Not ours\n"


def test_sensitivity_is_set_out_with_its_runs_and_verdict(tmp_path):
    log = tmp_path / "spec" / "sensitivity" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("model -55 dBm: 16 of 16 bits right\ntransistors -55 dBm: 16 of 16 bits right, wake raised, "
                   "27.5 minutes\nmodel_dbm = -56\nmodel_failed_dbm = -56.5\nmodel_grid_dbm = -56\n"
                   "transistors_dbm = -54\ntransistors_failed_dbm = -54.5\ntransistor_runs = 6\n"
                   "transistor_run_minutes = 27.5\ndifference_db = -2\ngap_db = 2.5\n")
    lines = record.sensitivity_table(tmp_path, ["tt", "ff_hot"]).splitlines()
    assert "| Transistors, lowest level decoded (dBm) | -54.0 (-54.5 failed) | failed |" in lines
    assert "| Model - transistors (dB) | -2.0 | failed |" in lines
    assert "| With the grid's step, against 2 dB | 2.5 dB, missed | failed |" in lines
    assert "tt: transistors -55 dBm: 16 of 16 bits right, wake raised, 27.5 minutes" in lines
    assert "ff_hot: no runs logged" in lines


def test_levels_are_set_out_by_level_and_corner(tmp_path):
    log = tmp_path / "spec" / "rx_strong" / "ss_cold" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("bits_correct = 12\nbits_sent = 12\nwake = 0\nmargin_min_mv = 58.4\nmargin_net_min_mv = 53.5\n"
                   "ripple_max_mv = 25.5\nhold_rise_us = 22.003\nhold_fall_us = -1\n")
    (tmp_path / "spec" / "rx_strong" / "tt").mkdir()
    lines = record.CURVES["levels"](tmp_path, ["ss_cold", "tt", "ff_hot"]).splitlines()
    assert "| -15 dBm | 12 of 12, 53.5 mV | failed | not run |" in lines
    assert "| -35 dBm | not run | not run | not run |" in lines
    assert "| rx_strong | ss_cold | 12 of 12 | low | 58.4 | 53.5 | 25.5 | from 22.0 us |" in lines
    assert not any(line.startswith("| level_35dbm |") for line in lines)
