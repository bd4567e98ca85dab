#!/usr/bin/env python3
"""Frames with the threshold fixed at the 1 nA level and the detector's leakage moved (design
review E1): the project's row for a channel that must not go dead, or deaf, when the diode warms.

    python3 benches/frame_leak.py          (a command bench: $SIGNOFF_DIR, _HEADER, _NETLIST)

1. The whole channel at the detector's nominal leakage (1 nA), static controls, operating point:
   shp's resting level vb_1n.
2. The frame bench (benches/frame.sp: its charges of 2, 40, 2 and 20 fC and its .control section,
   which counts a frame only if it was read once, within 20 % and reset in time, and zeroes the
   count on any ready in the quiet window) with the threshold fixed at vb_1n - 10 mV (frame.sp's
   dvth) from a bench source through 1 kohm, and the leakage at 0.3 nA, then at 2 nA.
   Two runs, since the co-simulated logic does not survive a second analysis in one ngspice run.

Prints shp_baseline_1n_v, frames_ok_leak_lo, frames_ok_leak_hi and frames_ok (the smaller). Exits
non-zero, printing no frames_ok, when a simulation fails or a figure is missing, doubled or garbled.
"""
import os
import re
import subprocess
import sys

from benchio import read_or_fail

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DVTH = 0.010
LEAK_LO = "0.3n"
LEAK_HI = "2n"


class LeakError(Exception):
    pass


def read(path):
    return read_or_fail(path, LeakError)


def figure(text, name):
    """The one value printed as `name = number` in an ngspice log."""
    hits = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    if len(hits) != 1:
        raise LeakError(f"{name} found {len(hits)} times")
    try:
        return float(hits[0])
    except ValueError:
        raise LeakError(f"garbled {name}: {hits[0]!r}")


def with_leakage(bench_lib, ileak):
    """rasqfe_bench.spice with its leakage parameter set to ileak (exactly one line replaced)."""
    new, n = re.subn(r"^\.param\s+ileak\s*=\s*\S+\s*$", f".param ileak = {ileak}", bench_lib,
                     flags=re.M)
    if n != 1:
        raise LeakError(f"the bench models' ileak parameter found {n} times")
    return new


def frame_parts(frame_deck):
    """(charge source lines, .control section) of benches/frame.sp."""
    lines = frame_deck.splitlines()
    src, k = [], 0
    while k < len(lines):
        if re.match(r"^iq\s", lines[k], re.I):
            src.append(lines[k])
            k += 1
            while k < len(lines) and lines[k].startswith("+"):
                src.append(lines[k])
                k += 1
            continue
        k += 1
    start = [i for i, l in enumerate(lines) if l.strip().lower() == ".control"]
    end = [i for i, l in enumerate(lines) if l.strip().lower() == ".endc"]
    if not src or len(start) != 1 or len(end) != 1 or end[0] < start[0]:
        raise LeakError("benches/frame.sp: charge source or .control section not found once")
    # the waveform file is the frame bench's own
    control = [l for l in lines[start[0]:end[0] + 1] if not l.strip().startswith("wrdata")]
    return "\n".join(src), "\n".join(control)


def clock_lines(frame_deck):
    """The bench clock's PULSE sources (lines starting with vclk) of benches/frame.sp, whose windows
    the frame_leak decks share."""
    lines = [l for l in frame_deck.splitlines() if re.match(r"^vclk\w*\s", l, re.I)]
    if not lines:
        raise LeakError("benches/frame.sp: no clock source (vclk) found")
    return "\n".join(lines)


def channel(header, netlist, ileak, vth):
    bench = with_leakage(read(os.path.join(ROOT, "benches", "lib", "rasqfe_bench.spice")), ileak)
    return (f".include {header}\n.include {netlist}\n"
            f".include {ROOT}/cells/rasqfe_shaper.spice\n.include {ROOT}/cells/rasqfe.spice\n"
            + bench + "\n"
            "vdd vdd 0 {vdd}\nvddb vddb 0 {vdd}\n"
            "xdut in vth out trig hold pd_rst vdd 0 rasqfe\n"
            "xdet in cath vddb rasqfe_det\n"
            f"* threshold fixed from the 1 nA level, through 1 kohm\nvthsrc vthsrc 0 {vth:.6f}\n"
            "rvth vthsrc vth 1k\n")


