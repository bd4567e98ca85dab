#!/usr/bin/env python3
"""The noise bench's ENC by block and shp's zero-crossing rate, from what benches/noise.sp wrote.

    python3 benches/noise_parts.py [FOLDER]       FOLDER: the run's folder (default $SIGNOFF_DIR)

Reads, in FOLDER:
  run.log             the deck's line `noise_vpe = V` (shp's peak per electron, V, from the deck's
                      transient)
  noise_parts.txt     noise2's `print all`: onoise_total and each device's onoise_total.<device>
                      (V rms over the band), with its parts (.id, .1overf, _thermal ...), which are
                      left out here: only each device's own total counts
  noise_spectrum.txt  noise1's onoise_spectrum (frequency, V/sqrt(Hz)) as wrdata writes it

Prints
  enc_part_BLOCK_e = N   each block's share of the ENC (e rms): its devices' onoise_total added in
                         quadrature and divided by noise_vpe. Blocks by instance path (BLOCKS below).
  shp_zero_cross_hz = N  Rice's rate of shp's noise, f0 = sqrt(int f^2 S df / int S df), S = the
                         spectrum squared, trapezoids over the bench's frequencies
The shares must add in quadrature to onoise_total within 1 %; otherwise, or when a file or line is
missing, garbled or doubled, it exits non-zero and prints no figure.
"""
import math
import os
import re
import sys

from benchio import one_figure, read_or_fail

# (block, instance-path prefixes); the first match wins, so the INT1 entries come before the
# shaper's rest. Paths are ngspice's, without the element letter: xdut is the channel, xdet the
# detector; anything else is the bench's own (threshold resistor, ADC network, controls).
BLOCKS = [
    ("csa", ("xdut.xcsa.", "xdut.xcsab.")),
    ("int1", ("xdut.xshp.xa1.", "xdut.xshp.xr1.", "xdut.xshp.xr1a.", "xdut.xshp.xr1b.",
              "xdut.xshp.xr1c.", "xdut.xshp.xr1d.")),   # R1 as one device or in four segments
    ("rc_int2", ("xdut.xshp.",)),
    ("bias", ("xdut.xbias.",)),
    ("pkd", ("xdut.xpkd.",)),
    ("disc", ("xdut.xdisc.",)),
    ("det", ("xdet.",)),
]
OTHER = "bench"


class PartsError(Exception):
    pass


def read_text(path):
    return read_or_fail(path, PartsError)


def parse_vpe(text):
    vpe = one_figure(text, "noise_vpe", PartsError, "run.log")
    if not vpe > 0:
        raise PartsError(f"noise_vpe {vpe} is not a positive signal")
    return vpe


def parse_parts(text):
    """{name: V rms} of every onoise_total* line."""
    vals = {}
    for line in text.splitlines():
        if not line.strip().startswith("onoise_total"):
            continue
        m = re.match(r"^\s*(onoise_total\S*)\s*=\s*(\S+)\s*$", line)
        if not m:
            raise PartsError(f"garbled line {line!r}")
        name = m.group(1)
        try:
            v = float(m.group(2))
        except ValueError:
            raise PartsError(f"garbled value in {line!r}")
        if not math.isfinite(v) or v < 0:
            raise PartsError(f"{name} = {v}: not a noise")
        if name in vals:
            raise PartsError(f"{name} twice")
        vals[name] = v
    if "onoise_total" not in vals:
        raise PartsError("no onoise_total")
    return vals


def device_path(name):
    """The instance path of a device total; "" for an element of the deck's top level.
    onoise_total.m.xdut.xa.xm1.msky130... -> xdut.xa.xm1; onoise_total_r.xdut.xa.xr1.rbody ->
    xdut.xa.xr1; onoise_total_d.xdet.ddet -> xdet; onoise_total_rhold -> ""."""
    m = re.match(r"^onoise_total[._](.+)$", name)
    if not m:
        raise PartsError(f"cannot read a device from {name!r}")
    fields = m.group(1).split(".")
    if len(fields) == 1:
        return ""
    if len(fields) < 3 or len(fields[0]) != 1:
        raise PartsError(f"cannot read a device from {name!r}")
    return ".".join(fields[1:-1])


def device_totals(vals):
    """Each device's own total: names that no other name (plus '.' or '_') is a prefix of."""
    names = [n for n in vals if n != "onoise_total"]
    keys = set(names)
    totals = {}
    for n in names:
        is_part = False
        for k in range(len("onoise_total") + 1, len(n)):
            if n[k] in "._" and n[:k] in keys:
                is_part = True
                break
        if not is_part:
            totals[n] = vals[n]
    if not totals:
        raise PartsError("no device totals")
    return totals


def block_of(path):
    p = path + "."
    for block, prefixes in BLOCKS:
        if any(p.startswith(x) for x in prefixes):
            return block
    return OTHER


def enc_parts(vals, vpe):
    """{block: e rms} and the quadrature sum's ratio to onoise_total."""
    sq = {b: 0.0 for b, _ in BLOCKS}
    sq[OTHER] = 0.0
    for name, v in device_totals(vals).items():
        sq[block_of(device_path(name))] += v * v
    total = vals["onoise_total"]
    if total <= 0:
        raise PartsError("onoise_total is zero")
    ratio = math.sqrt(sum(sq.values())) / total
    return {b: math.sqrt(s) / vpe for b, s in sq.items()}, ratio


def parse_spectrum(text):
    freq, spec = [], []
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        if len(w) != 2:
            raise PartsError(f"garbled spectrum line {line!r}")
        try:
            f, s = float(w[0]), float(w[1])
        except ValueError:
            if not freq and not spec:
                continue  # a header line
            raise PartsError(f"garbled spectrum line {line!r}")
        freq.append(f)
        spec.append(s)
    if len(freq) < 3:
        raise PartsError("spectrum missing or too short")
    if any(b <= a for a, b in zip(freq, freq[1:])):
        raise PartsError("spectrum frequencies not ascending")
    if any(not math.isfinite(s) or s < 0 for s in spec):
        raise PartsError("spectrum garbled")
    return freq, spec


def rice_rate(freq, spec):
    """sqrt(int f^2 S df / int S df) with S = spec^2, trapezoids."""
    m0 = m2 = 0.0
    for k in range(len(freq) - 1):
        df = freq[k + 1] - freq[k]
        s0, s1 = spec[k] ** 2, spec[k + 1] ** 2
        m0 += 0.5 * df * (s0 + s1)
        m2 += 0.5 * df * (freq[k] ** 2 * s0 + freq[k + 1] ** 2 * s1)
    if m0 <= 0:
        raise PartsError("spectrum integrates to zero")
    return math.sqrt(m2 / m0)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.stderr.write("noise_parts: no folder and no SIGNOFF_DIR\n")
        return 2
    try:
        vpe = parse_vpe(read_text(os.path.join(folder, "run.log")))
        parts, ratio = enc_parts(parse_parts(read_text(os.path.join(folder, "noise_parts.txt"))), vpe)
        if abs(ratio - 1) > 0.01:
            raise PartsError(f"the parts add to {ratio:.4f} of onoise_total")
        f0 = rice_rate(*parse_spectrum(read_text(os.path.join(folder, "noise_spectrum.txt"))))
    except PartsError as exc:
        sys.stderr.write(f"noise_parts: {exc}\n")
        return 1
    for block, e in parts.items():
        print(f"enc_part_{block}_e = {e:.1f}")
    print(f"shp_zero_cross_hz = {f0:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
