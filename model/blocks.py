"""rasqfe's model of noise and errors: the block simulations that give its parameters.

Three decks, each on the netlist that signoff supplies at the corner ($SIGNOFF_NETLIST: the leaf
cells, the drawn core extracted) with the corner's header ($SIGNOFF_HEADER):

csa     The CSA block alone: rasqfe_bias, rasqfe_csa_bias, rasqfe_csa, the bench's detector (10 pF,
        1 nA leakage) on `in`, and pz held at vref by a bench source (the first integrator's
        virtual ground) through a 0 V ammeter. The input device's gate is parted from `in` for AC
        only: a 1e15 H choke carries the DC (the loop keeps its operating point) and a 1 kF capacitor
        couples the gate to a bench source `vac`. The runs:
          op      the detector's leakage, Mf's V_SD (in - csa_out), the Mpz's current (the ammeter),
                  the input device's gm, C_gg and current and the fold sink's gm (summed over their
                  fingers, which the extracted core lists as devices)
          ac 1    vac = 1: A = -v(csa_out)/v(gate) (inverting); Y_gate = i(vac)/v(gate); Y_pz = i_pz/v(csa_out);
                  and v(in)/v(csa_out), the feedback network's share
          ac 2    vac = 0 (gate at AC ground, csa_out held by its own output), 1 A into `in`:
                  Y_in = 1/v(in), every admittance on `in` but the gate; then
                  Y_f = Y_in v(in)/v(csa_out) from ac 1, and Y_tot = Y_in + Y_gate
          noise   output csa_out, input vac: each device's output noise over |A|^2 is its
                  input-referred density at the gate; the amplifier's devices (all of rasqfe_csa but
                  Mf and the Mpz, and the bias blocks) add up to e_n^2, with the input device's and
                  the fold sink's own shares kept
pkd     The peak detector alone (with the bias) tracking a bench source on shp, swept 0.62 V
        from above vref2 down: its static transfer out(shp), the model's large-signal term.
shaper  The whole channel (rasqfe) with pz brought out as a port, pd_rst high (the peak detector
        tracking), hold low, the detector and vth as in the chain's benches; 1 A of AC into pz:
          ac      Z_sh = v(shp)/1 A; the peak detector's gain out/shp
          noise   output shp, input the pz source: the output densities of the shaper's, the peak
                  detector's and the discriminator's own devices, added (the shaper's noise)
          op      shp - vref2 (the resting level the baseline holder leaves)

Every AC run covers 1 Hz to 1 GHz at 40 points a decade.
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import loop  # noqa: E402  (the netlist helpers: continuations, subckt spans, device nets)
from benchio import all_figures, one_figure, read_or_fail  # noqa: E402,F401

import enc  # noqa: E402
from enc import ModelError, parallel_density, pz_density  # noqa: E402

AC = "dec 40 1 1g"
PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"
RES = "sky130_fd_pr__res_high_po"


def read(path):
    return read_or_fail(path, ModelError)


# ----------------------------------------------------------------------------- netlist edits
def csa_devices(text):
    """The CSA's devices by role, from rasqfe_csa's own lines (schematic or extracted):
    input (pfet_01v8 with gate on in), fold_sink (nfet_01v8 with drain on the input device's
    drain net f, and the res_high_po on that device's source net), reset (the pfet_01v8_lvt on
    vgf: Mf and the Mpz, left out of the series noise). Returns {role: [names]} and the input
    device's drain net."""
    lines = loop.join_continuations(text)
    start, end = loop.subckt_span(lines, "rasqfe_csa")
    rows = []
    for k in range(start + 1, end):
        words = lines[k].split()
        if not words or words[0][0] in "*.$" or words[0][0].lower() != "x":
            continue
        nets, mdl = loop.device_nets(words)
        rows.append((words[0], [n.lower() for n in nets], (mdl or "").lower()))
    inp = [n for n, nets, m in rows if m == PFET and nets[1] == "in"]
    if not inp:
        raise ModelError("no input device (pfet_01v8 with its gate on in) in rasqfe_csa")
    drains = {nets[0] if nets[2] == "vdd" else nets[2] for n, nets, m in rows
              if m == PFET and nets[1] == "in"}
    if len(drains) != 1:
        raise ModelError(f"the input device's fingers drain into {sorted(drains)}")
    fnet = drains.pop()
    sink = [(n, nets) for n, nets, m in rows if m == NFET and fnet in (nets[0], nets[2])
            and nets[1] != "vcnf" and "vss" in (nets[0], nets[2], nets[3])]
    # the sink's source nets (not f, not vss) and the resistors on them
    snets = {x for _n, nets in sink for x in (nets[0], nets[2]) if x not in (fnet, "vss")}
    sink_res = [n for n, nets, m in rows if m == RES and snets & set(nets[:2])]
    if not sink:
        raise ModelError("no fold sink (nfet_01v8 from f to vss) in rasqfe_csa")
    reset = [n for n, nets, m in rows if m.startswith(PFET + "_lvt") and nets[1] == "vgf"]
    return {"input": inp, "sink_mos": [n for n, _ in sink], "sink_res": sink_res,
            "fold_sink": [n for n, _ in sink] + sink_res, "reset": reset}, fnet


