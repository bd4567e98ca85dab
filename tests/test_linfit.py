"""Short tests of the linearity bench's fit (benches/linfit.py)."""
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import linfit  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
QS = linfit.EXPECTED_Q_FC


def log_of(amps, missed=()):
    lines = ["ts1 = 1e-5", "some_figure = 3"]
    lines += ["lin_missed %g" % q if q in missed else "lin_point %g %.6f" % (q, a)
              for q, a in zip(QS, amps)]
    return "\n".join(lines) + "\n"


def test_known_line_gives_its_slope_and_no_nonlinearity():
    gain, offset, inl = linfit.fit(linfit.parse(log_of([9.8 * q + 0.3 for q in QS])))
    assert gain == pytest.approx(9.8, rel=1e-6)
    assert offset == pytest.approx(0.3, abs=1e-6)
    assert inl == pytest.approx(0.0, abs=1e-6)


def test_half_the_slope_is_seen():
    gain, _, _ = linfit.fit(linfit.parse(log_of([4.9 * q for q in QS])))
    assert gain == pytest.approx(4.9, rel=1e-6)


def test_one_bent_point_gives_a_known_residual():
    # a line of 10 mV/fC with the 20 fC point 4 mV high: residual computed by hand from the
    # least-squares fit
    amps = [10.0 * q for q in QS]
    amps[QS.index(20.0)] += 4.0
    gain, offset, inl = linfit.fit(linfit.parse(log_of(amps)))
    qs, ys = QS, amps
    # independent check: the residual at 20 fC is the largest and lies between 3 and 4 mV
    res20 = ys[5] - (gain * 20 + offset)
    assert 3.0 < res20 < 4.0
    assert inl == pytest.approx(100 * res20 / (gain * 40 + offset), rel=1e-9)
    assert inl > 0.7


def test_worst_residual_is_found_in_either_order():
    import numpy as np

    def expected(amps):
        g, o = np.polyfit(QS, amps, 1)
        return 100 * max(abs(np.array(amps) - (g * np.array(QS) + o))) / (g * 40 + o)

    base = [10.0 * q for q in QS]
    first = list(base)
    first[2] += 1.0   # small bump at 2 fC
    first[6] -= 3.0   # large dip at 30 fC
    second = list(base)
    second[2] -= 3.0  # the large one now at 2 fC
    second[6] += 1.0
    _, _, inl_first = linfit.fit(linfit.parse(log_of(first)))
    _, _, inl_second = linfit.fit(linfit.parse(log_of(second)))
    assert inl_first == pytest.approx(expected(first), rel=1e-9)
    assert inl_second == pytest.approx(expected(second), rel=1e-9)
    assert inl_first > 0.5 and inl_second > 0.5


def test_inverted_signal_fails():
    with pytest.raises(linfit.FitError):
        linfit.fit(linfit.parse(log_of([-10.0 * q for q in QS])))


def test_missing_point_fails():
    text = log_of([10.0 * q for q in QS]).replace("lin_point 30 ", "lin_pont 30 ")
    with pytest.raises(linfit.FitError):
        linfit.parse(text)


def test_garbled_number_fails():
    text = log_of([10.0 * q for q in QS]).replace("lin_point 5 50.000000", "lin_point 5 5O.0")
    with pytest.raises(linfit.FitError):
        linfit.parse(text)


def test_a_missed_charge_counts_as_nothing_held():
    amps = [10.0 * q for q in QS]
    points = linfit.parse(log_of(amps, missed=(0.5,)))
    assert points[0.5] == 0.0
    gain, offset, inl = linfit.fit(points)
    # 0.5 fC should give 5 mV; the least-squares line takes part of that miss into its offset
    # (-1.19 mV) and slope (10.04 mV/fC), leaving a residual of 3.8 mV on 400.5 mV: 0.956 %
    assert gain == pytest.approx(10.0419, abs=1e-3)
    assert offset == pytest.approx(-1.1933, abs=1e-3)
    assert inl == pytest.approx(0.9558, abs=1e-3)


def test_a_charge_given_twice_fails():
    text = log_of([10.0 * q for q in QS]) + "lin_missed 5\n"
    with pytest.raises(linfit.FitError):
        linfit.parse(text)


def test_command_prints_figures_from_a_case_file():
    out = subprocess.run([sys.executable, os.path.join(os.path.dirname(linfit.__file__), "linfit.py"),
                          os.path.join(CASES, "linfit_line.txt")], capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    assert "gain_mv_fc = 9.8" in out.stdout


def test_command_fails_on_an_empty_file(tmp_path):
    empty = tmp_path / "run.log"
    empty.write_text("")
    out = subprocess.run([sys.executable, os.path.join(os.path.dirname(linfit.__file__), "linfit.py"),
                          str(empty)], capture_output=True, text=True)
    assert out.returncode != 0
    assert "gain_mv_fc" not in out.stdout


def test_command_fails_without_input(tmp_path):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    out = subprocess.run([sys.executable, os.path.join(os.path.dirname(linfit.__file__), "linfit.py")],
                         capture_output=True, text=True, env=env)
    assert out.returncode != 0
