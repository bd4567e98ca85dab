"""Short tests of the loop-gain measurement (benches/loop.py)."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import loop  # noqa: E402


def two_pole(f, a0, p1, p2):
    s = 2j * math.pi * np.asarray(f)
    return a0 / ((1 + s / (2 * math.pi * p1)) * (1 + s / (2 * math.pi * p2)))


def exact_pm(a0, p1, p2):
    f = np.logspace(0, 10, 400001)
    t = two_pole(f, a0, p1, p2)
    k = np.argmin(abs(np.abs(t) - 1))
    return 180 + math.degrees(np.angle(t[k])), f[k]


def test_phase_margin_of_a_known_two_pole_loop():
    f = np.logspace(1, 9, 161)
    pm, fc = loop.phase_margin(f, two_pole(f, 833.33, 1e3, 1e6))
    want, fwant = exact_pm(833.33, 1e3, 1e6)
    assert pm == pytest.approx(want, abs=0.5)
    assert fc == pytest.approx(fwant, rel=0.02)
    assert 45 < pm < 60  # a real answer, far from 2x or from the other sign


def test_single_pole_gives_about_ninety_degrees():
    f = np.logspace(0, 9, 181)
    pm, fc = loop.phase_margin(f, two_pole(f, 1000, 1e3, 1e15))
    assert pm == pytest.approx(90.06, abs=0.2)
    assert fc == pytest.approx(1e6, rel=0.02)


def test_the_first_fall_through_unity_is_taken():
    f = np.logspace(1, 9, 321)
    s = 2j * math.pi * f
    w0 = 2 * math.pi * 1e7
    # a crossing near 100 kHz, then a resonance that lifts |T| above 1 again near 10 MHz
    t = two_pole(f, 100, 1e3, 1e12) * (w0**2 / (s**2 + s * w0 / 50 + w0**2))
    pm, fc = loop.phase_margin(f, t)
    assert fc == pytest.approx(1e5, rel=0.05)
    assert pm == pytest.approx(90.6, abs=1.0)


def test_garbled_or_missing_data_fail():
    f = np.logspace(1, 9, 161)
    t = two_pole(f, 1000, 1e3, 1e6)
    bad = t.copy()
    bad[40] = np.nan
    with pytest.raises(loop.LoopError):
        loop.phase_margin(f, bad)
    with pytest.raises(loop.LoopError):
        loop.phase_margin(f[:-1], t)
    with pytest.raises(loop.LoopError):
        loop.phase_margin(f, t * 1e-4)          # never above 1: no crossover
    with pytest.raises(loop.LoopError):
        loop.phase_margin(f, -t)                # positive feedback at low frequency


def test_probe_moves_one_terminal_only():
    text = (".subckt amp a b c\nxm1 c a vss vss nfet w=1\nxm2 c a b b nfet w=1\n.ends amp\n"
            ".subckt other a\nxm1 a a 0 0 nfet\n.ends\n")
    new, x, y = loop.insert_probe(text, "amp", "xm2", 1)
    assert (x, y) == ("a", "a__tian")
    assert "xm2 c a__tian b b nfet w=1" in new
    assert "xm1 c a vss vss nfet w=1" in new
    assert "vtian a__tian a dc 0 ac {tian_v}" in new
    assert new.index("vtian") < new.index(".ends amp")
    assert "xm1 a a 0 0 nfet" in new
    with pytest.raises(loop.LoopError):
        loop.insert_probe(text, "amp", "xm9", 1)
    with pytest.raises(loop.LoopError):
        loop.insert_probe(text, "nosuch", "xm1", 1)


def test_tian_on_a_simulated_loop_of_known_gain(tmp_path):
    text = open(os.path.join(HERE, "cases", "loop_ideal.sp")).read()
    body, x, y = loop.insert_probe(text.replace("\n.end\n", "\n"), "loop", "xin", 0)
    deck = body + (".control\nset wr_singlescale\nset wr_vecnames\n"
                   "ac dec 20 10 100meg\nlet vx = v(x1.fbin)\nlet vy = v(x1.fbin__tian)\n"
                   "let iy = -i(v.x1.vtian)\nwrdata r1.txt vx vy iy\n"
                   "alterparam tian_v=0\nalterparam tian_i=1\nreset\n"
                   "ac dec 20 10 100meg\nlet vx = v(x1.fbin)\nlet vy = v(x1.fbin__tian)\n"
                   "let iy = -i(v.x1.vtian)\nwrdata r2.txt vx vy iy\n.endc\n.end\n")
    (tmp_path / "d.sp").write_text(deck)
    proc = subprocess.run(["ngspice", "-b", "d.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout[-2000:]
    f, vx1, vy1, iy1 = loop.read_run(str(tmp_path / "r1.txt"))
    _, vx2, vy2, iy2 = loop.read_run(str(tmp_path / "r2.txt"))
    t = loop.tian(vx1, vy1, iy1, vx2, vy2, iy2)
    want = two_pole(f, 1000 * 5 / 6, 1e3, 1e6)
    assert np.max(np.abs(t / want - 1)) < 1e-3
    # the voltage injection alone would read 1000 x 10/11: the current run matters here
    assert abs(-vx1[0] / vy1[0]) == pytest.approx(909.1, rel=1e-3)


def test_a_garbled_result_file_fails(tmp_path):
    p = tmp_path / "r.txt"
    p.write_text("frequency vx vx vy vy iy iy\n1 2 3 4 5 6 x\n")
    with pytest.raises(loop.LoopError):
        loop.read_run(str(p))
    with pytest.raises(loop.LoopError):
        loop.read_run(str(tmp_path / "none.txt"))


CASE = os.path.join(HERE, "cases", "loop_extracted.spice")


def test_input_devices_chosen_by_connectivity_on_an_extracted_core():
    text = open(CASE).read()
    # every pfet_01v8 gated by in, fingers and a continued line too; not the lvt reset device
    # (source on in), not a pfet_01v8 with in on its drain, nothing from another subckt
    names = loop.select_devices(text, "rasqfe_csa", *loop.CSA_INPUT)
    assert names == ["X0", "X1", "X5"]
    new, x, y = loop.insert_probe(text, "rasqfe_csa", names, 1)
    assert (x, y) == ("in", "in__tian")
    assert "X0 vdd in__tian f vdd sky130_fd_pr__pfet_01v8" in new
    assert "X1 f in__tian vdd vdd sky130_fd_pr__pfet_01v8" in new
    assert "X5 vdd in__tian f vdd sky130_fd_pr__pfet_01v8" in new
    assert "X2 csa_out vgf in in sky130_fd_pr__pfet_01v8_lvt" in new
    assert "X4 in f vdd vdd sky130_fd_pr__pfet_01v8" in new
    assert "X6 csa_out in sky130_fd_pr__cap_mim_m3_1" in new
    assert "X9 vdd in f vdd" in new
    assert new.count("vtian in__tian in dc 0") == 1


def test_connectivity_choice_fails_when_nothing_matches():
    text = open(CASE).read()
    with pytest.raises(loop.LoopError):
        loop.select_devices(text, "rasqfe_csa", "sky130_fd_pr__pfet_01v8", 1, "nothere")
    with pytest.raises(loop.LoopError):
        loop.select_devices(text, "rasqfe_missing", *loop.CSA_INPUT)
    with pytest.raises(loop.LoopError):
        loop.insert_probe(text, "rasqfe_csa", [], 1)
    with pytest.raises(loop.LoopError):         # gates on two different nets
        loop.insert_probe(text, "rasqfe_csa", ["X0", "X3"], 1)


def test_wiring_capacitance_between_two_nets():
    text = open(CASE).read()
    assert loop.coupling_ff(text, "rasqfe_csa", "in", "csa_out") == pytest.approx(13.0)
    assert loop.coupling_ff(text, "rasqfe_csa", "csa_out", "in") == pytest.approx(13.0)
    assert loop.coupling_ff(text, "rasqfe_csa", "pz", "csa_out") == pytest.approx(160.0)
    assert loop.coupling_ff(text, "rasqfe_csa", "in", "pz") == 0.0
    # a schematic (no C element) gives None, not a zero
    assert loop.coupling_ff(text, "other", "in", "f") is None
    with pytest.raises(loop.LoopError):
        loop.coupling_ff(text.replace("1.6e-13", "garbled"), "rasqfe_csa", "in", "csa_out")


def test_missing_leaves_come_from_the_cells_folder(tmp_path):
    for name in loop.LEAVES:
        (tmp_path / f"{name}.spice").write_text(f".subckt {name} a\n.ends {name}\n")
    core = open(CASE).read()
    text = loop.with_leaves(core, str(tmp_path))
    for name in loop.LEAVES:
        assert loop.defined(text, name)
    assert text.count(".subckt rasqfe_csa ") == 1          # the extracted core is kept, not doubled
    (tmp_path / "rasqfe_pkd.spice").unlink()
    with pytest.raises(OSError):
        loop.with_leaves(core, str(tmp_path))
