import math
from pathlib import Path

import numpy as np
import pytest

from fielo import bench, falsewake, measure, model


def test_trim_defines_take_the_code_bit_by_bit():
    assert model.trim_defines(10) == {"TRIM0": "0", "TRIM1": "1", "TRIM2": "0", "TRIM3": "1"}
    assert model.trim_defines(0) == {f"TRIM{bit}": "0" for bit in range(4)}


def test_model_card_lists_every_parameter():
    text = model.card({"cp_gain": 9.1e-6, "vco_k1": 8.7e7})
    assert text.splitlines() == [".model fielo fielo_bb", "+ cp_gain=9.1e-06", "+ vco_k1=87000000"]


def test_need_names_what_a_deck_left_out():
    assert model.need({"a": 1.0, "b": 2.0}, ["b", "a"], "deck") == [2.0, 1.0]
    with pytest.raises(measure.MeasureError, match="deck printed no c"):
        model.need({"a": 1.0}, ["a", "c"], "deck")


def test_chirp_lines_drive_the_model_deck():
    lines = model.chirp_lines([(0.1, 19e6, 38e6 / 2.4e-6, 2.7e-6)]).splitlines()
    assert lines == ["alterparam amp=0.1", "alterparam fstart=1.9e+07", "alterparam rate=1.58333e+13", "reset",
                     "tran 0.2n 2.7e-06", 'echo "chirp_point 0 0.1"', "wrdata model_ilro_0 v(out)"]
    deck = (Path(__file__).resolve().parent.parent / "benches" / "model_ilro.sp").read_text()
    assert "@CHIRPS@" in deck and "@CHIRP_START@" not in deck


CASES = Path(__file__).resolve().parent / "cases" / "squelch"
SQUELCH = {"trip_mv": 60, "release_mv": 45, "idle_peak_mv": 12, "noise_rms_mv": 5, "env_pole_mhz": 1.6}


class StandIn:
    """A corner whose squelch bench prints what a stand-in log holds."""

    def __init__(self, log):
        self.log = CASES / log

    def run(self, name, defines=None, folder=None):
        assert name == "squelch"
        return bench.figures(self.log.read_text())


def test_squelch_figures_come_from_its_bench():
    assert model.squelch(StandIn("squelch.log")) == {"trip_mv": 60, "release_mv": 45, "idle_peak_mv": 12,
                                                     "noise_rms_mv": 5, "env_pole_mhz": 1.6}


def test_a_squelch_bench_that_misses_a_figure_fails():
    with pytest.raises(measure.MeasureError, match="noise_rms_mv"):
        model.squelch(StandIn("squelch_short.log"))
    with pytest.raises(bench.BenchError):
        model.squelch(StandIn("squelch_garbled.log"))


def test_carrier_trips_high_and_releases_low():
    amplitudes = [0, 50, 61, 50, 46, 44, 50, 61, 0]
    assert list(model.carrier(amplitudes, 60, 45)) == [0, 0, 1, 1, 1, 0, 0, 1, 0]
    assert list(model.carrier([70, 50, 50], 60, 60)) == [1, 0, 0]
    with pytest.raises(measure.MeasureError):
        model.carrier(amplitudes, 45, 60)


def test_idle_stimulus_stops_the_tone_after_the_lead():
    defines = model.idle_defines(6.0, 39.5e6, 1e-3)
    points = defines["AMP"][len("PWL("):-1].split()
    assert len(points) == 6 and float(points[-1]) == 0
    assert float(defines["STOP"]) == pytest.approx(model.IDLE_LEAD + 1e-3)
    assert defines["FREQ"].split()[-1] == "39.5"
    defines = model.idle_defines(6.0, 39.5e6, 1e-3, (1, 0))
    points = defines["AMP"][len("PWL("):-1].split()
    assert len(points) == 10 and float(points[-1]) > 0
    assert float(defines["STOP"]) == pytest.approx(model.IDLE_LEAD + 1e-3 + 4e-6)
    assert defines["FREQ"].split()[-1] == "30"


