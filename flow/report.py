#!/usr/bin/env python3
"""The figures of the sequencer's stock-flow run, from the reports that flow/run.sh leaves.

    python3 flow/report.py --route ROUTE.json --slow STA --fast STA --typical STA --power POWER

- violations: the detailed router's DRC violations after its last iteration
  (detailedroute__route__drc_errors) plus the nets that check_antennas finds after routing
  (detailedroute__antenna__violating__nets), both from the flow's route metrics (5_2_route.json).
- setup_slack_ns, hold_slack_ns: the worst of the slow and the fast corner, each from
  flow/timing.tcl's report of one corner (routed database, extracted parasitics, 5 % derate);
  each corner's own slack is printed too, as setup_slack_slow_ns and so on.
- area_um2: the logic's standard cells (taps and fillers left out); core_area_um2, die_area_um2:
  the outlines. power_uw: report_power's total at the typical corner (timing.tcl states the activity).

Exits non-zero, printing no figure, when a report is missing, garbled or names another corner, when
check_setup found unconstrained or unclocked paths, or when a count is absent.
"""
import argparse
import json
import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from benchio import one_figure, read_or_fail  # noqa: E402


class ReportError(Exception):
    pass


def read(path):
    return read_or_fail(path, ReportError)


def route_violations(text):
    """DRC violations of the final route plus antenna-violating nets, from the route metrics."""
    try:
        metrics = json.loads(text)
    except ValueError as exc:
        raise ReportError(f"route metrics are not JSON: {exc}")
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"route metrics: {key} missing or not a count ({value!r})")
        total += value
    return total


def _number(text, key):
    return one_figure(text, key, ReportError, "report (no constrained path?)", sep=None)


def sta_report(text, corner):
    """The figures of flow/timing.tcl's report at one corner, as a dict."""
    head = re.findall(r"^corner[ \t]+(\S+)", text, re.M)
    if head != [corner]:
        raise ReportError(f"report names corner {head}, expected [{corner!r}]")
    check = re.findall(r"^check_setup[ \t]+(\S+)[ \t]*$", text, re.M)
    if check != ["clean"]:
        raise ReportError(f"check_setup at {corner}: {check or 'missing'}")
    out = {k: _number(text, k) for k in
           ("setup_slack_ns", "hold_slack_ns", "logic_area_um2", "logic_cells")}
    for key in ("die_um", "core_um"):
        hits = re.findall(rf"^{key}[ \t]+(\S+)[ \t]+(\S+)[ \t]*$", text, re.M)
        if len(hits) != 1:
            raise ReportError(f"{key} found {len(hits)} times")
        try:
            w, h = (float(v) for v in hits[0])
        except ValueError:
            raise ReportError(f"garbled {key}: {hits[0]!r}")
        if not (w > 0 and h > 0):
            raise ReportError(f"{key} not positive: {hits[0]!r}")
        out[key] = (w, h)
    if out["logic_area_um2"] <= 0 or out["logic_cells"] < 1:
        raise ReportError("no logic cells in the report")
    return out


def total_power_w(text):
    """The Total line's total power (watts) of OpenSTA's report_power."""
    hits = re.findall(r"^Total[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]+100\.0%", text, re.M)
    if len(hits) != 1:
        raise ReportError(f"report_power's Total line found {len(hits)} times")
    try:
        parts = [float(v) for v in hits[0]]
    except ValueError:
        raise ReportError(f"garbled Total line: {hits[0]!r}")
    internal, switching, leakage, total = parts
    if not (total > 0 and math.isclose(internal + switching + leakage, total, rel_tol=0.01)):
        raise ReportError(f"Total line does not add up: {hits[0]!r}")
    return total


def worst(a, b):
    return min(a, b)


def figures(route_text, slow_text, fast_text, typical_text, power_text):
    """The printed figures, in order, as (name, formatted value)."""
    slow = sta_report(slow_text, "slow")
    fast = sta_report(fast_text, "fast")
    typ = sta_report(typical_text, "typical")
    for key in ("logic_area_um2", "die_um", "core_um"):
        if not (slow[key] == fast[key] == typ[key]):
            raise ReportError(f"{key} differs between the corners' reports: not one database")
    power = total_power_w(power_text)
    (dw, dh), (cw, ch) = typ["die_um"], typ["core_um"]
    return [
        ("violations", str(route_violations(route_text))),
        ("setup_slack_ns", f"{worst(slow['setup_slack_ns'], fast['setup_slack_ns']):.3f}"),
        ("hold_slack_ns", f"{worst(slow['hold_slack_ns'], fast['hold_slack_ns']):.3f}"),
        ("setup_slack_slow_ns", f"{slow['setup_slack_ns']:.3f}"),
        ("setup_slack_fast_ns", f"{fast['setup_slack_ns']:.3f}"),
        ("hold_slack_slow_ns", f"{slow['hold_slack_ns']:.3f}"),
        ("hold_slack_fast_ns", f"{fast['hold_slack_ns']:.3f}"),
        ("area_um2", f"{typ['logic_area_um2']:.1f}"),
        ("cells", str(int(typ["logic_cells"]))),
        ("core_area_um2", f"{cw * ch:.1f}"),
        ("die_area_um2", f"{dw * dh:.1f}"),
        ("power_uw", f"{power * 1e6:.2f}"),
    ]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    for name in ("route", "slow", "fast", "typical", "power"):
        ap.add_argument(f"--{name}", required=True)
    args = ap.parse_args(argv)
    try:
        out = figures(read(args.route), read(args.slow), read(args.fast), read(args.typical),
                      read(args.power))
    except ReportError as exc:
        print(f"flow report: {exc}", file=sys.stderr)
        return 1
    for name, value in out:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
