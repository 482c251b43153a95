# ------------------------------------------------------------------------------
# test_model_bench.py     corner headers, records and testbenches of the bench
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(Path(__file__).resolve().parent)]

import stub_ngspice  # noqa: E402
from measure import MeasureError, model, shared  # noqa: E402
from model import agreement, bench  # noqa: E402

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


# ==============================================================================
# Corner headers
# ==============================================================================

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


def test_mismatch_is_seen_in_a_header(tmp_path):
    assert shared.has_mismatch(header(tmp_path, True))
    assert not shared.has_mismatch(header(tmp_path, False))
    assert shared.has_mismatch(shared.corner_header(header(tmp_path, False), 101))


def deck(tmp_path, mismatch=False):
    return ("* run at ss, 1.08 V, -20 C\n" + header(tmp_path, mismatch).split("\n", 1)[1]
            + ".include cells.spice\nvdd vdd 0 1.08\n")


def test_header_of_a_run_stops_at_the_netlist(tmp_path):
    found = shared.header_of_run(deck(tmp_path))
    assert found.startswith(".lib") and "cells.spice" not in found and "vdd vdd" not in found
    assert shared.corner_header(found) == shared.corner_header(header(tmp_path, True))


def test_run_without_a_netlist_include_fails(tmp_path):
    with pytest.raises(MeasureError):
        shared.header_of_run(deck(tmp_path).replace(".include cells.spice\n", ""))


# ==============================================================================
# Characterisation in empty folders
# ==============================================================================

def stubbed(monkeypatch):
    """ngspice answered by the stub, in this process to keep the test short."""
    def run(command, cwd, **_):
        assert command[:2] == ["ngspice", "-b"]
        return subprocess.CompletedProcess(command, 0, stub_ngspice.answer(Path(command[2])), "")
    monkeypatch.setattr(bench.subprocess, "run", run)
    monkeypatch.setenv("PDK_ROOT", str(ROOT))


def test_records_do_not_depend_on_the_folder(tmp_path, monkeypatch):
    stubbed(monkeypatch)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* netlist\n")
    corner = header(tmp_path, False)
    first = bench.parameters(corner, tmp_path / "first", netlist)
    second = bench.parameters(corner, tmp_path / "second", netlist)
    assert first == second
    assert model.parameter_file(first) == model.parameter_file(second)

    # every group rests on its copies, and the seeds move every sigma
    rows = {name: (mean, sigma, kind, draws) for name, mean, sigma, kind, draws in first}
    assert all(draws >= model.MIN_DRAWS and sigma > 0 for _, sigma, _, draws in rows.values())
    assert rows["start0_1_tap"][2:] == ("half40 tap", 32)
    assert rows["start3_1_tap"][3] == 32
    assert rows["start2_4_drive"][3] == 48
    assert rows["stopb_2_tap"][3] == 64
    assert rows["stopb_1_latch4"][2:] == ("stopb latch", 80)
    assert rows["buffer_start"][3] == 40
    assert rows["start0_1_tap"][0] == pytest.approx(61.5 + 19.5, abs=1e-3)
    assert rows["start1_2_tap"][0] == pytest.approx(61.5 + 4 * 19.5, abs=1e-3)

    # latch delays: START's to Q, STOP's to QB from the run with STOP alone,
    # and the arbiter's offset against QB
    assert rows["start2_3_latch"][0] == pytest.approx(30.1, abs=1e-3)
    assert rows["stopb_1_latch4"][0] == pytest.approx(64.3, abs=1e-3)
    assert rows["arbiter"][0] == pytest.approx(0.01, abs=1e-3)

    # each run keeps its own decks in its own folder
    for folder in ("first", "second"):
        assert (tmp_path / folder / "seed108/lines/waves.raw").is_file()
        assert (tmp_path / folder / "nominal/arbiters/run.log").is_file()
        assert (tmp_path / folder / "nominal/stages/alone.raw").is_file()
        assert not (tmp_path / folder / "seed101/stages/alone.raw").exists()


