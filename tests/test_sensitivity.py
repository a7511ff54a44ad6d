from fielo import sensitivity


def test_the_grid_runs_from_minus_45_to_minus_65_dbm_in_half_decibels():
    levels = sensitivity.grid_levels()
    assert len(levels) == 41
    assert (levels[0], levels[1], levels[-1]) == (-45.0, -45.5, -65.0)


def test_bisection_finds_the_lowest_level_that_decodes():
    for threshold in (-45.0, -51.5, -56.0, -64.5):
        runs = []

        def decodes(dbm):
            runs.append(dbm)
            return dbm >= threshold

        level, failed, order = sensitivity.bisect(decodes)
        assert (level, failed) == (threshold, threshold - 0.5)
        assert len(runs) <= 6 and -45.0 not in runs and -65.0 not in runs
        assert [dbm for dbm, _ in order] == runs


def test_a_frame_that_never_decodes_leaves_the_top_of_the_grid():
    level, failed, runs = sensitivity.bisect(lambda dbm: False)
    assert (level, failed) == (-45.0, -45.5)
    assert sensitivity.failed_figure("model", failed, runs) == {"model_failed_dbm": -45.5}
    level, failed, runs = sensitivity.bisect(lambda dbm: True)
    assert (level, failed) == (-64.5, -65.0)
    assert sensitivity.failed_figure("model", failed, runs) == {}


def test_levels_name_their_run_folders():
    assert sensitivity.level_name(-55.5) == "55p5dbm"
    assert sensitivity.level_name(-56.0) == "56dbm"


def test_the_frame_is_the_preamble_and_the_wake_code():
    assert sensitivity.frame_bits() == [1, 0, 1, 0, 1, 0, 1, 0, 0, 0, 0, 0, 1, 1, 1, 1]
