"""Short tests of the input device's sizing (design/sizing.py): the noise fit, the band, the
spectrum reader, the objective's measured parts, and the kit device's trend over the sweep."""
import math
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "design"))
import sizing  # noqa: E402

F = np.logspace(0, 8, 41)  # 1 Hz to 100 MHz, 5 points a decade


# ------------------------------------------------------------------ the fit, on known spectra
def test_white_and_flicker_of_a_known_spectrum():
    sw, k, af, err = sizing.fit_white_flicker(F, 2e-16 + 3e-10 / F)
    assert sw == pytest.approx(2e-16, rel=1e-3)
    assert k == pytest.approx(3e-10, rel=1e-3)
    assert af == pytest.approx(1.0, abs=0.003)
    assert err < 1e-3


def test_a_steeper_flicker_and_a_doubled_white_are_seen():
    sw, k, af, _ = sizing.fit_white_flicker(F, 4e-16 + 3e-10 / F**1.2)
    assert sw == pytest.approx(4e-16, rel=1e-2)
    assert af == pytest.approx(1.2, abs=0.005)
    assert k == pytest.approx(3e-10, rel=2e-2)


@pytest.mark.parametrize("f, s, why", [
    (F, 2e-16 + 0 * F, "white only: no 1/f part in the band"),
    (F, 3e-10 / F, "1/f only: the white level is never reached"),
    (F[:5], 2e-16 + 3e-10 / F[:5], "too few points"),
    (F[::-1], (2e-16 + 3e-10 / F)[::-1], "frequencies descending"),
    (F, np.where(F > 1e4, np.nan, 2e-16 + 3e-10 / F), "a NaN"),
    (F, -(2e-16 + 3e-10 / F), "negative spectrum"),
    (F, (2e-16 + 3e-10 / F)[:-1], "lengths differ"),
])
def test_garbled_or_unfit_spectra_fail(f, s, why):
    with pytest.raises(sizing.FitError):
        sizing.fit_white_flicker(f, s)


def test_the_band_stops_where_the_gain_rises_and_below_a_tenth_of_ft():
    gain = 1e-3 * np.sqrt(1 + (F / 1e6) ** 2)        # transfer rises above 1 MHz
    band = sizing.flat_band(F, gain, f_t=1e9)
    assert F[band][-1] < 3e5 and F[band][-1] > 1e5      # 2 % rise at 0.2 MHz
    band = sizing.flat_band(F, 1e-3 * np.ones_like(F), f_t=1e5)
    assert F[band][-1] == pytest.approx(1e4, rel=1e-6)  # a tenth of f_T


def test_spectrum_reader(tmp_path):
    good = tmp_path / "nz0.txt"
    good.write_text("".join(f" {f:.8e} {1e-12:.8e} {1e-9:.8e}\n" for f in F))
    f, sid, svg = sizing.read_spectrum(str(good))
    assert len(f) == len(F) and sid[0] == pytest.approx(1e-12) and svg[-1] == pytest.approx(1e-9)
    with pytest.raises(sizing.FitError):
        sizing.read_spectrum(str(tmp_path / "missing.txt"))
    bad = tmp_path / "bad.txt"
    bad.write_text(good.read_text().replace("1.00000000e-09", "garbled", 1))
    with pytest.raises(sizing.FitError):
        sizing.read_spectrum(str(bad))
    short = tmp_path / "short.txt"
    short.write_text(" 1 2 3\n")
    with pytest.raises(sizing.FitError):
        sizing.read_spectrum(str(short))


# ------------------------------------------------------------------ the objective's parts
def flat_device():
    """A made-up device sweep: gm/ID 20, Cgg 1 fF/um, white 1e-14 V^2 um/Hz, K_f 3e-10 V^2 um."""
    jd = np.logspace(-9, -5, 9)
    return {"l": 0.35, "vsg": np.linspace(0.6, 1.0, 9), "id_per_w": jd, "gm_per_w": 20 * jd,
            "gm_id": 20 + 0 * jd, "cgg_per_w": 1e-15 + 0 * jd, "sw_times_w": 1e-14 / (jd / 1e-7),
            "kf1k_times_w": 3e-10 + 0 * jd, "af": 1 + 0 * jd}


