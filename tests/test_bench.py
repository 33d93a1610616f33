"""The command benches' shared runs and the trim bench's decks of several codes."""
import re

from onaquad import bench

DIVIDER = """{title}
* {comment}
.include {values}
v1 a 0 dc 1
r1 a b {{rtop}}
r2 b 0 1k
.control
op
let vb = v(b)
wrdata divider.dat vb
wrdata extra.dat vb
.endc
.end
"""


def divider(tmp_path, title="divider", comment="", rtop="1k", name="values.sp"):
    values = tmp_path / name
    values.write_text(f"* values\n.param rtop={rtop}\n")
    return DIVIDER.format(title=title, comment=comment, values=values)


def test_key_ignores_title_and_comments_and_reads_includes(tmp_path):
    one = divider(tmp_path, title="first", comment="ss_cold", name="a.sp")
    two = divider(tmp_path, title="second", comment="ss_hot", name="b.sp")
    other = divider(tmp_path, rtop="2k", name="c.sp")
    assert bench.deck_key(one) == bench.deck_key(two)
    assert bench.deck_key(one) != bench.deck_key(other)


def test_same_deck_runs_once_within_a_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "spec" / "bench" / "tt"))
    deck = divider(tmp_path)
    bench.run_deck(tmp_path / "first", deck, ["divider.dat"])
    bench.run_deck(tmp_path / "second", divider(tmp_path, title="again", comment="another corner"),
                   ["divider.dat"])
    assert not (tmp_path / "first" / "same_deck").exists()
    assert "first" in (tmp_path / "second" / "same_deck").read_text()
    assert (tmp_path / "second" / "divider.dat").read_text() == (tmp_path / "first" / "divider.dat").read_text()
    # a file that the caller did not name comes too
    assert (tmp_path / "second" / "extra.dat").is_file()
    # another value in an included file is another deck
    bench.run_deck(tmp_path / "third", divider(tmp_path, rtop="3k", name="other.sp"), ["divider.dat"])
    assert not (tmp_path / "third" / "same_deck").exists()
    assert (tmp_path / "third" / "divider.dat").read_text() != (tmp_path / "first" / "divider.dat").read_text()


def test_outside_signoff_nothing_is_shared(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.shared_folder() is None


def test_batch_deck_sets_every_code_before_its_transient(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    codes = [(0, 0), (31, 0), (0, -5)]
    deck = bench.batch_deck(codes, rf_hz=bench.TRIM_RF_HZ, stop=bench.TRIM_STOP)
    control = deck[deck.index(".control"):]
    runs = control.split("tran ")[1:]
    assert len(runs) == len(codes)
    # the alters before each tran set that code's twelve pins, the wrdata after it names the code
    blocks = re.split(r"^tran .*$", control, flags=re.MULTILINE)
    for (phase, gain), before, after in zip(codes, blocks, blocks[1:]):
        levels = dict(re.findall(r"^alter v(\w+) dc = (\S+)$", before, flags=re.MULTILINE))
        expected = dict(zip(bench.CODE_NODES, (f"{level:g}" for level in bench.code_levels(phase, gain, 1.8))))
        assert levels == expected
        assert f"wrdata {bench.code_file(phase, gain)} " in after
    assert re.search(r"^xdut .* gain_s gain4 gain3 gain2 gain1 gain0 phase_s phase4 phase3 phase2 phase1 phase0 0 ",
                     deck, flags=re.MULTILINE)
