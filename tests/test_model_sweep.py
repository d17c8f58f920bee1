"""Tests of the false-lock sweep's verdict (tb/model.py judge) on cycles with known endings."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))

import model as bench  # noqa: E402

PS = 1e-12


def cycles(count, refs, err):
    return {"cycles": {"count": np.array(count), "err": np.array(err) * PS},
            "refs": np.array(refs)}


def test_a_settled_run_is_a_lock():
    print("twelve cycles of N = 10 within 10 ps")
    c = cycles([10] * 12, [1] * 12, [5, -5, 3, 0, 2, 4, -3, 1, 0, 2, 3, -1])
    assert bench.judge(c, 10) == "lock"


def test_a_harmonic_is_caught_wherever_it_falls():
    for k in (2, 11):
        refs = [1] * 12
        refs[k] = 2
        c = cycles([10] * 12, refs, [0] * 12)
        assert bench.judge(c, 10).startswith("harmonic")


def test_a_wrong_count_is_a_false_lock():
    c = cycles([10] * 11 + [9], [1] * 12, [0] * 12)
    assert bench.judge(c, 10).startswith("false count")
    c = cycles([5] * 12, [1] * 12, [0] * 12)
    assert bench.judge(c, 10).startswith("false count")


def test_a_spread_of_error_is_not_settled_in_either_order():
    last = [0] * 9 + [50]
    for err in ([0, 0] + last, [0, 0] + last[::-1]):
        assert bench.judge(cycles([10] * 12, [1] * 12, err), 10) == "not settled"
    assert bench.judge(cycles([10] * 12, [1] * 12, [0] * 11 + [35]), 10) == "lock"


def test_no_or_too_few_cycles_is_no_lock():
    assert bench.judge(None, 10) == "no cycles"
    assert bench.judge({"cycles": None}, 10) == "no cycles"
    assert bench.judge(cycles([10] * 3, [1] * 3, [0] * 3), 10) == "too few cycles"
