#!/usr/bin/env python3
"""Re-arm after a large charge (design review E3; row rearm): runs benches/rearm.sp once per case.

    python3 benches/rearm.py        (a command bench: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST)

Each case is 40 fC at 5 us and then 5 fC a delay later (5.5, 6, 6.5, 7 and 8 us). One ngspice run a
case: the sequencer runs in one Icarus engine through d_cosim, which runs once in a process, and
five cases in one transient would pile 225 fC onto the CSA, whose reset recovers at about 0.16 nA.
A case passes when the 40 fC was read (within 20 % of 400 mV) and the 5 fC either was not read at
all or was read within 20 % of its expected 50 mV (10 mV/fC), both against the baseline that `out`
tracked before the 40 fC, and nothing else was read. Prints, for each case, `rearm_D_reads`,
`rearm_D_mv` (the 5 fC's reading, or -1000 when it was not read) and `rearm_D_ok`, D the delay
in ns; then `rearm_ok = N`, the number of cases that pass. Exits non-zero, printing no rearm_ok,
when a simulation fails or a figure is missing or garbled.
"""

import os
import re
import subprocess
import sys

from benchio import all_figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DELAYS_US = (5.5, 6.0, 6.5, 7.0, 8.0)
FIRST_MV, SMALL_MV, TOL = 400.0, 50.0, 0.2
NONE_MV = -1000.0
FIGURES = ("reads", "read1_mv", "read2_mv", "trig5_us")
# measures in rearm.sp that find no crossing when there is no second or third reading, or no trig
MAY_FAIL = ("ts2", "ts3", "tt5")


class RearmError(Exception):
    pass


def inline(text, root, depth=0):
    """The deck with `.include $ROOT/...` lines replaced by the files' text and $ROOT set."""
    if depth > 5:
        raise RearmError("includes nested too deep")
    out = []
    for line in text.splitlines():
        m = re.match(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", line, re.I)
        if m:
            path = os.path.join(root, m.group(1))
            with open(path) as fh:
                out.append(inline(fh.read(), root, depth + 1))
        else:
            out.append(line.replace("$ROOT", root))
    return "\n".join(out)


def case_deck(template, header, netlist, root, delay_us):
    """The deck of one case: the corner's header and cells first, then rearm.sp at this delay."""
    body = inline(template, root)
    value = f"{delay_us:g}u"
    body, n1 = re.subn(r"^\.param dt5 = \S+$", f".param dt5 = {value}", body, flags=re.M)
    body, n2 = re.subn(r"^let dt5 = \S+$", f"let dt5 = {value}", body, flags=re.M)
    if n1 != 1 or n2 != 1:
        raise RearmError("rearm.sp must set dt5 once as a .param and once in .control")
    title, _, rest = body.partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}\n"


def parse(log):
    """{name: value} of the figures a case printed; every figure once, a finite number."""
    found = all_figures(log, RearmError, name="|".join(re.escape(f) for f in FIGURES))
    missing = [f for f in FIGURES if f not in found]
    if missing:
        raise RearmError(f"missing {', '.join(missing)}")
    return found


def judge(fig):
    """True when the case passes (see the module's text)."""
    reads = fig["reads"]
    if reads != int(reads) or not 0 <= reads <= 3:
        raise RearmError(f"reads = {reads}: not a count")
    first_ok = reads >= 1 and abs(fig["read1_mv"] - FIRST_MV) <= TOL * FIRST_MV
    if reads == 1:
        return first_ok
    if reads == 2:
        return first_ok and abs(fig["read2_mv"] - SMALL_MV) <= TOL * SMALL_MV
    return False


def errors(log):
    """ngspice's error lines, less the measures that find nothing when a charge was not read."""
    return [line for line in log.splitlines()
            if re.match(r"^\s*error", line, re.I)
            and not re.match(r"^Error: measure\s+(%s)\s" % "|".join(MAY_FAIL), line)]


def run_case(folder, header, netlist, delay_us):
    with open(os.path.join(ROOT, "benches", "rearm.sp")) as fh:
        template = fh.read()
    tag = f"{round(delay_us * 1000):d}"
    sub = os.path.join(folder, f"rearm_{tag}")
    os.makedirs(sub, exist_ok=True)
    deck = os.path.join(sub, "run.sp")
    with open(deck, "w") as fh:
        fh.write(case_deck(template, header, netlist, ROOT, delay_us))
    proc = subprocess.run(["ngspice", "-b", deck], cwd=sub, capture_output=True, text=True,
                          timeout=1500)
    log = proc.stdout + proc.stderr
    with open(os.path.join(sub, "run.log"), "w") as fh:
        fh.write(log)
    if proc.returncode != 0 or errors(log):
        raise RearmError(f"ngspice failed on {deck} (see its run.log)")
    return tag, parse(log)


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if len(argv) != 1 or not (folder and header and netlist):
        sys.stderr.write("usage: rearm.py, with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set\n")
        return 2
    lines, passed = [], 0
    try:
        for delay in DELAYS_US:
            tag, fig = run_case(folder, header, netlist, delay)
            ok = judge(fig)
            passed += ok
            lines += [f"rearm_{tag}_reads = {int(fig['reads'])}",
                      f"rearm_{tag}_first_mv = {fig['read1_mv']:.2f}",
                      f"rearm_{tag}_mv = {fig['read2_mv']:.2f}",
                      f"rearm_{tag}_trig_us = {fig['trig5_us']:.3f}",
                      f"rearm_{tag}_ok = {int(ok)}"]
    except (RearmError, OSError, subprocess.SubprocessError) as exc:
        sys.stderr.write(f"rearm: {exc}\n")
        return 1
    print("\n".join(lines))
    print(f"rearm_ok = {passed}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
