#!/usr/bin/env python3
"""The measured ENC parts that the input device's sizing takes as given, from one noise run.

    python3 design/enc_parts.py RUN_FOLDER [--out design/enc_parts_tt.csv]

RUN_FOLDER is the noise bench's folder after `signoff sim signoff/rasqfe.toml noise --corner C -j 1`
(build/signoff/rasqfe.sim.noise/spec/noise/C). It reads there what the deck and the run wrote:
  run.log          the deck's `noise_vpe = V` (shp's peak per electron) and its `* run at` corner line
                   is read from run.sp
  noise_parts.txt  noise2's `print all`: each device's onoise_total.<device> and its parts
  cells.spice      the cells the run simulated; the CSA's devices are sorted by what they connect to
It splits the CSA's part (benches/noise_parts.py's block "csa") into the input device (the pfet_01v8
devices whose gate is `in`: white, everything but the 1/f part, and flicker, the .1overf part), the
folding sink (the nfet_01v8 devices with gate `nbf` on node `f`, and its degeneration resistor from
`sms` to `vss`), the rest of the CSA (reset, cascodes, output stage, pole-zero copies) and the CSA's
bias block (instance xcsab, which the bench counts with the CSA), and keeps
the other blocks as the bench groups them. All parts in electrons rms, added in quadrature to the
run's ENC within 1 %, else it exits non-zero and writes nothing. A missing or garbled file, or a
CSA with no input device or no sink, fails the same way.

The table it writes (design/enc_parts_tt.csv, committed) names the run: bench, corner, date of the
run's files, whether the core was the extracted one, and the commit the run's cells were at.
"""
import argparse
import datetime
import math
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import noise_parts as npt  # noqa: E402
from benchio import read_or_fail  # noqa: E402

CSA_PREFIX = "xdut.xcsa."
CSA_BIAS_PREFIX = "xdut.xcsab."
PART_ORDER = [
    ("enc", "the whole chain's ENC (onoise_total / noise_vpe)"),
    ("csa_input_white", "input device, all but its 1/f part (channel thermal, series and body resistors)"),
    ("csa_input_flicker", "input device, its 1/f part"),
    ("csa_sink", "folding sink and its degeneration resistor"),
    ("csa_rest", "the rest of the CSA: reset, cascodes, output stage, pole-zero copies"),
    ("csa_bias", "the CSA's bias block (its servo, replicas and mirrors)"),
    ("int1", "INT1: its OTA and R1"),
    ("rc_int2", "the rest of the shaper: R_in2, R2, Rp, INT2"),
    ("bias", "bias block"),
    ("pkd", "peak detector"),
    ("disc", "discriminator"),
    ("det", "detector: leakage shot noise"),
    ("bench", "the bench's own elements"),
]


class EncPartsError(Exception):
    pass


def read_text(path):
    return read_or_fail(path, EncPartsError)


def csa_roles(cells_text):
    """{instance name in lower case: role} for the CSA's devices: 'input', 'sink' or 'rest'."""
    m = re.search(r"^\.subckt\s+rasqfe_csa\s.*?$(.*?)^\.ends", cells_text, re.M | re.S | re.I)
    if not m:
        raise EncPartsError("no subckt rasqfe_csa in the run's cells")
    roles = {}
    for line in m.group(1).splitlines():
        w = line.split()
        if not w or not w[0][0] in "xXmM":
            continue
        name = w[0].lower()
        model = next((t for t in w[1:] if t.startswith("sky130_fd_pr__")), None)
        if model is None:
            raise EncPartsError(f"no model on CSA line {line.strip()!r}")
        nodes = w[1:w.index(model)]
        role = "rest"
        if model in ("sky130_fd_pr__pfet_01v8",) and len(nodes) == 4 and nodes[1] == "in":
            role = "input"
        elif model == "sky130_fd_pr__nfet_01v8" and len(nodes) == 4 and nodes[1] == "nbf" \
                and "f" in (nodes[0], nodes[2]):
            role = "sink"
        elif model.startswith("sky130_fd_pr__res_") and sorted(nodes[:2]) == ["sms", "vss"]:
            role = "sink"
        if name in roles:
            raise EncPartsError(f"CSA device {name} twice")
        roles[name] = role
    if "input" not in roles.values() or "sink" not in roles.values():
        raise EncPartsError("the CSA has no input device or no folding sink")
    return roles


