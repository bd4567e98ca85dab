#!/usr/bin/env python3
"""The results table of the README and the datasheet, from a signoff run's values.csv.

    python3 tools/results_table.py build/signoff/rasqfe/spec/values.csv
    python3 tools/results_table.py --worst build/signoff/rasqfe/spec/values.csv

Prints a Markdown table: one line per row of the specification (and the project's own), one column
per corner. With --worst: one line per row with its worst value over all corners, the corner (and
condition) that gave it, and its margin to the nearer bound (in the row's unit, and in % of that
bound where the bound is not zero). Where a row has several values at a corner (one per loop), the worst is shown: the
smallest for a row bounded below, the largest for one bounded above; for a two-sided row the one
farthest from the middle of its band. Fails on a missing file, a garbled line or an unknown row.
"""
import csv
import sys

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
# row: (words, limit text, kind of bound: "min", "max" or (lo, hi))
ROWS = {
    "enc": ("ENC, 10 pF, 1 nA (e rms)", "<= 700", "max"),
    "enc_typ": ("ENC at tt, stretch (e rms)", "<= 450", "max"),
    "peaking": ("Peaking time, 20 fC (us)", "0.75..1.30", (0.75, 1.30)),
    "peaking_cold": ("Peaking time, 20 fC, ff with low passives at -40 C (us)", "0.75..1.30", (0.75, 1.30)),
    "gain": ("Gain at out, 0.5..40 fC (mV/fC)", "8..12", (8.0, 12.0)),
    "inl": ("Nonlinearity (% FS)", "<= 1", "max"),
    "hold_error": ("Hold error at 20 fC, mean -+ 3 sigma (mV)", "-8..8", (-8.0, 8.0)),
    "undershoot": ("Undershoot after 40 fC (% of peak)", "<= 2", "max"),
    "power": ("Power, idle (mW)", "<= 0.5", "max"),
    "droop": ("Hold droop over 20 us at 85 C, stretch (mV)", "<= 1", "max"),
    "function_tt": ("Frames held, read and reset (of 4), tt", ">= 4", "min"),
    "function": ("Frames held, read and reset (of 4)", ">= 4", "min"),
    "stability_csa": ("Phase margin, CSA (deg)", ">= 45", "min"),
    "stability_shaper": ("Phase margin, INT1 and INT2 (deg)", ">= 45", "min"),
    "stability_pkd": ("Phase margin, peak detector loops (deg)", ">= 45", "min"),
    "startup": ("Bias start-up (us)", "<= 20", "max"),
    "late_event": ("Event at 94% of its peak: held - extreme (mV)", "-3..3", (-3.0, 3.0)),
    "logic_bench": ("Sequencer bench failures", "0", "max"),
    "logic_reset": ("Sequencer reset test: unknown outputs", "0", "max"),
    "model_enc": ("Model ENC against the transistors' (%)", "<= 15", "max"),
    "flow_violations": ("Sequencer flow: routing and rule violations", "0", "max"),
    "flow_setup": ("Sequencer flow: setup slack (ns)", ">= 0", "min"),
    "flow_hold": ("Sequencer flow: hold slack (ns)", ">= 0", "min"),
    # the project's own rows (design review E1, E3, E4, E5)
    "leak_frames": ("Frames at leakage 0.3 and 2 nA, threshold fixed (of 4)", ">= 4", "min"),
    "rearm": ("5 fC at 5.5..8 us after 40 fC: not read or within 20 % (of 5)", ">= 5", "min"),
    "undershoot_2fc": ("Undershoot after 2 fC (% of peak)", "<= 2", "max"),
    "pz_mismatch_40fc": ("Undershoot after 40 fC, pole-zero mismatch, 30 samples (%)", "<= 2", "max"),
    "pz_mismatch_2fc": ("Undershoot after 2 fC, pole-zero mismatch, 30 samples (%)", "<= 2", "max"),
    "settle_ms": ("Settling from a supply ramp, shp within 1 mV (ms)", "<= 5", "max"),
    # the project's own rows for the channel in a stream (design review F1, F2, G4)
    "recovery": ("csa_out back within 10 mV after 40 fC (us)", "<= 20", "max"),
    "recovery_once": ("Recovery pair's switch-ons after 40 fC", "1", (1.0, 1.0)),
    "stability_servo": ("Phase margin, reset servo at 0.1, 1, 2 nA (deg)", ">= 45", "min"),
    "burst": ("Ten 20 fC 10 us apart: largest read deviation (%)", "<= 3", "max"),
    "burst_low_leak": ("The same at 0.1 nA of leakage (%)", "<= 3", "max"),
    "overload_trig": ("100 fC overload: its peak to trig's fall (us)", "<= 10", "max"),
    "overload": ("5 and 20 fC after 100 fC: read deviation (%)", "<= 5", "max"),
}


