"""Short tests of the results table (tools/results_table.py)."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import results_table as rt  # noqa: E402


def test_worst_of_a_lower_bound_is_the_smallest_in_either_order():
    assert rt.worst([61.1, 81.0], "min") == 61.1
    assert rt.worst([81.0, 61.1], "min") == 61.1


def test_worst_of_an_upper_bound_is_the_largest_in_either_order():
    assert rt.worst([0.2, 1.4], "max") == 1.4
    assert rt.worst([1.4, 0.2], "max") == 1.4


def test_worst_of_a_band_is_the_farthest_from_its_middle():
    assert rt.worst([0.80, 1.25], (0.75, 1.30)) == 1.25
    assert rt.worst([1.10, 0.76], (0.75, 1.30)) == 0.76


def test_table_from_a_file(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text("row,where,value,unit,netlist\n"
                 "stability_shaper,tt,82.1,deg,schematic\n"
                 "stability_shaper,tt,71.9,deg,schematic\n"
                 "gain,ss_cold,8.61,mV/fC,schematic\n")
    text = rt.render(rt.collect(str(p)))
    assert "| Phase margin, INT1 and INT2 (deg) | >= 45 | 71.9 |" in text
    assert "| Gain at out, 0.5..40 fC (mV/fC) | 8..12 |  | 8.61 |  |  |" in text


def test_garbled_or_unknown_input_fails(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text("row,where,value,unit,netlist\ngain,tt,nine,mV/fC,schematic\n")
    with pytest.raises(ValueError):
        rt.collect(str(p))
    p.write_text("row,where,value,unit,netlist\nnosuchrow,tt,1,mV,schematic\n")
    with pytest.raises(ValueError):
        rt.collect(str(p))
    p.write_text("something else\n")
    with pytest.raises(ValueError):
        rt.collect(str(p))
    with pytest.raises(ValueError):
        rt.worst([], "max")
