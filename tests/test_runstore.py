# Store of finished fit runs
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "model"))

import runstore  # noqa: E402


def bench(tmp_path, name, cells="R1 a b 1\n", vctrl="1.200"):
    """A work folder as a fit makes it: an included netlist and a deck one folder below."""
    work = tmp_path / name
    (work / "ring").mkdir(parents=True)
    (work / "cells.spice").write_text(cells)
    deck = work / "ring" / "ring.sp"
    deck.write_text(f"* ring\n.include {work}/cells.spice\nVvc vctrl 0 {vctrl}\n.control\n"
                    f"tran 1p 1n\nwrdata {work}/ring/ring.txt v(fb)\n"
                    f"print v(x) > {work}/ring/x.txt\nquit\n.endc\n.end\n")
    return work, str(deck)


def fake_run(work, text, calls):
    def runner():
        calls.append(str(work))
        (work / "ring" / "ring.txt").write_text(text)
        (work / "ring" / "x.txt").write_text("x " + text)
        (work / "ring" / "ring.log").write_text("log " + text)
        return "log " + text
    return runner


@pytest.fixture
def store(tmp_path, monkeypatch):
    monkeypatch.setenv("REDMUL_RUN_STORE", str(tmp_path / "store"))
    return tmp_path / "store"


def test_same_deck_in_two_folders_has_one_key(tmp_path):
    a, deck_a = bench(tmp_path, "a")
    b, deck_b = bench(tmp_path, "b")
    ka, out_a = runstore.key(deck_a, [a])
    kb, out_b = runstore.key(deck_b, [b])
    assert ka == kb
    assert out_a == [f"{a}/ring/ring.txt", f"{a}/ring/x.txt"]
    assert out_b == [f"{b}/ring/ring.txt", f"{b}/ring/x.txt"]


def test_an_input_counts_by_content_not_by_folder(tmp_path):
    # the loop bench's fit includes the run folder's cells from one folder further up
    a, deck_a = bench(tmp_path, "a")
    b, deck_b = bench(tmp_path, "b")
    (b / "run").mkdir()
    (b / "cells.spice").rename(b / "run" / "cells.spice")
    text = open(deck_b).read().replace(f"{b}/cells.spice", f"{b}/run/cells.spice")
    open(deck_b, "w").write(text)
    assert runstore.key(deck_a, [a])[0] == runstore.key(deck_b, [b])[0]


def test_included_content_and_deck_change_the_key(tmp_path):
    a, deck_a = bench(tmp_path, "a")
    b, deck_b = bench(tmp_path, "b", cells="R1 a b 2\n")
    c, deck_c = bench(tmp_path, "c", vctrl="1.100")
    ka = runstore.key(deck_a, [a])[0]
    assert runstore.key(deck_b, [b])[0] != ka
    assert runstore.key(deck_c, [c])[0] != ka


def test_second_run_copies_the_first(tmp_path, store):
    a, deck_a = bench(tmp_path, "a")
    b, deck_b = bench(tmp_path, "b")
    calls = []
    said = []
    text_a = runstore.run(deck_a, str(a / "ring" / "ring.log"), fake_run(a, "first", calls),
                          [a], say=said.append)
    text_b = runstore.run(deck_b, str(b / "ring" / "ring.log"), fake_run(b, "second", calls),
                          [b], say=said.append)
    assert calls == [str(a)]
    assert text_a == text_b == "log first"
    assert (b / "ring" / "ring.txt").read_text() == "first"
    assert (b / "ring" / "x.txt").read_text() == "x first"
    assert len(said) == 1 and str(a / "ring") in said[0]


def test_a_changed_input_runs_again(tmp_path, store):
    a, deck_a = bench(tmp_path, "a")
    b, deck_b = bench(tmp_path, "b", cells="R1 a b 2\n")
    calls = []
    runstore.run(deck_a, str(a / "ring" / "ring.log"), fake_run(a, "first", calls), [a])
    runstore.run(deck_b, str(b / "ring" / "ring.log"), fake_run(b, "second", calls), [b])
    assert calls == [str(a), str(b)]
    assert (b / "ring" / "ring.txt").read_text() == "second"


def test_a_failed_run_keeps_nothing(tmp_path, store):
    a, deck_a = bench(tmp_path, "a")
    b, deck_b = bench(tmp_path, "b")

    def broken():
        raise RuntimeError("ngspice exited 1")
    with pytest.raises(RuntimeError):
        runstore.run(deck_a, str(a / "ring" / "ring.log"), broken, [a])
    calls = []
    runstore.run(deck_b, str(b / "ring" / "ring.log"), fake_run(b, "second", calls), [b])
    assert calls == [str(b)]


def test_missing_input_and_stray_output_fail(tmp_path):
    a, deck_a = bench(tmp_path, "a")
    (a / "cells.spice").unlink()
    with pytest.raises(runstore.StoreError, match="does not exist"):
        runstore.key(deck_a, [a])
    b, deck_b = bench(tmp_path, "b")
    with open(deck_b, "a") as f:
        f.write("wrdata /elsewhere/out.txt v(fb)\n")
    with pytest.raises(runstore.StoreError, match="outside"):
        runstore.key(deck_b, [b])
    c, deck_c = bench(tmp_path, "c")
    with open(deck_c, "a") as f:
        f.write("wrdata out.txt v(fb)\n")
    with pytest.raises(runstore.StoreError, match="absolute"):
        runstore.key(deck_c, [c])


def test_comment_lines_do_not_change_the_key(tmp_path):
    a, deck_a = bench(tmp_path, "a", cells="* The cells of bench model\nR1 a b 1\n")
    b, deck_b = bench(tmp_path, "b", cells="* The cells of bench model_bw\nR1 a b 1\n")
    c, deck_c = bench(tmp_path, "c", cells="* The cells of bench model\nR1 a b 2\n")
    ka = runstore.key(deck_a, [a])[0]
    assert runstore.key(deck_b, [b])[0] == ka
    assert runstore.key(deck_c, [c])[0] != ka