def test_failed_deck_fails_the_record(tmp_path, monkeypatch):
    stubbed(monkeypatch)
    answer = stub_ngspice.answer

    def broken(deck):
        return answer(deck) + ("Error: unknown subckt\n" if "line_copies" in str(deck.parent)
                               or "lines" == deck.parent.name else "")
    monkeypatch.setattr(stub_ngspice, "answer", broken)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* netlist\n")
    with pytest.raises(MeasureError, match="line_copies"):
        bench.parameters(header(tmp_path, False), tmp_path / "run", netlist)


def test_stub_answers_as_a_program(tmp_path):
    folder = tmp_path / "arbiters"
    folder.mkdir()
    (folder / "header.spice").write_text(shared.corner_header(header(tmp_path, False), 104))
    (folder / "run.sp").write_text(f"gadvin model arbiters: x\n.include {folder / 'header.spice'}\n")
    done = subprocess.run([sys.executable, str(ROOT / "tests/model/stub_ngspice.py"),
                           "-b", str(folder / "run.sp")], capture_output=True, text=True)
    assert [len(values) for values in model.arbiter_offsets(done.stdout, 5)] == [5, 5]


# ==============================================================================
# Testbenches
# ==============================================================================

def built(tmp_path, name="sweep"):
    for source in bench.TESTBENCHES[name]:
        (tmp_path / source).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / source).write_text("// source\n")
    binary = tmp_path / bench.BUILT / name
    binary.parent.mkdir(parents=True, exist_ok=True)
    binary.write_text("binary\n")
    later = max((tmp_path / source).stat().st_mtime for source in bench.TESTBENCHES[name]) + 10
    os.utime(binary, (later, later))
    return binary


def test_built_testbench_is_found(tmp_path):
    binary = built(tmp_path)
    assert bench.testbench("sweep", tmp_path) == binary


def test_missing_testbench_fails(tmp_path):
    built(tmp_path).unlink()
    with pytest.raises(MeasureError, match="make model-sim"):
        bench.testbench("sweep", tmp_path)


@pytest.mark.parametrize("source", ["model/gadvin_model.sv", "rtl/gadvin_test.sv"])
def test_testbench_older_than_a_source_fails(tmp_path, source):
    binary = built(tmp_path, "histogram")
    later = binary.stat().st_mtime + 5
    os.utime(tmp_path / source, (later, later))
    with pytest.raises(MeasureError, match=source):
        bench.testbench("histogram", tmp_path)


# ==============================================================================
# Agreement on the lines bench
# ==============================================================================

def test_agreement_outside_a_sign_off_run_prints_no_figure(capsys):
    assert agreement.main({"code_width_ps": 19.5}, {"SIGNOFF_DIR": "/nowhere"}) == 0
    out = capsys.readouterr()
    assert " = " not in out.out and "SIGNOFF_CORNER" in out.err


@pytest.mark.parametrize("files", [{}, {"run.sp": None}, {"cells.spice": "* cells\n"}])
def test_agreement_that_cannot_run_fails(tmp_path, capsys, files):
    for name, text in files.items():
        (tmp_path / name).write_text(deck(tmp_path) if text is None else text)
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "cold"}
    assert agreement.main({"code_width_ps": 19.5}, environ) == 1
    out = capsys.readouterr()
    assert " = " not in out.out and "no agreement" in out.err


def test_agreement_without_the_lines_width_fails(tmp_path, capsys):
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "cold"}
    assert agreement.main({"dnl_lsb": 0.1}, environ) == 1
    assert " = " not in capsys.readouterr().out


def test_mismatch_sample_gets_no_agreement(tmp_path, capsys):
    (tmp_path / "run.sp").write_text(deck(tmp_path, mismatch=True))
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "cold"}
    assert agreement.main({"code_width_ps": 19.5}, environ) == 0
    out = capsys.readouterr()
    assert " = " not in out.out and "mismatch sample" in out.err
