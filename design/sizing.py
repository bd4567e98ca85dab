#!/usr/bin/env python3
"""Sizing of the CSA's input device: its width and current at the minimum of the ENC objective.

Method (architecture, "The technique"; after the thesis "Low-power analog amplitude channels of
multichannel CMOS readout ICs for detector signals", its Figures 5 to 7): ENC is a function of the
input device's width W and current I; for each W the least I that meets the allowed ENC is found,
and that current has a minimum over W because the input capacitance grows with W. When no current
within the CSA's budget meets it, the point is the least ENC over W at the most current the budget
leaves the input device.

    ENC(W, I) = fg sqrt(white + flicker + sink + fixed),   fg = 1 + C_tot / (A0 Cf)

with, for a CR-RC^2 shaper of time constant tau, the charge-referred integrals

    white   = e_w^2 C_tot^2 * Iv(tau)          e_w^2: the input device's white level, V^2/Hz
    flicker = K_f   C_tot^2 * If(tau, AF)      K_f: its 1/f coefficient at 1 kHz, V^2 (S = K_f/f there)
    sink    = the folding sink's measured part, scaled from the drawn point with I and the input
              device's gm and C_tot
    fixed   = every other measured part: the rest of the CSA, its bias, the shaper, the bias block,
              the peak detector, the discriminator, the detector's leakage, the bench

where Iv and If are integrals of the shaper's transfer divided by the square of its peak response
to a unit charge (see `shaper_integrals`). gm/ID, Cgg, the white level and the 1/f coefficient of
pfet_01v8 come from ngspice sweeps of the kit's device at tt, made here: ideal DC gate and drain
bias, the drain current's noise read through a 0 V source into a 1-ohm CCVS, over the band where
the device's gate-to-drain transfer is flat and well below its f_T, fitted with S_w + K/f^AF and
referred to the gate by that transfer squared. The measured parts come from one function,
`measured_parts`, which reads design/enc_parts_tt.csv (design/enc_parts.py writes it from a noise
run); another source of the same parts can take its place.

Run: python3 design/sizing.py [--out design/sizing.md]. It writes design/sizing.md (generated).
"""
import argparse
import functools
import math
import os
import subprocess
import sys
import tempfile
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import enc_parts as measured  # noqa: E402

Q_E = 1.602176634e-19

# ---- the channel around the input device (architecture, "Budgets"; each a design input) ----
C_DET = 10e-12             # detector (specification)
C_F = 180e-15              # feedback capacitor (architecture, D7)
C_WIRE = 0.3e-12           # input wire, pad and Mf/Cf bottom plates, estimate
TAU = 0.42e-6              # CR-RC^2 time constant of the shaper as built (its header: tau1 = taup = tau2)
I_LEAK = 1e-9              # detector leakage (specification); only for the check against the measured part
A0 = 5500.0                # the CSA's loaded open-loop gain at 1 kHz, measured at tt (5582) on its block bench
ENC_TARGET_E = 330.0       # budget total at tt (architecture, "Budgets")
VSD = 1.2                  # input device's source-drain voltage in the folded cascode, estimate
L_CHOICES = [0.35, 0.5, 1.0]   # um
W_UNIT = 10.0              # um, the swept device
# The drawn core's input device at tt (the CSA's "input point" lines): the point the measured parts
# were taken at, which the objective's scaled parts are referred to.
DRAWN_L, DRAWN_W, DRAWN_I = 0.35, 620.0, 80.2e-6
# The CSA's current budget (architecture, "Budgets": CSA 140 uA; its servo and replicas have their
# own line) less the CSA's other branch as drawn at tt (the CSA's header: 114 uA, of which the fold
# sink carries the input device's 80.2 and the cascode's 13, the follower 21): the most the input
# device can take within the CSA's line. Counting the CSA's bias block (24 uA at tt) in the 140 uA
# instead leaves it 82.2 uA; the record gives the objective there too (I_ALT).
I_CSA_BUDGET = 140e-6
I_CSA_OTHERS = 114e-6 - 80.2e-6
I_MAX = I_CSA_BUDGET - I_CSA_OTHERS
I_ALT = I_MAX - 24e-6
# The measured parts (design/enc_parts_tt.csv, written by design/enc_parts.py from one noise run)
ENC_PARTS_TABLE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "enc_parts_tt.csv")
# Parts the input device's W and I do not move (taken as measured, times the finite-gain factor's
# ratio to the drawn point's); the folding sink's part is scaled (see `enc_parts`).
FIXED_PARTS = ["csa_rest", "csa_bias", "int1", "rc_int2", "bias", "pkd", "disc", "det", "bench"]

