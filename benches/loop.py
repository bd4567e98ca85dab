#!/usr/bin/env python3
"""Loop gain and phase margin of the channel's feedback loops, by Tian's method.

    python3 benches/loop.py GROUP        GROUP: csa, shaper, pkd, servo or refs (one command bench each)

The loops sit inside the blocks, so a probe can't be placed from a deck. For each loop this script
takes the netlist that signoff supplies ($SIGNOFF_NETLIST: the leaf cells at this corner and
sample) and the project's levels above (cells/rasqfe_shaper.spice, cells/rasqfe.spice), moves ONE
terminal of ONE device from the loop's net to a new net, and puts Tian's probe between the two: a
0 V source with an AC voltage and an AC current source, switched by the parameters tian_v and
tian_i. Nothing else changes. The whole channel is simulated at its operating point with the
detector and static controls, as the other benches of the chain ($SIGNOFF_HEADER gives the corner).

On the drawn core's own configuration (kind analog) $SIGNOFF_NETLIST holds only the extracted core:
the other leaf blocks are then read from their schematics in cells/. On an extracted netlist the
devices are renumbered and each finger is a device: the CSA's loop therefore moves the gate of every
pfet_01v8 in rasqfe_csa whose gate is on `in` (the input device's fingers), chosen by connectivity.
The csa group also prints, as information, the core's step at csa_out (csa_step_mv_fc: 20 fC into
in, a 2.6 us transient of the whole channel) and, on an extracted core, the wiring capacitance from
in to csa_out beside Cf's MIM (csa_in_out_wiring_ff, the sum of the extracted C elements).

Tian's method (M. Tian, V. Visvanathan, J. Hantgan, K. Kundert, "Striving for small-signal
stability", IEEE Circuits and Devices Magazine, 2001; the general form of R. D. Middlebrook's double
injection): with x the net that drives the break (the loop's output side) and y the moved terminal,
    run 1, voltage injection (v(y) - v(x) = 1):   Tv = -v(x) / v(y)
    run 2, current injection (1 A into x):          Ti = i_x / i_y,
        i_y = the current through the probe from x to y, i_x = 1 - i_y (into the x side)
    T = (Tv Ti - 1) / (Tv + Ti + 2) = (Tv i_x - i_y) / (Tv i_y + i_x + 2 i_y)
(the last form holds where the y side draws no current, as at a MOS gate: T = Tv there).
T is the loop gain of a negative-feedback loop: positive and large at low frequency. The phase
margin is 180 deg plus T's phase (unwrapped from the lowest frequency) where |T| first falls
through 1. Each loop prints one line `pm_deg = N` and, as information, `LOOPNAME_pm_deg = N` and
`LOOPNAME_ugf_hz = N`. The script exits non-zero, printing no pm_deg, when a simulation fails, a
result is missing or garbled, or a loop has no crossover.
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class LoopError(Exception):
    pass


# ----------------------------------------------------------------------------- the loops
# Each loop: name, the subckt and the path of its instance in the bench (xdut is the channel),
# the device whose terminal moves, that terminal's index (0 = first node), what it is, lines
# added inside the subckt for the operating point, and parameters for the deck.
def loop(name, subckt, path, instance, terminal, what, extra=(), top=(), hold=0, fstart=10,
         fstop=1e9):
    return {"name": name, "subckt": subckt, "path": path, "instance": instance,
            "terminal": terminal, "what": what, "extra": list(extra), "top": list(top),
            "params": {"hold_on": hold}, "fstart": fstart, "fstop": fstop}


def servo(ileak, tag):
    """The CSA's reset servo at a detector leakage (design review E9): the break at its OTA's
    csa_out input; the loop runs through vgf, the reset devices' conductance and the CSA's Cf."""
    return loop(f"servo_{tag}", "rasqfe_csa_bias", "xdut.xcsab", "xsa", 1,
                f"the servo OTA's csa_out gate, leakage {ileak}A",
                top=[f".param ileak = {ileak}"], fstart=1e-3, fstop=1e7)


# A loop whose device is chosen by its connectivity, not by its name: on an extracted core the
# devices are renumbered and each finger is a device of its own. ("model", terminal, net): every
# device of that model with that terminal on that net moves.
CSA_INPUT = ("sky130_fd_pr__pfet_01v8", 1, "in")


LOOPS = {
    "csa": [
        loop("csa", "rasqfe_csa", "xdut.xcsa", CSA_INPUT, 1,
             "the input device's gate (every pfet_01v8 gated by in): the CSA through Cf || Mf"),
    ],
    # INT2 sits inside the baseline holder's loop. With INT2's loop broken the holder sees INT2's
    # open-loop gain (about 40 times its closed-loop 1 + G2), so the holder's own crossover moves
    # up to some 30 kHz and nulls INT2's return ratio below it: INT2's sweep starts at 200 kHz,
    # where that has faded (the phase there matches a run with vp held by a large capacitor) and
    # far below INT2's crossover. The holder's loop is an integrator
    # from a sub-Hz pole: its sweep starts at 0.01 Hz.
    "shaper": [
        loop("int1", "rasqfe_shaper", "xdut.xshp", "xa1", 1, "INT1's - input: its OTA through R1 || C1"),
        loop("int2", "rasqfe_shaper", "xdut.xshp", "xa2", 1, "INT2's - input: its OTA through R2 || C2",
             fstart=2e5),
        loop("holder", "rasqfe_shaper", "xdut.xshp", "xh2", 1,
             "the baseline holder's shp input: its OTA on vp through INT2", fstart=0.01),
    ],
    # the peak detector's track loop, biased by a bench current into the hold node (design
    # review D11), and its output buffer's loop driving the ADC's 4 pF
    "pkd": [
        loop("pkd_track_20na", "rasqfe_pkd", "xdut.xpkd", "xma", 1,
             "the comparing OTA's feedback gate, 20 nA into the hold node",
             extra=["ibtian 0 hn dc 20n"]),
        loop("pkd_track_2ua", "rasqfe_pkd", "xdut.xpkd", "xma", 1,
             "the comparing OTA's feedback gate, 2 uA into the hold node",
             extra=["ibtian 0 hn dc 2u"]),
        # in HOLD, as when the ADC samples: the track loop is open and the hold node floats, so a
        # 1 Gohm bench resistor to shp gives it its operating point
        loop("pkd_buffer_4pf", "rasqfe_pkd", "xdut.xpkd", "xmbb", 1,
             "the output buffer's feedback gate in HOLD, out loaded by 4 pF",
             extra=["rbtian hn shp 1g"], top=["cadc4p out 0 4p"], hold=1),
    ],
    # the reset servo at the leakages of design review D1 (E9)
    "servo": [servo("0.1n", "100pa"), servo("1n", "1na"), servo("2n", "2na")],
    # the references' own loops (E9): the vref replica (its input device in unity gain) and the
    # vref2 flipped voltage follower (the break at the shunt device's gate, node x of the bias)
    "refs": [
        loop("vref_replica", "rasqfe_csa_bias", "xdut.xcsab", "xri", 1,
             "the vref replica's input gate: the replica stage in unity gain", fstart=1, fstop=1e10),
        loop("vref2_follower", "rasqfe_bias", "xdut.xbias", "xf2", 1,
             "the vref2 follower's shunt gate", fstart=1, fstop=1e10),
    ],
}


def read(path):
    with open(path) as fh:
        return fh.read()


def join_continuations(text):
    """SPICE lines with their '+' continuations joined, comments kept as they are."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] = out[-1] + " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subckt_span(lines, subckt):
    """(first, last) line index of subckt's definition (.subckt, .ends) in joined lines."""
    start = end = None
    for k, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            if start is not None:
                raise LoopError(f"subckt {subckt} defined twice")
            start = k
        elif start is not None and end is None and words[0].lower() == ".ends":
            end = k
    if start is None or end is None:
        raise LoopError(f"subckt {subckt} not found")
    return start, end


