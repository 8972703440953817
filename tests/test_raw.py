# =============================================================================
# test_raw.py  the raw reader against files written here
# =============================================================================

import numpy as np
import pytest

from tdc import raw
from tdc.measure import MeasureError


def write_raw(path, names, table, points=None, cut=0):
    points = table.shape[0] if points is None else points
    head = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    head += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = table.astype("<f8").tobytes()
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + body[:len(body) - cut])


def test_reads_vectors_by_name(tmp_path):
    table = np.array([[0.0, 0.1, 1.8], [1e-9, 0.2, 1.7], [2e-9, 0.3, 1.6]])
    write_raw(tmp_path / "a.raw", ["time", "v(TAP5)", "v(vctrl)"], table)
    vectors = raw.read(tmp_path / "a.raw")
    assert vectors["time"] == pytest.approx([0.0, 1e-9, 2e-9])
    assert vectors["v(tap5)"] == pytest.approx([0.1, 0.2, 0.3])
    assert vectors["v(vctrl)"] == pytest.approx([1.8, 1.7, 1.6])


def test_short_data_fails(tmp_path):
    table = np.zeros((4, 2))
    write_raw(tmp_path / "b.raw", ["time", "v(a)"], table, cut=8)
    with pytest.raises(MeasureError):
        raw.read(tmp_path / "b.raw")


def test_text_file_and_missing_file_fail(tmp_path):
    (tmp_path / "c.raw").write_text("Title: x\nValues:\n 0 0\n")
    with pytest.raises(MeasureError):
        raw.read(tmp_path / "c.raw")
    with pytest.raises(MeasureError):
        raw.read(tmp_path / "none.raw")


def test_wrong_variable_count_fails(tmp_path):
    table = np.zeros((2, 2))
    write_raw(tmp_path / "d.raw", ["time", "v(a)"], table)
    text = (tmp_path / "d.raw").read_bytes().replace(b"No. Variables: 2", b"No. Variables: 3")
    (tmp_path / "d.raw").write_bytes(text)
    with pytest.raises(MeasureError):
        raw.read(tmp_path / "d.raw")
