"""Short tests of the noise-frame rate against threshold and the trip point's spread
(tools/threshold.py)."""
import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
TOOL = os.path.join(HERE, "..", "tools", "threshold.py")
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import threshold as th  # noqa: E402

Q_E = 1.602176634e-19
# shp's peak per electron for a gain of exactly 10 mV/fC
VPE_10 = 10e-3 * Q_E / 1e-15


def noise_folder(root, corner, sigma_mv, f0_hz, vpe=VPE_10, run_extra="", post_extra=""):
    d = root / corner
    d.mkdir()
    (d / "run.log").write_text(f"Doing analysis\nnoise_vpe = {vpe:.9e}\nenc_e = 440.3\n"
                               f"noise_shp_mv_rms = {sigma_mv}\n{run_extra}")
    (d / "post.log").write_text(f"enc_part_csa_e = 352.3\nshp_zero_cross_hz = {f0_hz}\n{post_extra}")
    return str(d)


def sample_folder(root, name, corner, figure, values, extra=""):
    d = root / name
    d.mkdir()
    for k, v in enumerate(values, 1):
        s = d / f"{corner}_sample_{k}"
        s.mkdir()
        (s / "run.log").write_text(f"{figure} = {v}\nother = 1\n{extra}")
    return str(d)


def run(*args):
    return subprocess.run([sys.executable, TOOL, *args], capture_output=True, text=True)


def test_rice_known_answer():
    # sigma 1 mV, f0 1 MHz: at 3 mV below the baseline 1e6 exp(-4.5) frames a second. f0 taken as
    # both directions (x 2), or exp(-u^2 / sigma^2), or sigma read as a variance, all miss this
    assert th.rate(3.0, 1.0, 1e6) == pytest.approx(11108.996538, rel=1e-6)
    assert th.rate(0.0, 1.0, 1e6) == pytest.approx(1e6)
    assert th.threshold(1.0, 1.0, 1e6) == pytest.approx(math.sqrt(2 * math.log(1e6)), rel=1e-9)
    assert th.threshold(1.0, 1.0, 1e6) == pytest.approx(5.256521769, rel=1e-6)
    # twice the noise: twice the threshold for the same rate
    assert th.threshold(1.0, 2.0, 1e6) == pytest.approx(2 * 5.256521769, rel=1e-6)
    with pytest.raises(ValueError):
        th.threshold(2e6, 1.0, 1e6)


def test_reads_the_noise_run(tmp_path):
    n = th.read_noise(noise_folder(tmp_path, "tt", 0.5, 2e6))
    assert n["corner"] == "tt"
    assert n["sigma_mv"] == 0.5
    assert n["f0_hz"] == 2e6
    assert n["gain_mv_fc"] == pytest.approx(10.0, rel=1e-9)


def test_table_end_to_end(tmp_path):
    a = noise_folder(tmp_path, "tt", 1.0, 1e6)
    b = noise_folder(tmp_path, "ff_hot", 2.0, 1e6, vpe=2 * VPE_10)
    r = run(a, b)
    assert r.returncode == 0, r.stderr
    # 3 mV: 11109 /s at tt (0.300 fC at 10 mV/fC); at ff_hot sigma 2 mV: 1e6 exp(-1.125)
    assert "| 3.0 | 0.300; 1.11e+04 | 0.150; 3.25e+05 |" in r.stdout
    # 1 /s: 5.257 mV at tt; twice at ff_hot, where the gain is twice: the same charge
    assert "| 1 /s | 5.257; 0.526 | 10.513; 0.526 |" in r.stdout


def test_spectrum_cut(tmp_path):
    d = noise_folder(tmp_path, "tt", 1.0, 1e6)
    # flat 1 uV/sqrt(Hz) from 0 to 3 MHz: 1.732 mV rms, f0 = 3 MHz / sqrt(3) = 1.732 MHz; cut at 1 MHz
    # (the points up to it): 1 mV rms, f0 = 0.577 MHz
    rows = [f"{f:.6e} 1.0e-06" for f in [k * 1e5 for k in range(31)]]
    with open(os.path.join(d, "noise_spectrum.txt"), "w") as fh:
        fh.write(" frequency onoise_spectrum\n" + "\n".join(rows) + "\n")
    n = th.read_noise(d, fmax=1e6)
    assert n["sigma_cut_mv"] == pytest.approx(1.0, rel=1e-6)
    assert n["f0_cut_hz"] == pytest.approx(1e6 / math.sqrt(3), rel=5e-3)
    n = th.read_noise(d, fmax=1e9)
    assert n["sigma_cut_mv"] == pytest.approx(math.sqrt(3), rel=1e-6)


