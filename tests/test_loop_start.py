"""Tests of the loop bench's choice of open-loop cycles for its start (tb/loop.py steady)."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tb"))

import loop  # noqa: E402


def test_takes_cycles_after_two_whole_ones():
    print("steady: a skipped first cycle, then five whole ones")
    got = loop.steady([False, True, True, True, True, True])
    assert got.tolist() == [False, False, False, True, True, True]


def test_a_broken_cycle_starts_the_count_again():
    print("steady: a cycle of two reference periods in the middle")
    got = loop.steady([True, True, True, False, True, True, True])
    assert got.tolist() == [False, False, True, False, False, False, True]


def test_short_runs():
    print("steady: runs of one and two cycles give nothing")
    assert loop.steady([True]).tolist() == [False]
    assert loop.steady([True, True]).tolist() == [False, False]
    assert loop.steady(np.array([True, True, True])).tolist() == [False, False, True]


@pytest.mark.parametrize("bad", [[], [[True, True], [True, True]]])
def test_garbled_input_fails(bad):
    print(f"steady: {bad!r} must fail")
    with pytest.raises(ValueError):
        loop.steady(bad)
