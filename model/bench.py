#!/usr/bin/env python3
"""The command bench `model`: the model of noise and errors against the transistors at one corner.

    python3 model/bench.py          (signoff runs it once a corner, in $SIGNOFF_DIR)

1. The block simulations (model/blocks.py) measure the model's parameters at this corner on the
   netlist that signoff supplies ($SIGNOFF_NETLIST, the drawn core extracted; $SIGNOFF_HEADER).
2. The model's equations (model/enc.py) give its ENC, gain, peaking, tail and pole-zero figures.
3. The whole chain's .noise (the noise bench's deck, benches/noise.sp, on the same netlist) gives
   the transistors' ENC.
4. It prints, one `name = value` a line:
     enc_error_pct          |model - transistors| / transistors x 100 (row model_enc)
     transistors_enc_e      the chain's ENC from .noise (transistors)
     model_*                the model's own figures (ENC and its parts, gain at shp and, through
                            the peak detector's static transfer, at out with its residual over
                            the linearity bench's charges, peaking, tail, pole-zero mismatch,
                            finite-gain factor, shp's noise and its crossing rate)
     block_*                the parameters that the block simulations measured
It exits non-zero, printing no enc_error_pct, when a simulation fails or a result is missing or
garbled.
"""
import math
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import blocks  # noqa: E402
import enc  # noqa: E402
from enc import ModelError  # noqa: E402


def env(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"${name} is not set (signoff sets it for a command bench)")
    return value


def chain_noise_deck(header, netlist_path):
    """The noise bench's deck with the corner's header and the netlist, its $ROOT resolved."""
    text = blocks.read(os.path.join(ROOT, "benches", "noise.sp"))
    lines = text.splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", ROOT)
    return (f"{lines[0]} (the transistors' ENC for the model bench, from benches/noise.sp)\n"
            f".include {header}\n.include {netlist_path}\n{body}\n")


def parse_echo(text, name):
    v = blocks.one_figure(text, name, ModelError, "the chain's noise run")
    if not v > 0:
        raise ModelError(f"{name} = {v}")
    return v


def transistors_enc(folder, header, netlist_path):
    sub = os.path.join(folder, "chain")
    os.makedirs(sub, exist_ok=True)
    deck = os.path.join(folder, "chain.sp")
    with open(deck, "w") as fh:
        fh.write(chain_noise_deck(header, netlist_path))
    proc = subprocess.run(["ngspice", "-b", deck], cwd=sub, capture_output=True, text=True,
                          timeout=1800)
    log = proc.stdout + proc.stderr
    with open(os.path.join(folder, "chain.log"), "w") as fh:
        fh.write(log)
    if proc.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise ModelError(f"ngspice failed on {deck} (see chain.log)")
    return parse_echo(log, "enc_e"), parse_echo(log, "noise_shp_mv_rms")


def error_pct(model, transistors):
    if not (transistors > 0 and math.isfinite(model) and model > 0):
        raise ModelError(f"ENC model {model}, transistors {transistors}: not comparable")
    return abs(model - transistors) / transistors * 100.0