def break_gate(text, names):
    """rasqfe_csa with the input device's gate (each finger in `names`) moved to in__g, a choke
    from in to in__g and a 1 kF coupling from in__g to a new port gac."""
    lines = loop.join_continuations(text)
    start, end = loop.subckt_span(lines, "rasqfe_csa")
    moved = 0
    for k in range(start + 1, end):
        words = lines[k].split()
        if words and words[0] in names:
            if words[2].lower() != "in":
                raise ModelError(f"{words[0]}'s gate is not on in")
            words[2] = "in__g"
            lines[k] = " ".join(words)
            moved += 1
    if moved != len(names):
        raise ModelError("input device: some fingers not found")
    lines[start] = lines[start] + " gac"
    lines[end:end] = ["* the model's AC break (model/blocks.py): DC through the choke, AC from gac",
                      "lbrk in in__g 1e15", "cbrk in__g gac 1e3"]
    return "\n".join(lines) + "\n"


def with_pz_port(top_text):
    """The top rasqfe with pz brought out as a last port."""
    lines = loop.join_continuations(top_text)
    start, _end = loop.subckt_span(lines, "rasqfe")
    lines[start] = lines[start] + " pz"
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------- decks
def csa_deck(header, netlist, devices, temp_c):
    lib = os.path.join(ROOT, "benches", "lib")
    prints = []
    for n in devices["input"]:
        dev = f"@m.xcsa.{n.lower()}.m{PFET}"
        prints.append(f"print {dev}[gm] {dev}[cgg] {dev}[id] >> op.txt")
    for n in devices["sink_mos"]:
        prints.append(f"print @m.xcsa.{n.lower()}.m{NFET}[gm] >> op.txt")
    return (
        "* model block: the CSA with its bias, the input device's gate parted for AC"
        " (written by model/blocks.py)\n"
        f".include {header}\n"
        f"{netlist}\n"
        f".include {lib}/rasqfe_bench.spice\n"
        ".param acg=1 aci=0\n"
        "vdd vdd 0 {vdd}\n"
        "vddb vddb 0 {vdd}\n"
        "xbias vdd 0 ib_csa ib_int1 ib_int2 ib_pkd ib_disc v2ut vref2 rasqfe_bias\n"
        "xcsa in csa_out pz vgf vgr vbr nbf vbpf vcp vcnf vdd 0 gac rasqfe_csa\n"
        "xcsab csa_out vref v2ut ib_csa vgf vgr vbr nbf vbpf vcp vcnf vdd 0 rasqfe_csa_bias\n"
        "xdet in cath vddb rasqfe_det\n"
        "* the bias's other outputs end in the blocks' own loads: diodes to the rails\n"
        "dl1 0 ib_int1 dload\ndl2 0 ib_int2 dload\ndl3 0 ib_pkd dload\ndl4 0 ib_disc dload\n"
        ".model dload d is=1e-14\n"
        "* pz held at vref (INT1's virtual ground), through an ammeter\n"
        "epz pzx 0 vref 0 1\n"
        "vpzm pzx pz 0\n"
        "vac gac 0 dc 0 ac {acg}\n"
        "iinj 0 in dc 0 ac {aci}\n"
        ".control\n"
        "set num_threads=1\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "op\n"
        "let vsd = v(in) - v(csa_out)\n"
        "let idet = @d.xdet.ddet[id]\n"
        "let ipz = i(vpzm)\n"
        "print vsd idet ipz v(in) v(csa_out) v(vref) > op.txt\n"
        + "\n".join(prints) + "\n"
        f"noise v(csa_out) vac {AC} 1\n"
        "setplot noise1\n"
        "wrdata noise.txt all\n"
        f"ac {AC}\n"
        "let a = v(csa_out)/v(xcsa.in__g)\n"
        "let ygate = -i(vac)/v(xcsa.in__g)\n"
        "let ypz = -i(vpzm)/v(csa_out)\n"
        "let kin = v(in)/v(csa_out)\n"
        "wrdata ac1.txt a ygate ypz kin\n"
        "alterparam acg=0\n"
        "alterparam aci=1\n"
        "reset\n"
        f"ac {AC}\n"
        "let yin = 1/v(in)\n"
        "wrdata ac2.txt yin\n"
        ".endc\n.end\n")


