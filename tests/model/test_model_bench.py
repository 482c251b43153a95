# ------------------------------------------------------------------------------
# test_model_bench.py     corner headers and records of the model bench
# ------------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import MeasureError  # noqa: E402
from measure import shared  # noqa: E402
from model import bench  # noqa: E402

LIBRARY = """* corner library
.LIB mos_ss
.ENDL mos_ss
.LIB mos_ss_mismatch
.ENDL mos_ss_mismatch
.LIB dio_ss
.ENDL dio_ss
"""


def header(tmp_path, mismatch, seed=11):
    library = tmp_path / "corner.lib"
    library.write_text(LIBRARY)
    suffix = "_mismatch" if mismatch else ""
    return (f"* cold sample {seed}\n.lib {library} mos_ss{suffix}\n.lib {library} dio_ss\n"
            f".option seed={seed} reltol=1e-4 method=gear klu\n.temp -20\n.param vdd=1.08\n")


def test_nominal_from_a_sample_header(tmp_path):
    found = shared.corner_header(header(tmp_path, True))
    assert " mos_ss\n" in found and "mismatch" not in found
    assert "seed=1 " in found and "seed=11" not in found
    assert not found.startswith("*")


def test_mismatch_only_where_the_kit_has_it(tmp_path):
    found = shared.corner_header(header(tmp_path, False), 103)
    assert " mos_ss_mismatch\n" in found
    assert " dio_ss\n" in found and "dio_ss_mismatch" not in found
    assert "seed=103 " in found


def test_every_run_of_a_corner_gives_one_nominal_header(tmp_path):
    assert shared.corner_header(header(tmp_path, True, 11)) == \
        shared.corner_header(header(tmp_path, False, 1))


def test_header_without_a_seed_fails(tmp_path):
    text = header(tmp_path, True).replace("seed=11 ", "")
    with pytest.raises(MeasureError):
        shared.corner_header(text)


def test_header_with_a_missing_section_fails(tmp_path):
    text = header(tmp_path, True).replace("mos_ss_mismatch", "mos_xx")
    with pytest.raises(MeasureError):
        shared.corner_header(text)


def test_record_made_once(tmp_path):
    calls = []

    def make():
        calls.append(1)
        return {"value": 1.5}

    path = tmp_path / "records" / "seed101.json"
    assert bench._make(path, make, True) == {"value": 1.5}
    assert bench._make(path, make, False) == {"value": 1.5}
    assert len(calls) == 1
    assert json.loads(path.read_text()) == {"value": 1.5}


def test_failed_record_is_not_kept(tmp_path):
    def make():
        raise MeasureError("ngspice failed")

    path = tmp_path / "seed102.json"
    with pytest.raises(MeasureError):
        bench._make(path, make, True)
    assert not path.exists()


# ==============================================================================
# Lines record shared with the lines bench
# ==============================================================================

from measure import lines  # noqa: E402


def deck(tmp_path, seed=1):
    return ("* run at ss, 1.08 V, -20 C\n" + header(tmp_path, False, seed).split("\n", 1)[1]
            + ".include cells.spice\nvdd vdd 0 1.08\n")


def test_header_of_a_run_stops_at_the_netlist(tmp_path):
    found = shared.header_of_run(deck(tmp_path))
    assert found.startswith(".lib") and "cells.spice" not in found and "vdd vdd" not in found
    assert shared.corner_header(found) == shared.corner_header(header(tmp_path, True))


def test_run_without_a_netlist_include_fails(tmp_path):
    with pytest.raises(MeasureError):
        shared.header_of_run(deck(tmp_path).replace(".include cells.spice\n", ""))


def test_lines_record_follows_the_corner(tmp_path):
    cold = shared.lines_path(header(tmp_path, True))
    assert cold == shared.lines_path(header(tmp_path, False, 7))
    assert cold != shared.lines_path(header(tmp_path, False).replace(".temp -20", ".temp 105"))


def test_record_read_back_and_garbled(tmp_path):
    path = tmp_path / "lines-0.json"
    assert shared.read(path, "code_width_ps") is None
    shared.publish(path, {"code_width_ps": 31.25})
    assert shared.read(path, "code_width_ps") == 31.25
    path.write_text("{ not json")
    with pytest.raises(MeasureError):
        shared.read(path, "code_width_ps")
    path.write_text('{"code_width_ps": "wide"}')
    with pytest.raises(MeasureError):
        shared.read(path, "code_width_ps")


def test_lines_bench_keeps_its_code_width(tmp_path, monkeypatch):
    (tmp_path / "run.sp").write_text(deck(tmp_path))
    monkeypatch.setattr(shared, "RECORDS", tmp_path / "records")
    lines.share([("code_width_ps", 19.5), ("dnl_lsb", 0.2)], {"SIGNOFF_DIR": str(tmp_path)})
    kept = shared.lines_path(header(tmp_path, True))
    assert shared.read(kept, "code_width_ps") == 19.5


def test_mismatch_run_keeps_nothing(tmp_path, monkeypatch):
    (tmp_path / "run.sp").write_text(deck(tmp_path))
    monkeypatch.setattr(shared, "RECORDS", tmp_path / "records")
    lines.share([("code_width_ps", 19.5)], {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_SEED": "3"})
    assert not (tmp_path / "records").exists()


def test_unreadable_run_leaves_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(shared, "RECORDS", tmp_path / "records")
    lines.share([("code_width_ps", 19.5)], {"SIGNOFF_DIR": str(tmp_path / "missing")})
    assert "not kept" in capsys.readouterr().err
    assert not (tmp_path / "records").exists()
