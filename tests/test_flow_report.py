"""Short tests of the stock-flow run's report parsing (flow/report.py), on the reports of one run
in tests/cases/flow (route.json's two counts set by hand to 2 and 1)."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
ROOT = os.path.join(HERE, "..")
CASES = os.path.join(HERE, "cases", "flow")
sys.path.insert(0, os.path.join(ROOT, "flow"))
import report  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as fh:
        return fh.read()


def texts(**changed):
    t = {"route": case("route.json"), "slow": case("sta_slow.rpt"), "fast": case("sta_fast.rpt"),
         "typical": case("sta_typical.rpt"), "power": case("power.rpt")}
    t.update(changed)
    return t


def figs(**changed):
    t = texts(**changed)
    return dict(report.figures(t["route"], t["slow"], t["fast"], t["typical"], t["power"]))


def with_slacks(text, setup, hold):
    lines = []
    for line in text.splitlines():
        if line.startswith("setup_slack_ns "):
            line = f"setup_slack_ns {setup}"
        elif line.startswith("hold_slack_ns "):
            line = f"hold_slack_ns {hold}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_known_reports_give_known_figures():
    f = figs()
    assert f["violations"] == "3"                 # 2 DRC + 1 antenna net
    assert f["setup_slack_ns"] == "76.903"        # slow 76.9031 against fast 78.5764
    assert f["hold_slack_ns"] == "0.097"          # fast 0.0969 against slow 0.7495
    assert f["setup_slack_slow_ns"] == "76.903" and f["hold_slack_fast_ns"] == "0.097"
    assert f["area_um2"] == "1488.9" and f["cells"] == "144"
    assert f["core_area_um2"] == "2409.8"         # 49.22 x 48.96 um
    assert f["die_area_um2"] == "3600.0"
    assert f["power_uw"] == "17.86"               # 1.7864e-05 W


@pytest.mark.parametrize("slow,fast,want", [((5.0, 0.3), (7.0, 0.2), ("5.000", "0.200")),
                                            ((7.0, 0.2), (5.0, 0.3), ("5.000", "0.200")),
                                            ((-0.5, 1.0), (2.0, -0.25), ("-0.500", "-0.250"))])
def test_worst_of_slow_and_fast_in_both_orders(slow, fast, want):
    f = figs(slow=with_slacks(case("sta_slow.rpt"), *slow), fast=with_slacks(case("sta_fast.rpt"), *fast))
    assert (f["setup_slack_ns"], f["hold_slack_ns"]) == want


@pytest.mark.parametrize("changed", [
    {"slow": with_slacks(case("sta_slow.rpt"), "INF", 0.7)},        # nothing constrained
    {"fast": with_slacks(case("sta_fast.rpt"), 78.5, "abc")},
    {"slow": case("sta_slow.rpt").replace("check_setup clean", "check_setup issues")},
    {"fast": case("sta_slow.rpt")},                                   # the slow report twice
    {"typical": case("sta_typical.rpt").replace("logic_area_um2 1488.93", "logic_area_um2 1400")},
    {"slow": case("sta_slow.rpt").replace("hold_slack_ns 0.7495\n", "")},
    {"route": case("route.json").replace('"detailedroute__route__drc_errors": 2,', "")},
    {"route": case("route.json").replace('"detailedroute__antenna__violating__nets": 1', '"x": 1')},
    {"route": case("route.json")[:40]},
    {"power": case("power.rpt").replace("Total", "Sum")},
    {"power": case("power.rpt").replace("1.7864e-05", "3.5728e-05")},  # does not add up
])
def test_garbled_or_incomplete_reports_fail(changed):
    with pytest.raises(report.ReportError):
        figs(**changed)


def test_missing_report_exits_non_zero_with_no_figure(tmp_path):
    args = ["--route", os.path.join(CASES, "route.json"), "--slow", os.path.join(CASES, "sta_slow.rpt"),
            "--fast", str(tmp_path / "absent.rpt"), "--typical", os.path.join(CASES, "sta_typical.rpt"),
            "--power", os.path.join(CASES, "power.rpt")]
    run = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "report.py"), *args],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stdout == ""
    ok = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "report.py"),
                         *[a if a != str(tmp_path / "absent.rpt") else os.path.join(CASES, "sta_fast.rpt")
                           for a in args]], capture_output=True, text=True)
    assert ok.returncode == 0 and "violations = 3\n" in ok.stdout


def test_script_without_the_flow_prints_no_figure():
    env = {k: v for k, v in os.environ.items() if k != "FLOW_HOME"}
    run = subprocess.run(["bash", os.path.join(ROOT, "flow", "run.sh")], capture_output=True,
                         text=True, env=env)
    assert run.returncode != 0
    assert run.stdout == ""
