"""Counting the logic benches' check lines."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))

import logic_checks  # noqa: E402


def case(name):
    return open(os.path.join(ROOT, "tests", "cases", name)).read()


def test_counts_passes_and_failures():
    results = logic_checks.parse(case("logic_run_ok.txt"), "logic_tb")
    assert results == [("mode_6_refused", True), ("cold_start_lock", True),
                       ("icp_0_refused", False)]


def test_failure_first_or_last_counts_the_same():
    lines = case("logic_run_ok.txt").splitlines()
    swapped = "\n".join([lines[0], lines[3], lines[2], lines[1], lines[4]])
    results = logic_checks.parse(swapped, "logic_tb")
    assert sorted(results) == sorted(logic_checks.parse(case("logic_run_ok.txt"), "logic_tb"))
    assert sum(1 for _, ok in results if not ok) == 1


@pytest.mark.parametrize("name", ["logic_run_unfinished.txt", "logic_run_garbled.txt",
                                  "logic_run_miscount.txt", "logic_run_other_bench.txt"])
def test_refuses_what_cannot_be_counted(name):
    with pytest.raises(logic_checks.BenchIncomplete):
        logic_checks.parse(case(name), "logic_tb")


def test_empty_output_is_refused():
    with pytest.raises(logic_checks.BenchIncomplete):
        logic_checks.parse("", "logic_tb")


def run_count(name):
    import logic
    return logic.count(case(name), "logic_tb", "case " + name)


def test_a_run_counts_its_failure():
    assert run_count("logic_run_ok.txt") == (3, 1)


def test_a_run_that_cannot_be_counted_gives_none():
    assert run_count("logic_run_unfinished.txt") is None


def test_figures_add_the_runs():
    assert logic_checks.figures([(96, 0), (12, 1), (9, 0)]) == ["checks = 117",
                                                                "failures = 1"]


@pytest.mark.parametrize("parts", [[(40, 3), (10, 0)], [(10, 0), (40, 3)]])
def test_figures_keep_a_failure_in_either_run(parts):
    assert logic_checks.figures(parts) == ["checks = 50", "failures = 3"]


@pytest.mark.parametrize("parts", [[], [(96, 0), None], [None, (9, 0)], [(9, -1)],
                                   [(9, "0")], [(3, 4)], [(0, 0)], [(9, True)]])
def test_figures_refuse_what_cannot_be_counted(parts):
    with pytest.raises(logic_checks.BenchIncomplete):
        logic_checks.figures(parts)
