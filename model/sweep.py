#!/usr/bin/env python3
"""`make model-sweep`: the model's records too long for CI, at each corner.

    python3 model/sweep.py OUTFOLDER        (writes OUTFOLDER/model_sweep.md and enc_cdet.png)

1. Runs the model bench at the four corners (`signoff sim signoff/rasqfe.toml model -j 4`), which
   leaves each corner's measured parameters in model_params.npz, and the noise bench with the
   detector at 2 and 20 pF (`--at c_det=2p,20p`, the bench model's parameter), for the transistors.
2. ENC against detector capacitance, 2 to 20 pF: the model moves only the detector's share of the
   admittance on `in` (Y_tot + j w (C - 10 pF)); the CSA's gain, the reset, the pole-zero pair and
   the shaper are the ones measured with 10 pF. The transistors at 2, 10 and 20 pF stand beside it.
3. Gain and residual at out over 100 charges from 0.5 to 40 fC (model: the shaper's gain through
   the peak detector's static transfer; no dynamic term).
4. Noise frames against threshold (Rice: rate = f0 exp(-u^2 / 2 sigma^2)) from the model's shp
   noise and crossing rate.
The tables name the run. Exits non-zero when a run fails or a figure is missing.
"""
import datetime
import math
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import enc  # noqa: E402
from enc import ModelError  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
C_BENCH = 10e-12                   # the bench's detector (benches/lib/rasqfe_bench.spice, c_det)
C_SWEEP_PF = list(range(2, 21))
C_TRANSISTORS = {"2p": 2, "20p": 20}
Q_FC = np.geomspace(0.5, 40, 100)
THRESHOLDS_MV = [2.5, 3.0, 3.5, 4.0, 4.5, 5.0, 5.5, 6.0]
CFG = "signoff/rasqfe.toml"


def sh(args, codes=(0,)):
    """stdout of a command run in the project's root; codes: the exit codes that are no failure
    (signoff sim exits 1 when a row is missed, as the ENC row is at 20 pF: the figures are still
    printed, and each one that the sweep needs is checked)."""
    proc = subprocess.run(args, cwd=ROOT, capture_output=True, text=True)
    if proc.returncode not in codes:
        raise ModelError(f"{' '.join(args)} failed:\n{proc.stdout[-2000:]}{proc.stderr[-2000:]}")
    return proc.stdout


def figure(text, name):
    hits = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if len(hits) != 1:
        raise ModelError(f"{name} found {len(hits)} times")
    return float(hits[0])


def noise_at(text):
    """{(corner, c_det): enc_e} from the noise bench's summary lines under --at c_det=..."""
    out = {}
    for m in re.finditer(r"^noise (\S+) c_det=(\S+): .*?\benc_e=([-+0-9.eE]+)", text, re.M):
        out[(m.group(1), m.group(2))] = float(m.group(3))
    return out


def with_cdet(params, f, c):
    p = dict(params)
    p["y_tot"] = params["y_tot"] + 2j * math.pi * f * (c - C_BENCH)
    return p


def load(corner):
    path = os.path.join(ROOT, "build", "signoff", "rasqfe.sim.model", "spec", "model", corner,
                        "model_params.npz")
    if not os.path.exists(path):
        raise ModelError(f"no {path}")
    d = dict(np.load(path))
    f = d.pop("f")
    info = {k[5:]: float(v) for k, v in d.items() if k.startswith("info_")}
    params = {k: v for k, v in d.items() if not k.startswith("info_")}
    params["vref2"] = float(params["vref2"])
    log = open(os.path.join(os.path.dirname(path), "command.log")).read()
    return f, params, info, log


