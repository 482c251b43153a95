# ------------------------------------------------------------------------------
# test_measure_raw.py     ngspice raw file reader
# ------------------------------------------------------------------------------

import shutil
import subprocess

import numpy as np
import pytest

from measure import MeasureError, raw
from synthetic import write_raw

# uneven steps, as ngspice's error control places them
TIME    = np.array([0.0, 1e-12, 3e-12, 3.5e-12, 10e-12, 40e-12])
COLUMNS = {"v(vdd)": np.full(6, 1.2), "v(xdut.xgroupa.s0_9)": np.array([0, 0.1, 0.7, 1.1, 1.2, 0.3])}


@pytest.fixture(params=[True, False], ids=["binary", "ascii"])
def binary(request):
    return request.param


def test_read(tmp_path, binary):
    write_raw(tmp_path / "w.raw", TIME, COLUMNS, binary)
    waves = raw.read(tmp_path / "w.raw")
    assert waves.names == ["time", "v(vdd)", "v(xdut.xgroupa.s0_9)"]
    assert np.array_equal(waves.time, TIME)
    assert np.array_equal(waves["V(XDUT.XGROUPA.S0_9)"], COLUMNS["v(xdut.xgroupa.s0_9)"])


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
    columns = dict(COLUMNS, **{"v(xdut.xgroupa.s0_9)": np.array([0, 0.1, np.nan, 1.1, 1.2, 0.3])})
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


# ==============================================================================
# Files written by ngspice
# ==============================================================================

# A short RC run, written in both formats, then rerun so that a third file
# holds two plots. The subcircuit net takes the flat name of an extracted net.
DECK = """raw reader check
vin in 0 pwl(0 0 1n 1.2)
xdut in 0 stage
.subckt stage a b
r1 a xa1_sd 1k
c1 xa1_sd b 1p
.ends
.control
set num_threads=1
set numdgt=10
tran 10p 2n
meas tran level avg v(in) from=0 to=2n
print v(xdut.xa1_sd)[100] > printed.txt
set filetype=binary
write binary.raw
set filetype=ascii
write ascii.raw
tran 20p 3n
set filetype=binary
write plots.raw tran1.v(in) tran2.v(in) tran2.v(xdut.xa1_sd)
.endc
.end
"""


@pytest.fixture(scope="module")
def ngspice_files(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("ngspice")
    (folder / "check.sp").write_text(DECK)
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def test_ngspice_formats(ngspice_files):
    binary = raw.read(ngspice_files / "binary.raw")
    ascii = raw.read(ngspice_files / "ascii.raw")
    assert binary.names == ["time", "v(in)", "level", "i(vin)", "v(xdut.xa1_sd)"]
    assert ascii.names == binary.names
    assert np.allclose(ascii.data, binary.data, rtol=1e-14, atol=0)

    # ngspice pads a scalar to the length of the plot with zeros
    assert binary["level"][0] == pytest.approx(0.9, rel=1e-9)
    assert not binary["level"][1:].any()

    ramp = binary.time <= 1e-9
    assert np.allclose(binary["v(in)"][ramp], 1.2e9 * binary.time[ramp], rtol=1e-9, atol=1e-12)

    printed = (ngspice_files / "printed.txt").read_text().split("=")[1]
    assert binary["v(xdut.xa1_sd)"][100] == pytest.approx(float(printed), rel=1e-9)


def test_ngspice_plots(ngspice_files):
    waves = raw.read(ngspice_files / "plots.raw")
    assert waves.names == ["time", "v(tran2.v(in))", "v(tran2.v(xdut.xa1_sd))"]
    assert waves.time[-1] == pytest.approx(3e-9)