def device_nets(words):
    """(nets, model) of an instance line's words: for an X line the last word before the
    parameters is its model or subckt; other elements have no model here (None)."""
    nets = []
    for w in words[1:]:
        if "=" in w:
            break
        nets.append(w)
    if words[0].lower()[0] == "x" and nets:
        return nets[:-1], nets[-1]
    return nets, None


def select_devices(text, subckt, model, terminal, net):
    """Names of the devices in subckt of `model` whose terminal (0 = first node) is on `net`.
    Raises LoopError when the subckt is missing or no device is found."""
    lines = join_continuations(text)
    start, end = subckt_span(lines, subckt)
    found = []
    for k in range(start + 1, end):
        words = lines[k].split()
        if not words or words[0][0] in "*.$":
            continue
        nets, mdl = device_nets(words)
        if mdl is not None and mdl.lower() == model.lower() and len(nets) > terminal \
                and nets[terminal].lower() == net.lower():
            found.append(words[0])
    if not found:
        raise LoopError(f"no {model} with terminal {terminal} on {net} in {subckt}")
    return found


def insert_probe(text, subckt, instance, terminal, extra=()):
    """The netlist with `instance`'s terminal moved to a new net and Tian's probe put in between.
    `instance` is a name, or a list of names that share the net at that terminal (the fingers of
    one device on an extracted netlist): each of them moves to the same new net.

    Returns (new text, x net, y net). Raises LoopError when the subckt or an instance is not
    found exactly once, or when the instances' terminals are on different nets."""
    lines = join_continuations(text)
    start, end = subckt_span(lines, subckt)
    names = [instance] if isinstance(instance, str) else list(instance)
    if not names:
        raise LoopError("no instance to move")
    x_net = None
    for name in names:
        hits = [k for k in range(start + 1, end)
                if lines[k].split() and lines[k].split()[0].lower() == name.lower()]
        if len(hits) != 1:
            raise LoopError(f"instance {name} found {len(hits)} times in {subckt}")
        k = hits[0]
        words = lines[k].split()
        nets, _model = device_nets(words)
        if terminal >= len(nets):
            raise LoopError(f"{name} has no terminal {terminal}")
        if x_net is None:
            x_net = words[1 + terminal]
        elif words[1 + terminal].lower() != x_net.lower():
            raise LoopError(f"{name}'s terminal {terminal} is not on {x_net}")
        words[1 + terminal] = f"{x_net}__tian"
        lines[k] = " ".join(words)
    y_net = f"{x_net}__tian"
    what = names[0] if len(names) == 1 else f"{len(names)} devices ({names[0]} ...)"
    probe = [
        f"* Tian probe (inserted by benches/loop.py): {what} terminal {terminal} moved to {y_net}",
        f"vtian {y_net} {x_net} dc 0 ac {{tian_v}}",
        f"itian 0 {x_net} dc 0 ac {{tian_i}}",
    ] + list(extra)
    lines[end:end] = probe
    return "\n".join(lines) + "\n", x_net, y_net