def split_parts(vals, vpe, roles):
    """{part: e rms} from noise2's values, the signal per electron and the CSA's roles."""
    blocks, ratio = npt.enc_parts(vals, vpe)
    if abs(ratio - 1) > 0.01:
        raise EncPartsError(f"the devices add to {ratio:.4f} of onoise_total")
    sq = {"csa_input_white": 0.0, "csa_input_flicker": 0.0, "csa_sink": 0.0, "csa_rest": 0.0,
          "csa_bias": 0.0}
    for name, v in npt.device_totals(vals).items():
        path = npt.device_path(name)
        if (path + ".").startswith(CSA_BIAS_PREFIX):
            sq["csa_bias"] += v * v
            continue
        if not (path + ".").startswith(CSA_PREFIX):
            continue
        inst = path[len(CSA_PREFIX):].split(".")[0]
        if inst not in roles:
            raise EncPartsError(f"{name}: no CSA device {inst} in the run's cells")
        role = roles[inst]
        if role == "input":
            fl = vals.get(name + ".1overf")
            if fl is None:
                raise EncPartsError(f"{name}: no 1/f part")
            sq["csa_input_flicker"] += fl * fl
            sq["csa_input_white"] += max(v * v - fl * fl, 0.0)
        else:
            sq["csa_" + role] += v * v
    parts = {k: math.sqrt(s) / vpe for k, s in sq.items()}
    csa = math.sqrt(sum(p * p for p in parts.values()))
    if blocks["csa"] <= 0 or abs(csa / blocks["csa"] - 1) > 0.01:
        raise EncPartsError(f"the CSA's parts add to {csa:.1f} e, its block {blocks['csa']:.1f} e")
    for b in ("int1", "rc_int2", "bias", "pkd", "disc", "det", "bench"):
        parts[b] = blocks[b]
    parts["enc"] = vals["onoise_total"] / vpe
    total = math.sqrt(sum(p * p for k, p in parts.items() if k != "enc"))
    if abs(total / parts["enc"] - 1) > 0.01:
        raise EncPartsError(f"the parts add to {total:.1f} e, the ENC is {parts['enc']:.1f} e")
    return parts


def run_corner(run_sp_text):
    m = re.search(r"^\*\s*run at\s+(\S+?),", run_sp_text, re.M)
    if not m:
        raise EncPartsError("no '* run at CORNER,' line in run.sp")
    return m.group(1)


def write_table(path, parts, header):
    lines = ["# " + h for h in header]
    lines.append("part,e_rms,what")
    for key, what in PART_ORDER:
        lines.append(f"{key},{parts[key]:.1f},{what}")
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")


def read_table(path):
    """({part: e rms}, [header lines]) of a table write_table wrote; garbled or short fails."""
    text = read_text(path)
    header, parts = [], {}
    rows = [ln for ln in text.splitlines() if ln.strip()]
    body = [ln for ln in rows if not ln.startswith("#")]
    header = [ln[2:] for ln in rows if ln.startswith("# ")]
    if not body or body[0] != "part,e_rms,what":
        raise EncPartsError(f"{path}: no 'part,e_rms,what' heading")
    for ln in body[1:]:
        w = ln.split(",", 2)
        if len(w) != 3:
            raise EncPartsError(f"{path}: garbled row {ln!r}")
        try:
            v = float(w[1])
        except ValueError:
            raise EncPartsError(f"{path}: garbled value in {ln!r}")
        if not math.isfinite(v) or v < 0 or w[0] in parts:
            raise EncPartsError(f"{path}: bad or doubled row {ln!r}")
        parts[w[0]] = v
    missing = [k for k, _ in PART_ORDER if k not in parts]
    if missing:
        raise EncPartsError(f"{path}: no rows {', '.join(missing)}")
    return parts, header


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folder")
    ap.add_argument("--out", default=os.path.join(HERE, "enc_parts_tt.csv"))
    ap.add_argument("--commit", help="the commit the run's cells were at (default: the one checked out)")
    args = ap.parse_args(argv)
    try:
        run_log = os.path.join(args.folder, "run.log")
        vpe = npt.parse_vpe(read_text(run_log))
        vals = npt.parse_parts(read_text(os.path.join(args.folder, "noise_parts.txt")))
        cells = read_text(os.path.join(args.folder, "cells.spice"))
        corner = run_corner(read_text(os.path.join(args.folder, "run.sp")))
        parts = split_parts(vals, vpe, csa_roles(cells))
    except (EncPartsError, npt.PartsError) as exc:
        sys.stderr.write(f"enc_parts: {exc}\n")
        return 1
    extracted = "extracted by Magic" in cells.split("\n.subckt rasqfe_csa", 1)[0]
    when = datetime.datetime.fromtimestamp(os.path.getmtime(run_log), datetime.timezone.utc)
    commit = args.commit
    if not commit:
        try:
            commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=HERE,
                                    capture_output=True, text=True).stdout.strip() or "unknown"
        except OSError:
            commit = "unknown"
    header = [
        "ENC parts by block, electrons rms, from one whole-chain noise run. Generated by",
        "design/enc_parts.py from the run's folder; do not edit by hand.",
        f"run: bench noise (benches/noise.sp, signoff sim signoff/rasqfe.toml noise --corner {corner} -j 1),",
        f"corner {corner}, {when:%Y-%m-%d %H:%M} UTC, core rasqfe_csa "
        + ("extracted by Magic (capacitance)" if extracted else "schematic")
        + f", cells at commit {commit}",
    ]
    write_table(args.out, parts, header)
    for key, _ in PART_ORDER:
        print(f"{key} = {parts[key]:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
