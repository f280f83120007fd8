import numpy as np
import pytest

from conftest import write_raw
from finsco import raw


def test_vectors_come_back_by_name(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "run.raw", {"time": time, "v(a)": 2 * time, "v(x1.b)": -time})
    vectors = raw.read(tmp_path / "run.raw")
    assert np.allclose(vectors["v(a)"], 2 * time)
    assert np.allclose(vectors["v(x1.b)"], -time)


def test_truncated_file_fails(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "run.raw", {"time": time, "v(a)": time}, points=12)
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "run.raw")


def test_missing_binary_section_fails(tmp_path):
    (tmp_path / "run.raw").write_text("Title: x\nNo. Variables: 1\n")
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "run.raw")


def test_garbled_variable_line_fails(tmp_path):
    time = np.linspace(0, 1e-9, 3)
    write_raw(tmp_path / "run.raw", {"time": time, "v(a)": time})
    data = (tmp_path / "run.raw").read_bytes().replace(b"\t1\tv(a)", b"one v(a)")
    (tmp_path / "run.raw").write_bytes(data)
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "run.raw")