def tian(vx1, vy1, iy1, vx2, vy2, iy2):
    """Loop gain T from the two injections (complex arrays).

    Run 1 (voltage): vx1, vy1 at the two sides, iy1 the probe current from x to y.
    Run 2 (current, 1 A into x): vx2, vy2 and iy2 likewise."""
    tv = -vx1 / vy1
    ix2 = 1.0 - iy2
    return (tv * ix2 - iy2) / (tv * iy2 + ix2 + 2.0 * iy2)


def phase_margin(freq, t):
    """(phase margin in deg, unity-gain frequency) of loop gain t over freq (ascending).

    The crossover is the first fall of |t| through 1, interpolated in log frequency; the phase is
    unwrapped from the lowest frequency, where t must be positive (negative feedback)."""
    freq = np.asarray(freq, dtype=float)
    t = np.asarray(t, dtype=complex)
    if freq.ndim != 1 or freq.size < 3 or t.shape != freq.shape:
        raise LoopError("loop gain data missing or of unequal length")
    if not np.all(np.isfinite(t)) or not np.all(np.diff(freq) > 0):
        raise LoopError("loop gain data garbled")
    mag = np.abs(t)
    ph = np.degrees(np.unwrap(np.angle(t)))
    if abs(ph[0]) > 90:
        raise LoopError(f"loop gain at {freq[0]:.3g} Hz has phase {ph[0]:.0f} deg: not negative feedback")
    if mag[0] <= 1:
        raise LoopError("loop gain below 1 at the lowest frequency: no crossover")
    idx = np.nonzero((mag[:-1] > 1) & (mag[1:] <= 1))[0]
    if idx.size == 0:
        raise LoopError("loop gain never falls through 1")
    k = idx[0]
    lf = np.log(freq[k:k + 2])
    lm = np.log(mag[k:k + 2])
    w = (0.0 - lm[0]) / (lm[1] - lm[0])
    fc = math.exp(lf[0] + w * (lf[1] - lf[0]))
    phc = ph[k] + w * (ph[k + 1] - ph[k])
    return 180.0 + phc, fc


