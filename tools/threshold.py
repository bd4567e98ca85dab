#!/usr/bin/env python3
"""Noise frames against threshold (Rice's formula), and the spread of the threshold's trip point.

    python3 tools/threshold.py NOISE_DIR [NOISE_DIR ...] [--offset DIR] [--rest DIR] [--fmax HZ]

NOISE_DIR   a noise bench run folder of one corner, as `signoff sim signoff/rasqfe.toml noise` leaves
            it (build/signoff/rasqfe.sim.noise/spec/noise/tt): its folder name is the corner's. Read:
            run.log   `noise_shp_mv_rms = X` (shp's rms noise, mV) and `noise_vpe = X` (shp's peak per
                      electron, V, from the deck's 10 fC transient: the gain that turns mV into fC)
            post.log  `shp_zero_cross_hz = X`: f0 = sqrt(int f^2 S df / int S df), S shp's noise
                      spectrum. By Rice's formula f0 is the rate of crossings of shp's mean in ONE
                      direction (both directions together are 2 f0).
--offset    a disc_offset mismatch run's bench folder (.../spec/disc_offset), holding CORNER_sample_N
            folders whose run.log print disc_offset_mv and disc_hyst_mv (repeat for runs of other
            corners; a corner twice fails)
--rest      a rest mismatch run's bench folder (.../spec/rest): shp_minus_vref2_mv a sample (repeat)
--edge      the noise-frame rate (per second) at which a threshold scan sees the noise edge (default
            100: 100 counts in a 1 s gate); prints the margin beyond the edge for each stated rate,
            and, with the largest margin of the corners applied at each, the trip point, its noise
            rate and the smallest charge: at the trip point (caught half the time), held right (its
            peak beyond the trip point by LATE_SHARE) and caught with 3 sigma of shp's noise
--fmax      also give sigma and f0 from NOISE_DIR/noise_spectrum.txt cut at this frequency (how much of
            f0 is the spectrum's tail above the discriminator's bandwidth)

The rate of noise frames with the threshold u below shp's baseline (shp falling through it) is the
rate of down-crossings of -u: nu(u) = f0 exp(-u^2 / (2 sigma^2)) per second, and the threshold for a
rate R is u = sigma sqrt(2 ln(f0 / R)). This holds while nu is far below the channel's frame rate
(one frame takes about 6 us of dead time), and counts every crossing of a wiggle as a frame: an
upper bound. Prints Markdown tables. A missing, garbled or doubled figure, or a folder without
samples, exits non-zero with no table.
"""
import argparse
import glob
import math
import os
import re
import statistics
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from benchio import one_figure, read_or_fail  # noqa: E402
from noise_parts import PartsError, parse_spectrum, rice_rate  # noqa: E402

Q_E = 1.602176634e-19
HOUR = 3600.0
# thresholds below the baseline for the rate table (mV)
U_TABLE = [2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0, 5.5, 6.0]
# the stated rates (frames a second): 1/s and 1/hour
RATES = [("1 /s", 1.0), ("1 /h", 1.0 / HOUR)]
# an event is caught and held right when its peak is at least this far beyond the trip point, as a
# share of its peak (late bench: at 94 % of the peak below the threshold the held error is small)
LATE_SHARE = 0.94


class InputError(Exception):
    pass


def read(path):
    return read_or_fail(path, InputError)


def figure(text, name, where):
    """The one value of `name = X` in text; absent, doubled or garbled raises InputError."""
    return one_figure(text, name, InputError, where)


def read_noise(folder, fmax=None):
    """{corner, sigma_mv, f0_hz, gain_mv_fc[, sigma_cut_mv, f0_cut_hz]} of one noise run folder."""
    run = os.path.join(folder, "run.log")
    post = os.path.join(folder, "post.log")
    sigma = figure(read(run), "noise_shp_mv_rms", run)
    vpe = figure(read(run), "noise_vpe", run)
    f0 = figure(read(post), "shp_zero_cross_hz", post)
    for name, v in (("noise_shp_mv_rms", sigma), ("noise_vpe", vpe), ("shp_zero_cross_hz", f0)):
        if v <= 0:
            raise InputError(f"{folder}: {name} = {v} is not positive")
    out = {
        "corner": os.path.basename(os.path.normpath(folder)),
        "sigma_mv": sigma,
        "f0_hz": f0,
        "gain_mv_fc": vpe * 1e3 * 1e-15 / Q_E,
    }
    if fmax is not None:
        path = os.path.join(folder, "noise_spectrum.txt")
        try:
            freq, spec = parse_spectrum(read(path))
            keep = [(f, s) for f, s in zip(freq, spec) if f <= fmax]
            if len(keep) < 3:
                raise InputError(f"{path}: fewer than 3 points up to {fmax} Hz")
            fk, sk = zip(*keep)
            f0c = rice_rate(fk, sk)
        except PartsError as exc:
            raise InputError(f"{path}: {exc}")
        m0 = sum(0.5 * (fk[k + 1] - fk[k]) * (sk[k] ** 2 + sk[k + 1] ** 2) for k in range(len(fk) - 1))
        out["sigma_cut_mv"] = math.sqrt(m0) * 1e3
        out["f0_cut_hz"] = f0c
    return out


