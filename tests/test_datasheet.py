import json
import shutil
import struct
from pathlib import Path

import pytest

from fielo import datasheet
from fielo.datasheet import DatasheetError

CASE = Path(__file__).resolve().parent / "cases" / "datasheet"
PROJECT = CASE / "project"
RUN = CASE / "run"


@pytest.fixture
def config():
    return datasheet.load_config(PROJECT / "signoff" / "fielo.toml", PROJECT)


def spec_named(config, name):
    return next(spec for spec in config.specs if spec["name"] == name)


# reading the run

def test_figures_skip_other_lines_and_keep_numbers():
    figures = datasheet.read_figures(RUN / "spec" / "rx_frame" / "tt" / "command.log")
    assert figures["idd_fe_ua"] == 30.0 and figures["idd_ua"] == pytest.approx(84.041)
    assert "edge" not in " ".join(figures) and "idd_vco_ua" not in figures


def test_garbled_or_absent_figures_fail(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("idd_fe_ua = 29.9\nidd_ilro_ua = 1.4.5\n")
    with pytest.raises(DatasheetError, match="idd_ilro_ua"):
        datasheet.read_figures(log)
    with pytest.raises(DatasheetError, match="no "):
        datasheet.read_figures(tmp_path / "absent.log")


def test_values_keep_every_print_and_reject_garbage(tmp_path):
    values = datasheet.read_values(RUN / "spec" / "values.csv")
    assert [where for where, _ in values["gain"]] == ["tt", "tt", "ss_cold"]
    bad = tmp_path / "values.csv"
    bad.write_text("row,where,value,unit,netlist\ngain,tt,forty,dB,schematic\n")
    with pytest.raises(DatasheetError, match="forty"):
        datasheet.read_values(bad)
    bad.write_text("row,value\ngain,40\n")
    with pytest.raises(DatasheetError, match="columns"):
        datasheet.read_values(bad)


def test_report_takes_noted_stretch_rows(tmp_path):
    verdict, items, faults = datasheet.read_report(RUN / "report.json")
    assert verdict == "OPEN" and len(faults) == 1
    assert items["model_stretch"]["status"] == "not measured"
    broken = tmp_path / "report.json"
    broken.write_text(json.dumps({"verdict": "OPEN", "checks": {}}))
    with pytest.raises(DatasheetError):
        datasheet.read_report(broken)


def test_pending_rows_match_with_wildcards():
    pending = datasheet.read_pending(PROJECT / "signoff" / "pending")
    assert datasheet.pending_reason(pending, "fielo", "model_stretch") == "the model is not written yet"
    assert datasheet.pending_reason(pending, "fielo", "gain") == "the gain is low at ss_cold"
    assert datasheet.pending_reason(pending, "fielo", "decode") is None
    assert datasheet.pending_reason(pending, "ilro", "gain") is None


# which netlist a row comes from

def test_netlist_follows_the_drawn_cells(config):
    assert datasheet.netlist(config, "fe_ac") == "extraction"
    assert datasheet.netlist(config, "slicer") == "schematic"
    assert datasheet.netlist(config, "ilro_trim") == "extraction"
    assert datasheet.netlist(config, "rx_frame") == "extraction"
    assert datasheet.netlist(config, "model") == "model"
    assert datasheet.netlist(config, "logic_tb") == "logic"
    assert datasheet.netlist(config, "absent") == "no bench"


def test_deck_cells_ignore_parameters_and_other_models(config):
    assert datasheet.bench_cells(config, "fe_ac") == ["fielo_fe", "fielo_ilro"]
    assert datasheet.bench_cells(config, "slicer") == ["fielo_slicer"]


# the table

def test_typical_is_the_typical_corner_whatever_the_order(config):
    spec = spec_named(config, "offset")
    for values in ([("tt", 3.0), ("ss_cold", 5.0), ("ss_cold", -2.0)],
                   [("ss_cold", -2.0), ("ss_cold", 5.0), ("tt", 3.0)]):
        row = datasheet.summarise(config, spec, values, {"status": "pass"}, [])
        assert (row.low, row.typical, row.high) == ("-2", "3", "5")
        assert row.status == "met" and row.netlist == "schematic"


def test_repeated_prints_at_typical_collapse(config):
    values = datasheet.read_values(RUN / "spec" / "values.csv")
    row = datasheet.summarise(config, spec_named(config, "gain"), values["gain"], {"status": "fail"}, [])
    assert row.typical == "40" and row.low == "33" and row.high == "40"
    row = datasheet.summarise(config, spec_named(config, "gain"), [("tt", 40.0), ("tt", 41.0)], {"status": "pass"}, [])
    assert row.typical == "40 / 41"


def test_seed_rows_give_the_mean_and_name_missing_seeds(config):
    values = datasheet.read_values(RUN / "spec" / "values.csv")
    row = datasheet.summarise(config, spec_named(config, "trim_seeds"), values["trim_seeds"], {"status": "pass"}, [])
    # ilro_trim's rows say that they are read before the ring settles
    assert row.typical == "0.4 (mean)" and row.conditions == "3 seeds at tt; ILRO testbench, read before the ring settles"
    assert row.gaps == "no value at tt sample 3"


def test_statistic_rows_have_no_typical(config):
    values = datasheet.read_values(RUN / "spec" / "values.csv")
    spec = spec_named(config, "offset_spread")
    row = datasheet.summarise(config, spec, values["offset_spread"], {"status": "pass"}, [])
    assert (row.low, row.typical, row.high) == ("-4", "-", "9")
    assert row.conditions == "3 seeds at tt, mean +/- 3 sigma" and row.gaps == ""


def test_missing_corner_is_named(config):
    row = datasheet.summarise(config, spec_named(config, "offset"), [("tt", 3.0)], {"status": "pass"}, [])
    assert row.gaps == "no value at ss_cold"


def test_statuses(config):
    pending = datasheet.read_pending(PROJECT / "signoff" / "pending")
    gain = spec_named(config, "gain")
    assert datasheet.summarise(config, gain, [("tt", 40.0)], {"status": "fail"}, pending).status == "not met"
    assert datasheet.summarise(config, gain, [("tt", 40.0)], {"status": "pass"}, pending).status \
        == "met in this run, still open"
    assert datasheet.summarise(config, gain, [("tt", 40.0)], None, []).status == "missing from this run"
    model = spec_named(config, "model_agreement")
    row = datasheet.summarise(config, model, [], {"status": "fail", "text": "there is no [[bench]] named model yet"},
                              [])
    assert row.status == "not built" and row.low == "-" and row.netlist == "model"
    row = datasheet.summarise(config, gain, [], {"status": "fail", "text": "the command crashed"}, [])
    assert row.status == "not measured" and row.reason == "the command crashed"
    stretch = spec_named(config, "model_stretch")
    row = datasheet.summarise(config, stretch, [], {"status": "not measured", "text": "no [[bench]] named model"}, [])
    assert row.status == "not built, stretch row"


def test_limits_and_numbers():
    assert datasheet.limit_text({"min": 34}) == "at least 34"
    assert datasheet.limit_text({"max": 0.2}) == "at most 0.2"
    assert datasheet.limit_text({"min": -15, "max": 15}) == "-15 to 15"
    assert datasheet.number(0.0046789) == "0.004679"
    assert datasheet.number(727.35) == "727.4"
    assert datasheet.number(0) == "0"


def test_whole_receiver_rows_come_first(config):
    rows, extra = datasheet.characteristics(config, {}, {}, [])
    assert rows[0].name == "decode" and rows[-1].netlist == "model"
    _, extra = datasheet.characteristics(config, {}, {"unknown_row": {"status": "pass"}}, [])
    assert extra == ["unknown_row"]


# run folders

def test_trim_sweeps_name_an_incomplete_corner():
    sweeps, missing = datasheet.trim_sweeps(RUN / "spec", ["tt", "ss_cold", "ff_hot"])
    assert list(sweeps) == ["tt"] and sweeps["tt"][1] == 7
    assert sweeps["tt"][0][15] == pytest.approx(25 + 1.3 * 15)
    assert any("freq_code_9" in item for item in missing)
    assert any("ff_hot" in item for item in missing)


def test_coinciding_sweeps_are_grouped():
    codes = {code: 25.0 + code for code in range(16)}
    other = {code: 23.0 + code for code in range(16)}
    sweeps = {"ss_cold": (codes, 7, 0), "ss_hot": (dict(codes), 7, 0), "tt": (other, 8, 0)}
    assert datasheet.coinciding(sweeps) == [["ss_cold", "ss_hot"]]


def test_vco_points_pair_the_deck_with_the_log(tmp_path):
    sweep, (vref, frequency) = datasheet.vco_points(RUN / "spec" / "vco_tune" / "tt")
    assert sweep == [(0.5, 23.0), (1.1, 62.5)]
    assert (vref, frequency) == (0.71, 34.9)
    shutil.copy(RUN / "spec" / "vco_tune" / "tt" / "vco_tune.sp", tmp_path)
    (tmp_path / "vco_tune.log").write_text("point 1: 23.0 MHz, vref 0.71 V\n")
    with pytest.raises(DatasheetError, match="printed 1 points"):
        datasheet.vco_points(tmp_path)


def gds_record(kind, data_type, body=b""):
    return struct.pack(">HBB", 4 + len(body), kind, data_type) + body


def gds_units():
    # 1e-3 user units per database unit and 1e-9 m per database unit, as eight-byte reals
    return bytes.fromhex("3e4189374bc6a7f0") + bytes.fromhex("3944b82fa09b5a54")


def gds(shapes, reference=False):
    data = gds_record(0x00, 0x02, b"\x02\x58") + gds_record(0x03, 0x05, gds_units()) + gds_record(0x05, 0x02)
    for points in shapes:
        xy = b"".join(struct.pack(">ii", x, y) for x, y in points)
        data += gds_record(0x08, 0x00) + gds_record(0x0D, 0x02, b"\x00\x44") + gds_record(0x10, 0x03, xy) \
            + gds_record(0x11, 0x00)
    if reference:
        data += gds_record(0x0A, 0x00) + gds_record(0x12, 0x06, b"cell") + gds_record(0x11, 0x00)
    return data + gds_record(0x07, 0x00) + gds_record(0x04, 0x00)


def test_gds_bbox_spans_every_shape(tmp_path):
    path = tmp_path / "flat.gds"
    path.write_bytes(gds([[(0, 0), (2000, 0), (2000, 1000), (0, 1000), (0, 0)],
                          [(-500, 3000), (100, 3000), (100, 4000), (-500, 4000), (-500, 3000)]]))
    left, bottom, right, top = datasheet.gds_bbox(path)
    assert (left, bottom, right, top) == pytest.approx((-0.5, 0.0, 2.0, 4.0))


def test_gds_with_references_or_cut_short_fails(tmp_path):
    path = tmp_path / "flat.gds"
    path.write_bytes(gds([[(0, 0), (1000, 1000)]], reference=True))
    with pytest.raises(DatasheetError, match="references"):
        datasheet.gds_bbox(path)
    whole = gds([[(0, 0), (1000, 1000)]])
    for cut in (whole[:-12], whole[:-2]):
        path.write_bytes(cut)
        with pytest.raises(DatasheetError, match="ends before|broken"):
            datasheet.gds_bbox(path)


# the whole document

def test_document_names_the_run_and_every_gap(tmp_path):
    sheet = datasheet.Datasheet(RUN, "CI test", tmp_path, root=PROJECT)
    text = sheet.write("python3 -m fielo.datasheet run --run \"CI test\"")
    assert text.startswith("<!-- Generated by `python3 -m fielo.datasheet run")
    assert "from CI test" in text.splitlines()[0]

    # unmet, unbuilt and absent rows are plain
    assert "| **not met** |" in text and "**not built** |" in text and "**missing from this run** |" in text
    assert "the gain is low at ss_cold" in text

    # a block without a current is missing, not zero
    vco = next(line for line in text.splitlines() if line.startswith("| VCO |"))
    assert "Missing" in vco and "| 0 |" not in vco
    average = next(line for line in text.splitlines() if line.startswith("| RC average"))
    assert "| 0.001 |" in average

    # pins the generator cannot describe, the absent layout and curves
    assert "fielo_rx pin spare" in text and "fielo_logic port mystery" in text
    assert any("the ILRO's layout" in item for item in sheet.missing)
    assert any("ilro_layout.png" in item for item in sheet.missing)
    assert any("fielo_rx pin spare" in item for item in sheet.missing)
    assert "not in this run" in text and "## Open items" in text and "`model`" in text
    # the kept codes against the counter at the same code, and sclk through the gate
    assert ("Its frequencies run above a tester's 20 us count (at tt, 34.60 MHz against the counter's 34.55 MHz "
            "at code 0111), so a tester can keep a neighbouring code.") in text
    assert "Raise `gate` for exactly 20 us with `sclk` running, so that at least one rising `sclk` edge" in text
    assert "(ILRO testbench, read before the ring settles), with the step between" in text
    for name in ("trim.png", "vco.png", "frame.png"):
        picture = tmp_path / "datasheet" / name
        assert picture.is_file() and picture.stat().st_size < 60_000


def test_settling_example_without_the_counter_or_its_code_is_named(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    log = run / "spec" / "ilro_count" / "tt" / "command.log"
    log.write_text(log.read_text().replace("count_code_1 = 7", "count_code_1 = 8"))
    sheet = datasheet.Datasheet(run, "CI test", tmp_path / "doc", root=PROJECT)
    text = sheet.write("cmd")
    assert "Its frequencies run above a tester's 20 us count, so a tester can keep a neighbouring code." in text
    assert any("settling example: ilro_count searched code 1000 at tt, ilro_trim kept 0111" in item for item in sheet.missing)

    shutil.rmtree(run / "spec" / "ilro_count")
    sheet = datasheet.Datasheet(run, "CI test", tmp_path / "doc", root=PROJECT)
    text = sheet.write("cmd")
    assert "Its frequencies run above a tester's 20 us count, so a tester can keep a neighbouring code." in text
    assert any("the counts of ilro_count" in item for item in sheet.missing)


def test_cornerless_rows_take_whatever_place_signoff_names(config):
    spec = spec_named(config, "logic_failures")
    row = datasheet.summarise(config, spec, [("no corner", 0.0)], {"status": "pass"}, [])
    assert (row.low, row.typical, row.high, row.gaps) == ("0", "0", "0", "")


def test_flow_power_is_used_when_the_run_has_it(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    sheet = datasheet.Datasheet(run, "CI test", tmp_path / "doc", root=PROJECT)
    assert "flow's power report: not in this run" in sheet.write("cmd")
    (run / "spec" / "logic_flow" / "tt").mkdir(parents=True)
    (run / "spec" / "logic_flow" / "tt" / "command.log").write_text("power_uw = 0.9\nidd_ua = 0.5\n")
    sheet = datasheet.Datasheet(run, "CI test", tmp_path / "doc", root=PROJECT)
    assert "gives 0.5 uA for the routed logic" in sheet.write("cmd")


CURVES_TEXT = """# Recorded curves

## Lock range against amplitude

A sweep.

Made by `make lock-range`, which ran `signoff sim sweeps/curves.toml lock_range` in 12 minutes on 2026-12-21 at abc1234.

Figures and verdicts as printed:

```
lock_range tt: trim_code=7, ilro_inj_ratio=0.5, lock_low_100mv_mhz=29, lock_high_100mv_mhz=44, lock_low_050mv_mhz=31.5, lock_high_050mv_mhz=38
lock_range ss_cold: timed out after 90 minutes
row something, met: 1 at tt
```

## Bit errors on the model

Made by `make ber`, which ran `signoff sim sweeps/curves.toml ber` in 30 minutes on 2026-12-22.

```
ber tt: bits=4000, errors_51dbm=0 and 2 more
```

Every figure each run printed in its own log:

```
ber tt: bits=4000, errors_51dbm=0, errors_60dbm=12, errors_45dbm=0
```
"""


def test_recorded_section_reads_how_it_was_made_and_each_corner(tmp_path):
    path = tmp_path / "curves.md"
    path.write_text(CURVES_TEXT)
    target, minutes, date, revision, figures, failed = datasheet.recorded_section(path, "Lock range against amplitude")
    assert (target, minutes, date, revision) == ("lock-range", 12, "2026-12-21", "abc1234")
    assert list(figures) == ["lock_range"] and list(figures["lock_range"]) == ["tt"]
    assert figures["lock_range"]["tt"]["lock_high_050mv_mhz"] == 38
    assert failed == ["lock_range ss_cold"]

    target, _, _, revision, figures, failed = datasheet.recorded_section(path, "Bit errors on the model")
    assert (target, revision, failed) == ("ber", None, [])
    assert datasheet.error_points(figures["ber"]["tt"]) == [(-60, 12, 4000), (-51, 0, 4000), (-45, 0, 4000)]


def test_recorded_section_absent_or_unsigned_fails(tmp_path):
    path = tmp_path / "curves.md"
    with pytest.raises(datasheet.DatasheetError, match="no "):
        datasheet.recorded_section(path, "Bit errors on the model")
    path.write_text(CURVES_TEXT)
    with pytest.raises(datasheet.DatasheetError, match="no section"):
        datasheet.recorded_section(path, "Frames")
    path.write_text(CURVES_TEXT.replace("Made by", "Run by"))
    with pytest.raises(datasheet.DatasheetError, match="how it was made"):
        datasheet.recorded_section(path, "Bit errors on the model")


LOCK_SECTION = """## Lock range against amplitude

Made by `make lock-range`, which ran `x` in 21 minutes on 2026-12-21.

| Source amplitude | tt | ss_cold |
|---|---|---|
| held trim code | 7 | 10 |
| free-running | 34.56 | 36.00 |
| 25 mV | 33.72 to 35.98 | 34.87 to 37.41 |
| 300 mV | 23.00 to 58.47 | failed |
"""


def test_lock_table_pairs_the_edges_and_lists_failed_cells(tmp_path):
    path = tmp_path / "curves.md"
    path.write_text("# Recorded curves\n\n" + LOCK_SECTION)
    ranges, failed = datasheet.lock_table(path)
    assert ranges == {"tt": [(25, 33.72, 35.98), (300, 23.0, 58.47)], "ss_cold": [(25, 34.87, 37.41)]}
    assert failed == [("ss_cold", 300)]


def test_lock_table_garbled_or_absent_fails(tmp_path):
    path = tmp_path / "curves.md"
    with pytest.raises(datasheet.DatasheetError, match="no "):
        datasheet.lock_table(path)
    path.write_text(LOCK_SECTION.replace("33.72 to 35.98", "33.72"))
    with pytest.raises(datasheet.DatasheetError, match="not a range"):
        datasheet.lock_table(path)
    path.write_text(LOCK_SECTION.replace("| 25 mV | 33.72 to 35.98 | 34.87 to 37.41 |", "| 25 mV | 33.72 to 35.98 |"))
    with pytest.raises(datasheet.DatasheetError, match="cells"):
        datasheet.lock_table(path)
    path.write_text("## Bit errors on the model\n")
    with pytest.raises(datasheet.DatasheetError, match="no lock-range section"):
        datasheet.lock_table(path)


def test_error_points_need_the_bit_count():
    with pytest.raises(datasheet.DatasheetError, match="bit count"):
        datasheet.error_points({"errors_51dbm": 0})
    with pytest.raises(datasheet.DatasheetError, match="errors_"):
        datasheet.error_points({"bits": 1000})


def test_offsets_keep_their_sign_and_order():
    names = ["plus20mv", "0mv", "minus20mv"]
    assert sorted(names, key=datasheet.signed_millivolts) == ["minus20mv", "0mv", "plus20mv"]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.signed_millivolts("20")


def test_the_command_names_the_run_folder_not_the_machine():
    assert datasheet.shown_folder("/work/ci-check/build/signoff/fielo") == "build/signoff/fielo"
    assert datasheet.shown_folder("build/signoff/fielo") == "build/signoff/fielo"
    assert datasheet.shown_folder("/tmp/run/fielo") == "fielo"