def test_idle_chains_sweep_the_offset_and_the_ripple():
    differences = np.tile([-0.002, 0.001, 0.003, -0.001], 50)
    ripple = np.array([-0.001, 0.0, 0.004])
    chains = model.idle_chains(differences, ripple)
    plain = [offset for offset, mixed, _ in chains if not mixed]
    mixed = [offset for offset, mixed, _ in chains if mixed]
    assert plain[0] == pytest.approx(-0.016) and plain[-1] == pytest.approx(0.019)
    assert mixed[0] == pytest.approx(-0.015) and mixed[-1] == pytest.approx(0.015)
    assert np.diff(plain) == pytest.approx(model.OFFSET_STEP)
    by_offset = {round(offset * 1e4): chain for offset, flag, chain in chains if not flag}
    assert by_offset[0] == pytest.approx((0.5, 0.5, 0.5), abs=0.01)
    assert by_offset[-15].ones == pytest.approx(0.25)
    with pytest.raises(measure.MeasureError):
        model.idle_chains(differences, [])


def test_false_wakes_take_each_setting_at_its_own_worst_point():
    coin, biased = falsewake.Chain(0.5, 0.5, 0.5), falsewake.Chain(0.3, 0.3, 0.3)
    figures = model.false_wakes([(0.0, False, coin), (0.001, True, biased)],
                                SQUELCH)
    passing = 2.8665e-7
    assert figures["sq_pass_per_decision"] == pytest.approx(passing, rel=1e-4)
    assert figures["sq_margin_sigma"] == pytest.approx(6.6)

    # the biased chain: 1010, then 0 and 0000000 with at most one 1
    match = 0.3 ** 2 * 0.7 ** 2 * 0.7 * (0.7 ** 7 + 7 * 0.3 * 0.7 ** 6)
    assert (figures["fw_worst_offset_mv"], figures["fw_worst_ripple_mixed"], figures["fw_worst_word"]) == (1, 1, 0)
    assert figures["fw_worst_match"] == pytest.approx(match)
    expected = 500_000 * 86_400 * passing ** 12 * match
    assert figures["false_wakes_day_worst_log10"] == pytest.approx(math.log10(expected), abs=1e-4)
    assert float(figures["false_wakes_day_worst"]) == pytest.approx(expected, rel=1e-3)

    assert (figures["fw_default_offset_mv"], figures["fw_default_word"]) == (0, 15)
    assert figures["fw_default_match"] == pytest.approx(2 ** -14)
    expected = 500_000 * 86_400 * passing ** 14 * 2 ** -14
    assert float(figures["false_wakes_day_default"]) == pytest.approx(expected, rel=1e-3)
    assert figures["false_wakes_day_squelch_log10"] == pytest.approx(math.log10(500_000 * 86_400 * passing ** 12),
                                                                     abs=1e-4)


def test_false_wakes_need_decisions_of_both_levels():
    never = falsewake.Chain(0.0, 1.0, 0.0)
    with pytest.raises(measure.MeasureError):
        model.false_wakes([(0.0, False, never)], SQUELCH)


def test_false_wakes_need_a_squelch_that_forgets_within_a_bit():
    coin = falsewake.Chain(0.5, 0.5, 0.5)
    assert model.false_wakes([(0.0, False, coin)], SQUELCH)["sq_decision_corr"] == pytest.approx(math.exp(-20.1),
                                                                                                 rel=1e-2)
    with pytest.raises(measure.MeasureError, match="not independent"):
        model.false_wakes([(0.0, False, coin)], dict(SQUELCH, env_pole_mhz=0.5))


def test_report_prints_written_out_figures_and_refuses_broken_ones(capsys):
    assert model.report("model", lambda corner: {"a": 1.5, "b": "2.50000e-400"}, None) == 0
    assert capsys.readouterr().out.splitlines() == ["a = 1.5", "b = 2.50000e-400"]
    for broken in ("nan", "two", float("inf")):
        assert model.report("model", lambda corner: {"a": 1.5, "b": broken}, None) == 1
        assert capsys.readouterr().out == ""
