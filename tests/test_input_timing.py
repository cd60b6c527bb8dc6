"""Input setup and hold search"""

import pytest

from pharam import input_timing
from pharam.input_timing import (GROUPS, TESTS, SearchError, bisect, figures, judge, parse, read_logs,
                                 rewrite, table)

PIN_SHIFT = 20e-12   # data pin 50% point ahead of the clock pin's, as the buffers leave it


def synthetic_run(thresholds):
    """A bench whose every key passes at or above its threshold offset."""
    calls = []

    def run(offsets):
        calls.append(dict(offsets))
        return {key: (offset >= thresholds[key], (offset + PIN_SHIFT) * 1e9)
                for key, offset in offsets.items()}
    return run, calls


def log_text(values, failed=0):
    lines = []
    for group, pins in GROUPS.items():
        for pin in pins:
            lines.append(f"{pin} cq_rise_ns = 0.68")
            lines.append(f"{pin} cq_fall_ns = 0.67")
            for test in TESTS:
                offset, ok = values.get((pin, test), (0.2, 1))
                lines.append(f"{pin} {test}_ns = {offset}")
                lines.append(f"{pin} {test}_ok = {ok}")
    lines.append(f"failed_measures = {failed}")
    return "\n".join(lines) + "\n"


def test_bisect_finds_each_edge_within_10_ps():
    thresholds = {("a", "setup_rise"): 0.123e-9, ("a", "hold_fall"): -0.205e-9, ("ce", "setup_fall"): 0.41e-9}
    run, calls = synthetic_run(thresholds)
    answer, upper = bisect(run, list(thresholds))
    assert len(calls) == 1 + input_timing.STEPS
    for key, threshold in thresholds.items():
        expected = (threshold + PIN_SHIFT) * 1e9
        assert expected <= answer[key] <= expected + 0.0101
        assert upper[key] >= threshold


def test_bisect_fails_when_the_upper_end_fails():
    run, _ = synthetic_run({("d", "hold_rise"): 0.9e-9})
    with pytest.raises(SearchError, match="upper end"):
        bisect(run, [("d", "hold_rise")])


def test_bisect_fails_when_the_lower_end_passes():
    run, _ = synthetic_run({("we", "setup_rise"): -0.9e-9})
    with pytest.raises(SearchError, match="lower end"):
        bisect(run, [("we", "setup_rise")])


def test_parse_and_judge_take_the_worst_bit():
    text = log_text({("a2", "setup_rise"): (0.31, 1), ("d7", "hold_fall"): (0.12, 0)})
    result = judge(parse(text))
    assert result["a", "setup_rise"] == (True, pytest.approx(0.31))
    assert result["d", "hold_fall"][0] is False
    assert result["we", "hold_rise"] == (True, pytest.approx(0.2))


def test_parse_fails_on_failed_measures():
    with pytest.raises(SearchError, match="measures failed"):
        parse(log_text({}, failed=2))


def test_parse_fails_on_a_missing_figure():
    text = log_text({}).replace("ce hold_fall_ok = 1\n", "")
    with pytest.raises(SearchError, match="missing"):
        parse(text)


def test_parse_fails_on_a_garbled_figure():
    text = log_text({}).replace("we setup_rise_ns = 0.2", "we setup_rise_ns = nan0.2x")
    with pytest.raises(SearchError, match="unreadable"):
        parse(text)


def test_parse_fails_without_the_measure_count():
    with pytest.raises(SearchError, match="failed_measures"):
        parse(log_text({}).replace("failed_measures = 0\n", ""))


def test_judge_fails_on_a_flag_that_is_not_boolean():
    with pytest.raises(SearchError, match="0 or 1"):
        judge(parse(log_text({("we", "setup_fall"): (0.2, 0.5)})))


def test_figures_take_the_worse_edge():
    answer = {(group, test): 0.1 for group in GROUPS for test in TESTS}
    answer["d", "setup_fall"] = 0.25
    answer["ce", "hold_rise"] = -0.05
    answer["ce", "hold_fall"] = -0.02
    lines = figures(answer, {group: 0.7 for group in GROUPS})
    assert lines["setup_d_ns"] == 0.25
    assert lines["hold_ce_ns"] == -0.02


def test_rewrite_sets_offsets_and_swaps_includes():
    deck = "* title\n.include $ROOT/cells/pharam_ctrl.sp\n.param setup_rise_a=1n hold_fall_a=1n period=5n\nR1 a 0 1k\n"
    text = rewrite(deck, "/h/header.spice", "/h/cells.spice", {"setup_rise_a": 1.5e-10, "hold_fall_a": -2e-11})
    lines = text.splitlines()
    assert lines[:3] == ["* title", ".include /h/header.spice", ".include /h/cells.spice"]
    assert "$ROOT" not in text
    assert ".param setup_rise_a=1.5000e-10 hold_fall_a=-2.0000e-11 period=5n" in lines


def test_rewrite_fails_on_an_unknown_parameter():
    with pytest.raises(SearchError, match="no parameter"):
        rewrite("* title\n.param setup_rise_a=1n\n", "h", "n", {"setup_rise_d": 1e-10})


def test_the_deck_has_every_parameter():
    offsets = {input_timing.parameter((group, test)): 1e-10 for group in GROUPS for test in TESTS}
    text = rewrite(input_timing.DECK.read_text(), "h", "n", offsets)
    assert text.startswith("* pharam input setup and hold\n")


def test_table_reads_the_command_logs(tmp_path):
    folder = tmp_path / "spec" / "input_timing" / "ss_temp_-40.0_vdd_0.95"
    folder.mkdir(parents=True)
    lines = ["vdd_v = 0.950", "temp_c = -40.0"]
    lines += [f"{kind}_{group}_ns = 0.1{index}" for index, group in enumerate(GROUPS) for kind in ("setup", "hold")]
    (folder / "command.log").write_text("running\n" + "\n".join(lines) + "\n")
    text = table(read_logs([tmp_path]))
    assert "| ss | 0.95 | -40 | 0.100 | 0.100 | 0.110 | 0.110 |" in text


def test_table_fails_on_a_missing_figure(tmp_path):
    folder = tmp_path / "spec" / "input_timing" / "ff_temp_125.0"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("vdd_v = 1.32\ntemp_c = 125\nsetup_a_ns = 0.1\n")
    with pytest.raises(SearchError, match="no hold_a_ns"):
        table(read_logs([tmp_path]))


def test_table_fails_with_no_runs(tmp_path):
    with pytest.raises(SearchError, match="no search results"):
        table(read_logs([tmp_path]))