def plot(path, sweep, trans):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for c in CORNERS:
        line, = ax.plot(C_SWEEP_PF, sweep[c], label=f"{c}, model")
        xs = sorted(trans[c])
        ax.plot(xs, [trans[c][x] for x in xs], "o", color=line.get_color(),
                label=f"{c}, transistors")
    ax.axhline(700, color="k", lw=0.8, ls="--")
    ax.text(2.2, 705, "specification: 700 e at 10 pF", fontsize=8, va="bottom")
    ax.set_xlabel("detector capacitance (pF)")
    ax.set_ylabel("ENC (e rms)")
    ax.set_title("ENC against detector capacitance (model; extracted core)", fontsize=10)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    out = argv[1]
    try:
        sh(["signoff", "sim", CFG, "model", "-j", "4"])
        ntext = sh(["signoff", "sim", CFG, "noise", "-j", "4", "--at",
                    "c_det=" + ",".join(C_TRANSISTORS)], codes=(0, 1))
        nat = noise_at(ntext)
        sweep, trans, lin, rice = {}, {}, {}, {}
        for c in CORNERS:
            f, params, info, log = load(c)
            sweep[c] = [enc.enc_parts(f, with_cdet(params, f, cp * 1e-12))["enc_e"]
                        for cp in C_SWEEP_PF]
            trans[c] = {10: figure(log, "transistors_enc_e")}
            for key, cp in C_TRANSISTORS.items():
                if (c, key) not in nat:
                    raise ModelError(f"no transistor ENC at {c}, c_det={key}")
                trans[c][cp] = nat[(c, key)]
            r = enc.enc_parts(f, params)
            rest = params["vref2"] + info["baseline_mv"] * 1e-3
            amp = enc.held_amplitudes(Q_FC, r["gain_shp_mv_fc"], rest, params["pkd_in"],
                                      params["pkd_out"])
            g, o, inl = enc.fit_line(Q_FC, amp)
            lin[c] = (g, inl)
            rice[c] = (r["shp_noise_mv_rms"], r["shp_zero_cross_hz"], r["gain_shp_mv_fc"])
    except (ModelError, OSError, ValueError) as exc:
        print(f"model-sweep: {exc}", file=sys.stderr)
        return 1
    os.makedirs(out, exist_ok=True)
    plot(os.path.join(out, "enc_cdet.png"), sweep, trans)
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip() or "unknown"
    day = datetime.date.today().isoformat()
    lines = [
        "# The model's records (generated by model/sweep.py: `make model-sweep`; do not edit)",
        "",
        f"Run: `make model-sweep` on {day}, at commit {head}: the model bench (`signoff sim "
        f"{CFG} model`) at the four corners and the noise bench at 2 and 20 pF. The drawn core "
        "is extracted in every run. Figures marked model come from the model of noise and errors "
        "(its parameters from that run's block simulations); figures marked transistors from the "
        "whole chain's .noise.",
        "",
        "## ENC against detector capacitance (e rms)",
        "",
        "The model moves only the detector's capacitance on `in`; the transistors are re-run at 2 "
        "and 20 pF. Plot: enc_cdet.png.",
        "",
        "| C_det (pF) | " + " | ".join(f"{c} model | {c} transistors" for c in CORNERS) + " |",
        "|---|" + "---|---|" * len(CORNERS),
    ]
    for k, cp in enumerate(C_SWEEP_PF):
        cells = []
        for c in CORNERS:
            t = trans[c].get(cp)
            cells += [f"{sweep[c][k]:.0f}", f"{t:.0f}" if t is not None else ""]
        lines.append(f"| {cp} | " + " | ".join(cells) + " |")
    lines += ["", "Model against transistors at the three capacitances (%):", "",
              "| Corner | 2 pF | 10 pF | 20 pF |", "|---|---|---|---|"]
    for c in CORNERS:
        errs = [(sweep[c][C_SWEEP_PF.index(cp)] - trans[c][cp]) / trans[c][cp] * 100
                for cp in (2, 10, 20)]
        lines.append(f"| {c} | " + " | ".join(f"{e:+.1f}" for e in errs) + " |")
    lines += ["", "## Gain and residual at out, 100 charges from 0.5 to 40 fC (model)", "",
              "The shaper's gain through the peak detector's static transfer (its only "
              "large-signal term): the residual here is the peak detector's static part alone; "
              "the transistors' larger residual (linearity bench) comes from dynamic terms that "
              "the model does not carry.", "",
              "| Corner | gain (mV/fC) | residual (% of full scale) |", "|---|---|---|"]
    for c in CORNERS:
        lines.append(f"| {c} | {lin[c][0]:.3f} | {lin[c][1]:.4f} |")
    lines += ["", "## Noise frames against threshold (model, Rice)", "",
              "rate = f0 exp(-u^2 / 2 sigma^2), u the threshold below shp's baseline; sigma and "
              "f0 (crossings in one direction) from the model's noise density at shp over 100 Hz "
              "to 100 MHz. Frames a second:", "",
              "| Corner | sigma (mV) | f0 (MHz) | " + " | ".join(f"{u} mV" for u in THRESHOLDS_MV)
              + " | u for 1/s (mV) | u for 1/h (mV) |",
              "|---|---|---|" + "---|" * (len(THRESHOLDS_MV) + 2)]
    for c in CORNERS:
        s, f0, g = rice[c]
        rates = [f0 * math.exp(-u * u / (2 * s * s)) for u in THRESHOLDS_MV]
        u1 = s * math.sqrt(2 * math.log(f0 / 1.0))
        uh = s * math.sqrt(2 * math.log(f0 * 3600.0))
        lines.append(f"| {c} | {s:.3f} | {f0 / 1e6:.2f} | "
                     + " | ".join(f"{r:.3g}" for r in rates)
                     + f" | {u1:.2f} ({u1 / g:.2f} fC) | {uh:.2f} ({uh / g:.2f} fC) |")
    with open(os.path.join(out, "model_sweep.md"), "w") as fh:
        fh.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