def worst(values, bound):
    if not values:
        raise ValueError("no value")
    if bound == "min":
        return min(values)
    if bound == "max":
        return max(values)
    lo, hi = bound
    mid = (lo + hi) / 2
    return max(values, key=lambda v: abs(v - mid))


def margin(value, bound):
    """(margin to the nearer bound, that bound): positive inside the limit, negative outside."""
    if bound == "min":
        raise ValueError("a lower bound needs its value: use margin_to")
    lo, hi = bound
    return (value - lo, lo) if value - lo < hi - value else (hi - value, hi)


def limit_values(limit):
    """The numbers of a limit text ('<= 700', '>= 45', '0.75..1.30', '0', '-8..8')."""
    t = limit.replace("<=", "").replace(">=", "").strip()
    if ".." in t:
        a, b = t.split("..")
        return float(a), float(b)
    return float(t), float(t)


def margin_to(value, bound, limit):
    lo, hi = limit_values(limit)
    if bound == "min":
        return value - lo, lo
    if bound == "max":
        return hi - value, hi
    return margin(value, bound)


def collect_where(path):
    """{row: [(value, where)]} of a values table."""
    table = {}
    with open(path, newline="") as fh:
        reader = csv.reader(fh)
        head = next(reader, None)
        if head != ["row", "where", "value", "unit", "netlist"]:
            raise ValueError(f"{path}: not a signoff values table")
        for rec in reader:
            if len(rec) != 5:
                raise ValueError(f"{path}: garbled line {rec}")
            if rec[0] not in ROWS:
                raise ValueError(f"{path}: unknown row {rec[0]}")
            table.setdefault(rec[0], []).append((float(rec[2]), rec[1]))
    return table


def render_worst(table):
    lines = ["| Row | Limit | Worst | Where | Margin |", "|---|---|---|---|---|"]
    for row, (words, limit, bound) in ROWS.items():
        if row not in table:
            continue
        vals = [v for v, _ in table[row]]
        w = worst(vals, bound)
        where = next(wh for v, wh in table[row] if v == w)
        m, b = margin_to(w, bound, limit)
        pct = f" ({100 * m / abs(b):+.1f} %)" if b != 0 else ""
        lines.append(f"| {words} | {limit} | {w:.4g} | {where} | {m:+.4g}{pct} |")
    return "\n".join(lines)


def collect(path):
    """{row: {corner: [values]}} of a values table."""
    table = {}
    for row, recs in collect_where(path).items():
        for value, where in recs:
            table.setdefault(row, {}).setdefault(where.split()[0].rstrip(","), []).append(value)
    return table


def render(table):
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for row, (words, limit, bound) in ROWS.items():
        if row not in table:
            continue
        cells = []
        for c in CORNERS:
            vals = table[row].get(c)
            if not vals:
                cells.append("")
            elif row == "hold_error":
                cells.append(f"{min(vals):.2f} / {max(vals):+.2f}")
            else:
                cells.append(f"{worst(vals, bound):.4g}")
        lines.append(f"| {words} | {limit} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv):
    args = argv[1:]
    worst_mode = bool(args) and args[0] == "--worst"
    if worst_mode:
        args = args[1:]
    if len(args) != 1:
        sys.stderr.write("usage: results_table.py [--worst] VALUES.csv\n")
        return 2
    try:
        print(render_worst(collect_where(args[0])) if worst_mode else render(collect(args[0])))
    except (OSError, ValueError) as exc:
        sys.stderr.write(f"results_table: {exc}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
