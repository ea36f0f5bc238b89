import numpy as np
import pytest

from harko.rawfile import RawFileError, read_raw, vector


def test_binary_and_ascii_agree(sine_raws):
    binary, ascii_file = sine_raws
    first = read_raw(binary)
    second = read_raw(ascii_file)
    assert np.allclose(vector(first, "time"), vector(second, "time"), rtol=1e-6, atol=1e-15)
    assert np.allclose(vector(first, "v(sig)"), vector(second, "v(sig)"), rtol=1e-5, atol=1e-9)


def test_branch_current_is_named_as_a_current(sine_raws):
    plot = read_raw(sine_raws[0])
    current = vector(plot, "i(vsup)")
    assert np.allclose(current, -1e-3, rtol=1e-6)


def test_truncated_binary_fails(sine_raws, tmp_path):
    blob = sine_raws[0].read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[: len(blob) - 100])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(cut)


def test_truncated_ascii_fails(sine_raws, tmp_path):
    text = sine_raws[1].read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(text[: len(text) // 2])
    with pytest.raises(RawFileError):
        read_raw(cut)


def test_garbled_header_fails(sine_raws, tmp_path):
    blob = sine_raws[0].read_bytes().replace(b"No. Points:", b"No. Pints:", 1)
    bad = tmp_path / "bad.raw"
    bad.write_bytes(blob)
    with pytest.raises(RawFileError):
        read_raw(bad)


def test_missing_file_and_vector_fail(sine_raws, tmp_path):
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "none.raw")
    with pytest.raises(RawFileError, match="v\\(nothere\\)"):
        vector(read_raw(sine_raws[0]), "v(nothere)")