def figures(f, params, info, temp_c):
    """The model's printed figures from its parameters (a dict of name: value)."""
    r = enc.enc_parts(f, params)
    k100 = min(range(len(f)), key=lambda k: abs(f[k] - 1e5))
    k10k = min(range(len(f)), key=lambda k: abs(f[k] - 1e4))
    w100 = 2 * math.pi * f[k100]
    c_f = params["y_f"][k100].imag / w100
    c_pz = params["y_pz"][k100].imag / w100
    g_f = params["y_f"][k10k].real
    g_pz = params["y_pz"][k10k].real
    c_tot = params["y_tot"][k100].imag / w100
    k1k = min(range(len(f)), key=lambda k: abs(f[k] - 1e3))
    a0 = abs(params["a"][k1k])
    out = {f"model_{k}": v for k, v in r.items()}
    # the linearity bench's charges through the peak detector's static transfer
    q = [0.5, 1, 2, 5, 10, 20, 30, 40]
    rest = params["vref2"] + info["baseline_mv"] * 1e-3
    amp = enc.held_amplitudes(q, r["gain_shp_mv_fc"], rest, params["pkd_in"], params["pkd_out"])
    g, _o, inl = enc.fit_line(q, amp)
    out["model_gain_out_mv_fc"] = g
    out["model_inl_pct"] = inl
    out["model_pz_mismatch_pct"] = enc.pz_mismatch(g_f, c_f, g_pz, c_pz) * 100
    out["model_finite_gain_factor"] = enc.finite_gain_factor(c_tot, a0, c_f)
    out["model_tau_f_us"] = c_f / g_f * 1e6
    out["block_a0"] = a0
    out["block_c_tot_pf"] = c_tot * 1e12
    out["block_c_f_ff"] = c_f * 1e15
    out["block_c_pz_pf"] = c_pz * 1e12
    out["block_g_f_ns"] = g_f * 1e9
    out["block_g_pz_ns"] = g_pz * 1e9
    for key in ("gm_in_ms", "cgg_in_pf", "id_in_ua", "gm_sink_ms", "en_in_nv_1mhz",
                "en_sink_nv_1mhz", "i_leak_na", "i_pz_na", "vsd_ut", "baseline_mv", "gain_pkd"):
        out[f"block_{key}"] = info[key]
    return out


def save(folder, f, params, info):
    """The measured parameters, for make model-sweep (model/sweep.py): model_params.npz."""
    import numpy as np
    np.savez(os.path.join(folder, "model_params.npz"), f=f,
             **{k: np.asarray(v) for k, v in params.items()},
             **{f"info_{k}": np.asarray(v) for k, v in info.items()})


def write_parts(folder, f, params, temp_c):
    """The model's ENC parts as the sizing record's measured table (model_parts.csv, in the
    format of design/enc_parts.py), naming this run."""
    import datetime
    sys.path.insert(0, os.path.join(ROOT, "design"))
    import enc_parts as ep
    parts = enc.model_parts(f, params)
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True).stdout.strip() or "unknown"
        changed = subprocess.run(["git", "status", "--porcelain", "cells", "layout"], cwd=ROOT,
                                 capture_output=True, text=True).stdout.strip()
        if changed:
            commit += " with uncommitted changes in cells/ or layout/"
    except OSError:
        commit = "unknown"
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    when = datetime.datetime.now(datetime.timezone.utc)
    ep.write_table(os.path.join(folder, "model_parts.csv"), parts, [
        "ENC parts by block, electrons rms, from the model of noise and errors (its block",
        "simulations). Generated by model/bench.py (make enc-parts copies it); do not edit by hand.",
        f"run: command bench model (signoff sim signoff/rasqfe.toml model --corner {corner} -j 1),",
        f"corner {corner}, {when:%Y-%m-%d %H:%M} UTC, core rasqfe_csa extracted by Magic "
        f"(capacitance), cells at commit {commit}",
    ])
    return parts


def main():
    try:
        header = env("SIGNOFF_HEADER")
        netlist_path = env("SIGNOFF_NETLIST")
        folder = env("SIGNOFF_DIR")
        temp_c = float(env("SIGNOFF_TEMP"))
        f, params, info = blocks.measure(folder, header, blocks.read(netlist_path), temp_c)
        out = figures(f, params, info, temp_c)
        save(folder, f, params, info)
        write_parts(folder, f, params, temp_c)
        t_enc, t_vn = transistors_enc(folder, header, netlist_path)
        err = error_pct(out["model_enc_e"], t_enc)
    except (ModelError, OSError, ValueError, subprocess.TimeoutExpired) as exc:
        print(f"model: {exc}", file=sys.stderr)
        return 1
    for k, v in out.items():
        print(f"{k} = {v:.6g}")
    print(f"transistors_enc_e = {t_enc:.6g}")
    print(f"transistors_noise_shp_mv_rms = {t_vn:.6g}")
    print(f"enc_error_pct = {err:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
