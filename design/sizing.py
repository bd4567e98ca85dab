#!/usr/bin/env python3
"""Sizing of the CSA's input device: the least drain current that meets the ENC budget.

Method (architecture, "The technique"; after the thesis "Low-power analog amplitude channels of
multichannel CMOS readout ICs for detector signals", its Figures 5 to 7): ENC is a function of the
input device's width W and current I; for each W the least I that meets the allowed ENC is found,
and that current has a minimum over W because the input capacitance grows with W.

    ENC(W, I) = sqrt(white + flicker + parallel + shaper) * (1 + C_tot / (A0 Cf))

with, for a CR-RC^2 shaper of time constant tau, the charge-referred integrals

    white   = e_w^2 C_tot^2 * Iv(tau)          e_w^2: input device + folding sink, V^2/Hz
    flicker = K_f   C_tot^2 * If(tau)          K_f: input-referred 1/f coefficient, V^2 (S = K_f/f)
    parallel= 2 q (I_leak + I_reset) * Ii(tau)
    shaper  = the budgeted shaper, reset-resistor and OTA parts (architecture, "Budgets")

where Iv, If and Ii are integrals of the shaper's transfer divided by the square of its peak
response to a unit charge (see `shaper_integrals`). gm/ID, Cgg, the white noise density and the
flicker coefficient of pfet_01v8 come from ngspice sweeps of the kit's device at tt, made here.

Run: python3 design/sizing.py [--out design/sizing.md]. It writes design/sizing.md (generated).
"""
import argparse
import math
import os
import subprocess
import sys
import tempfile

import numpy as np

Q_E = 1.602176634e-19
K_B = 1.380649e-23

# ---- the channel around the input device (architecture, "Budgets"; each a design input) ----
T_K = 300.15               # tt, 27 C
C_DET = 10e-12             # detector (specification)
C_F = 180e-15              # feedback capacitor (architecture, D7)
C_WIRE = 0.3e-12           # input wire, pad and Mf/Cf bottom plates, estimate
TAU = 0.43e-6              # CR-RC^2 time constant of the shaper as built (centres the peaking near 1.0 us)
I_LEAK = 1e-9              # detector leakage (specification)
I_RESET = 1.3e-9           # reset device, 2q(I_F + I_R) at Vsd = 2 UT (D1)
A0 = 5500.0                # the CSA's loaded open-loop gain at 1 kHz, measured at tt (5582) on its block bench
ENC_SHAPER_E = math.sqrt(100**2 + 75**2 + 40**2)  # R1, INT2 and passive RC, OTAs (budget, e rms)
ENC_TARGET_E = 330.0       # budget total at tt (architecture, "Budgets")
VSD = 1.2                  # input device's source-drain voltage in the folded cascode, estimate
L_CHOICES = [0.35, 0.5, 1.0]   # um
W_UNIT = 10.0              # um, the swept device
SINK_GM_ID = 12.0          # folding NMOS sink's gm/ID, 1/V: the CSA's sink (nfet_01v8, L = 8 um) has
                           # only 0.14..0.19 V of drain headroom (csa_out swings to 0.25 V at
                           # ss_cold), so it runs in moderate inversion: 1.3 mS at 107.5 uA, tt
GAMMA_SINK = 2.0 / 3.0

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
def run_ngspice(deck_text, workdir):
    path = os.path.join(workdir, "deck.sp")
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


