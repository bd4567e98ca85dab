#!/usr/bin/env python3
"""Device area of the channel's blocks, from their netlists (information for the datasheet).

Sums, for each block in cells/, the drawn area of its devices: MOS gate area W x L (times m),
MIM plate area w x l, and res_high_po body area w x l. Subcircuit instances of project blocks are
counted through their own definitions. This is the area of the devices alone, not of a layout:
wiring, spacing, wells and guard rings are not in it (a layout is typically 2..4 times larger).
Prints one line per block and the top's total, in um^2.
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
CELLS = os.path.join(HERE, "..", "cells")


def params(words):
    out = {}
    for w in words:
        if "=" in w:
            k, v = w.split("=", 1)
            out[k.lower()] = v
    return out


def number(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not m:
        raise ValueError(f"not a number: {text}")
    scale = {"": 1, "u": 1, "n": 1e-3, "m": 1e3}.get(m.group(2).lower())
    if scale is None:
        raise ValueError(f"unit {m.group(2)} in {text}")
    return float(m.group(1)) * scale


def read_subckts(folder=CELLS):
    subs = {}
    names = sorted(n for n in os.listdir(folder) if n.endswith(".spice"))
    if not names:
        raise ValueError(f"no .spice file in {folder}")
    for name in names:
        cur = None
        for line in open(os.path.join(folder, name)):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                cur = words[1]
                subs[cur] = []
            elif words[0].lower().startswith(".ends"):
                cur = None
            elif cur is not None:
                subs[cur].append(words)
    return subs


def area(sub, subs, memo):
    if sub in memo:
        return memo[sub]
    total = 0.0
    for words in subs[sub]:
        if not words[0].lower().startswith("x"):
            continue
        p = params(words)
        model = [w for w in words[1:] if "=" not in w][-1]
        mult = number(p.get("m", p.get("mult", "1")))
        if model in subs:
            total += mult * area(model, subs, memo)
        elif "fet" in model or "cap_mim" in model or "res_" in model:
            total += mult * number(p["w"]) * number(p["l"])
    memo[sub] = total
    return total


def main(argv=None):
    argv = sys.argv if argv is None else argv
    subs = read_subckts(argv[1] if len(argv) > 1 else CELLS)
    memo = {}
    for name in sorted(subs):
        print(f"{name:15s} {area(name, subs, memo):10.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
