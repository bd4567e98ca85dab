#!/usr/bin/env python3
"""`make run`: the table of held amplitudes and one PNG of shp, out, trig and ready from the frame
bench's run folder (run.log and frame_waves.txt, written by benches/frame.sp)."""
import os
import sys

import numpy as np


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: frame_plot.py RUN_FOLDER OUT.png\n")
        return 2
    folder, png = argv[1], argv[2]
    reads = []
    frames_ok = None
    with open(os.path.join(folder, "run.log")) as fh:
        for line in fh:
            parts = line.split()
            if parts[:1] == ["frame_read"] and len(parts) == 5:
                reads.append((int(float(parts[1])), float(parts[2]), float(parts[3]),
                              float(parts[4]) == 1))
            elif line.startswith("frames_ok ="):
                frames_ok = float(line.split("=")[1])
    if len(reads) != 4 or frames_ok is None:
        sys.stderr.write("frame_plot: the run log has no complete frame table\n")
        return 1
    print("frame  charge fC  held mV  mV/fC  counted (held within 20%, read once, reset)")
    for k, q, a, ok in reads:
        print(f"{k:5d}  {q:9.1f}  {a:7.1f}  {a / q:5.2f}  {'yes' if ok else 'no'}")
    print(f"frames_ok = {frames_ok:g} (schematic, tt)")
    data = np.loadtxt(os.path.join(folder, "frame_waves.txt"))
    t = data[:, 0] * 1e6
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(3, 1, figsize=(8, 6), sharex=True)
    axes[0].plot(t, data[:, 1], label="shp")
    axes[0].plot(t, data[:, 3], label="out")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="lower right")
    axes[1].plot(t, data[:, 5], color="tab:red")
    axes[1].set_ylabel("trig, V")
    axes[2].plot(t, data[:, 7], color="tab:green")
    axes[2].set_ylabel("ready, V")
    axes[2].set_xlabel("time, us")
    fig.suptitle("rasqfe frame bench, schematic, tt: 2, 40, 2, 20 fC")
    fig.tight_layout()
    fig.savefig(png, dpi=80)
    print(f"plot: {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
