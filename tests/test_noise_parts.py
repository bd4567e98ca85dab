"""Short tests of the noise bench's parts by block and zero-crossing rate (benches/noise_parts.py)."""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import noise_parts as npt  # noqa: E402

VPE = 2.0e-6  # V a electron


def parts_text(devs, total=None):
    """noise2's `print all` for devices {name: V rms}, each with two parts that must be left out."""
    if total is None:
        total = math.sqrt(sum(v * v for v in devs.values()))
    lines = ["inoise_total = 1.0e-02", f"onoise_total = {total:.9e}"]
    for name, v in devs.items():
        lines.append(f"{name} = {v:.9e}")
        sep = "." if name.startswith("onoise_total.m.") else "_"
        part = "id" if sep == "." else "thermal"
        lines.append(f"{name}{sep}{part} = {0.9 * v:.9e}")
        lines.append(f"{name}{sep}1overf = {0.4 * v:.9e}")
    return "\n".join(lines) + "\n"


DEVS = {
    "onoise_total.m.xdut.xcsa.xin.msky130_fd_pr__pfet_01v8": 600e-6,
    "onoise_total_r.xdut.xshp.xr1.rbody": 300e-6,
    "onoise_total.m.xdut.xshp.xa1.xm1.msky130_fd_pr__nfet_01v8_lvt": 400e-6,
    "onoise_total.m.xdut.xshp.xa2.xm1.msky130_fd_pr__nfet_01v8_lvt": 100e-6,
    "onoise_total_r.xdut.xshp.xrin2.rbody": 200e-6,
    "onoise_total_d.xdet.ddet": 160e-6,
    "onoise_total_rvth": 2e-6,
}


def test_blocks_add_in_quadrature_and_divide_by_the_signal():
    parts, ratio = npt.enc_parts(npt.parse_parts(parts_text(DEVS)), VPE)
    assert ratio == pytest.approx(1.0, abs=1e-6)
    assert parts["csa"] == pytest.approx(300.0, rel=1e-6)
    # INT1: its OTA and R1, 400 and 300 uV: 500 uV
    assert parts["int1"] == pytest.approx(250.0, rel=1e-6)
    # the rest of the shaper: 100 and 200 uV
    assert parts["rc_int2"] == pytest.approx(math.sqrt(1e-8 + 4e-8) / VPE, rel=1e-6)
    assert parts["det"] == pytest.approx(80.0, rel=1e-6)
    assert parts["bench"] == pytest.approx(1.0, rel=1e-6)
    assert parts["bias"] == 0.0


def test_device_paths():
    assert npt.device_path("onoise_total.m.xdut.xa.xm1.msky130_fd_pr__nfet_01v8") == "xdut.xa.xm1"
    assert npt.device_path("onoise_total_r.xdut.xa.xr1.rbody") == "xdut.xa.xr1"
    assert npt.device_path("onoise_total_d.xdet.ddet") == "xdet"
    assert npt.device_path("onoise_total_rhold") == ""


def test_parts_that_do_not_add_up_are_seen():
    _, ratio = npt.enc_parts(npt.parse_parts(parts_text(DEVS, total=2e-3)), VPE)
    assert abs(ratio - 1) > 0.01


def test_garbled_or_doubled_lines_fail():
    text = parts_text(DEVS)
    with pytest.raises(npt.PartsError):
        npt.parse_parts(text.replace("onoise_total_d.xdet.ddet = ", "onoise_total_d.xdet.ddet = x"))
    with pytest.raises(npt.PartsError):
        npt.parse_parts(text + "onoise_total_rvth = 1e-6\n")
    with pytest.raises(npt.PartsError):
        npt.parse_parts("inoise_total = 1\n")
    with pytest.raises(npt.PartsError):
        npt.parse_vpe("enc_e = 3\n")
    with pytest.raises(npt.PartsError):
        npt.parse_vpe("noise_vpe = 1e-6\nnoise_vpe = 2e-6\n")
    with pytest.raises(npt.PartsError):
        npt.parse_vpe("noise_vpe = -1e-6\n")


def spectrum(freq, s):
    return "frequency onoise_spectrum\n" + "".join(f" {f:.9e} {v:.9e}\n" for f, v in zip(freq, s))


def test_rice_rate_of_a_band_limited_white_spectrum():
    # flat S from 0 to B: f0 = B / sqrt(3)
    freq = [k * 1e4 for k in range(0, 1001)]
    f0 = npt.rice_rate(*npt.parse_spectrum(spectrum(freq, [3e-8] * len(freq))))
    assert f0 == pytest.approx(1e7 / math.sqrt(3), rel=1e-3)


def test_rice_rate_moves_with_the_band_not_the_level():
    freq = [k * 1e4 for k in range(0, 1001)]
    lo = [1e-8 if f <= 5e6 else 0.0 for f in freq]
    hi = [5e-8 if f <= 5e6 else 0.0 for f in freq]
    a = npt.rice_rate(*npt.parse_spectrum(spectrum(freq, lo)))
    b = npt.rice_rate(*npt.parse_spectrum(spectrum(freq, hi)))
    assert a == pytest.approx(b, rel=1e-9)
    assert a == pytest.approx(5e6 / math.sqrt(3), rel=2e-3)


def test_garbled_spectrum_fails():
    with pytest.raises(npt.PartsError):
        npt.parse_spectrum(spectrum([1, 2], [1e-8, 1e-8]))
    with pytest.raises(npt.PartsError):
        npt.parse_spectrum(spectrum([1, 3, 2], [1e-8] * 3))
    with pytest.raises(npt.PartsError):
        npt.parse_spectrum("frequency s\n 1 2\n 2 x\n 3 1\n")


def test_missing_files_fail(tmp_path):
    assert npt.main(["noise_parts.py", str(tmp_path)]) == 1
