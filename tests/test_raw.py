"""The ngspice raw reader on files of known content, and on broken ones."""
import struct

import numpy as np
import pytest

from wur import MeasureError
from wur.raw import read_raw, vector


def write_binary(path, names, cols, cut=0):
    n = len(cols[0])
    head = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {n}", "Variables:"]
    head += [f"\t{i}\t{nm}\tvoltage" for i, nm in enumerate(names)]
    head.append("Binary:")
    body = b"".join(struct.pack("<" + "d" * len(cols), *row) for row in zip(*cols))
    with open(path, "wb") as f:
        f.write(("\n".join(head) + "\n").encode())
        f.write(body[: len(body) - cut])


def test_binary_raw_round_trip(tmp_path):
    t = np.linspace(0, 1e-6, 11)
    v = np.sin(t * 1e6)
    p = tmp_path / "a.raw"
    write_binary(p, ["time", "v(tap0)"], [t, v])
    vecs = read_raw(str(p))
    assert np.array_equal(vector(vecs, "time"), t)
    assert np.array_equal(vector(vecs, "V(TAP0)"), v)   # names are case-blind, as ngspice's


def test_ascii_raw(tmp_path):
    p = tmp_path / "b.raw"
    p.write_text("Title: t\nPlotname: x\nFlags: real\nNo. Variables: 2\nNo. Points: 2\n"
                 "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n"
                 " 0\t0.0\n\t1.5\n 1\t1e-6\n\t2.5\n")
    vecs = read_raw(str(p))
    assert list(vector(vecs, "v(a)")) == [1.5, 2.5]


def test_missing_cut_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_raw(str(tmp_path / "none.raw"))
    t = np.linspace(0, 1, 5)
    p = tmp_path / "cut.raw"
    write_binary(p, ["time", "v(a)"], [t, t], cut=8)
    with pytest.raises(MeasureError):
        read_raw(str(p))
    g = tmp_path / "g.raw"
    g.write_text("Title: t\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n"
                 "\t1\tv(a)\tvoltage\nValues:\n 0\tx\n\ty\n")
    with pytest.raises(MeasureError):
        read_raw(str(g))
    e = tmp_path / "e.raw"
    e.write_text("")
    with pytest.raises(MeasureError):
        read_raw(str(e))


def test_missing_vector_is_named(tmp_path):
    p = tmp_path / "a.raw"
    write_binary(p, ["time", "v(a)"], [np.zeros(2), np.ones(2)])
    with pytest.raises(MeasureError, match="v\\(b\\)"):
        vector(read_raw(str(p)), "v(b)")


def test_a_let_vector_is_found_by_its_bare_name_once(tmp_path):
    p = tmp_path / "l.raw"
    write_binary(p, ["time", "i(i_avdd)"], [np.zeros(2), np.full(2, 5e-9)])
    assert list(vector(read_raw(str(p)), "i_avdd")) == [5e-9, 5e-9]
    both = tmp_path / "b.raw"
    write_binary(both, ["time", "v(x)", "i(x)"], [np.zeros(2), np.ones(2), np.zeros(2)])
    with pytest.raises(MeasureError):
        vector(read_raw(str(both)), "x")     # ambiguous: a voltage and a current of that name
