"""The model's equations and readers (model/enc.py, model/blocks.py, model/bench.py): known answers,
and garbled or missing inputs that must fail."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import bench  # noqa: E402
import blocks  # noqa: E402
import enc  # noqa: E402

F = np.logspace(0, 9, 361)          # the block simulations' grid: 40 points a decade, 1 Hz..1 GHz


def test_time_response_known_pulse():
    # H = 1/(1 + s tau)^3: h(t) = t^2 exp(-t/tau) / (2 tau^3), peak 2 e^-2 / tau at t = 2 tau
    tau = 0.4e-6
    h = 1.0 / (1 + 2j * math.pi * F * tau) ** 3
    t, v = enc.time_response(F, h, t_end=20e-6)
    peak, t_pk, tail = enc.pulse_figures(t, v)
    assert peak == pytest.approx(2 * math.exp(-2) / tau, rel=0.01)
    assert t_pk == pytest.approx(2 * tau, rel=0.02)
    assert tail < 1e-3


def test_time_response_bipolar_tail():
    # H = s tau/(1 + s tau)^3: h = (t/tau^3) e^{-t/tau} (1 - t/(2 tau)), a negative lobe after
    tau = 0.4e-6
    s = 2j * math.pi * F
    t, v = enc.time_response(F, s * tau / (1 + s * tau) ** 3, t_end=20e-6)
    peak, t_pk, tail = enc.pulse_figures(t, v)
    x = np.linspace(0, 50, 200001)
    ha = x * np.exp(-x) * (1 - x / 2)
    want_tail = -ha.min() / ha.max()
    assert peak == pytest.approx(ha.max() / tau, rel=0.02)
    assert t_pk == pytest.approx(x[np.argmax(ha)] * tau, rel=0.03)
    assert tail == pytest.approx(want_tail, rel=0.03)
    # the sign of the response must not matter to the tail
    t2, v2 = enc.time_response(F, -s * tau / (1 + s * tau) ** 3, t_end=20e-6)
    assert enc.pulse_figures(t2, v2)[2] == pytest.approx(tail, rel=1e-6)


def test_time_response_refuses_garbage():
    with pytest.raises(enc.ModelError):
        enc.time_response(F[::-1], np.ones(len(F)))
    with pytest.raises(enc.ModelError):
        enc.time_response(F, np.ones(len(F) - 1))
    with pytest.raises(enc.ModelError):
        enc.pulse_figures([0, 1, 2], [0, float("nan"), 0])


def test_band_integral_white_and_coverage():
    assert enc.band_integral(F, np.ones(len(F))) == pytest.approx(100e6 - 100, rel=1e-6)
    assert enc.band_integral(F, 2 * np.ones(len(F))) == pytest.approx(2 * (100e6 - 100), rel=1e-6)
    with pytest.raises(enc.ModelError):
        enc.band_integral(F[F > 1e3], np.ones((F > 1e3).sum()))


def test_fit_white_flicker():
    ew2, kf = 1e-17, 1e-13
    en2 = ew2 + kf / F
    a, b, slope = enc.fit_white_flicker(F, en2)
    assert a == pytest.approx(ew2, rel=0.02)
    assert b == pytest.approx(kf, rel=0.05)
    assert slope == pytest.approx(1.0, abs=0.02)
    with pytest.raises(enc.ModelError):
        enc.fit_white_flicker(F[:3], en2[:3])


def test_parallel_density():
    q = enc.Q_E
    # far from equilibrium (V_SD >> U_T) each current gives 2qI; near it the reverse current adds
    assert enc.parallel_density(1e-9, 1e-9, 1.0, 27) == pytest.approx(4 * q * 1e-9, rel=1e-6)
    ut = enc.thermal_voltage(27)
    assert enc.parallel_density(0, 1e-9, 2 * ut, 27) == pytest.approx(
        2 * q * 1e-9 / math.tanh(1.0), rel=1e-9)
    assert enc.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-3)


def test_pz_mismatch_sign():
    assert enc.pz_mismatch(1e-9, 0.2e-12, 12e-9, 2.4e-12) == pytest.approx(0.0, abs=1e-12)
    assert enc.pz_mismatch(1e-9, 0.2e-12, 11e-9, 2.4e-12) == pytest.approx(-1 / 12, rel=1e-9)
    assert enc.pz_mismatch(1e-9, 0.2e-12, 12e-9, 2.2e-12) == pytest.approx(2.4 / 2.2 - 1, rel=1e-9)


def test_z_csa_finite_gain():
    w = 2 * math.pi * 1e5
    cf, ct = 0.2e-12, 12e-12
    yf, yt = 1j * w * cf, 1j * w * ct
    assert enc.z_csa(yf, yt, 1e12) == pytest.approx(-1 / yf, rel=1e-9)
    z = enc.z_csa(yf, yt, 1000.0)
    assert abs(z) * w * cf == pytest.approx(1 / enc.finite_gain_factor(ct, 1000.0, cf), rel=1e-9)
    assert enc.finite_gain_factor(ct, 1000.0, cf) == pytest.approx(1.06, rel=1e-9)


def test_error_pct():
    assert bench.error_pct(460.0, 400.0) == pytest.approx(15.0)
    assert bench.error_pct(340.0, 400.0) == pytest.approx(15.0)
    assert bench.error_pct(400.0, 460.0) == pytest.approx(60 / 460 * 100)
    for m, t in ((400.0, 0.0), (float("nan"), 400.0), (-1.0, 400.0)):
        with pytest.raises(enc.ModelError):
            bench.error_pct(m, t)


def test_parse_echo():
    assert bench.parse_echo("x\nenc_e = 440.5\n", "enc_e") == 440.5
    for text in ("", "enc_e = 1\nenc_e = 2\n", "enc_e = abc\n", "enc_e = -3\n"):
        with pytest.raises(enc.ModelError):
            bench.parse_echo(text, "enc_e")


def write(tmp_path, name, text):
    p = tmp_path / name
    p.write_text(text)
    return str(p)


def test_complex_columns(tmp_path):
    rows = "\n".join(f"{f:g} {f:g} 1 0 2" for f in (1, 10, 100, 1000, 10000))
    p = write(tmp_path, "ac.txt", "frequency a a b b\n" + rows + "\n")
    f, cols = blocks.complex_columns(p, ["a", "b"])
    assert list(f) == [1, 10, 100, 1000, 10000]
    assert cols["a"][2] == pytest.approx(100 + 1j)
    assert cols["b"][0] == pytest.approx(0 + 2j)
    with pytest.raises(enc.ModelError):
        blocks.complex_columns(p, ["b", "a"])              # swapped columns
    bad = write(tmp_path, "bad.txt", "frequency a a\n1 x 2\n10 1 2\n100 1 2\n1000 1 2\n1e4 1 2\n")
    with pytest.raises(enc.ModelError):
        blocks.complex_columns(bad, ["a"])
    with pytest.raises(enc.ModelError):
        blocks.complex_columns(str(tmp_path / "missing.txt"), ["a"])


def test_device_of_and_groups():
    assert blocks.device_of("onoise.m.xcsa.x5.msky130_fd_pr__pfet_01v8") == [
        "xcsa", "x5", "msky130_fd_pr__pfet_01v8"]
    assert blocks.device_of("onoise.m.xcsa.x5.msky130_fd_pr__pfet_01v8.id") is None
    assert blocks.device_of("onoise_r.xcsa.x202.x0.rbody") == ["xcsa", "x202", "x0", "rbody"]
    assert blocks.device_of("onoise_r.xcsa.x202.x0.rbody_thermal") is None
    assert blocks.device_of("onoise_spectrum") is None
    cols = {"onoise.m.xa.m1.mp": np.array([1.0, 2.0]), "onoise.m.xa.m1.mp.id": np.array([9.0, 9.0]),
            "onoise_r.xb.r1.rbody": np.array([3.0, 4.0])}
    s, n = blocks.group_density(cols, lambda p: True)
    assert n == 2 and list(s) == [10.0, 20.0]
    with pytest.raises(enc.ModelError):
        blocks.group_density(cols, lambda p: p[0] == "xz")


def test_read_op(tmp_path):
    p = write(tmp_path, "op.txt", "vsd = 5.2e-02\nidet = -1.0e-09\n")
    assert blocks.read_op(p) == {"vsd": 0.052, "idet": -1e-9}
    with pytest.raises(enc.ModelError):
        blocks.read_op(write(tmp_path, "op2.txt", "vsd = 5.2e-02x\n"))
    with pytest.raises(enc.ModelError):
        blocks.read_op(write(tmp_path, "op3.txt", "vsd = nan\n"))


CSA = """.subckt rasqfe_csa in csa_out pz vgf nbf vbpf vcp vcnf vdd vss
X5 vdd in f vdd sky130_fd_pr__pfet_01v8 w=12.4 l=0.35
X6 f in vdd vdd sky130_fd_pr__pfet_01v8 w=12.4 l=0.35
X7 f nbf sms vss sky130_fd_pr__nfet_01v8 w=21 l=8
X8 sms vss vss sky130_fd_pr__res_high_po w=0.35 l=4
X9 hz vcnf f vss sky130_fd_pr__nfet_01v8 w=10 l=2
X2 pz vgf csa_out pz sky130_fd_pr__pfet_01v8_lvt w=5 l=4
X3 csa_out vgf in in sky130_fd_pr__pfet_01v8_lvt w=5 l=4
.ends
"""


def test_csa_devices_and_break():
    roles, fnet = blocks.csa_devices(CSA)
    assert fnet == "f"
    assert roles["input"] == ["X5", "X6"]
    assert roles["sink_mos"] == ["X7"] and roles["sink_res"] == ["X8"]
    assert sorted(roles["reset"]) == ["X2", "X3"]
    text = blocks.break_gate(CSA, roles["input"])
    assert "X5 vdd in__g f vdd" in text and "X6 f in__g vdd vdd" in text
    assert ".subckt rasqfe_csa in csa_out pz vgf nbf vbpf vcp vcnf vdd vss gac" in text
    assert "lbrk in in__g" in text and "X3 csa_out vgf in in" in text
    with pytest.raises(enc.ModelError):
        blocks.csa_devices(CSA.replace(" in f vdd", " nx f vdd").replace("f in vdd", "f nx vdd"))


def test_bench_without_signoff_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    proc = subprocess.run([sys.executable, os.path.join(ROOT, "model", "bench.py")], env=env,
                          capture_output=True, text=True)
    assert proc.returncode != 0
    assert "enc_error_pct" not in proc.stdout


def test_sweep_helpers():
    import sweep
    text = ("noise tt c_det=2p: vb=1.2, enc_e=290.5, x=1\n"
            "noise ss_cold c_det=20p: enc_e=650, enc_part_csa_e=3\n"
            "row enc, met\n")
    assert sweep.noise_at(text) == {("tt", "2p"): 290.5, ("ss_cold", "20p"): 650.0}
    f = np.array([1e3, 1e5])
    p = {"y_tot": 2j * math.pi * f * 12e-12}
    q = sweep.with_cdet(p, f, 2e-12)
    assert q["y_tot"][1].imag / (2 * math.pi * 1e5) == pytest.approx(4e-12)
    assert p["y_tot"][1].imag / (2 * math.pi * 1e5) == pytest.approx(12e-12)   # not changed
    with pytest.raises(enc.ModelError):
        sweep.figure("a = 1\na = 2\n", "a")


def test_held_amplitudes_and_fit():
    x = np.linspace(0.6, 1.3, 141)
    # a peak detector with gain 0.99 and no offset: amplitudes are 0.99 gain Q, residual 0
    amp = enc.held_amplitudes([1, 10, 40], 10.0, 1.2, x, 0.99 * x)
    assert list(np.round(amp, 6)) == [9.9, 99.0, 396.0]
    g, o, inl = enc.fit_line([1, 10, 40], amp)
    assert g == pytest.approx(9.9) and inl == pytest.approx(0, abs=1e-9)
    # a bend: the residual shows it
    amp2 = enc.held_amplitudes(Q := [1, 10, 20, 40], 10.0, 1.2, x, x - 0.5 * (1.2 - x) ** 2)
    assert enc.fit_line(Q, amp2)[2] > 1.0
    with pytest.raises(enc.ModelError):
        enc.held_amplitudes([1, 100], 10.0, 1.2, x, x)        # beyond the sweep
    with pytest.raises(enc.ModelError):
        enc.fit_line([1, 2, 3], [-1, -2, -3])


def synthetic_params():
    s = 2j * math.pi * F
    tau = 0.42e-6
    y_f = s * 0.2e-12 + 5e-9
    n = len(F)
    p = {"y_f": y_f, "y_tot": s * 12e-12, "a": np.full(n, 4000.0 + 0j), "y_pz": 12 * y_f,
         "z_sh": 1e6 * s * tau / (1 + s * tau) ** 3}
    white = np.full(n, 1e-17)
    p.update({"en2_input": white + 1e-13 / F, "en2_sink": 0.5 * white, "en2_rest": 0.2 * white,
              "en2_csab": 0.3 * white + 5e-14 / F, "en2_bias": 0.05 * white,
              "in2_det": np.full(n, 3.2e-28), "in2": np.full(n, 7e-28), "ipz2": np.full(n, 1e-27),
              "ssh_int1": np.full(n, 1e-16), "ssh_rc_int2": np.full(n, 2e-16),
              "ssh_pkd": np.full(n, 1e-18), "ssh_disc": np.full(n, 2e-18)})
    p["en2"] = sum(p[k] for k in ("en2_input", "en2_sink", "en2_rest", "en2_csab", "en2_bias"))
    p["s_sh"] = sum(p[k] for k in ("ssh_int1", "ssh_rc_int2", "ssh_pkd", "ssh_disc"))
    return p


def test_model_parts_add_up():
    p = synthetic_params()
    whole = enc.enc_parts(F, p)
    parts = enc.model_parts(F, p)
    assert parts["enc"] == pytest.approx(whole["enc_e"], rel=1e-6)
    assert parts["csa_input_flicker"] > 0 and parts["csa_input_white"] > 0
    # doubling one part's density raises that part by sqrt(2) and no other
    q = dict(p)
    q["ssh_int1"] = 2 * p["ssh_int1"]
    parts2 = enc.model_parts(F, q)
    assert parts2["int1"] == pytest.approx(math.sqrt(2) * parts["int1"], rel=1e-9)
    assert parts2["rc_int2"] == pytest.approx(parts["rc_int2"], rel=1e-12)
    # the series parts scale with the total capacitance on the input
    r = dict(p)
    r["y_tot"] = 2 * p["y_tot"]
    assert enc.model_parts(F, r)["csa_sink"] == pytest.approx(2 * parts["csa_sink"], rel=0.01)
