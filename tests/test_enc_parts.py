"""Short tests of the measured ENC parts' generator (design/enc_parts.py)."""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "design"))
import enc_parts as ep  # noqa: E402

VPE = 2.0e-6  # V an electron

CELLS = """* The cells of bench noise
* rasqfe_csa, extracted by Magic
.subckt rasqfe_csa in csa_out pz vgf nbf vbpf vcp vcnf vdd vss
X0 vdd in f vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=12.4 l=0.35
X1 f in vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=12.4 l=0.35
X2 f nbf sms vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=21.25 l=8
X3 sms vss vss sky130_fd_pr__res_high_po_0p35 l=16
X4 f vcnf hz vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=10 l=2
C0 in vss 1f
.ends rasqfe_csa
"""

# device: (V rms total, V rms of its 1/f part or None)
DEVS = {
    "onoise_total.m.xdut.xcsa.x0.msky130_fd_pr__pfet_01v8": (500e-6, 300e-6),
    "onoise_total.m.xdut.xcsa.x1.msky130_fd_pr__pfet_01v8": (500e-6, 300e-6),
    "onoise_total.m.xdut.xcsa.x2.msky130_fd_pr__nfet_01v8": (300e-6, 100e-6),
    "onoise_total_r.xdut.xcsa.x3.x0.rbody": (400e-6, None),
    "onoise_total.m.xdut.xcsa.x4.msky130_fd_pr__nfet_01v8": (200e-6, 50e-6),
    "onoise_total.m.xdut.xcsab.xm1.msky130_fd_pr__nfet_01v8": (100e-6, 10e-6),
    "onoise_total.m.xdut.xshp.xa1.xm1.msky130_fd_pr__nfet_01v8_lvt": (320e-6, 0.0),
    "onoise_total_r.xdut.xshp.xrin2.rbody": (360e-6, None),
    "onoise_total_d.xdet.ddet": (168e-6, None),
}


def noise_text(devs, total=None):
    if total is None:
        total = math.sqrt(sum(v * v for v, _ in devs.values()))
    lines = ["inoise_total = 1.0e-02", f"onoise_total = {total:.9e}"]
    for name, (v, fl) in devs.items():
        lines.append(f"{name} = {v:.9e}")
        if fl is not None:
            lines.append(f"{name}.1overf = {fl:.9e}")
            lines.append(f"{name}.id = {math.sqrt(max(v * v - fl * fl, 0)):.9e}")
        else:
            lines.append(f"{name}_thermal = {v:.9e}")
    return "\n".join(lines) + "\n"


def split(devs=DEVS, cells=CELLS, total=None):
    return ep.split_parts(ep.npt.parse_parts(noise_text(devs, total)), VPE, ep.csa_roles(cells))


def test_known_parts():
    p = split()
    # input device: two fingers, each 400 uV white (500^2 - 300^2) and 300 uV 1/f
    assert p["csa_input_white"] == pytest.approx(400e-6 * math.sqrt(2) / VPE, rel=1e-6)
    assert p["csa_input_flicker"] == pytest.approx(300e-6 * math.sqrt(2) / VPE, rel=1e-6)
    # sink: its device 300 uV and its resistor 400 uV: 500 uV
    assert p["csa_sink"] == pytest.approx(250.0, rel=1e-6)
    assert p["csa_rest"] == pytest.approx(100.0, rel=1e-6)
    assert p["csa_bias"] == pytest.approx(50.0, rel=1e-6)
    assert p["int1"] == pytest.approx(160.0, rel=1e-6)
    assert p["rc_int2"] == pytest.approx(180.0, rel=1e-6)
    assert p["det"] == pytest.approx(84.0, rel=1e-6)
    assert p["bias"] == 0.0
    total = math.sqrt(sum(v * v for k, v in p.items() if k != "enc"))
    assert total == pytest.approx(p["enc"], rel=1e-6)


def test_a_csa_without_its_input_device_fails():
    with pytest.raises(ep.EncPartsError):
        ep.csa_roles(CELLS.replace(" in f vdd", " inx f vdd").replace(" f in vdd", " f inx vdd"))
    with pytest.raises(ep.EncPartsError):
        ep.csa_roles("* nothing\n")


def test_a_device_missing_from_the_cells_fails():
    devs = dict(DEVS)
    devs["onoise_total.m.xdut.xcsa.x9.msky130_fd_pr__nfet_01v8"] = (10e-6, 1e-6)
    with pytest.raises(ep.EncPartsError):
        split(devs)


def test_parts_that_do_not_add_up_fail():
    with pytest.raises(ep.EncPartsError):
        split(total=2e-3)


def test_table_round_trip_and_garbled_table(tmp_path):
    p = split()
    path = tmp_path / "t.csv"
    ep.write_table(str(path), p, ["a run", "corner tt"])
    back, header = ep.read_table(str(path))
    assert header == ["a run", "corner tt"]
    for k, v in p.items():
        assert back[k] == pytest.approx(v, abs=0.06)
    path.write_text(path.read_text().replace("\nint1,", "\nint1,x"))
    with pytest.raises(ep.EncPartsError):
        ep.read_table(str(path))
    path.write_text("part,e_rms,what\nenc,400,x\n")
    with pytest.raises(ep.EncPartsError):
        ep.read_table(str(path))
    with pytest.raises(ep.EncPartsError):
        ep.read_table(str(tmp_path / "missing.csv"))


def test_main_writes_nothing_from_a_garbled_folder(tmp_path):
    (tmp_path / "run.log").write_text("noise_vpe = 2e-6\n")
    (tmp_path / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n")
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "noise_parts.txt").write_text("onoise_total = garbled\n")
    out = tmp_path / "out.csv"
    assert ep.main([str(tmp_path), "--out", str(out)]) == 1
    assert not out.exists()
    (tmp_path / "noise_parts.txt").write_text(noise_text(DEVS))
    assert ep.main([str(tmp_path), "--out", str(out)]) == 0
    assert ep.read_table(str(out))[0]["csa_sink"] == pytest.approx(250.0, abs=0.06)
    os.remove(tmp_path / "run.log")
    out.unlink()
    assert ep.main([str(tmp_path), "--out", str(out)]) == 1
    assert not out.exists()
