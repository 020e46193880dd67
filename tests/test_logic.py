import shutil

import pytest

from cosca import logic
from cosca.measure import MeasureError

NAMES = ["cases", "checks", "fails"]
FINISH = "rtl/tb/cosca_seq_tb.sv:320: $finish called at 140770200 (1ps)"


def printed(*lines):
    return "\n".join(list(lines) + [FINISH]) + "\n"


def test_each_count_is_read():
    text = printed("miss planes_2 at 61.25 ns: ph_c is 0, expected 1 (PLANE tick 7)",
                   "failed case planes_2: 1 mismatches", "cases = 460", "checks = 56620", "fails = 1")
    assert logic.counts(text, NAMES, "checks") == {"cases": 460, "checks": 56620, "fails": 1}


def test_a_missing_count_fails():
    with pytest.raises(MeasureError, match="fails"):
        logic.counts(printed("cases = 460", "checks = 56620"), NAMES, "checks")


@pytest.mark.parametrize("value", ["", "x", "3.5", "-1", "12 13", "nan"])
def test_a_garbled_count_fails(value):
    with pytest.raises(MeasureError, match="unreadable"):
        logic.counts(printed("cases = 460", "checks = 56620", f"fails = {value}"), NAMES, "checks")


def test_a_count_printed_twice_fails_in_either_order():
    for first, second in (("0", "4"), ("4", "0")):
        text = printed("cases = 460", "checks = 56620", f"fails = {first}", f"fails = {second}")
        with pytest.raises(MeasureError, match="twice"):
            logic.counts(text, NAMES, "checks")


def test_a_run_without_checks_fails():
    with pytest.raises(MeasureError, match="no checks"):
        logic.counts(printed("cases = 460", "checks = 0", "fails = 0"), NAMES, "checks")


def test_a_run_cut_short_fails():
    text = "cases = 460\nchecks = 56620\nfails = 0\n"
    with pytest.raises(MeasureError, match="finish"):
        logic.counts(text, NAMES, "checks")


def test_other_lines_are_left_alone():
    text = printed("miss watchdog: the bench did not finish", "checks of every tick", "cases = 3", "checks = 9",
                   "fails = 0")
    assert logic.counts(text, NAMES, "checks")["fails"] == 0


def test_a_bench_that_does_not_compile_fails(tmp_path):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    with pytest.raises(MeasureError, match="iverilog failed"):
        logic.run("reset", tmp_path / "run", root=tmp_path)
