# ------------------------------------------------------------------------------
# agreement.py     model code width against the transistor lines
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

from measure import MeasureError, cli, model, shared
from model import bench

INSTANCE = 1


def say(message):
    print(f"lines: {' '.join(message.split())}", file=sys.stderr, flush=True)


def code_width(header, netlist, folder):
    """Mean code width in ps of the model without mismatch: its stage and
    arbiter decks under HEADER and NETLIST in FOLDER, every sigma zero, and
    one instance swept."""
    binary = bench.testbench("sweep")
    rows = model.parameters(bench.characterise(header, folder, netlist, copies=False,
                                               alone=True), [])
    parameters = folder / "model.params"
    parameters.write_text(model.parameter_file(rows, ("mean without mismatch, every sigma zero",)))
    return bench.sweep(binary, parameters, INSTANCE, folder / "instance")["lsb_ps"]


def run(lines_width, folder):
    """Prints the agreement of the model with the lines run in FOLDER, whose
    code width is LINES_WIDTH ps; 0 on success."""
    try:
        header = shared.header_of_run((folder / "run.sp").read_text())
        if shared.has_mismatch(header):
            say("the run is a mismatch sample, which the model without mismatch is not "
                "compared with")
            return 0
        netlist = folder / "cells.spice"
        if not netlist.is_file():
            raise MeasureError(f"the run has no netlist {netlist}")
        width = code_width(shared.corner_header(header), netlist, folder / "agreement")
        error = model.agreement(width, lines_width)
        figures = [cli.figure("model_code_width_ps", width),
                   cli.figure("code_width_error_pct", error)]
    except OSError as error:
        say(f"no agreement: cannot read {error.filename}: {error.strerror}")
        return 1
    except MeasureError as error:
        say(f"no agreement: {error}")
        return 1
    except Exception as error:
        # one line for the sign-off log, never a traceback
        say(f"no agreement ({type(error).__name__}: {error})")
        return 2
    print(f"model code width {width:.3f} ps against {lines_width:.3f} ps of the lines")
    print("\n".join(figures))
    return 0


def main(figures, environ):
    """The agreement after the lines bench's own figures, in a sign-off run."""
    if not environ.get("SIGNOFF_CORNER"):
        say("no SIGNOFF_CORNER, so the waves are measured without the model's agreement")
        return 0
    if "code_width_ps" not in figures:
        say("no agreement: the lines gave no code width")
        return 1
    return run(figures["code_width_ps"], Path(environ["SIGNOFF_DIR"]))