# ----------------------------------------------------------------------------- decks
def chain_deck(header, texts, lp, out1, out2, fstart=10, fstop=1e9):
    """A deck of the whole channel at its operating point with the probe's two AC runs."""
    lib = os.path.join(ROOT, "benches", "lib")
    params = " ".join(f"{k}={v}" for k, v in lp["params"].items())
    path = lp["path"]
    # y is the new net inside the subckt; x may be a port (named by the level above), so it is
    # taken from y and the probe: v(x) = v(y) - 1 in the voltage run, v(y) in the current run
    meas1 = (f"let vy = v({path}.{lp['y']})\n"
             "let vx = vy - 1\n"
             f"let iy = -i(v.{path}.vtian)\n")
    meas2 = (f"let vy = v({path}.{lp['y']})\n"
             "let vx = vy\n"
             f"let iy = -i(v.{path}.vtian)\n")
    return (f"* loop {lp['name']}: Tian probe at {lp['what']} (written by benches/loop.py)\n"
            f".include {header}\n"
            f".param tian_v=1 tian_i=0 {params}\n"
            + "\n".join(texts) + "\n"
            f".include {lib}/rasqfe_bench.spice\n"
            ".param dvth = 0.010\n"
            f".include {lib}/rasqfe_chain.spice\n"
            # the controls: pd_rst high (armed), hold as the loop needs, through 1 kohm
            "vholdsrc holdsrc 0 {hold_on*vdd}\n"
            "rhold holdsrc hold 1k\n"
            "vpdrsrc pdrsrc 0 {vdd}\n"
            "rpdrst pdrsrc pd_rst 1k\n"
            "iq cath in 0\n"
            + "".join(line + "\n" for line in lp["top"]) +
            ".control\n"
            "set num_threads=1\n"
            "set wr_singlescale\n"
            "set wr_vecnames\n"
            f"ac dec 20 {fstart} {fstop}\n" + meas1 +
            f"wrdata {out1} vx vy iy\n"
            "alterparam tian_v=0\n"
            "alterparam tian_i=1\n"
            "reset\n"
            f"ac dec 20 {fstart} {fstop}\n" + meas2 +
            f"wrdata {out2} vx vy iy\n"
            ".endc\n.end\n")


def read_run(path):
    """(freq, vx, vy, iy) from a wrdata file of three complex vectors."""
    try:
        with open(path) as fh:
            head = fh.readline().split()
            rows = [line.split() for line in fh if line.strip()]
    except OSError as exc:
        raise LoopError(f"no result {path}: {exc}")
    if head[:1] != ["frequency"] or len(head) != 7 or not rows:
        raise LoopError(f"{path}: not the probe's table")
    try:
        d = np.array([[float(x) for x in r] for r in rows])
    except ValueError:
        raise LoopError(f"{path}: garbled number")
    if d.ndim != 2 or d.shape[1] != 7:
        raise LoopError(f"{path}: rows of unequal length")
    c = lambda k: d[:, 1 + 2 * k] + 1j * d[:, 2 + 2 * k]
    return d[:, 0], c(0), c(1), c(2)


