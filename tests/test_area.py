"""Short tests of the device-area sum (tools/area.py)."""
import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import area  # noqa: E402


def test_known_areas_add_up_through_the_hierarchy():
    subs = area.read_subckts(os.path.join(HERE, "cases", "area"))
    memo = {}
    # leaf: 2 x 0.5 + 10 x 5 + 0.35 x 100 + 3 x (1 x 1) = 1 + 50 + 35 + 3 = 89 um2
    assert area.area("leaf", subs, memo) == pytest.approx(89.0)
    # top: two leaves; the ideal capacitor is not a kit device and adds nothing
    assert area.area("top", subs, memo) == pytest.approx(178.0)


def test_a_garbled_size_fails(tmp_path):
    (tmp_path / "bad.spice").write_text(
        ".subckt bad a vss\nx1 a vss sky130_fd_pr__cap_mim_m3_1 w=1x0 l=5\n.ends\n")
    subs = area.read_subckts(str(tmp_path))
    with pytest.raises(ValueError):
        area.area("bad", subs, {})


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        area.read_subckts(str(tmp_path))