def baseline_deck(header, netlist):
    return ("* frame_leak: shp's resting level at 1 nA (written by benches/frame_leak.py)\n"
            + channel(header, netlist, "1n", 1.0)
            + read(os.path.join(ROOT, "benches", "lib", "rasqfe_track.spice")) + "\n"
            "iq cath in 0\n"
            ".control\nset num_threads=1\nop\nlet vb = v(xdut.shp)\necho \"vb_op = $&vb\"\n"
            "print all > frame_leak_base_op.txt\n"
            ".endc\n.end\n")


# the channel's own nets that both decks share at the same level (vth differs: 1 V in the baseline
# deck; trig is set low on its own)
CHANNEL_NETS = {"in", "cath", "out"}


def nodesets(op_text):
    """.nodeset lines for the channel's nodes from the 1 nA operating point (`print all` of the
    baseline deck): every node under xdut and the channel's pins; device-internal nodes and branch
    currents are left out. Fails on a garbled line or when shp is missing."""
    lines = []
    for raw in op_text.splitlines():
        if not raw.strip():
            continue
        m = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", raw)
        if not m:
            raise LeakError(f"baseline operating point: garbled line {raw!r}")
        name = m.group(1)
        if "#" in name or not (name.startswith("xdut.") or name in CHANNEL_NETS):
            continue
        try:
            value = float(m.group(2))
        except ValueError:
            raise LeakError(f"baseline operating point: garbled value in {raw!r}")
        lines.append(f".nodeset v({name})={value:.6g}")
    if not any(line.startswith(".nodeset v(xdut.shp)=") for line in lines):
        raise LeakError("baseline operating point: no xdut.shp")
    return "\n".join(lines)


def frame_deck(header, netlist, ileak, vth, vb, start):
    """The frame deck at leakage ileak with the threshold fixed at vth. The operating point starts
    from the 1 nA operating point (`start`: .nodeset lines for every node of the channel, a first
    guess only) and trig low: with only shp and trig set, the operating point at ss_cold and 2 nA
    failed (its Newton steps did not converge, and the co-simulated logic alternated with the
    analog solution until ngspice gave up)."""
    frame = read(os.path.join(ROOT, "benches", "frame.sp"))
    src, control = frame_parts(frame)
    logic = read(os.path.join(ROOT, "benches", "lib", "rasqfe_logic.spice")).replace("$ROOT", ROOT)
    return (f"* frame_leak: frames at {ileak} with the threshold from 1 nA (benches/frame_leak.py)\n"
            + channel(header, netlist, ileak, vth) + logic + "\n" + clock_lines(frame) + "\n"
            + start + "\n" + ".nodeset v(trig)=0\n"
            + "* KLU, as in the frame bench's deck (design review E8)\n.option klu\n"
            + src + "\n" + control + "\n.end\n")


def run(folder, name, text):
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as fh:
        fh.write(text)
    proc = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                          timeout=3000)
    log = proc.stdout + proc.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as fh:
        fh.write(log)
    # a measure that finds nothing in a missed frame's window is expected (frame.sp's may_fail);
    # any other error voids the run
    errors = [l for l in log.splitlines()
              if re.match(r"^\s*error", l, re.I) and "meas" not in l.lower()]
    if proc.returncode != 0 or errors:
        raise LeakError(f"ngspice failed on {deck} (see {name}.log)")
    return log


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    try:
        if not (folder and header and netlist):
            raise LeakError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        vb = figure(run(folder, "frame_leak_base", baseline_deck(header, netlist)), "vb_op")
        start = nodesets(read(os.path.join(folder, "frame_leak_base_op.txt")))
        if not 0.5 < vb < 1.8:
            raise LeakError(f"shp's resting level {vb} V is not a baseline")
        vth = vb - DVTH
        ok = {}
        for key, ileak in (("lo", LEAK_LO), ("hi", LEAK_HI)):
            log = run(folder, f"frame_leak_{key}", frame_deck(header, netlist, ileak, vth, vb, start))
            ok[key] = figure(log, "frames_ok")
            for line in log.splitlines():
                if line.startswith("frame_read"):
                    print(f"leak_{key} {line}")
    except (LeakError, OSError, subprocess.SubprocessError) as exc:
        sys.stderr.write(f"frame_leak: {exc}\n")
        return 1
    print(f"shp_baseline_1n_v = {vb:.5f}")
    print(f"frames_ok_leak_lo = {ok['lo']:g}")
    print(f"frames_ok_leak_hi = {ok['hi']:g}")
    print(f"frames_ok = {min(ok.values()):g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