def sweep_device(l_um, workdir):
    """gm/ID, Cgg per unit width, white and 1/f input-referred noise against ID/W at one L."""
    vsg_list = np.round(np.arange(0.30, 1.201, 0.05), 3)
    lines = [
        "* pfet_01v8 sweep for the input device's sizing (generated by design/sizing.py)",
        f".lib {KIT_LIB} tt",
        ".temp 27",
        "vs s 0 1.8",
        "vg g 0 dc 1.0 ac 1",
        f"vd dd 0 {1.8 - VSD}",
        "rd d dd 1 noisy=0",
        device_lines(l_um),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames=0",
        f"save all @{DEV}[gm] @{DEV}[id] @{DEV}[cgg]",
    ]
    for i, vsg in enumerate(vsg_list):
        vg = 1.8 - vsg
        lines += [
            f"alter vg dc = {vg}",
            "op",
            f"let gm{i} = @{DEV}[gm]",
            f"let id{i} = @{DEV}[id]",
            f"let cgg{i} = @{DEV}[cgg]",
            f"echo OP {vsg} $&gm{i} $&id{i} $&cgg{i}",
            "noise v(d,dd) vg dec 10 10 100meg",
            f"let sw{i} = noise{2*i+1}.inoise_spectrum[60]",     # 10 MHz: white
            f"let sf{i} = noise{2*i+1}.inoise_spectrum[10]",     # 100 Hz: flicker dominated
            f"let fw{i} = noise{2*i+1}.frequency[60]",
            f"let ff{i} = noise{2*i+1}.frequency[10]",
            f"echo NZ {vsg} $&sw{i} $&sf{i} $&fw{i} $&ff{i}",
        ]
    lines += [".endc", ".end", ""]
    out = run_ngspice("\n".join(lines), workdir)
    if os.environ.get("SIZING_DEBUG"):
        sys.stderr.write(out)
    ops, nzs = [], []
    for line in out.splitlines():
        if line.startswith("OP ") or line.startswith("NZ "):
            vals = [float(x) for x in line.split()[1:]]
            (ops if line.startswith("OP") else nzs).append(vals)
    if len(ops) != len(vsg_list) or len(nzs) != len(vsg_list) or any(len(v) != 4 for v in ops) \
            or any(len(v) != 5 for v in nzs):
        raise RuntimeError(f"sweep at L={l_um}: {len(ops)}, {len(nzs)} of {len(vsg_list)} points")
    a = np.hstack([np.array(ops), np.array(nzs)[:, 1:]])
    vsg, gm, idd, cgg, sw, sf, fw, ff = a.T
    sw, sf = sw**2, sf**2              # ngspice gives V/sqrt(Hz); the objective uses V^2/Hz
    idd = np.abs(idd)
    if abs(fw[0] - 1e7) / 1e7 > 0.01 or abs(ff[0] - 100) / 100 > 0.01:
        raise RuntimeError("noise frequency points are not 100 Hz and 10 MHz")
    # input-referred: S(f) = S_w + K_f / f; K_f from the 100 Hz point less the white floor
    kf = np.maximum(sf - sw, 0.0) * ff
    return {
        "l": l_um, "vsg": vsg, "id_per_w": idd / W_UNIT, "gm_id": gm / idd,
        "cgg_per_w": cgg / W_UNIT, "sw_times_w": sw * W_UNIT, "gm_per_w": gm / W_UNIT,
        "kf_times_w": kf * W_UNIT,
    }


# ------------------------------------------------------------------------- objective
def interp_log(x, xs, ys):
    return np.interp(np.log(x), np.log(xs), ys)


def enc_parts(dev, w_um, i_a, integrals, a0=A0):
    """ENC parts in electrons for an input device of width w_um at current i_a."""
    iv, i_f, ii = integrals
    jd = i_a / w_um
    xs = dev["id_per_w"]
    if jd < xs.min() or jd > xs.max():
        return None
    gm = interp_log(jd, xs, dev["gm_per_w"]) * w_um
    cgg = interp_log(jd, xs, dev["cgg_per_w"]) * w_um
    sw = math.exp(interp_log(jd, xs, np.log(dev["sw_times_w"]))) / w_um
    kf = math.exp(interp_log(jd, xs, np.log(np.maximum(dev["kf_times_w"], 1e-30)))) / w_um
    # folding sink: carries the input current, strong inversion, referred to the gate by 1/gm^2
    gm_sink = SINK_GM_ID * i_a
    s_sink = 4 * K_B * T_K * GAMMA_SINK * gm_sink / gm**2
    c_tot = C_DET + C_WIRE + C_F + cgg
    white = (sw + s_sink) * c_tot**2 * iv
    flick = kf * c_tot**2 * i_f
    par = 2 * Q_E * (I_LEAK + I_RESET) * ii
    e = lambda c2: math.sqrt(c2) / Q_E
    fg = 1 + c_tot / (a0 * C_F)
    total = math.sqrt(e(white) ** 2 + e(flick) ** 2 + e(par) ** 2 + ENC_SHAPER_E**2) * fg
    return {"white": e(white), "flicker": e(flick), "parallel": e(par), "shaper": ENC_SHAPER_E,
            "gain_factor": fg, "total": total, "gm": gm, "cgg": cgg, "c_tot": c_tot,
            "gm_id": gm / i_a, "jd": jd}


def least_current(dev, w_um, integrals, target):
    """Least current (A) at width w_um whose ENC meets target, or None."""
    currents = np.logspace(math.log10(5e-6), math.log10(400e-6), 300)
    for i_a in currents:
        p = enc_parts(dev, w_um, i_a, integrals)
        if p is not None and p["total"] <= target:
            return i_a, p
    return None


TIE_PCT = 3.0  # currents within this of the least count as equal; the smaller W (area, Cgg) wins


def optimise(devs, integrals, target):
    """Least current over L and W; among points within TIE_PCT of it, the smallest W."""
    best = None
    curves = {}
    for dev in devs:
        curve = []
        for w_um in np.logspace(math.log10(20), math.log10(2000), 60):
            r = least_current(dev, w_um, integrals, target)
            if r is None:
                continue
            curve.append((w_um, r[0], r[1]))
            if best is None or r[0] < best["i"]:
                best = {"l": dev["l"], "w": w_um, "i": r[0], "parts": r[1]}
        curves[dev["l"]] = curve
    if best is None:
        return None, curves
    i_min = best["i"]
    for l_um, curve in curves.items():
        for w_um, i_a, parts in curve:
            if i_a <= i_min * (1 + TIE_PCT / 100) and w_um < best["w"]:
                best = {"l": l_um, "w": w_um, "i": i_a, "parts": parts}
    return best, curves