def shaper_deck(header, netlist, shaper, top):
    lib = os.path.join(ROOT, "benches", "lib")
    return (
        "* model block: the shaper's transfer and own noise, 1 A of AC into pz"
        " (written by model/blocks.py)\n"
        f".include {header}\n"
        f"{netlist}\n{shaper}\n{top}\n"
        f".include {lib}/rasqfe_bench.spice\n"
        "vdd vdd 0 {vdd}\n"
        "vddb vddb 0 {vdd}\n"
        "xdut in vth out trig hold pd_rst vdd 0 pz rasqfe\n"
        "xdet in cath vddb rasqfe_det\n"
        "* vth 10 mV under shp through 1 kohm, held by a closed bench switch, as the chain's\n"
        "* benches set it before their charges (this operating point converges where a vth\n"
        "* taken from vref2 did not)\n"
        "bvts vts 0 v = v(xdut.shp) - 0.010\n"
        "vsctl sctl 0 1\n"
        "ssh vts vhs sctl 0 swsh\n"
        ".model swsh sw vt=0.5 vh=0.1 ron=100 roff=1e13\n"
        "chs vhs 0 1n\n"
        "evth vthsrc 0 vhs 0 1\n"
        "rvth vthsrc vth 1k\n"
        "vholdsrc holdsrc 0 0\nrhold holdsrc hold 1k\n"
        "vpdrsrc pdrsrc 0 {vdd}\nrpdrst pdrsrc pd_rst 1k\n"
        "ipz 0 pz dc 0 ac 1\n"
        ".control\n"
        "set num_threads=1\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "op\n"
        "let base = v(xdut.shp) - v(xdut.vref2)\n"
        "print base > op.txt\n"
        f"ac {AC}\n"
        "let zsh = v(xdut.shp)\n"
        "let gpkd = v(out)/v(xdut.shp)\n"
        "wrdata ac.txt zsh gpkd\n"
        f"noise v(xdut.shp) ipz {AC} 1\n"
        "setplot noise1\n"
        "wrdata noise.txt all\n"
        ".endc\n.end\n")


def pkd_deck(header, netlist):
    """The peak detector alone in track mode (pd_rst high, hold low), shp from a bench source swept
    from vref2 + 20 mV down to vref2 - 0.6 V: its static transfer out(shp)."""
    return (
        "* model block: the peak detector's static transfer (written by model/blocks.py)\n"
        f".include {header}\n"
        f"{netlist}\n"
        "vdd vdd 0 {vdd}\n"
        "xbias vdd 0 ib_csa ib_int1 ib_int2 ib_pkd ib_disc v2ut vref2 rasqfe_bias\n"
        "dl1 0 ib_csa dload\ndl2 0 ib_int1 dload\ndl3 0 ib_int2 dload\ndl4 0 ib_disc dload\n"
        ".model dload d is=1e-14\n"
        "vdv dv 0 0\n"
        "bshp shps 0 v = v(vref2) + v(dv)\n"
        "rshp shps shp 1k\n"
        "xpkd shp out hold pd_rst trig ib_pkd vdd 0 rasqfe_pkd\n"
        "vhold hold 0 0\nvpdr pd_rst 0 {vdd}\nvtrig trig 0 0\n"
        "cout out 0 4p\n"
        ".control\n"
        "set num_threads=1\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "op\n"
        "print v(vref2) > op.txt\n"
        "dc vdv 0.02 -0.6 -0.005\n"
        "let vin = v(shp)\n"
        "let vout = v(out)\n"
        "wrdata dc.txt vin vout\n"
        ".endc\n.end\n")


