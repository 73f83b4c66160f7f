import numpy as np
import pytest

import rawwrite
from measure import rawfile


def test_binary_and_ascii_read_the_same(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    vectors = {"time": time, "v(vout)": 2.5 + time, "i(vsup)": -time}
    for binary in (True, False):
        path = tmp_path / f"t{binary}.raw"
        rawwrite.write(path, vectors, binary)
        plot = rawfile.read(path)
        assert plot["vout"] == pytest.approx(2.5 + time)
        assert plot["i(vsup)"] == pytest.approx(-time)


def test_a_cut_off_file_fails(tmp_path):
    path = tmp_path / "cut.raw"
    rawwrite.write(path, {"time": np.arange(5.0), "v(a)": np.ones(5)}, cut=8)
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_a_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_text("Title: x\nNo. Variables: two\n")
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_a_missing_file_and_a_missing_vector_fail(tmp_path):
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "none.raw")
    path = tmp_path / "a.raw"
    rawwrite.write(path, {"time": np.arange(3.0), "v(a)": np.ones(3)})
    with pytest.raises(rawfile.RawError):
        rawfile.vector(rawfile.read(path), "vout")


def test_time_that_runs_backwards_fails(tmp_path):
    path = tmp_path / "back.raw"
    rawwrite.write(path, {"time": np.array([0, 2.0, 1.0]), "v(a)": np.ones(3)})
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)