def write_record(path, best, curves, devs):
    p = best["parts"]
    dev = next(d for d in devs if d["l"] == best["l"])
    lines = [
        "# Input device sizing record",
        "",
        "Generated by design/sizing.py (`make sizing`); do not edit by hand. Device data: ngspice",
        f"sweeps of sky130_fd_pr__pfet_01v8 (W = {W_UNIT} um unit, VSD = {VSD} V) at tt, 27 C, made",
        "by that script. Method: architecture, \"The technique\".",
        "",
        "## Chosen point",
        "",
        "| quantity | value |",
        "|---|---|",
        f"| L | {best['l']} um |",
        f"| W | {best['w']:.0f} um |",
        f"| drain current | {best['i']*1e6:.1f} uA |",
        f"| current density ID/W | {p['jd']*1e6:.3f} uA/um |",
        f"| gm/ID (inversion level) | {p['gm_id']:.1f} 1/V ({'weak' if p['gm_id'] > 20 else 'moderate' if p['gm_id'] > 10 else 'strong'} inversion) |",
        f"| gm | {p['gm']*1e3:.2f} mS |",
        f"| Cgg | {p['cgg']*1e12:.3f} pF |",
        f"| C_tot at the input | {p['c_tot']*1e12:.2f} pF |",
        f"| finite-gain factor at A0 = {A0:.0f} | {p['gain_factor']:.3f} |",
        "",
        f"## ENC parts at the point (tt, 10 pF, CR-RC^2, tau = {TAU*1e6:.2f} us), against the budget",
        "",
        "| part | this point, e rms | budget (architecture, \"Budgets\"), e rms |",
        "|---|---|---|",
        f"| series white, input device and folding sink | {p['white']:.0f} | 210 |",
        f"| flicker, input device | {p['flicker']:.0f} | 100 |",
        f"| parallel: leakage 1 nA and reset 1.3 nA | {p['parallel']:.0f} | 90 and 100 (135 together) |",
        f"| shaper, R1, INT2, OTAs (budgeted, not computed here) | {p['shaper']:.0f} | 132 |",
        f"| finite-gain factor | x{p['gain_factor']:.3f} | x1.1 |",
        f"| total | {p['total']:.0f} | {ENC_TARGET_E:.0f} |",
        "",
        "The objective: for each L and W, the least current whose total meets the budget total;",
        f"the chosen point is the least of those currents (currents within {TIE_PCT:.0f}% of it count",
        "as equal, and the smallest W among them is taken: the curve is flat there, and a smaller",
        "device costs less area and input capacitance). Least current against W:",
        "",
        "| L um | W um | least current uA | total e |",
        "|---|---|---|---|",
    ]
    for l_um, curve in curves.items():
        for k, (w_um, i_a, parts) in enumerate(curve):
            if k % 6 == 0:
                lines.append(f"| {l_um} | {w_um:.0f} | {i_a*1e6:.1f} | {parts['total']:.0f} |")
    lines += ["", "## Device data (per um of width)", "",
              "| L um | VSG V | ID/W uA/um | gm/ID 1/V | Cgg/W fF/um | white e_n^2 W (V^2 um/Hz) | K_f W (V^2 um) |",
              "|---|---|---|---|---|---|---|"]
    for d in devs:
        for k in range(0, len(d["vsg"]), 2):
            lines.append(
                f"| {d['l']} | {d['vsg'][k]:.2f} | {d['id_per_w'][k]*1e6:.4g} | {d['gm_id'][k]:.1f} | "
                f"{d['cgg_per_w'][k]*1e15:.2f} | {d['sw_times_w'][k]:.3g} | {d['kf_times_w'][k]:.3g} |")
    lines.append("")
    with open(path, "w") as fh:
        fh.write("\n".join(lines))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="design/sizing.md")
    args = ap.parse_args(argv)
    integrals = shaper_integrals(TAU)
    with tempfile.TemporaryDirectory() as tmp:
        devs = [sweep_device(l_um, tmp) for l_um in L_CHOICES]
    best, curves = optimise(devs, integrals, ENC_TARGET_E)
    if best is None:
        raise SystemExit("no width meets the ENC target within 400 uA")
    write_record(args.out, best, curves, devs)
    p = best["parts"]
    print(f"chosen: L = {best['l']} um, W = {best['w']:.0f} um, I = {best['i']*1e6:.1f} uA, "
          f"gm/ID = {p['gm_id']:.1f}, ENC = {p['total']:.0f} e")


if __name__ == "__main__":
    main()