KIT_LIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined",
                       "sky130.lib.spice")
DEV = "m.x1.msky130_fd_pr__pfet_01v8"


# ------------------------------------------------------------------------- shaper integrals
def shaper_integrals(tau, n=2, npts=200000):
    """Noise integrals of a CR-RC^n shaper behind an ideal charge amplifier.

    The charge amplifier turns an input current i into -i/(s Cf); the shaper is
    H(s) = s tau / (1 + s tau)^(n+1) (one CR, n RC). A charge Q gives the shaper's step response
    times Q/Cf, whose peak is P Q/Cf. With G(w) = |H(jw)| / w (Cf cancels):
        Iv = int (2 pi f)^2 G^2 df / P^2   (series white, per V^2/Hz and per F^2)
        If = int (2 pi f) G^2 ... with S = K/f: int (2 pi f)^2 / f G^2 df / P^2
        Ii = int G^2 df / P^2              (parallel white, per A^2/Hz)
    ENC^2 (in C^2) is then e^2 C^2 Iv + K C^2 If + S_i Ii.
    """
    # peak of the step response of CR-RC^n with equal tau: t = n tau, value n^n e^-n / n!
    peak = n**n * math.exp(-n) / math.factorial(n)
    f = np.logspace(-1, 10, npts)
    w = 2 * math.pi * f
    h = (w * tau) / (1 + (w * tau) ** 2) ** ((n + 1) / 2.0)
    g2 = (h / w) ** 2
    iv = np.trapezoid(w**2 * g2, f) / peak**2
    i_f = np.trapezoid(w**2 / f * g2, f) / peak**2
    ii = np.trapezoid(g2, f) / peak**2
    return iv, i_f, ii


# ------------------------------------------------------------------------- kit device sweeps
VSG_LIST = np.round(np.arange(0.60, 1.301, 0.05), 3)   # 0.5 nA/um to 13 uA/um at L = 0.35 um; below
# 0.6 V the gate leakage outgrows gm at L = 1 um (the low-frequency check in `sweep_device`)
F_START, F_STOP, F_PPD = 1e-3, 1e9, 5                 # the noise sweep, Hz, points a decade
FLAT_TOL = 0.02        # the band: gate-to-drain transfer within 2 % of its lowest-frequency value
FT_FRACTION = 0.1      # ... and at most a tenth of the device's f_T = gm / (2 pi Cgg)
AF_GRID = np.arange(0.50, 2.0001, 0.002)


class FitError(Exception):
    pass


def run_ngspice(deck_text, workdir):
    path = os.path.abspath(os.path.join(workdir, "deck.sp"))
    with open(path, "w") as fh:
        fh.write(deck_text)
    proc = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True,
                          timeout=600)
    if proc.returncode != 0:
        sys.stderr.write(proc.stdout[-3000:] + proc.stderr[-3000:])
        raise RuntimeError("ngspice failed")
    return proc.stdout


def device_lines(l_um):
    ad = W_UNIT * 0.29
    pd = 2 * (W_UNIT + 0.29)
    return (f"x1 d g s s sky130_fd_pr__pfet_01v8 w={W_UNIT} l={l_um} "
            f"ad={ad:.3f} as={ad:.3f} pd={pd:.3f} ps={pd:.3f}\n")


