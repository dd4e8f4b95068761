"""Tests of the logic bench's reading (benches/logic.py): case lines and totals of a run."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import logic  # noqa: E402

CASES = os.path.join(HERE, "cases", "logic")
EXPECTED = logic.CASES[0]


def lines_of(name):
    with open(os.path.join(CASES, name)) as f:
        return f.readlines()


def test_a_passing_run_reads_zero():
    assert logic.read_log(lines_of("pass.txt"), EXPECTED) == (0, 0)


def test_a_planted_fault_reads_its_failures():
    # 185 failed checks in the function cases, 10 of the 11 reset cases failed
    assert logic.read_log(lines_of("three_periods_discarded.txt"), EXPECTED) == (185, 10)


def test_the_hysteresis_fault_reads_its_failures():
    # 7 failed checks in three hot cases, no reset case failed
    assert logic.read_log(lines_of("hot_release_wrong_side.txt"), EXPECTED) == (7, 0)


def test_every_window_case_is_expected():
    # both phases, both sides, inside and outside, at N = 4 and 64
    windows = [c for c in EXPECTED if c.startswith("window_n")]
    assert len(windows) == 16 and len(set(windows)) == 16
    assert all(" " not in c for c in EXPECTED)


def test_reset_and_function_failures_are_kept_apart():
    lines = [f"case {c} pass\n" for c in EXPECTED]
    lines[EXPECTED.index("navg3")] = "case navg3 FAIL checks 2\n"
    lines[EXPECTED.index("reset_random_flops_seed2")] = "case reset_random_flops_seed2 FAIL checks 3\n"
    assert logic.read_log(lines + ["failed_checks 2\n", "failed_reset_cases 1\n"], EXPECTED) == (2, 1)
    lines = [f"case {c} pass\n" for c in EXPECTED]
    lines[EXPECTED.index("reset_random_flops_seed2")] = "case reset_random_flops_seed2 FAIL checks 2\n"
    lines[EXPECTED.index("navg3")] = "case navg3 FAIL checks 3\n"
    assert logic.read_log(lines + ["failed_checks 3\n", "failed_reset_cases 1\n"], EXPECTED) == (3, 1)


def test_a_missing_case_fails():
    lines = [ln for ln in lines_of("pass.txt") if not ln.startswith("case osc_stuck ")]
    with pytest.raises(logic.BenchError, match="osc_stuck"):
        logic.read_log(lines, EXPECTED)


def test_cases_out_of_order_fail():
    lines = lines_of("pass.txt")
    i = next(k for k, ln in enumerate(lines) if ln.startswith("case navg0 "))
    j = next(k for k, ln in enumerate(lines) if ln.startswith("case navg1 "))
    lines[i], lines[j] = lines[j], lines[i]
    with pytest.raises(logic.BenchError):
        logic.read_log(lines, EXPECTED)


def test_a_missing_total_fails():
    lines = [ln for ln in lines_of("pass.txt") if not ln.startswith("failed_reset_cases")]
    with pytest.raises(logic.BenchError, match="failed_reset_cases"):
        logic.read_log(lines, EXPECTED)


def test_a_garbled_case_line_fails():
    lines = [ln.replace("case navg2 pass", "case navg2 FAIL checks x") for ln in lines_of("pass.txt")]
    with pytest.raises(logic.BenchError, match="garbled"):
        logic.read_log(lines, EXPECTED)


def test_totals_that_disagree_with_the_cases_fail():
    lines = [ln.replace("failed_checks 0", "failed_checks 1") for ln in lines_of("pass.txt")]
    with pytest.raises(logic.BenchError, match="disagree"):
        logic.read_log(lines, EXPECTED)


def test_an_empty_run_fails():
    with pytest.raises(logic.BenchError):
        logic.read_log([], EXPECTED)
