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


def test_margins_and_the_worst_table(tmp_path):
    assert rt.margin_to(440.0, "max", "<= 700") == (260.0, 700.0)
    assert rt.margin_to(53.1, "min", ">= 45") == pytest.approx((8.1, 45.0))
    assert rt.margin_to(1.276, (0.75, 1.30), "0.75..1.30") == pytest.approx((0.024, 1.30))
    assert rt.margin_to(0.76, (0.75, 1.30), "0.75..1.30") == pytest.approx((0.01, 0.75))
    assert rt.margin_to(1.35, (0.75, 1.30), "0.75..1.30") == pytest.approx((-0.05, 1.30))
    p = tmp_path / "values.csv"
    p.write_text("row,where,value,unit,netlist\n"
                 "enc,tt,440.3,e,schematic\n"
                 "enc,ff_hot,474.0,e,schematic\n"
                 "stability_pkd,ss_cold,74.9,deg,schematic\n"
                 "stability_pkd,ff_hot,71.4,deg,schematic\n"
                 "flow_violations,tt,0,,schematic\n")
    out = rt.render_worst(rt.collect_where(str(p)))
    assert "| ENC, 10 pF, 1 nA (e rms) | <= 700 | 474 | ff_hot | +226 (+32.3 %) |" in out
    assert "| 71.4 | ff_hot | +26.4 (+58.7 %) |" in out
    assert "| Sequencer flow: routing and rule violations | 0 | 0 | tt | +0 |" in out
    assert rt.main(["x", "--worst", str(tmp_path / "missing.csv")]) == 1
