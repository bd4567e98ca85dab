"""Short tests of the leakage frame bench's deck writing and reading (benches/frame_leak.py)."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import frame_leak as fl  # noqa: E402


def test_figure_reads_one_value():
    assert fl.figure("x = 1\nframes_ok = 4\nframes_ok_x = 2\n", "frames_ok") == 4.0
    assert fl.figure("vb_op = 1.20721\n", "vb_op") == pytest.approx(1.20721)


def test_missing_doubled_or_garbled_figure_fails():
    with pytest.raises(fl.LeakError):
        fl.figure("frame_read 1 2 20 1\n", "frames_ok")
    with pytest.raises(fl.LeakError):
        fl.figure("frames_ok = 4\nframes_ok = 3\n", "frames_ok")
    with pytest.raises(fl.LeakError):
        fl.figure("frames_ok = four\n", "frames_ok")


def test_leakage_is_set_once_in_the_bench_models():
    lib = "* models\n.param ileak = 1n\n.model dleak d is={ileak}\n"
    assert ".param ileak = 0.3n" in fl.with_leakage(lib, "0.3n")
    assert "1n\n" not in fl.with_leakage(lib, "2n").split(".model")[0]
    with pytest.raises(fl.LeakError):
        fl.with_leakage("* nothing\n", "2n")
    with pytest.raises(fl.LeakError):
        fl.with_leakage(lib + lib, "2n")


def test_the_frame_decks_charges_and_control_are_taken_whole():
    deck = ("* t\niq cath in pwl(0 0 5u 0\n+ 25u 0 25.01u 1u)\nvx a 0 1\n.control\ntran 1n 1u\n"
            "wrdata f.txt v(a)\necho \"frames_ok = 4\"\n.endc\n.end\n")
    src, control = fl.frame_parts(deck)
    assert src == "iq cath in pwl(0 0 5u 0\n+ 25u 0 25.01u 1u)"
    assert control.startswith(".control") and control.endswith(".endc")
    assert "wrdata" not in control and "frames_ok" in control
    with pytest.raises(fl.LeakError):
        fl.frame_parts("* no source\n.control\n.endc\n")


def test_the_real_frame_deck_parses():
    src, control = fl.frame_parts(fl.read(os.path.join(fl.ROOT, "benches", "frame.sp")))
    assert src.startswith("iq cath in")
    assert "frames_ok" in control


def test_no_signoff_environment_fails(monkeypatch):
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(k, raising=False)
    assert fl.main() == 1


def test_frame_deck_has_the_leakage_the_fixed_threshold_and_no_unresolved_root():
    start = fl.nodesets("xdut.shp = 1.207\nxdut.xcsa.f = 0.3\nin = 0.9\nvth = 1.0\n"
                        "vdd#branch = -1e-4\nm.xdut.xa.m1#body = 0.5\nholdsrc = 0\n")
    assert start == ".nodeset v(xdut.shp)=1.207\n.nodeset v(xdut.xcsa.f)=0.3\n.nodeset v(in)=0.9"
    deck = fl.frame_deck("/h.spice", "/n.spice", "2n", 1.197, 1.207, start)
    assert ".param ileak = 2n" in deck and ".param ileak = 1n" not in deck
    assert "vthsrc vthsrc 0 1.197000" in deck
    assert ".nodeset v(xdut.shp)=1.207" in deck and ".nodeset v(trig)=0" in deck
    assert "$ROOT" not in deck and "bvts" not in deck
    assert deck.count(".control") == 1 and "frames_ok" in deck
    base = fl.baseline_deck("/h.spice", "/n.spice")
    assert ".param ileak = 1n" in base and "vb_op" in base and "d_cosim" not in base


def test_nodesets_refuse_garbled_or_missing_shp():
    with pytest.raises(fl.LeakError):
        fl.nodesets("xdut.xcsa.f = 0.3\n")
    with pytest.raises(fl.LeakError):
        fl.nodesets("xdut.shp = 1.2x\n")
    with pytest.raises(fl.LeakError):
        fl.nodesets("xdut.shp 1.2\n")


def test_the_frame_decks_clock_windows_are_taken_and_a_deck_without_a_clock_fails():
    deck = "vclk0 clksrc c1 pulse(0 1 0 2n 2n 48n 100n 3)\nvclk1 c1 0 pulse(0 1 5u 2n 2n 48n 100n 3)\nx\n"
    assert fl.clock_lines(deck).splitlines() == deck.splitlines()[:2]
    real = fl.clock_lines(fl.read(os.path.join(fl.ROOT, "benches", "frame.sp")))
    assert len(real.splitlines()) == 4
    with pytest.raises(fl.LeakError):
        fl.clock_lines("* no clock\niq cath in 0\n")