def rate(u_mv, sigma_mv, f0_hz):
    """Noise frames a second with the threshold u_mv below the baseline (Rice)."""
    return f0_hz * math.exp(-(u_mv ** 2) / (2.0 * sigma_mv ** 2))


def threshold(rate_hz, sigma_mv, f0_hz):
    """The threshold below the baseline (mV) at which the noise makes rate_hz frames a second."""
    if not 0 < rate_hz < f0_hz:
        raise ValueError(f"rate {rate_hz} outside (0, f0 = {f0_hz})")
    return sigma_mv * math.sqrt(2.0 * math.log(f0_hz / rate_hz))


def samples(folder, name):
    """{corner: [values]} of figure `name` over folder/CORNER_sample_N/run.log."""
    runs = sorted(glob.glob(os.path.join(folder, "*_sample_*", "run.log")))
    if not runs:
        raise InputError(f"{folder}: no CORNER_sample_N/run.log")
    out = {}
    for run in runs:
        corner = re.sub(r"_sample_\d+$", "", os.path.basename(os.path.dirname(run)))
        out.setdefault(corner, []).append(figure(read(run), name, run))
    for corner, vals in out.items():
        if len(vals) < 2:
            raise InputError(f"{folder}: one sample at {corner}, no spread")
    return out


def merged(folders, name):
    """samples() of several folders (one a corner, as separate runs leave them) in one table."""
    out = {}
    for folder in folders:
        for corner, vals in samples(folder, name).items():
            if corner in out:
                raise InputError(f"{name}: corner {corner} twice")
            out[corner] = vals
    return out


def stats(vals):
    """mean, sigma (n - 1), least, greatest."""
    return statistics.mean(vals), statistics.stdev(vals), min(vals), max(vals)


def fmt_rate(r):
    if r >= 0.1:
        return f"{r:.3g}"
    return f"{r:.2e}"


def noise_tables(noises):
    lines = ["| Corner | shp noise (mV rms) | f0, one direction (MHz) | gain at shp (mV/fC) |",
             "|---|---|---|---|"]
    for n in noises:
        lines.append(f"| {n['corner']} | {n['sigma_mv']:.4g} | {n['f0_hz'] / 1e6:.4g} | "
                     f"{n['gain_mv_fc']:.4g} |")
    if all("f0_cut_hz" in n for n in noises):
        lines += ["", "| Corner | spectrum cut at fmax: noise (mV rms) | f0 (MHz) |", "|---|---|---|"]
        for n in noises:
            lines.append(f"| {n['corner']} | {n['sigma_cut_mv']:.4g} | {n['f0_cut_hz'] / 1e6:.4g} |")
    head = "| Threshold below baseline (mV) | " + " | ".join(
        f"{n['corner']}: fC; frames/s" for n in noises) + " |"
    lines += ["", head, "|---|" + "---|" * len(noises)]
    for u in U_TABLE:
        cells = [f"{u / n['gain_mv_fc']:.3f}; {fmt_rate(rate(u, n['sigma_mv'], n['f0_hz']))}"
                 for n in noises]
        lines.append(f"| {u:.1f} | " + " | ".join(cells) + " |")
    lines += ["", "| Rate | " + " | ".join(f"{n['corner']}: mV; fC" for n in noises) + " |",
              "|---|" + "---|" * len(noises)]
    for label, r in RATES:
        cells = []
        for n in noises:
            u = threshold(r, n["sigma_mv"], n["f0_hz"])
            cells.append(f"{u:.3f}; {u / n['gain_mv_fc']:.3f}")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    if all("f0_cut_hz" in n for n in noises):
        lines += ["", "| Rate, spectrum cut at fmax | " + " | ".join(
            f"{n['corner']}: mV" for n in noises) + " |", "|---|" + "---|" * len(noises)]
        for label, r in RATES:
            cells = [f"{threshold(r, n['sigma_cut_mv'], n['f0_cut_hz']):.3f}" for n in noises]
            lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


