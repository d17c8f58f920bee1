# Crossed-corner runner: reading signoff sim's output

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tb"))

import crossings  # noqa: E402

OUTPUT = """pdcp sf: offset_ps=-12.5, dead_zone_ps=0.4
row detector_offset, met on the schematic: -12.5 ps (at least -15, at most 15) at sf
row dead_zone, not met: 6.1 ps (at most 5) at sf
Not a sign-off."""


def test_rows_and_figures():
    rows, figures = crossings.parse(OUTPUT, "pdcp", "sf")
    assert rows == [("detector_offset", "met", "on the schematic: -12.5 ps (at least -15, at most 15) at sf"),
                    ("dead_zone", "not met", "6.1 ps (at most 5) at sf")]
    assert figures == "offset_ps=-12.5, dead_zone_ps=0.4"


def test_other_corner_not_taken():
    _, figures = crossings.parse(OUTPUT.replace("pdcp sf:", "pdcp fs:"), "pdcp", "sf")
    assert figures is None


def test_garbled_output_fails():
    with pytest.raises(crossings.NoResult):
        crossings.parse("Traceback (most recent call last):\n  boom", "pdcp", "sf")
    with pytest.raises(crossings.NoResult):
        crossings.parse("", "bias", "ss_cold")


def test_every_corner_has_its_benches():
    todo = crossings.runs()
    assert len(todo) == (len(crossings.CORNERS) * len(crossings.BLOCK_BENCHES)
                         + len(crossings.ENDS_BENCHES) * len(crossings.ENDS_CORNERS))
    assert ("line", "sf") in todo and ("line", "ss_cold") not in todo
    assert ("refpath", "fs") in todo and ("refpath", "ss_cold") not in todo
    assert set(crossings.CORNER_AT) == set(crossings.ENDS_CORNERS)


def test_saved_run_keeps_its_exit(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", str(tmp_path))
    folder = tmp_path / crossings.OUT / "pdcp-sf"
    folder.mkdir(parents=True)
    (folder / "sim.log").write_text(OUTPUT + "\nexit 1\n")
    bench, corner, code, rows, figures = crossings.saved("pdcp", "sf")
    assert (bench, corner, code) == ("pdcp", "sf", 1)
    assert [r[1] for r in rows] == ["met", "not met"]
    (folder / "sim.log").write_text("SIGNOFF ERROR: at.temp takes numbers\nexit 2\n")
    assert crossings.saved("pdcp", "sf")[2:] == (2, [], "no result (exit 2): pdcp at sf: no row and no figure in the output")