def run(folder, name, text, timeout=1800):
    deck = os.path.join(folder, f"{name}.sp")
    for old in ("op.txt", "ac1.txt", "ac2.txt", "ac.txt", "noise.txt", "dc.txt"):
        p = os.path.join(folder, name, old)
        if os.path.exists(p):
            os.remove(p)
    os.makedirs(os.path.join(folder, name), exist_ok=True)
    with open(deck, "w") as fh:
        fh.write(text)
    proc = subprocess.run(["ngspice", "-b", deck], cwd=os.path.join(folder, name),
                          capture_output=True, text=True, timeout=timeout)
    log = proc.stdout + proc.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as fh:
        fh.write(log)
    if proc.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise ModelError(f"ngspice failed on {deck} (see {name}.log)")
    return os.path.join(folder, name)


# ----------------------------------------------------------------------------- readers
def read_table(path, ncomplex=None):
    """A wrdata file with a header line (set wr_singlescale, wr_vecnames): (names, columns).
    The first column is frequency (real); complex vectors take two columns each."""
    text = read(path)
    lines = [ln for ln in text.splitlines() if ln.strip()]
    if len(lines) < 5:
        raise ModelError(f"{path}: too few rows")
    head = lines[0].split()
    try:
        d = np.array([[float(x) for x in ln.split()] for ln in lines[1:]])
    except ValueError:
        raise ModelError(f"{path}: garbled number")
    if d.ndim != 2 or d.shape[1] != (len(head) if ncomplex is None else 1 + 2 * ncomplex):
        raise ModelError(f"{path}: {d.shape[1] if d.ndim == 2 else '?'} columns for {head}")
    if not np.all(np.isfinite(d)):
        raise ModelError(f"{path}: not finite")
    return head, d


def complex_columns(path, names):
    head, d = read_table(path, ncomplex=len(names))
    want = [n.lower() for n in names for _ in (0, 1)]     # re and im share the vector's name
    if head[0] != "frequency" or [h.lower() for h in head[1:]] != want:
        raise ModelError(f"{path}: columns {head}, expected frequency {names}")
    out = {n: d[:, 1 + 2 * k] + 1j * d[:, 2 + 2 * k] for k, n in enumerate(names)}
    return d[:, 0], out


def noise_columns(path):
    """{vector name: density V/sqrt(Hz)} of a noise1 plot written whole (real columns)."""
    head, d = read_table(path)
    if head[0] != "frequency":
        raise ModelError(f"{path}: no frequency column")
    return d[:, 0], {h.lower(): d[:, k] for k, h in enumerate(head) if k}


def read_op(path):
    """{name: value} (names in lower case) from `print` lines (name = value) of op.txt."""
    return {k.lower(): v for k, v in all_figures(read(path), ModelError, path).items()}


PARTS = {"id", "1overf", "thermal", "rbpb", "rbpd", "rbps", "rbdb", "rbsb", "rd", "rs", "rg",
         "igs", "igd", "igb", "ign", "corl", "corh", "is", "rb", "ic", "ib", "rc", "re"}


def device_of(vector):
    """['xcsa', 'x5', 'msky130_fd_pr__pfet_01v8'] from a noise1 vector name such as
    onoise.m.xcsa.x5.msky130_fd_pr__pfet_01v8; None for the totals and for a device's parts
    (...id, ...1overf and the like)."""
    m = re.match(r"^onoise[._]([a-z])\.(.+)$", vector)
    if not m:
        return None
    path = m.group(2).split(".")
    if len(path) < 2 or path[-1] in PARTS or re.search(r"_(thermal|1overf)$", path[-1]):
        return None
    return path


def group_density(cols, keep):
    """The sum of the squared densities of each device whose path `keep` accepts."""
    total = None
    count = 0
    for name, col in cols.items():
        path = device_of(name)
        if path is None or not keep(path):
            continue
        total = col ** 2 if total is None else total + col ** 2
        count += 1
    if total is None:
        raise ModelError("no device in a noise group")
    return total, count


