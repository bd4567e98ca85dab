#!/usr/bin/env python3
"""The results table of the README and the datasheet, from a signoff run's values.csv.

    python3 tools/results_table.py build/signoff/rasqfe/spec/values.csv

Prints a Markdown table: one line per row of the specification (and the project's own), one column
per corner. Where a row has several values at a corner (one per loop), the worst is shown: the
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


def collect(path):
    table = {}
    with open(path, newline="") as fh:
        reader = csv.reader(fh)
        head = next(reader, None)
        if head != ["row", "where", "value", "unit", "netlist"]:
            raise ValueError(f"{path}: not a signoff values table")
        for rec in reader:
            if len(rec) != 5:
                raise ValueError(f"{path}: garbled line {rec}")
            row, where, value = rec[0], rec[1], float(rec[2])
            if row not in ROWS:
                raise ValueError(f"{path}: unknown row {row}")
            corner = where.split()[0].rstrip(",")
            table.setdefault(row, {}).setdefault(corner, []).append(value)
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
    if len(argv) != 2:
        sys.stderr.write("usage: results_table.py VALUES.csv\n")
        return 2
    try:
        print(render(collect(argv[1])))
    except (OSError, ValueError) as exc:
        sys.stderr.write(f"results_table: {exc}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
