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
