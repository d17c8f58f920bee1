"""Tests of the ring-frequency count in tb/line.sp and tb/duty.sp, run in ngspice on known signals."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def count_block(deck, first, last):
    """The deck's own lines from `first` up to the line holding `last`, dedented."""
    lines = (ROOT / deck).read_text().splitlines()
    start = next((i for i, line in enumerate(lines) if line.strip().startswith(first)), None)
    assert start is not None, f"{deck}: no line starting {first!r}"
    stop = next((i for i in range(start, len(lines)) if last in lines[i]), None)
    assert stop is not None, f"{deck}: no {last!r} after {first!r}"
    block = [line.strip() for line in lines[start:stop]]
    assert any("tt0" in line for line in block), f"{deck}: the count no longer interpolates"
    return "\n".join(block)


def run_count(tmp_path, source, block, tstop="30n", step="20p"):
    """Run the block after a transient of T from `source` on a 1.2 V vreg; return f in MHz."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH: this test needs it"
    (tmp_path / "count.sp").write_text(
        "* ring count on a known signal\n"
        f"Vt t 0 {source}\n"
        "Rt t 0 1k\n"
        "Vreg vreg 0 1.2\n"
        "Rreg vreg 0 1k\n"
        "Vctrl vctrl 0 1\n"
        "Rctrl vctrl 0 1k\n"
        ".control\n"
        "set pstop = 20n\n"
        f"tran {step} {tstop} 0 {step}\n"
        f"{block}\n"
        "echo \"count_f_mhz = $&fi\"\n"
        ".endc\n"
        ".end\n")
    run = subprocess.run([ngspice, "-b", "count.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    found = re.findall(r"^count_f_mhz = (\S+)$", run.stdout, re.M)
    assert len(found) == 1, run.stdout
    return float(found[0])


LINE = ("tb/line.sp", "let vh = v(vreg)", "meas tran vrm avg v(vreg) from=$&t0")
DUTY = ("tb/duty.sp", "let vh = v(vreg)", 'set f_s = "$&fi"')


@pytest.mark.parametrize("deck", [LINE, DUTY], ids=["line", "duty"])
@pytest.mark.parametrize("f_mhz", [404.9, 731.3])
def test_count_sine(tmp_path, deck, f_mhz):
    # A sine about vreg/2: read at the 20 ps grid's points alone it came 0.01-0.04 % low.
    f = run_count(tmp_path, f"sin(0.6 0.6 {f_mhz}e6)", count_block(*deck))
    assert f == pytest.approx(f_mhz, rel=2e-5)


@pytest.mark.parametrize("deck", [LINE, DUTY], ids=["line", "duty"])
def test_count_unequal_edges(tmp_path, deck):
    # 250 MHz, slow rise and fast fall, high 1.3 ns: only rising crossings count.
    source = "pulse(0 1.2 0.37n 300p 60p 1.3n 4n)"
    assert run_count(tmp_path, source, count_block(*deck), tstop="40n") == pytest.approx(250, rel=1e-4)


@pytest.mark.parametrize("deck", [LINE, DUTY], ids=["line", "duty"])
def test_count_stopped_ring_reads_zero(tmp_path, deck):
    # Two rising crossings after the start are too few: the ring reads as stopped.
    source = "pulse(0 1.2 9n 50p 50p 5n 12n)"
    assert run_count(tmp_path, source, count_block(*deck), tstop="30n") == 0


def test_count_block_missing(tmp_path):
    with pytest.raises(AssertionError, match="no line starting"):
        count_block("tb/line.sp", "let nothing_like_this", "set fi_s")
