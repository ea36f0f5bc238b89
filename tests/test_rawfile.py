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


def _row_bytes(blob):
    """Bytes of one point of a real binary raw file, from its variable count."""
    header = blob[: blob.index(b"Binary:")].decode("latin-1")
    count = int(header.split("No. Variables:")[1].split()[0])
    return 8 * count


@pytest.mark.parametrize("rows", [1, 2, 1000])
def test_binary_cut_at_whole_rows_fails(sine_raws, tmp_path, rows):
    blob = sine_raws[0].read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[: len(blob) - rows * _row_bytes(blob)])
    with pytest.raises(RawFileError, match=r"cut\.raw: truncated, \d+ of \d+ data bytes"):
        read_raw(cut)


def test_binary_cut_inside_a_row_fails(sine_raws, tmp_path):
    blob = sine_raws[0].read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[: len(blob) - 100])
    with pytest.raises(RawFileError, match=r"cut\.raw: truncated, \d+ of \d+ data bytes"):
        read_raw(cut)


@pytest.mark.parametrize("rows", [1, 100])
def test_ascii_cut_at_whole_rows_fails(sine_raws, tmp_path, rows):
    text = sine_raws[1].read_bytes()
    points = int(text.split(b"No. Points:")[1].split()[0])
    # each point starts with its index at the start of a line
    start = text.index(b"\n %d\t" % (points - rows)) + 1
    cut = tmp_path / "cut.raw"
    cut.write_bytes(text[:start])
    with pytest.raises(RawFileError, match=r"cut\.raw: truncated, \d+ of \d+ values"):
        read_raw(cut)


def test_nan_in_the_data_fails(sine_raws, tmp_path):
    blob = bytearray(sine_raws[0].read_bytes())
    data = blob.index(b"Binary:\n") + len(b"Binary:\n")
    # the second variable of the tenth point
    offset = data + 10 * _row_bytes(bytes(blob)) + 8
    blob[offset: offset + 8] = np.array([np.nan], dtype="<f8").tobytes()
    bad = tmp_path / "bad.raw"
    bad.write_bytes(bytes(blob))
    with pytest.raises(RawFileError, match="nan"):
        read_raw(bad)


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