def scan_lines(noises, edge_hz):
    """The threshold scan: where the noise makes edge_hz frames a second, and how far beyond it the
    threshold must go for each stated rate (the margin), per corner."""
    head = "| Corner | edge at " + f"{edge_hz:g} /s (mV) | " + " | ".join(
        f"margin for {label} (mV)" for label, _ in RATES) + " |"
    lines = [head, "|---|---|" + "---|" * len(RATES)]
    for n in noises:
        ue = threshold(edge_hz, n["sigma_mv"], n["f0_hz"])
        cells = [f"{threshold(r, n['sigma_mv'], n['f0_hz']) - ue:.3f}" for _, r in RATES]
        lines.append(f"| {n['corner']} | {ue:.3f} | " + " | ".join(cells) + " |")
    # the microcontroller does not know its corner: it applies the largest margin everywhere
    lines += ["", "| Rate | margin applied (mV) | corner | trip below baseline (mV) | noise frames/s "
              "| charge at the trip point; held right; caught 3 sigma (fC) |",
              "|---|---|---|---|---|---|"]
    for label, r in RATES:
        margin = max(threshold(r, n["sigma_mv"], n["f0_hz"]) - threshold(edge_hz, n["sigma_mv"], n["f0_hz"])
                     for n in noises)
        for n in noises:
            d = threshold(edge_hz, n["sigma_mv"], n["f0_hz"]) + margin
            g = n["gain_mv_fc"]
            lines.append(f"| {label} | {margin:.3f} | {n['corner']} | {d:.3f} | "
                         f"{fmt_rate(rate(d, n['sigma_mv'], n['f0_hz']))} | {d / g:.3f}; "
                         f"{d / LATE_SHARE / g:.3f}; {(d + 3 * n['sigma_mv']) / g:.3f} |")
    return lines


def spread_table(title, table):
    lines = [f"| Corner | {title}: mean, sigma, least, greatest (mV) | samples |", "|---|---|---|"]
    for corner, vals in table.items():
        m, s, lo, hi = stats(vals)
        lines.append(f"| {corner} | {m:+.3f}, {s:.3f}, {lo:+.3f}, {hi:+.3f} | {len(vals)} |")
    return lines


def range_lines(noises, offset, rest):
    """The smallest threshold below vref2 for each stated rate at the worst corner, with 3 sigma of
    the discriminator's offset and of the baseline holder's shp - vref2, and the smallest charge then
    caught. The trip point lies d = V + b - o below shp's baseline for a threshold V below vref2, with
    b = shp - vref2 and o = disc_offset (shp at trig's rise less vth). Per corner V must be at least
    u_R - mean(b) + mean(o) + 3 sqrt(sb^2 + so^2) (b, o independent); the largest over the corners
    is the setting. An event is then caught right when its peak is beyond d / LATE_SHARE, with d at
    its greatest (mean + 3 sigma) at that corner."""
    by = {n["corner"]: n for n in noises}
    corners = [c for c in by if c in offset and c in rest]
    if not corners:
        raise InputError("no corner has noise, offset and rest figures together")
    lines = ["| Rate | corner | u_R (mV) | V below vref2 (mV) | trip below baseline: least..greatest (mV) "
             "| smallest charge caught (fC) |", "|---|---|---|---|---|---|"]
    for label, r in RATES:
        need = {}
        for c in corners:
            n = by[c]
            mb, sb = stats(rest[c])[:2]
            mo, so = stats(offset[c])[:2]
            spread = 3.0 * math.hypot(sb, so)
            u = threshold(r, n["sigma_mv"], n["f0_hz"])
            need[c] = (u - mb + mo + spread, u, mb, mo, spread)
        v_set = max(need[c][0] for c in corners)
        for c in corners:
            _, u, mb, mo, spread = need[c]
            d_lo = v_set + mb - mo - spread
            d_hi = v_set + mb - mo + spread
            q = d_hi / LATE_SHARE / by[c]["gain_mv_fc"]
            lines.append(f"| {label} | {c} | {u:.2f} | {v_set:.2f} | {d_lo:.2f}..{d_hi:.2f} | {q:.2f} |")
    return lines


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("noise", nargs="+")
    ap.add_argument("--offset", action="append", default=[])
    ap.add_argument("--rest", action="append", default=[])
    ap.add_argument("--fmax", type=float)
    ap.add_argument("--edge", type=float, default=100.0)
    args = ap.parse_args(argv[1:])
    try:
        noises = [read_noise(f, args.fmax) for f in args.noise]
        names = [n["corner"] for n in noises]
        if len(set(names)) != len(names):
            raise InputError(f"a corner twice among {names}")
        out = noise_tables(noises)
        out += [""] + scan_lines(noises, args.edge)
        offset = hyst = rest = None
        if args.offset:
            offset = merged(args.offset, "disc_offset_mv")
            hyst = merged(args.offset, "disc_hyst_mv")
            out += [""] + spread_table("disc_offset_mv", offset)
            out += [""] + spread_table("disc_hyst_mv", hyst)
        if args.rest:
            rest = merged(args.rest, "shp_minus_vref2_mv")
            out += [""] + spread_table("shp_minus_vref2_mv", rest)
        if offset and rest:
            out += [""] + range_lines(noises, offset, rest)
    except (InputError, ValueError) as exc:
        sys.stderr.write(f"threshold: {exc}\n")
        return 1
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
