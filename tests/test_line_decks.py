"""Tests of the drawn line benches' frequency measure (tb/line_alone.sp, tb/line_top.sp).

Each deck's own .control block runs in ngspice on a synthetic T of known frequency, in place of the
ring, so the figure it prints can be checked against the answer.
"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = ["tb/line_alone.sp", "tb/line_top.sp"]

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def control_block(deck):
    text = (ROOT / deck).read_text()
    match = re.search(r"^\.control\n(.*?)^\.endc", text, re.S | re.M)
    assert match, f"{deck} has no .control block"
    return match.group(1)


def run(deck, tmp_path, source, vreg=1.2):
    """Run the deck's measure on T driven by `source`; returns (exit code, printed figures)."""
    netlist = "\n".join([
        "synthetic ring output for the line bench measure",
        f"Vreg vreg 0 {vreg}",
        f"Vt t 0 {source}",
        ".option method=trap",
        ".control",
        control_block(deck),
        ".endc",
        ".end",
        "",
    ])
    path = tmp_path / "deck.sp"
    path.write_text(netlist)
    proc = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path,
                          timeout=120)
    figures = dict(re.findall(r"^(\w+) = ([-\d.eE+]+)\s*$", proc.stdout, re.M))
    return proc.returncode, {k: float(v) for k, v in figures.items()}, proc.stdout


@pytest.mark.parametrize("deck", DECKS)
@pytest.mark.parametrize("mhz", [400.0, 800.0])
def test_known_frequency(deck, tmp_path, mhz):
    period = 1e3 / mhz  # ns
    code, figures, out = run(deck, tmp_path,
                             f"pulse(0 1.2 0.2n 30p 30p {period / 2 - 0.03:.4f}n {period:.4f}n)")
    assert code == 0, out
    assert figures["f_top_mhz"] == pytest.approx(mhz, rel=0.01)


@pytest.mark.parametrize("deck", DECKS)
def test_stopped_ring_fails(deck, tmp_path):
    code, figures, out = run(deck, tmp_path, "dc 0.3")
    assert code != 0
    assert "f_top_mhz" not in figures
    assert "ring stopped" in out