# ----------------------------------------------------------------------------- measure
def measure(folder, header, netlist_text, temp_c):
    """Run both blocks; return (f, params, info): params for model/enc.py's enc_parts, info the
    operating figures the model prints."""
    netlist_text = loop.with_leaves(netlist_text)
    devices, _fnet = csa_devices(netlist_text)
    csa_text = break_gate(netlist_text, devices["input"])
    d1 = run(folder, "csa", csa_deck(header, csa_text, devices, temp_c))
    op = read_op(os.path.join(d1, "op.txt"))
    for key in ("vsd", "idet", "ipz"):
        if key not in op:
            raise ModelError(f"csa block: {key} missing from op.txt")
    gm_in = cgg_in = id_in = gm_sink = 0.0
    for line in read(os.path.join(d1, "op.txt")).splitlines():
        m = re.match(r"^\s*@m\.xcsa\.(\S+?)\.m(\S+)\[(\w+)\]\s*=\s*(\S+)", line)
        if not m:
            continue
        name, param, val = m.group(1), m.group(3).lower(), float(m.group(4))
        role = "input" if any(name == n.lower() for n in devices["input"]) else "fold_sink"
        if role == "input":
            gm_in += val if param == "gm" else 0.0
            cgg_in += val if param == "cgg" else 0.0
            id_in += abs(val) if param == "id" else 0.0
        elif param == "gm":
            gm_sink += val
    if gm_in <= 0 or cgg_in <= 0 or gm_sink <= 0:
        raise ModelError("csa block: the input device's or the fold sink's operating point is missing")
    f, ac1 = complex_columns(os.path.join(d1, "ac1.txt"), ["a", "ygate", "ypz", "kin"])
    f2, ac2 = complex_columns(os.path.join(d1, "ac2.txt"), ["yin"])
    fn, ncols = noise_columns(os.path.join(d1, "noise.txt"))
    if len(f2) != len(f) or len(fn) != len(f) or not np.allclose(f2, f) or not np.allclose(fn, f):
        raise ModelError("csa block: the runs' frequencies differ")
    a = -ac1["a"]               # the inverting amplifier's gain, positive at low frequency
    y_f = ac2["yin"] * ac1["kin"]
    y_tot = ac2["yin"] + ac1["ygate"]
    inputs = {n.lower() for n in devices["input"]}
    sinks = {n.lower() for n in devices["fold_sink"]}
    resets = {n.lower() for n in devices["reset"]}

    def amp(path):           # the amplifier's devices and its bias blocks
        return (path[0] == "xcsa" and path[1] not in resets) or path[0] in ("xcsab", "xbias")

    s_amp, n_amp = group_density(ncols, amp)
    s_in, _ = group_density(ncols, lambda p: p[0] == "xcsa" and p[1] in inputs)
    s_sink, _ = group_density(ncols, lambda p: p[0] == "xcsa" and p[1] in sinks)
    s_rest, _ = group_density(ncols, lambda p: p[0] == "xcsa" and p[1] not in resets
                              and p[1] not in inputs and p[1] not in sinks)
    s_csab, _ = group_density(ncols, lambda p: p[0] == "xcsab")
    s_bias, _ = group_density(ncols, lambda p: p[0] == "xbias")
    a2 = np.abs(a) ** 2
    en2 = s_amp / a2
    # the reset's conductance at the lowest frequency, the capacitances at 100 kHz
    k100 = int(np.argmin(np.abs(f - 1e5)))
    w100 = 2 * math.pi * f[k100]
    c_f = y_f[k100].imag / w100
    c_pz = ac1["ypz"][k100].imag / w100
    g_f = y_f[0].real
    g_pz = ac1["ypz"][0].real
    c_tot = y_tot[k100].imag / w100
    k1k = int(np.argmin(np.abs(f - 1e3)))
    a0 = abs(a[k1k])

    d2 = run(folder, "shaper", shaper_deck(
        header, netlist_text, read(os.path.join(ROOT, "cells", "rasqfe_shaper.spice")),
        with_pz_port(read(os.path.join(ROOT, "cells", "rasqfe.spice")))))
    op2 = read_op(os.path.join(d2, "op.txt"))
    if "base" not in op2:
        raise ModelError("shaper block: base missing from op.txt")
    fs, ac = complex_columns(os.path.join(d2, "ac.txt"), ["zsh", "gpkd"])
    fsn, scols = noise_columns(os.path.join(d2, "noise.txt"))
    if len(fs) != len(f) or not np.allclose(fs, f) or len(fsn) != len(f):
        raise ModelError("shaper block: frequencies differ from the csa block's")
    s_sh, n_sh = group_density(scols, lambda p: p[0] == "xdut" and len(p) > 1
                               and p[1] in ("xshp", "xpkd", "xdisc"))

    def int1(p):             # INT1: its OTA and R1 (as the noise bench's parts)
        return (p[0] == "xdut" and len(p) > 2 and p[1] == "xshp"
                and re.fullmatch(r"xa1|xr1[a-d]?", p[2]) is not None)   # R1 whole or in segments

    s_int1, _ = group_density(scols, int1)
    s_rc2, _ = group_density(scols, lambda p: p[0] == "xdut" and len(p) > 2 and p[1] == "xshp"
                             and not int1(p))
    s_pkd, _ = group_density(scols, lambda p: p[0] == "xdut" and len(p) > 1 and p[1] == "xpkd")
    s_disc, _ = group_density(scols, lambda p: p[0] == "xdut" and len(p) > 1 and p[1] == "xdisc")
    d3 = run(folder, "pkd", pkd_deck(header, netlist_text))
    op3 = read_op(os.path.join(d3, "op.txt"))
    if "v(vref2)" not in op3:
        raise ModelError("pkd block: v(vref2) missing from op.txt")
    head, dc = read_table(os.path.join(d3, "dc.txt"))
    if [h.lower() for h in head][1:] != ["vin", "vout"]:
        raise ModelError(f"pkd block: columns {head}")
    vsd = op["vsd"]
    params = {
        "a": a, "y_f": y_f, "y_tot": y_tot, "y_pz": ac1["ypz"], "z_sh": ac["zsh"],
        "en2": en2,
        "in2": np.full(len(f), parallel_density(abs(op["idet"]), abs(op["idet"]), vsd, temp_c)),
        "ipz2": np.full(len(f), pz_density(op["ipz"], vsd, temp_c)),
        "s_sh": s_sh,
        # the same densities by part, for the sizing record's measured parts
        "en2_input": s_in / a2, "en2_sink": s_sink / a2, "en2_rest": s_rest / a2,
        "en2_csab": s_csab / a2, "en2_bias": s_bias / a2,
        "ssh_int1": s_int1, "ssh_rc_int2": s_rc2, "ssh_pkd": s_pkd, "ssh_disc": s_disc,
        "in2_det": np.full(len(f), 2 * enc.Q_E * abs(op["idet"])),
        "pkd_in": dc[:, 1], "pkd_out": dc[:, 2], "vref2": op3["v(vref2)"],
    }
    k10k = int(np.argmin(np.abs(f - 1e4)))
    info = {
        "gm_in_ms": gm_in * 1e3, "cgg_in_pf": cgg_in * 1e12, "id_in_ua": id_in * 1e6,
        "gm_sink_ms": gm_sink * 1e3,
        "en_in_nv_1mhz": math.sqrt(s_in[int(np.argmin(np.abs(f - 1e6)))] / a2[int(np.argmin(np.abs(f - 1e6)))]) * 1e9,
        "en_sink_nv_1mhz": math.sqrt(s_sink[int(np.argmin(np.abs(f - 1e6)))] / a2[int(np.argmin(np.abs(f - 1e6)))]) * 1e9,
        "a0": a0, "c_f_ff": c_f * 1e15, "c_pz_pf": c_pz * 1e12, "c_tot_pf": c_tot * 1e12,
        "g_f_ns": g_f * 1e9, "g_pz_ns": g_pz * 1e9,
        "i_leak_na": abs(op["idet"]) * 1e9, "i_pz_na": abs(op["ipz"]) * 1e9, "vsd_ut":
        vsd / (1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19),
        "baseline_mv": op2["base"] * 1e3, "gain_pkd": abs(ac["gpkd"][k10k]),
        "amp_devices": n_amp, "shaper_devices": n_sh,
    }
    return f, params, info
