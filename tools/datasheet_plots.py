#!/usr/bin/env python3
"""The datasheet's plots, from a finished `signoff run signoff/rasqfe.toml` (the CSA's drawn core extracted, the other blocks schematic):

    python3 tools/datasheet_plots.py build/signoff/rasqfe/spec doc

writes doc/pulse_corners.png (shp after 20 fC at each corner, from the pulse bench's
pulse_waves.txt) and doc/linearity_corners.png (held amplitude against charge, and its residual to
the fitted line, from the linearity bench's run.log at each corner). Each plot's title names the
run. Generated files: remake them with this command after a run; do not edit them.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import linfit  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def main(argv):
    if len(argv) != 3:
        sys.stderr.write(__doc__)
        return 2
    spec, out = argv[1], argv[2]
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    for c in CORNERS:
        d = np.loadtxt(os.path.join(spec, "pulse", c, "pulse_waves.txt"))
        t, v = d[:, 0] * 1e6, d[:, 1]
        base = np.interp(1.95, t, v)
        ax.plot(t - 2.0, (v - base) * 1e3, label=c)
    ax.set_xlim(-0.2, 5)
    ax.set_xlabel("time after the start of the charge, us")
    ax.set_ylabel("shp - baseline, mV")
    ax.set_title("shp after 20 fC, extracted core, signoff run (pulse bench)", fontsize=9)
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "pulse_corners.png"), dpi=80)

    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for c in CORNERS:
        with open(os.path.join(spec, "linearity", c, "run.log")) as fh:
            pts = linfit.parse(fh.read())
        g, o, inl = linfit.fit(pts)
        q = np.array(sorted(pts))
        a = np.array([pts[x] for x in q])
        fs = g * q.max() + o
        a1.plot(q, a, "o-", ms=3, label=f"{c}: {g:.2f} mV/fC")
        a2.plot(q, (a - (g * q + o)) / fs * 100, "o-", ms=3, label=f"{c}: {inl:.2f} %")
    a1.set_ylabel("held amplitude, mV")
    a1.legend(fontsize=8)
    a1.grid(alpha=0.3)
    a1.set_title("held output against charge, extracted core, signoff run (linearity bench)", fontsize=9)
    a2.set_ylabel("residual, % of full scale")
    a2.set_xlabel("charge, fC")
    a2.legend(fontsize=8)
    a2.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "linearity_corners.png"), dpi=80)
    print("wrote pulse_corners.png and linearity_corners.png in", out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