MEAS = {"enc": 0.0, "csa_input_white": 0.0, "csa_input_flicker": 0.0, "csa_sink": 200.0,
        "csa_rest": 120.0, "csa_bias": 150.0, "int1": 160.0, "rc_int2": 180.0, "bias": 60.0,
        "pkd": 20.0, "disc": 24.0, "det": 84.0, "bench": 2.0}


def test_at_the_drawn_point_the_measured_parts_come_back():
    dev = flat_device()
    ref = sizing.reference([dev])
    p = sizing.enc_parts(dev, sizing.DRAWN_W, sizing.DRAWN_I, sizing.shaper_integrals(sizing.TAU),
                         MEAS, ref)
    assert p["sink"] == pytest.approx(200.0, rel=1e-9)
    assert p["fixed"] == pytest.approx(math.sqrt(sum(MEAS[k] ** 2 for k in sizing.FIXED_PARTS)),
                                       rel=1e-9)


def test_the_sink_part_falls_as_the_root_of_the_current_at_constant_gm_over_id():
    dev = flat_device()
    ref = sizing.reference([dev])
    ints = sizing.shaper_integrals(sizing.TAU)
    p1 = sizing.enc_parts(dev, sizing.DRAWN_W, sizing.DRAWN_I, ints, MEAS, ref)
    p4 = sizing.enc_parts(dev, sizing.DRAWN_W, 4 * sizing.DRAWN_I, ints, MEAS, ref)
    assert p4["sink"] / p1["sink"] == pytest.approx(0.5, rel=1e-3)
    # white: e_n^2 = S_w(jd)/W falls as 1/I here (S_w W ~ 1/jd), so its ENC halves at 4 I
    assert p4["white"] / p1["white"] == pytest.approx(0.5, rel=1e-3)


def test_committed_parts_table_reads_and_adds_up():
    meas, header = sizing.measured_parts()
    total = math.sqrt(sum(v * v for k, v in meas.items() if k != "enc"))
    assert total == pytest.approx(meas["enc"], rel=0.01)
    assert any("corner tt" in h for h in header)


# ------------------------------------------------------------------ the kit device over the sweep
FLICKER_STEP = 2.0  # the 1/f coefficient moves by less than this between neighbouring points


@pytest.fixture(scope="module")
def sweeps(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found")
    return [sizing.sweep_device(l_um, str(tmp_path_factory.mktemp(f"l{l_um}")))
            for l_um in (0.35, 1.0)]


def test_white_noise_falls_as_the_current_density_rises(sweeps):
    for d in sweeps:
        order = np.argsort(d["id_per_w"])
        sw = d["sw_times_w"][order]
        assert np.all(np.diff(sw) < 0), f"L = {d['l']}: e_n^2 W {sw}"
        # and it falls by about as much as the current density rises in weak inversion
        assert sw[0] / sw[-1] > 100


def test_white_noise_is_4kT_gamma_over_gm(sweeps):
    for d in sweeps:
        gamma = d["sw_times_w"] * d["gm_per_w"] / (4 * 1.380649e-23 * 300.15)
        assert np.all((gamma > 0.2) & (gamma < 1.5)), f"L = {d['l']}: gamma {gamma}"


def test_flicker_does_not_jump_between_neighbours(sweeps):
    for d in sweeps:
        kf = d["kf1k_times_w"][np.argsort(d["id_per_w"])]
        steps = kf[1:] / kf[:-1]
        assert np.all((steps < FLICKER_STEP) & (steps > 1 / FLICKER_STEP)), f"L = {d['l']}: {kf}"


def test_rule_1_when_the_target_is_met_and_rule_2_when_it_is_not():
    dev = flat_device()
    ref = sizing.reference([dev])
    ints = sizing.shaper_integrals(sizing.TAU)
    quiet = {k: (1.0 if k in sizing.FIXED_PARTS else v) for k, v in MEAS.items()}
    best, _, rule = sizing.optimise([dev], ints, 330.0, quiet, ref)
    assert rule == 1 and best["i"] <= sizing.I_MAX and best["parts"]["total"] <= 330.0
    best, curves, rule = sizing.optimise([dev], ints, 330.0, MEAS, ref)
    assert rule == 2 and best["i"] == sizing.I_MAX
    assert not any(curves.values())        # the fixed parts alone are 337 e here
