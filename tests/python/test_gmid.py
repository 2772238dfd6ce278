import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "sizing"))
import gmid  # noqa: E402


def write(path, rows):
    with open(path, "w") as handle:
        for row in rows:
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def test_wrdata_columns(tmp_path):
    # wrdata repeats the sweep variable before every vector
    rows = [[0.5, 1e-6, 0.5, 2e-5, 0.5, 1e-7, 0.5, 3e-15, 0.5, 0.45],
            [0.6, 4e-6, 0.6, 5e-5, 0.6, 2e-7, 0.6, 3e-15, 0.6, 0.45]]
    path = tmp_path / "sweep.dat"
    write(path, rows)
    vgs, drain, gm, gds, cgg, vth = gmid.read_wrdata(path)
    assert list(vgs) == [0.5, 0.6]
    assert list(drain) == [1e-6, 4e-6]
    assert list(gm) == [2e-5, 5e-5]
    assert list(gds) == [1e-7, 2e-7]
    assert list(vth) == [0.45, 0.45]


def test_table_known_device():
    # square law: gm/ID = 2/vov; at vov = 0.2 V that is 10 /V
    vgs = np.array([0.65])
    drain = np.array([20e-6])
    gm = np.array([200e-6])
    gds = np.array([2e-6])
    cgg = np.array([10e-15])
    vth = np.array([0.45])
    row = gmid.table(vgs, drain, gm, gds, cgg, vth, width=10.0)[0]
    assert row[1] == pytest.approx(2e-6)
    assert row[2] == pytest.approx(10.0)
    assert row[3] == pytest.approx(100.0)
    assert row[4] == pytest.approx(200e-6 / (2 * np.pi * 10e-15) / 1e6)


def test_table_uses_current_magnitude():
    # pfet sweeps give negative drain current; the table must not flip sign
    row = gmid.table(np.array([0.7]), np.array([-5e-6]), np.array([50e-6]), np.array([1e-6]),
                     np.array([-5e-15]), np.array([-0.5]), width=10.0)[0]
    assert row[1] > 0 and row[2] == pytest.approx(10.0) and row[5] == pytest.approx(0.5)


def test_garbled_wrdata_fails(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("0.5 1e-6 0.5\n")
    with pytest.raises(ValueError):
        gmid.read_wrdata(path)


def test_missing_and_empty_wrdata_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        gmid.read_wrdata(tmp_path / "none.dat")
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    with pytest.raises(ValueError):
        gmid.read_wrdata(empty)


def test_non_numeric_wrdata_fails(tmp_path):
    path = tmp_path / "text.dat"
    path.write_text("a b c d e f g h i j\n")
    with pytest.raises(ValueError):
        gmid.read_wrdata(path)
