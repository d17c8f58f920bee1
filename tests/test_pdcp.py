"""Detector into pump measurement"""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "tb"))

import pdcp  # noqa: E402


def measure(name):
    errors, charges = pdcp.read_points(os.path.join(CASES, name))
    return pdcp.offset_and_dead_zone(errors, charges)


# linear transfer, offset of either sign
def test_offset_plus7():
    offset, dead_zone, gain = measure("pdcp_offset_plus7.txt")
    assert offset == pytest.approx(7.0, abs=0.05)
    assert dead_zone == pytest.approx(0.0, abs=0.05)
    assert gain * 1e3 == pytest.approx(45.0, rel=0.01)


def test_offset_minus7():
    offset, dead_zone, _ = measure("pdcp_offset_minus7.txt")
    assert offset == pytest.approx(-7.0, abs=0.05)
    assert dead_zone == pytest.approx(0.0, abs=0.05)


# dead zone of 6 ps centred at -2 ps, in order and shuffled
def test_dead_zone():
    offset, dead_zone, _ = measure("pdcp_dead_zone_6.txt")
    assert dead_zone == pytest.approx(6.0, abs=0.05)
    assert offset == pytest.approx(-2.0, abs=0.05)


def test_dead_zone_shuffled():
    assert measure("pdcp_dead_zone_6_shuffled.txt") == pytest.approx(measure("pdcp_dead_zone_6.txt"))


# swapped UP and DN: the gain turns negative and the crossing is still found
def test_swapped_up_and_dn():
    offset, dead_zone, gain = measure("pdcp_swapped.txt")
    assert gain * 1e3 == pytest.approx(-45.0, rel=0.01)
    assert offset == pytest.approx(3.0, abs=0.05)
    assert dead_zone == pytest.approx(0.0, abs=0.05)


# inputs that must fail


def test_sweep_on_one_side():
    with pytest.raises(ValueError, match="two windows"):
        measure("pdcp_one_side.txt")


@pytest.mark.parametrize("name", ["pdcp_garbled.txt", "pdcp_nan.txt", "pdcp_short.txt", "pdcp_empty.txt"])
def test_bad_input(name):
    with pytest.raises(ValueError):
        pdcp.read_points(os.path.join(CASES, name))


def test_missing_file():
    with pytest.raises(OSError):
        pdcp.read_points(os.path.join(CASES, "pdcp_no_such_file.txt"))


# the script prints its figures and exits non-zero when it cannot measure
def test_script_prints_figures():
    out = subprocess.run([sys.executable, os.path.join(ROOT, "tb", "pdcp.py"),
                          os.path.join(CASES, "pdcp_offset_plus7.txt")],
                         capture_output=True, text=True, check=True).stdout
    assert "offset_ps = 7.00" in out
    assert "dead_zone_ps = 0.00" in out


def test_script_prints_negative_gain():
    run = subprocess.run([sys.executable, os.path.join(ROOT, "tb", "pdcp.py"),
                          os.path.join(CASES, "pdcp_swapped.txt")], capture_output=True, text=True, check=True)
    assert "gain_ua = -45.00" in run.stdout
    assert "offset_ps = 3.00" in run.stdout
    assert "swapped" in run.stdout


def test_script_fails_on_one_side():
    run = subprocess.run([sys.executable, os.path.join(ROOT, "tb", "pdcp.py"),
                          os.path.join(CASES, "pdcp_one_side.txt")], capture_output=True, text=True)
    assert run.returncode != 0
    assert "outside the swept errors" in run.stderr
    assert "offset_ps" not in run.stdout