def device_deck(l_um, vsg_list):
    """The sweep's deck: ideal DC gate and drain bias; the drain current flows through a 0 V source
    into a 1-ohm CCVS, so .noise's output is the drain current noise (A/sqrt(Hz) as V) and its
    input-referred noise is that divided by the gate-to-drain transfer at each frequency."""
    lines = [
        "* pfet_01v8 sweep for the input device's sizing (generated by design/sizing.py)",
        f".lib {KIT_LIB} tt",
        ".temp 27",
        "vs s 0 1.8",
        "vg g 0 dc 1.0 ac 1",
        f"vd d 0 {1.8 - VSD}",
        "hd n 0 vd 1",
        device_lines(l_um),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames=0",
    ]
    for i, vsg in enumerate(vsg_list):
        lines += [
            f"alter vg dc = {1.8 - vsg:.4f}",
            "op",
            f"echo OP {i} {vsg} $&@{DEV}[gm] $&@{DEV}[id] $&@{DEV}[cgg]",
            f"noise v(n) vg dec {F_PPD} {F_START} {F_STOP}",
            f"setplot noise{2 * i + 1}",
            f"wrdata nz{i}.txt onoise_spectrum inoise_spectrum",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_spectrum(path):
    """(f, drain current noise A/rtHz, input-referred V/rtHz) of one wrdata file; garbled fails."""
    try:
        with open(path) as fh:
            text = fh.read()
    except OSError as exc:
        raise FitError(f"cannot read {path}: {exc}")
    rows = []
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        if len(w) != 3:
            raise FitError(f"{path}: garbled line {line!r}")
        try:
            rows.append([float(x) for x in w])
        except ValueError:
            raise FitError(f"{path}: garbled line {line!r}")
    a = np.array(rows)
    if len(a) < 10:
        raise FitError(f"{path}: spectrum missing or too short")
    f, sid, svg = a.T
    if not np.all(np.isfinite(a)) or np.any(a <= 0) or np.any(np.diff(f) <= 0):
        raise FitError(f"{path}: spectrum not positive, finite and ascending")
    return f, sid, svg


def flat_band(f, gain, f_t):
    """Indices of the low-frequency band where the gate-to-drain transfer is flat: contiguous from
    the lowest frequency, within FLAT_TOL of the lowest-frequency gain and below FT_FRACTION f_T."""
    ok = (np.abs(gain / gain[0] - 1) <= FLAT_TOL) & (f <= FT_FRACTION * f_t)
    n = int(np.argmin(ok)) if not ok.all() else len(ok)
    return np.arange(n)


def fit_white_flicker(f, s):
    """Fit S(f) = S_w + K / f^AF to a power spectrum s (units^2/Hz) on a relative (log) error.
    For each AF on a grid, S_w and K are a weighted linear least-squares fit; the AF with the least
    log error wins. Returns (S_w, K, AF, rms log10 error). Fails (FitError) on a garbled input or
    when the band does not show both parts: the white level must be at least half the spectrum at
    the band's top, and the 1/f part at least twice the white level at its bottom."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if f.shape != s.shape or f.ndim != 1 or len(f) < 6:
        raise FitError("fewer than 6 points, or frequency and spectrum of different lengths")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s)) and np.all(f > 0) and np.all(s > 0)):
        raise FitError("spectrum not positive and finite")
    if np.any(np.diff(f) <= 0):
        raise FitError("frequencies not ascending")
    best = None
    for af in AF_GRID:
        a = np.vstack([np.ones_like(f), f ** -af]).T / s[:, None]
        coef, *_ = np.linalg.lstsq(a, np.ones_like(f), rcond=None)
        sw, k = coef
        if sw <= 0 or k <= 0:
            continue
        err = math.sqrt(np.mean(np.log10((sw + k * f ** -af) / s) ** 2))
        if best is None or err < best[3]:
            best = (sw, k, af, err)
    if best is None:
        raise FitError("no positive white and 1/f parts fit the spectrum")
    sw, k, af, err = best
    if af in (AF_GRID[0], AF_GRID[-1]):
        raise FitError(f"1/f exponent at the grid's edge ({af:.3f})")
    if sw < 0.5 * s[-1]:
        raise FitError("white level not reached at the band's top")
    if k * f[0] ** -af < 2 * sw:
        raise FitError("1/f part not seen at the band's bottom")
    if err > 0.02:
        raise FitError(f"fit error {err:.3f} decades rms")
    return sw, k, af, err


def sweep_device(l_um, workdir, vsg_list=VSG_LIST):
    """gm/ID, Cgg per unit width, white and 1/f input-referred noise against ID/W at one L.
    Input-referred noise is read from the drain current's noise over the band where the device's
    gate-to-drain transfer is flat (below a tenth of its f_T), divided by that transfer squared."""
    out = run_ngspice(device_deck(l_um, vsg_list), workdir)
    if os.environ.get("SIZING_DEBUG"):
        sys.stderr.write(out)
    ops = []
    for line in out.splitlines():
        if line.startswith("OP "):
            w = line.split()
            if len(w) != 6:
                raise RuntimeError(f"garbled line {line!r}")
            ops.append([float(x) for x in w[1:]])
    if len(ops) != len(vsg_list) or [int(o[0]) for o in ops] != list(range(len(vsg_list))):
        raise RuntimeError(f"sweep at L={l_um}: {len(ops)} of {len(vsg_list)} points")
    rows = []
    for i, vsg, gm_op, idd, cgg in ops:
        i = int(i)
        idd = abs(idd)
        f, sid, svg = read_spectrum(os.path.join(workdir, f"nz{i}.txt"))
        if abs(f[0] / F_START - 1) > 0.01:
            raise RuntimeError(f"noise sweep at L={l_um}, VSG={vsg} does not start at {F_START} Hz")
        gain = sid / svg                        # |d id / d vg| at each frequency, S
        gm = gain[0]
        if abs(gm / gm_op - 1) > 0.05:
            raise RuntimeError(f"L={l_um}, VSG={vsg}: low-frequency transfer {gm:.3g} S is not the "
                               f"device's gm {gm_op:.3g} S (gate leakage?)")
        f_t = gm / (2 * math.pi * cgg)
        band = flat_band(f, gain, f_t)
        sw, k, af, err = fit_white_flicker(f[band], (sid[band] / gm) ** 2)
        rows.append((vsg, idd, gm, cgg, sw, k, af, err, f_t, f[band][-1]))
    a = np.array(rows)
    vsg, idd, gm, cgg, sw, k, af, err, f_t, f_top = a.T
    return {
        "l": l_um, "vsg": vsg, "id_per_w": idd / W_UNIT, "gm_id": gm / idd,
        "cgg_per_w": cgg / W_UNIT, "sw_times_w": sw * W_UNIT, "gm_per_w": gm / W_UNIT,
        "k_times_w": k * W_UNIT, "af": af, "fit_err": err, "f_t": f_t, "f_top": f_top,
        # the 1/f part as S = K_f / f at 1 kHz: K_f = K f^(1 - AF) there (V^2)
        "kf1k_times_w": k * W_UNIT * 1e3 ** (1 - af),
    }


# ------------------------------------------------------------------------- objective
def measured_parts(path=ENC_PARTS_TABLE):
    """The ENC parts (e rms, {part: value}) that the objective takes as measured, and the lines
    naming the run they came from. The one place to swap the measured table for the model's figures:
    any source giving the same parts (design/enc_parts.py's PART_ORDER) will do."""
    try:
        return measured.read_table(path)
    except measured.EncPartsError as exc:
        raise SystemExit(f"sizing: {exc}")


def interp_log(x, xs, ys):
    return np.interp(np.log(x), np.log(xs), ys)


def device_at(dev, w_um, i_a, a0=A0):
    """The swept device's figures at width w_um and current i_a (None off the sweep's range)."""
    jd = i_a / w_um
    xs = dev["id_per_w"]
    if jd < xs.min() or jd > xs.max():
        return None
    gm = math.exp(interp_log(jd, xs, np.log(dev["gm_per_w"]))) * w_um
    cgg = math.exp(interp_log(jd, xs, np.log(dev["cgg_per_w"]))) * w_um
    sw = math.exp(interp_log(jd, xs, np.log(dev["sw_times_w"]))) / w_um
    kf = math.exp(interp_log(jd, xs, np.log(dev["kf1k_times_w"]))) / w_um
    af = float(interp_log(jd, xs, dev["af"]))
    c_tot = C_DET + C_WIRE + C_F + cgg
    return {"jd": jd, "gm": gm, "cgg": cgg, "sw": sw, "kf": kf, "af": af, "c_tot": c_tot,
            "gm_id": gm / i_a, "fg": 1 + c_tot / (a0 * C_F)}


@functools.lru_cache(maxsize=None)
def flicker_integral(tau, af, n=2, npts=200000):
    """If for S = K_f (1 kHz / f)^(af - 1) / f, i.e. K_f at 1 kHz: the CR-RC^n integral of
    `shaper_integrals` with f^-af in place of 1/f."""
    peak = n**n * math.exp(-n) / math.factorial(n)
    f = np.logspace(-1, 10, npts)
    w = 2 * math.pi * f
    h = (w * tau) / (1 + (w * tau) ** 2) ** ((n + 1) / 2.0)
    g2 = (h / w) ** 2
    return np.trapezoid(w**2 * (1e3 ** (af - 1)) * f ** -af * g2, f) / peak**2


def enc_parts(dev, w_um, i_a, integrals, meas, ref):
    """ENC parts in electrons for an input device of width w_um at current i_a.

    Input device, white and flicker: from the device sweep (the kit's model), times the finite-gain
    factor fg = 1 + C_tot / (A0 Cf). Folding sink: its measured part, scaled from the drawn point
    `ref` as its noise current (proportional to its gm, hence to the current it carries) referred
    to the input device's gate and to the input charge: sqrt(I / I_ref) (gm_ref / gm) (C_tot /
    C_tot,ref) (fg / fg_ref). Every other part: measured, times fg / fg_ref (the measured parts
    already carry the drawn point's fg)."""
    iv, _, _ = integrals
    d = device_at(dev, w_um, i_a)
    if d is None:
        return None
    e = lambda c2: math.sqrt(c2) / Q_E
    white = e(d["sw"] * d["c_tot"] ** 2 * iv) * d["fg"]
    flick = e(d["kf"] * d["c_tot"] ** 2 * flicker_integral(TAU, round(d["af"], 2))) * d["fg"]
    g = d["fg"] / ref["fg"]
    sink = meas["csa_sink"] * math.sqrt(i_a / ref["i"]) * (ref["gm"] / d["gm"]) \
        * (d["c_tot"] / ref["c_tot"]) * g
    fixed = math.sqrt(sum(meas[k] ** 2 for k in FIXED_PARTS)) * g
    total = math.sqrt(white**2 + flick**2 + sink**2 + fixed**2)
    return {"white": white, "flicker": flick, "sink": sink, "fixed": fixed, "gain_factor": d["fg"],
            "total": total, "gm": d["gm"], "cgg": d["cgg"], "c_tot": d["c_tot"],
            "gm_id": d["gm_id"], "jd": d["jd"], "i": i_a, "w": w_um}


def reference(devs, drawn_l=DRAWN_L, drawn_w=DRAWN_W, drawn_i=DRAWN_I):
    dev = next(d for d in devs if d["l"] == drawn_l)
    d = device_at(dev, drawn_w, drawn_i)
    return {"gm": d["gm"], "c_tot": d["c_tot"], "fg": d["fg"], "i": drawn_i}


CURRENTS = np.logspace(math.log10(5e-6), math.log10(400e-6), 300)
WIDTHS = np.logspace(math.log10(20), math.log10(2000), 60)


def least_current(dev, w_um, integrals, target, meas, ref):
    """Least current (A) at width w_um whose ENC meets target, or None."""
    for i_a in CURRENTS:
        p = enc_parts(dev, w_um, i_a, integrals, meas, ref)
        if p is not None and p["total"] <= target:
            return i_a, p
    return None


FLAT_ENC_PCT = 1.0  # the record states the span of W within this of the least ENC (rule 2)
TIE_PCT = 3.0  # currents within this of the least count as equal; the smaller W (area, Cgg) wins


def optimise(devs, integrals, target, meas, ref, i_max=I_MAX):
    """The chosen point. Rule 1 (architecture, "The technique"): the least current, over L and W, whose
    ENC meets target; among points within TIE_PCT of it, the smallest W. If that current exceeds
    i_max (the CSA's budget less its other branches), rule 2: the least ENC over L and W at i_max.
    Returns (best, curves, rule) with curves {L: [(W, least current, parts)]}."""
    best = None
    curves = {}
    for dev in devs:
        curve = []
        for w_um in WIDTHS:
            r = least_current(dev, w_um, integrals, target, meas, ref)
            if r is None:
                continue
            curve.append((w_um, r[0], r[1]))
            if best is None or r[0] < best["i"]:
                best = {"l": dev["l"], "w": w_um, "i": r[0], "parts": r[1]}
        curves[dev["l"]] = curve
    if best is not None and best["i"] <= i_max:
        i_min = best["i"]
        for l_um, curve in curves.items():
            for w_um, i_a, parts in curve:
                if i_a <= min(i_min * (1 + TIE_PCT / 100), i_max) and w_um < best["w"]:
                    best = {"l": l_um, "w": w_um, "i": i_a, "parts": parts}
        return best, curves, 1
    best = None
    for dev in devs:
        for w_um in WIDTHS:
            p = enc_parts(dev, w_um, i_max, integrals, meas, ref)
            if p is not None and (best is None or p["total"] < best["parts"]["total"]):
                best = {"l": dev["l"], "w": w_um, "i": i_max, "parts": p}
    return best, curves, 2


def enc_against_width(devs, integrals, meas, ref, i_a):
    """{L: [(W, parts)]} at one current."""
    out = {}
    for dev in devs:
        out[dev["l"]] = [(w, p) for w in WIDTHS
                         if (p := enc_parts(dev, w, i_a, integrals, meas, ref)) is not None]
    return out


def fmt_parts_row(label, p):
    return (f"| {label} | {p['w']:.0f} | {p['i']*1e6:.1f} | {p['gm_id']:.1f} | {p['white']:.0f} | "
            f"{p['flicker']:.0f} | {p['sink']:.0f} | {p['fixed']:.0f} | x{p['gain_factor']:.3f} | "
            f"{p['total']:.0f} |")


def write_record(path, best, rule, curves, devs, drawn, meas, header, integrals, at_imax, extra):
    p = best["parts"]
    iv, _, ii = integrals
    dev_d = next(d for d in devs if d["l"] == DRAWN_L)
    dd = device_at(dev_d, DRAWN_W, DRAWN_I)
    det_model = math.sqrt(2 * Q_E * I_LEAK * ii) / Q_E
    dw = (best["w"] - DRAWN_W) / DRAWN_W * 100
    di = (best["i"] - DRAWN_I) / DRAWN_I * 100
    moved = best["l"] != DRAWN_L or abs(dw) > 10 or abs(di) > 10
    rule_text = (
        f"rule 1: the least current whose ENC meets the budget total ({ENC_TARGET_E:.0f} e)"
        if rule == 1 else
        f"rule 2: no point meets the budget total ({ENC_TARGET_E:.0f} e) within the current the CSA's "
        f"budget leaves the input device ({I_MAX*1e6:.1f} uA); the least ENC at that current")
    lines = [
        "# Input device sizing record",
        "",
        "Generated by design/sizing.py (`make sizing`); do not edit by hand. Device data: ngspice",
        f"sweeps of sky130_fd_pr__pfet_01v8 (W = {W_UNIT} um unit, VSD = {VSD} V, ideal DC gate and",
        "drain bias) at tt, 27 C, made by that script: the drain current's noise, read through a 0 V",
        "source into a 1-ohm CCVS over the band where the gate-to-drain transfer is flat (within",
        f"{FLAT_TOL*100:.0f} % of its lowest-frequency value and below {FT_FRACTION:g} f_T), fitted with",
        "S_w + K/f^AF and referred to the gate by that transfer squared. Measured parts: the table",
        "design/enc_parts_tt.csv, from the run",
    ]
    lines += ["", *[f"> {h}" for h in header[2:]], ""]
    lines += [
        "Method: architecture, \"The technique\": ENC(W, I) = fg sqrt(white + flicker + sink + fixed),",
        "fg = 1 + C_tot/(A0 Cf); white and flicker of the input device from the sweep, CR-RC^2 with",
        f"tau = {TAU*1e6:.2f} us; the folding sink's measured part scaled with the current and the input",
        "device's gm; every other part as measured (see design/sizing.py, `enc_parts`).",
        "",
        "## Chosen point",
        "",
        f"Chosen by {rule_text}.",
        "",
        "| quantity | chosen | drawn core |",
        "|---|---|---|",
        f"| L | {best['l']} um | {DRAWN_L} um |",
        f"| W | {best['w']:.0f} um ({dw:+.0f} %) | {DRAWN_W:.0f} um |",
        f"| drain current | {best['i']*1e6:.1f} uA ({di:+.0f} %) | {DRAWN_I*1e6:.1f} uA |",
        f"| current density ID/W | {p['jd']*1e6:.3f} uA/um | {DRAWN_I/DRAWN_W*1e6:.3f} uA/um |",
        f"| gm/ID (inversion level) | {p['gm_id']:.1f} 1/V ({'weak' if p['gm_id'] > 20 else 'moderate' if p['gm_id'] > 10 else 'strong'} inversion) | {drawn['gm_id']:.1f} 1/V |",
        f"| gm | {p['gm']*1e3:.2f} mS | {drawn['gm']*1e3:.2f} mS |",
        f"| Cgg | {p['cgg']*1e12:.3f} pF | {drawn['cgg']*1e12:.3f} pF |",
        f"| C_tot at the input | {p['c_tot']*1e12:.2f} pF | {drawn['c_tot']*1e12:.2f} pF |",
        f"| finite-gain factor at A0 = {A0:.0f} | {p['gain_factor']:.3f} | {drawn['gain_factor']:.3f} |",
        f"| ENC, the objective | {p['total']:.0f} e | {drawn['total']:.0f} e |",
        "",
    ]
    flat = [(w_um, q) for rows in at_imax.values() for w_um, q in rows
            if q["total"] <= p["total"] * (1 + FLAT_ENC_PCT / 100)] if rule == 2 else []
    if flat:
        w_lo = min(w for w, _ in flat)
        w_hi = max(w for w, _ in flat)
        lines += [f"The objective is flat there: at {I_MAX*1e6:.1f} uA every W from {w_lo:.0f} to "
                  f"{w_hi:.0f} um (any L swept) is within {FLAT_ENC_PCT:.0f} % of the least ENC.", ""]
    if moved:
        gain = drawn["total"] - p["total"]
        within = drawn["total"] <= p["total"] * (1 + FLAT_ENC_PCT / 100)
        lines += [
            "The chosen point is more than 10 % from the drawn core's in W or current: the objective",
            f"puts ENC {drawn['total']:.0f} e at the drawn point and {p['total']:.0f} e at the chosen one, "
            f"{gain:.0f} e ({gain / drawn['total'] * 100:.1f} %) less.",
            ("The drawn core stays as drawn: it lies within "
             f"{FLAT_ENC_PCT:.0f} % of the least ENC, on the flat part of the objective."
             if within else
             "The drawn core does not follow in this revision (it is drawn, extracted and signed off); "
             "the gain above is what a redrawn input stage would bring by this objective."),
        ]
        dw_at = extra[0][1]
        if abs(best["i"] - DRAWN_I) / DRAWN_I > 0.1 \
                and dw_at["total"] <= p["total"] * (1 + FLAT_ENC_PCT / 100):
            lines += [
                f"The drawn W is on the flat part at the chosen current ({dw_at['total']:.0f} e at "
                f"{DRAWN_W:.0f} um and {best['i']*1e6:.1f} uA): the gain is the current's, which the fold "
                f"sink, its degeneration and its replica set, not the input device's size.",
            ]
        lines.append("")
    else:
        lines += ["The chosen point is within 10 % of the drawn core's in W and current.", ""]
    lines += [
        "## ENC parts, e rms (tt, 10 pF)",
        "",
        "| point | W um | I uA | gm/ID | input white | input flicker | fold sink | fixed | fg | total |",
        "|---|---|---|---|---|---|---|---|---|---|",
        fmt_parts_row("chosen", p),
        fmt_parts_row("drawn core", drawn),
        *[fmt_parts_row(label, q) for label, q in extra],
        "",
        "Fixed: " + ", ".join(f"{k} {meas[k]:.0f}" for k in FIXED_PARTS)
        + f" e (measured), {math.sqrt(sum(meas[k]**2 for k in FIXED_PARTS)):.0f} e in quadrature,"
        " times fg / fg at the drawn point.",
        "",
        "This script against the measured run at the drawn point. The script's input-device parts are",
        "the kit's device through an ideal CR-RC^2, times fg; its leakage part is 2qI through the same",
        "shaper; the run's are through the built chain. The whole chain's figures agree by",
        "construction but for the input device's parts, which are the only ones the script computes.",
        "",
        "| part | this script | measured run |",
        "|---|---|---|",
        f"| input device, white | {drawn['white']:.0f} e | {meas['csa_input_white']:.0f} e |",
        f"| input device, flicker | {drawn['flicker']:.0f} e | {meas['csa_input_flicker']:.0f} e |",
        f"| detector leakage 1 nA, 2qI | {det_model:.0f} e | {meas['det']:.0f} e |",
        f"| whole chain | {drawn['total']:.0f} e | {meas['enc']:.0f} e |",
        "",
        f"## ENC against W at the current the CSA's budget leaves the input device ({I_MAX*1e6:.1f} uA)",
        "",
        "| L um | W um | gm/ID | input white | input flicker | fold sink | total e |",
        "|---|---|---|---|---|---|---|",
    ]
    for l_um, rows in at_imax.items():
        for k, (w_um, q) in enumerate(rows):
            if k % 6 == 0:
                lines.append(f"| {l_um} | {w_um:.0f} | {q['gm_id']:.1f} | {q['white']:.0f} | "
                             f"{q['flicker']:.0f} | {q['sink']:.0f} | {q['total']:.0f} |")
    lines += ["", f"## Least current meeting the budget total ({ENC_TARGET_E:.0f} e) against W", ""]
    if any(curves.values()):
        lines += ["| L um | W um | least current uA | total e |", "|---|---|---|---|"]
        for l_um, curve in curves.items():
            for k, (w_um, i_a, parts) in enumerate(curve):
                if k % 6 == 0:
                    lines.append(f"| {l_um} | {w_um:.0f} | {i_a*1e6:.1f} | {parts['total']:.0f} |")
    else:
        lines.append(f"None: no L and W meets it at any current up to {CURRENTS[-1]*1e6:.0f} uA; the "
                     f"fixed parts alone are {p['fixed']:.0f} e.")
    lines += ["", "## Device data (per um of width)", "",
              "White: the fitted white level S_w referred to the gate, times W. Flicker: K_f at 1 kHz",
              "(S = K_f/f there) times W, and the fitted exponent AF. Band: the fit's top frequency.",
              "",
              "| L um | VSG V | ID/W uA/um | gm/ID 1/V | Cgg/W fF/um | f_T Hz | band top Hz | white e_n^2 W (V^2 um/Hz) | K_f W (V^2 um) | AF |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for d in devs:
        for k in range(0, len(d["vsg"]), 2):
            lines.append(
                f"| {d['l']} | {d['vsg'][k]:.2f} | {d['id_per_w'][k]*1e6:.4g} | {d['gm_id'][k]:.1f} | "
                f"{d['cgg_per_w'][k]*1e15:.2f} | {d['f_t'][k]:.3g} | {d['f_top'][k]:.3g} | "
                f"{d['sw_times_w'][k]:.3g} | {d['kf1k_times_w'][k]:.3g} | {d['af'][k]:.2f} |")
    lines += ["", f"Sweep: {sum(len(d['vsg']) for d in devs)} points, one ngspice run a length on one "
              "thread.", ""]
    with open(path, "w") as fh:
        fh.write("\n".join(lines))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="design/sizing.md")
    ap.add_argument("--parts", default=ENC_PARTS_TABLE, help="table of measured ENC parts")
    args = ap.parse_args(argv)
    meas, header = measured_parts(args.parts)
    integrals = shaper_integrals(TAU)
    t0 = time.monotonic()
    with tempfile.TemporaryDirectory() as tmp:
        devs = [sweep_device(l_um, tmp) for l_um in L_CHOICES]
    sweep_s = time.monotonic() - t0
    ref = reference(devs)
    dev_d = next(d for d in devs if d["l"] == DRAWN_L)
    drawn = enc_parts(dev_d, DRAWN_W, DRAWN_I, integrals, meas, ref)
    best, curves, rule = optimise(devs, integrals, ENC_TARGET_E, meas, ref)
    if best is None:
        raise SystemExit("no width is on the sweep's range at the CSA's budget")
    at_imax = enc_against_width(devs, integrals, meas, ref, I_MAX)
    extra = [("drawn W at the budget's current", enc_parts(dev_d, DRAWN_W, I_MAX, integrals, meas, ref))]
    alt, _, _ = optimise(devs, integrals, ENC_TARGET_E, meas, ref, i_max=I_ALT)
    if alt is not None:
        extra.append((f"least ENC at {I_ALT*1e6:.1f} uA (the CSA's bias block in its 140 uA)",
                       alt["parts"]))
    write_record(args.out, best, rule, curves, devs, drawn, meas, header, integrals, at_imax, extra)
    p = best["parts"]
    print(f"sweep: {sum(len(d['vsg']) for d in devs)} points, {sweep_s:.1f} s")
    print(f"drawn: L = {DRAWN_L} um, W = {DRAWN_W:.0f} um, I = {DRAWN_I*1e6:.1f} uA, "
          f"gm/ID = {drawn['gm_id']:.1f}, ENC = {drawn['total']:.0f} e")
    print(f"chosen (rule {rule}): L = {best['l']} um, W = {best['w']:.0f} um, I = {best['i']*1e6:.1f} uA, "
          f"gm/ID = {p['gm_id']:.1f}, ENC = {p['total']:.0f} e")


if __name__ == "__main__":
    main()
