#!/usr/bin/env python3
"""Gain and nonlinearity of the held output, from the linearity bench's points.

Reads the lines `lin_point Q_FC AMPLITUDE_MV` and `lin_missed Q_FC` that benches/linearity.sp printed
into run.log in $SIGNOFF_DIR (or a file given as the argument), fits the least-squares line
amplitude = gain * Q + offset over all points, and prints

    gain_mv_fc = the fitted slope, mV/fC
    inl_pct    = the largest |residual| to that line, in % of full scale (the fitted line's value
                 at the largest charge)

A charge that the channel did not read in its window (`lin_missed`) counts as an amplitude of 0:
the channel gave nothing for it, which the residual then shows. Exits non-zero, printing no figure,
when a charge has no line, has two, or its line is garbled, or when the fit is degenerate.
"""
import math
import os
import sys

EXPECTED_Q_FC = [0.5, 1.0, 2.0, 5.0, 10.0, 20.0, 30.0, 40.0]


class FitError(Exception):
    pass


def parse(text):
    """Points {q_fc: amplitude_mv} from a bench log; FitError on anything missing or garbled."""
    points = {}
    for line in text.splitlines():
        parts = line.split()
        if not parts or parts[0] not in ("lin_point", "lin_missed"):
            continue
        want = 3 if parts[0] == "lin_point" else 2
        if len(parts) != want:
            raise FitError(f"garbled line: {line!r}")
        try:
            q = float(parts[1])
            a = float(parts[2]) if want == 3 else 0.0
        except ValueError:
            raise FitError(f"garbled line: {line!r}")
        if not (math.isfinite(q) and math.isfinite(a)):
            raise FitError(f"garbled line: {line!r}")
        if q in points:
            raise FitError(f"charge {q} fC given twice")
        points[q] = a
    missing = [q for q in EXPECTED_Q_FC if q not in points]
    if missing:
        raise FitError(f"missing charges: {missing}")
    extra = [q for q in points if q not in EXPECTED_Q_FC]
    if extra:
        raise FitError(f"unexpected charges: {extra}")
    return points


def fit(points):
    """(gain, offset, inl_pct) of the least-squares line through {q: amplitude}."""
    qs = sorted(points)
    n = len(qs)
    if n < 3:
        raise FitError("fewer than three points")
    ys = [points[q] for q in qs]
    mq = sum(qs) / n
    my = sum(ys) / n
    sqq = sum((q - mq) ** 2 for q in qs)
    if sqq == 0:
        raise FitError("all charges equal")
    gain = sum((q - mq) * (y - my) for q, y in zip(qs, ys)) / sqq
    offset = my - gain * mq
    full_scale = gain * max(qs) + offset
    if full_scale <= 0:
        raise FitError(f"full scale {full_scale:.3g} mV is not positive: wrong sign or no signal")
    worst = max(abs(y - (gain * q + offset)) for q, y in zip(qs, ys))
    return gain, offset, 100.0 * worst / full_scale


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            sys.stderr.write("linfit: no file given and SIGNOFF_DIR is not set\n")
            return 2
        path = os.path.join(folder, "run.log")
    try:
        with open(path) as fh:
            text = fh.read()
        gain, offset, inl = fit(parse(text))
    except (OSError, FitError) as exc:
        sys.stderr.write(f"linfit: {exc}\n")
        return 1
    print(f"gain_mv_fc = {gain:.5g}")
    print(f"inl_pct = {inl:.5g}")
    print(f"offset_mv = {offset:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
