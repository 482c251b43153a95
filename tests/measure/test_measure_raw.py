# ------------------------------------------------------------------------------
# test_measure_raw.py     ngspice raw file reader
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure import MeasureError, raw
from synthetic import write_raw

# uneven steps, as ngspice's error control places them
TIME    = np.array([0.0, 1e-12, 3e-12, 3.5e-12, 10e-12, 40e-12])
COLUMNS = {"v(vdd)": np.full(6, 1.2), "v(xdut.xline0.s3)": np.array([0, 0.1, 0.7, 1.1, 1.2, 0.3])}


@pytest.fixture(params=[True, False], ids=["binary", "ascii"])
def binary(request):
    return request.param


def test_read(tmp_path, binary):
    write_raw(tmp_path / "w.raw", TIME, COLUMNS, binary)
    waves = raw.read(tmp_path / "w.raw")
    assert waves.names == ["time", "v(vdd)", "v(xdut.xline0.s3)"]
    assert np.array_equal(waves.time, TIME)
    assert np.array_equal(waves["V(XDUT.XLINE0.S3)"], COLUMNS["v(xdut.xline0.s3)"])


def test_last_plot(tmp_path, binary):
    earlier = (np.array([0.0, 1e-9]), {"v(clk)": np.array([0.0, 1.0])})
    write_raw(tmp_path / "w.raw", TIME, COLUMNS, binary, before=earlier)
    waves = raw.read(tmp_path / "w.raw")
    assert "v(vdd)" in waves and "v(clk)" not in waves
    assert np.array_equal(waves.time, TIME)


def test_missing_vector(tmp_path):
    write_raw(tmp_path / "w.raw", TIME, COLUMNS)
    with pytest.raises(MeasureError, match=r"v\(clk\)"):
        raw.read(tmp_path / "w.raw")["v(clk)"]


# ==============================================================================
# Damaged files
# ==============================================================================

def damage(tmp_path, binary, edit):
    write_raw(tmp_path / "w.raw", TIME, COLUMNS, binary)
    blob = (tmp_path / "w.raw").read_bytes()
    (tmp_path / "w.raw").write_bytes(edit(blob))
    with pytest.raises(MeasureError) as error:
        raw.read(tmp_path / "w.raw")
    return str(error.value)


@pytest.mark.parametrize("edit", [
    lambda blob: blob[:-8],
    lambda blob: blob[:-40],
    lambda blob: blob[:blob.index(b"Variables:\n") + 14],
], ids=["last value", "last point", "inside variables"])
def test_truncated(tmp_path, binary, edit):
    damage(tmp_path, binary, edit)


@pytest.mark.parametrize("old, new", [
    (b"No. Points: 6", b"No. Points: six"),
    (b"No. Variables: 3", b"No. Variables 3"),
    (b"Plotname:", b"Plotnme:"),
    (b"Flags: real", b"Flags: complex"),
    (b"\t1\tv(vdd)", b"\t4\tv(vdd)"),
    (b"\t0\ttime\ttime", b"\t0\tfrequency\tfrequency"),
    (b"Title:", b"\x00\x01itle:"),
])
def test_garbled_header(tmp_path, binary, old, new):
    damage(tmp_path, binary, lambda blob: blob.replace(old, new, 1))


def test_extra_ascii_words(tmp_path):
    assert "after the last point" in damage(tmp_path, False, lambda blob: blob + b" 7\t1.0\n")


def test_nan(tmp_path, binary):
    columns = dict(COLUMNS, **{"v(xdut.xline0.s3)": np.array([0, 0.1, np.nan, 1.1, 1.2, 0.3])})
    write_raw(tmp_path / "w.raw", TIME, columns, binary)
    with pytest.raises(MeasureError, match="NaN"):
        raw.read(tmp_path / "w.raw")


def test_time_backwards(tmp_path):
    write_raw(tmp_path / "w.raw", TIME[::-1], COLUMNS)
    with pytest.raises(MeasureError, match="backwards"):
        raw.read(tmp_path / "w.raw")


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        raw.read(tmp_path / "none.raw")
