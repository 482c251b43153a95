# ------------------------------------------------------------------------------
# test_measure_cli.py     unusable input stops every measurement
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure import names
from synthetic import NS, Bench, run
from test_measure_lines import lines
from test_measure_readout import Readout

PROGRAMS = ["conversions", "readout", "lines"]


def bench(program):
    return lines() if program == "lines" else Readout()


def failure(result, *words):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    for word in words:
        assert word in result.stderr


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """One clean raw file a program, damaged by each test in its own copy."""
    folder = tmp_path_factory.mktemp("clean")
    for program in PROGRAMS:
        target = bench(program)
        if program != "lines":
            target.finish()
        target.write(folder / f"{program}.raw")
    return folder


def damaged(tmp_path, written, program, edit):
    blob = (written / f"{program}.raw").read_bytes()
    (tmp_path / "waves.raw").write_bytes(edit(blob))
    return run(program, folder=tmp_path)


@pytest.mark.parametrize("program", PROGRAMS)
def test_clean(tmp_path, written, program):
    assert damaged(tmp_path, written, program, lambda blob: blob).returncode == 0


@pytest.mark.parametrize("program", PROGRAMS)
def test_missing_file(tmp_path, program):
    failure(run(program, folder=tmp_path), "waves.raw")
    failure(run(program, path=tmp_path / "none.raw"), "none.raw")


@pytest.mark.parametrize("program", PROGRAMS)
def test_no_folder(program):
    failure(run(program), "SIGNOFF_DIR")


@pytest.mark.parametrize("program", PROGRAMS)
def test_truncated(tmp_path, written, program):
    failure(damaged(tmp_path, written, program, lambda blob: blob[:-1000]), "truncated")


@pytest.mark.parametrize("program", PROGRAMS)
def test_garbled_header(tmp_path, written, program):
    edit = lambda blob: blob.replace(b"No. Points:", b"No. Pts", 1)
    failure(damaged(tmp_path, written, program, edit), "header")


@pytest.mark.parametrize("program", PROGRAMS)
def test_nan(tmp_path, written, program):
    # the data block ends the file, so steps of 8 bytes from its end stay aligned
    edit = lambda blob: blob[:-800] + np.float64(np.nan).tobytes() + blob[-792:]
    failure(damaged(tmp_path, written, program, edit), "NaN")


@pytest.mark.parametrize("program, vector", [
    ("conversions", "v(code3)"),
    ("conversions", names.SUPPLY),
    ("readout", names.RESET_PULSE),
    ("readout", names.stop_won(1, 4)),
    ("lines", names.start_tap(0, 9)),
    ("lines", names.start_latch(2, 2)),
    ("lines", names.stop_latch(0, 8)),
    ("lines", names.stop_latch(4, 1)),
    ("readout", names.start_latch(0, 8)),
    ("readout", names.stop_latch(2, 2)),
])
def test_missing_vector(tmp_path, program, vector):
    target = bench(program)
    if program != "lines":
        target.finish()
    del target.waves[vector]
    target.write(tmp_path / "waves.raw")
    failure(run(program, folder=tmp_path), vector)


@pytest.mark.parametrize("program", PROGRAMS)
def test_no_edges(tmp_path, program):
    target = Bench(20 * NS)
    for name in [names.CLOCK, names.START, names.STOP, *names.CODE, names.VALID]:
        target[name]
    target.write(tmp_path / "waves.raw")
    failure(run(program, folder=tmp_path))
