"""Short tests of the command benches' file reading (benches/benchio.py)."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import benchio  # noqa: E402


class BenchError(Exception):
    pass


def test_reads_a_file(tmp_path):
    p = tmp_path / "a.txt"
    p.write_text("enc_e = 440.3\n")
    assert benchio.read_or_fail(str(p), BenchError) == "enc_e = 440.3\n"


def test_a_missing_file_raises_the_benchs_own_error(tmp_path):
    with pytest.raises(BenchError):
        benchio.read_or_fail(str(tmp_path / "missing.txt"), BenchError)


def test_all_figures():
    from benchio import all_figures

    class E(Exception):
        pass

    text = "a = 1\nbx = 2.5e-3\nnot a figure\n@m.x1[gm] = 3\n"
    assert all_figures(text, E) == {"a": 1.0, "bx": 2.5e-3, "@m.x1[gm]": 3.0}
    assert all_figures(text, E, name="a|b") == {"a": 1.0}        # bx is not b
    for bad in ("a = 1\na = 2\n", "a = 1x\n", "a = nan\n"):
        with pytest.raises(E):
            all_figures(bad, E)