# The channel's leaf blocks (signoff/rasqfe.toml). A configuration of kind analog supplies only its
# own cell (the drawn core, extracted): the others are taken from their schematics in cells/.
LEAVES = ["rasqfe_bias", "rasqfe_csa", "rasqfe_csa_bias", "rasqfe_ota", "rasqfe_pkd", "rasqfe_disc"]


def defined(text, subckt):
    return re.search(rf"^\s*\.subckt\s+{re.escape(subckt)}\s", text, re.I | re.M) is not None


def with_leaves(text, folder=None):
    """The netlist with each leaf block that it does not define appended from cells/NAME.spice."""
    folder = folder or os.path.join(ROOT, "cells")
    parts = [text]
    for name in LEAVES:
        if not defined(text, name):
            parts.append(read(os.path.join(folder, f"{name}.spice")))
    return "\n".join(parts)


def coupling_ff(text, subckt, a, b):
    """The capacitance (fF) of the plain capacitor elements (C lines: the extracted wiring)
    between nets a and b inside subckt; None when the subckt has no C element at all (a
    schematic). Raises LoopError on a value it cannot read."""
    lines = join_continuations(text)
    start, end = subckt_span(lines, subckt)
    total, seen = 0.0, False
    pair = {a.lower(), b.lower()}
    for k in range(start + 1, end):
        words = lines[k].split()
        if not words or words[0][0] not in "cC" or len(words) < 4:
            continue
        seen = True
        value = spice_number(words[3]) * 1e15          # every value read: a garbled one fails
        if {words[1].lower(), words[2].lower()} == pair:
            total += value
    return total if seen else None


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(word):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-zA-Z]*", word)
    if not m:
        raise LoopError(f"not a number: {word}")
    return float(m.group(1)) * SUFFIX.get((m.group(2) or "").lower(), 1.0)


def step_deck(header, texts, out):
    """The whole channel with 20 fC into in at 2 us (0.5 uA, 10 ns edges, 30 ns top), as the pulse
    bench gives it; a short transient that reads csa_out before and at its lowest."""
    lib = os.path.join(ROOT, "benches", "lib")
    return (f"* csa step: 20 fC at the core's input (written by benches/loop.py)\n"
            f".include {header}\n"
            ".param hold_on=0\n"
            + "\n".join(texts) + "\n"
            f".include {lib}/rasqfe_bench.spice\n"
            ".param dvth = 0.010\n"
            f".include {lib}/rasqfe_chain.spice\n"
            "vholdsrc holdsrc 0 0\n"
            "rhold holdsrc hold 1k\n"
            "vpdrsrc pdrsrc 0 {vdd}\n"
            "rpdrst pdrsrc pd_rst 1k\n"
            "iq cath in pwl(0 0 2u 0 2.01u 0.5u 2.04u 0.5u 2.05u 0)\n"
            ".control\n"
            "set num_threads=1\n"
            "save v(xdut.csa_out)\n"
            "tran 2n 2.6u 0 10n\n"
            "meas tran cb find v(xdut.csa_out) at=1.95u\n"
            "meas tran cmin min v(xdut.csa_out) from=2u to=2.6u\n"
            "let step = (cb - cmin)/20*1e3\n"
            f"echo \"csa_step_mv_fc = $&step\" > {out}\n"
            ".endc\n.end\n")


def run_step(folder, header, sources):
    out = "csa_step.txt"
    if os.path.exists(os.path.join(folder, out)):
        os.remove(os.path.join(folder, out))
    deck = os.path.join(folder, "csa_step.sp")
    with open(deck, "w") as fh:
        fh.write(step_deck(header, [sources["cells"], sources["shaper"], sources["top"]], out))
    proc = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                          timeout=1200)
    with open(os.path.join(folder, "csa_step.log"), "w") as fh:
        fh.write(proc.stdout + proc.stderr)
    if proc.returncode != 0 or re.search(r"^\s*error", proc.stdout + proc.stderr, re.I | re.M):
        raise LoopError(f"ngspice failed on {deck} (see csa_step.log)")
    try:
        text = read(os.path.join(folder, out))
    except OSError as exc:
        raise LoopError(f"no step result: {exc}")
    m = re.search(r"csa_step_mv_fc = (\S+)", text)
    if not m:
        raise LoopError("step result garbled")
    value = float(m.group(1))
    if not math.isfinite(value) or value <= 0:
        raise LoopError(f"step of {value} mV/fC: csa_out did not fall")
    return value