@pytest.mark.parametrize("run_extra,post_extra", [
    ("noise_shp_mv_rms = 0.7\n", ""),          # doubled
    ("", "shp_zero_cross_hz = 3e6\n"),         # doubled
])
def test_doubled_figure_fails(tmp_path, run_extra, post_extra):
    r = run(noise_folder(tmp_path, "tt", 0.7, 3e6, run_extra=run_extra, post_extra=post_extra))
    assert r.returncode != 0
    assert r.stdout == ""


def test_garbled_or_missing_fails(tmp_path):
    r = run(noise_folder(tmp_path, "tt", "0.7x", 3e6))
    assert r.returncode != 0 and r.stdout == ""
    d = noise_folder(tmp_path, "ss_cold", 0.7, 3e6)
    os.remove(os.path.join(d, "post.log"))
    r = run(d)
    assert r.returncode != 0 and r.stdout == ""
    r = run(str(tmp_path / "nowhere"))
    assert r.returncode != 0 and r.stdout == ""
    r = run(noise_folder(tmp_path, "ff_hot", -0.7, 3e6))
    assert r.returncode != 0 and r.stdout == ""


def test_same_corner_twice_fails(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    r = run(noise_folder(tmp_path / "a", "tt", 0.7, 3e6), noise_folder(tmp_path / "b", "tt", 0.7, 3e6))
    assert r.returncode != 0 and r.stdout == ""


def test_samples_and_their_spread(tmp_path):
    f = sample_folder(tmp_path, "off", "tt", "disc_offset_mv", [-1.0, 1.0, 3.0])
    s = th.samples(f, "disc_offset_mv")
    assert s == {"tt": [-1.0, 1.0, 3.0]}
    m, sd, lo, hi = th.stats(s["tt"])
    assert (m, sd, lo, hi) == (1.0, 2.0, -1.0, 3.0)
    with pytest.raises(th.InputError):
        th.samples(f, "disc_hyst_mv")
    with pytest.raises(th.InputError):
        th.samples(str(tmp_path / "empty"), "disc_offset_mv")


def test_range_known_answer(tmp_path):
    noise = noise_folder(tmp_path, "tt", 1.0, 1e6)
    # offset mean -1, sigma 2; shp - vref2 mean -4, sigma 2: 3 sigma together 3 hypot(2, 2) = 8.485
    off = sample_folder(tmp_path, "off", "tt", "disc_offset_mv", [-3.0, -1.0, 1.0],
                        extra="disc_hyst_mv = 0.03\n")
    rest = sample_folder(tmp_path, "rest", "tt", "shp_minus_vref2_mv", [-6.0, -4.0, -2.0])
    r = run(noise, "--offset", off, "--rest", rest)
    assert r.returncode == 0, r.stderr
    spread = 3 * math.hypot(2.0, 2.0)
    u = 5.256521769
    v = u + 4.0 - 1.0 + spread            # V below vref2: u_R - mean(b) + mean(o) + 3 sigma
    d_lo, d_hi = v - 4.0 + 1.0 - spread, v - 4.0 + 1.0 + spread
    q = d_hi / 0.94 / 10.0
    line = f"| 1 /s | tt | {u:.2f} | {v:.2f} | {d_lo:.2f}..{d_hi:.2f} | {q:.2f} |"
    assert line in r.stdout


def test_scan_margin(tmp_path):
    # sigma 1 mV, f0 1 MHz: the edge at 100 /s lies at sqrt(2 ln 1e4) = 4.292 mV, 1 /s at 5.257 mV
    r = run(noise_folder(tmp_path, "tt", 1.0, 1e6), "--edge", "100")
    assert r.returncode == 0, r.stderr
    m1 = 5.256521769 - math.sqrt(2 * math.log(1e4))
    m2 = math.sqrt(2 * math.log(1e6 * 3600)) - math.sqrt(2 * math.log(1e4))
    assert f"| tt | 4.292 | {m1:.3f} | {m2:.3f} |" in r.stdout


def test_scan_setting_takes_the_largest_margin(tmp_path):
    # two corners: sigma 1 and 2 mV, f0 1 MHz, 10 and 20 mV/fC; the margin for 1 /s is twice at the
    # second, and applied at both
    a = noise_folder(tmp_path, "tt", 1.0, 1e6)
    b = noise_folder(tmp_path, "ff_hot", 2.0, 1e6, vpe=2 * VPE_10)
    r = run(a, b)
    assert r.returncode == 0, r.stderr
    ue = math.sqrt(2 * math.log(1e4))
    m = 2 * (5.256521769 - ue)
    d = ue + m
    rt = 1e6 * math.exp(-d * d / 2)
    line = (f"| 1 /s | {m:.3f} | tt | {d:.3f} | {th.fmt_rate(rt)} | {d / 10:.3f}; "
            f"{d / 0.94 / 10:.3f}; {(d + 3) / 10:.3f} |")
    assert line in r.stdout
    assert f"| 1 /s | {m:.3f} | ff_hot | {2 * 5.256521769:.3f} | 1 |" in r.stdout
