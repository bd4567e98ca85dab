"""Short tests of the re-arm bench's judging and reading (benches/rearm.py)."""
import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import rearm  # noqa: E402


def fig(reads, first, second, trig=0.3):
    return {"reads": reads, "read1_mv": first, "read2_mv": second, "trig5_us": trig}


def test_a_small_charge_not_read_passes_when_the_large_one_was():
    assert rearm.judge(fig(1, 395.0, -1000.0))
    assert rearm.judge(fig(1, 330.0, -1000.0))      # 17.5 % low: inside 20 %


def test_the_small_charge_read_within_twenty_percent_passes_both_ways():
    assert rearm.judge(fig(2, 400.0, 50.0))
    assert rearm.judge(fig(2, 400.0, 59.5))
    assert rearm.judge(fig(2, 400.0, 40.5))
    assert not rearm.judge(fig(2, 400.0, 60.5))     # held on the detector's gap: too large
    assert not rearm.judge(fig(2, 400.0, 39.5))     # too small
    assert not rearm.judge(fig(2, 400.0, 100.0))    # twice the charge: the E3 failure


def test_the_large_charge_must_have_been_read():
    assert not rearm.judge(fig(0, -1000.0, -1000.0))
    assert not rearm.judge(fig(1, 200.0, -1000.0))  # half: not the 40 fC
    assert not rearm.judge(fig(1, 481.0, -1000.0))


def test_a_third_reading_fails():
    assert not rearm.judge(fig(3, 400.0, 50.0))


def test_reads_that_are_not_a_count_fail():
    with pytest.raises(rearm.RearmError):
        rearm.judge(fig(1.5, 400.0, -1000.0))
    with pytest.raises(rearm.RearmError):
        rearm.judge(fig(-1, 400.0, -1000.0))


LOG = """Circuit: * rearm
reads = 2
read1_mv = 3.961234e+02
read2_mv = 5.123000e+01
trig5_us = 3.2e-01
"""


def test_parse_reads_each_figure():
    f = rearm.parse(LOG)
    assert f == {"reads": 2.0, "read1_mv": 396.1234, "read2_mv": 51.23, "trig5_us": 0.32}


def test_parse_fails_on_a_missing_garbled_or_repeated_figure():
    with pytest.raises(rearm.RearmError):
        rearm.parse(LOG.replace("read2_mv = 5.123000e+01\n", ""))
    with pytest.raises(rearm.RearmError):
        rearm.parse(LOG.replace("5.123000e+01", "5.12.3"))
    with pytest.raises(rearm.RearmError):
        rearm.parse(LOG.replace("5.123000e+01", "nan"))
    with pytest.raises(rearm.RearmError):
        rearm.parse(LOG + "reads = 1\n")
    with pytest.raises(rearm.RearmError):
        rearm.parse("")


def test_case_deck_sets_the_delay_in_both_places(tmp_path):
    lib = tmp_path / "benches" / "lib"
    lib.mkdir(parents=True)
    (lib / "x.spice").write_text("r1 a b 1k\n.model m d_cosim sim_args=[\"$ROOT/build/x.vvp\"]\n")
    template = ("* title\n.include $ROOT/benches/lib/x.spice\n.param dt5 = 5.5u\n"
                ".control\nlet dt5 = 5.5u\n.endc\n.end\n")
    deck = rearm.case_deck(template, "/h.spice", "/n.spice", str(tmp_path), 7.0)
    lines = deck.splitlines()
    assert lines[:3] == ["* title", ".include /h.spice", ".include /n.spice"]
    assert ".param dt5 = 7u" in lines and "let dt5 = 7u" in lines
    assert "5.5u" not in deck
    assert f'sim_args=["{tmp_path}/build/x.vvp"]' in deck
    with pytest.raises(rearm.RearmError):
        rearm.case_deck(template.replace("let dt5 = 5.5u\n", ""), "/h", "/n", str(tmp_path), 7.0)


def test_only_the_expected_measures_may_fail():
    log = ("Error: measure  ts2  when(WHEN) : out of interval\n"
           "Error: measure  ts3  when(WHEN) : out of interval\n")
    assert rearm.errors(log) == []
    assert rearm.errors(log + "Error: measure  vb  find : out of interval\n")
    assert rearm.errors("Error: no such vector read1_mv\n")
    assert rearm.errors("error on line 12: unknown subckt\n")