def run_group(group):
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise LoopError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    sources = {
        "cells": with_leaves(read(netlist)),
        "shaper": read(os.path.join(ROOT, "cells", "rasqfe_shaper.spice")),
        "top": read(os.path.join(ROOT, "cells", "rasqfe.spice")),
    }
    results = []
    for lp in LOOPS[group]:
        lp = dict(lp)
        texts = []
        placed = False
        for key in ("cells", "shaper", "top"):
            text = sources[key]
            if re.search(rf"^\s*\.subckt\s+{re.escape(lp['subckt'])}\s", text, re.I | re.M):
                instance = lp["instance"]
                if isinstance(instance, tuple):
                    instance = select_devices(text, lp["subckt"], *instance)
                text, lp["x"], lp["y"] = insert_probe(text, lp["subckt"], instance,
                                                      lp["terminal"], lp["extra"])
                placed = True
            texts.append(text)
        if not placed:
            raise LoopError(f"subckt {lp['subckt']} is in no netlist")
        out1 = f"loop_{lp['name']}_v.txt"
        out2 = f"loop_{lp['name']}_i.txt"
        for f in (out1, out2):
            if os.path.exists(os.path.join(folder, f)):
                os.remove(os.path.join(folder, f))
        deck = os.path.join(folder, f"loop_{lp['name']}.sp")
        with open(deck, "w") as fh:
            fh.write(chain_deck(header, texts, lp, out1, out2, lp["fstart"], lp["fstop"]))
        proc = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                              timeout=1200)
        with open(os.path.join(folder, f"loop_{lp['name']}.log"), "w") as fh:
            fh.write(proc.stdout + proc.stderr)
        if proc.returncode != 0 or re.search(r"^\s*error", proc.stdout + proc.stderr, re.I | re.M):
            raise LoopError(f"ngspice failed on {deck} (see loop_{lp['name']}.log)")
        f1, vx1, vy1, iy1 = read_run(os.path.join(folder, out1))
        f2, vx2, vy2, iy2 = read_run(os.path.join(folder, out2))
        if f1.shape != f2.shape or not np.allclose(f1, f2):
            raise LoopError("the two injections ran at different frequencies")
        pm, fc = phase_margin(f1, tian(vx1, vy1, iy1, vx2, vy2, iy2))
        results.append((lp["name"], pm, fc))
    info = []
    if group == "csa":
        # information: the core's step at csa_out and, on an extracted core, the wiring's
        # capacitance from in to csa_out (beside Cf's MIM)
        info.append(("csa_step_mv_fc", f"{run_step(folder, header, sources):.4g}"))
        cw = coupling_ff(sources["cells"], "rasqfe_csa", "in", "csa_out")
        if cw is None:
            sys.stderr.write("loop: rasqfe_csa is a schematic here: no wiring capacitance to read\n")
        else:
            info.append(("csa_in_out_wiring_ff", f"{cw:.4g}"))
    return results, info


def main(argv):
    if len(argv) != 2 or argv[1] not in LOOPS:
        sys.stderr.write(f"usage: loop.py {{{','.join(LOOPS)}}}\n")
        return 2
    try:
        results, info = run_group(argv[1])
    except (LoopError, OSError, subprocess.SubprocessError) as exc:
        sys.stderr.write(f"loop: {exc}\n")
        return 1
    for name, value in info:
        print(f"{name} = {value}")
    for name, pm, fc in results:
        print(f"{name}_pm_deg = {pm:.2f}")
        print(f"{name}_ugf_hz = {fc:.4g}")
    for _name, pm, _fc in results:
        print(f"pm_deg = {pm:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
