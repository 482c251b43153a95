# ------------------------------------------------------------------------------
# bench.py     model bench: stages on transistors, instances in Verilator
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

from measure import MeasureError, cli, model, raw, shared

ROOT = Path(__file__).resolve().parents[1]

ARBITERS      = 5
SEEDS         = range(101, 109)     # characterisation seeds
INSTANCES     = range(1, 21)        # seeds of the model instances
CONVERSIONS   = 65536
SWEEP_FROM_FS = -60_000
SWEEP_TO_FS   = 1_100_000
SWEEP_STEP_FS = 200
TIMEOUT_S     = 1800

# stage decks and the layout of what each one measures
STAGES = ("model/stages.sp", model.stage_layout)
COPIES = {"sections": ("model/section_copies.sp", model.section_copies_layout),
          "lines":    ("model/line_copies.sp", model.line_copies_layout)}
OFFSETS = "model/arbiters.sp"

FAILED = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|timestep too small|no such command|"
                    r"is not a valid .* line, ignored|^\s*undefined parameter|"
                    r"unable to open input file|^\s*too (few|many) parameters for subcircuit",
                    re.I | re.M)


def say(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def environment():
    needed = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set")
    return {name: os.environ[name] for name in needed}


# ==============================================================================
# ngspice
# ==============================================================================

def spice(deck, folder, netlist, header, parameters=()):
    """Runs one deck with HEADER and NETLIST in FOLDER; returns its log.
    PARAMETERS, pairs of name and value, go ahead of the deck's control block
    and so take the place of the deck's own values."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise MeasureError("PDK_ROOT not set")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    text = (ROOT / deck).read_text().splitlines()
    body = [line.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", kit) for line in text[1:]]
    if parameters:
        control = next((index for index, line in enumerate(body)
                        if line.strip().lower() == ".control"), None)
        if control is None:
            raise MeasureError(f"{deck} has no control block to set parameters ahead of")
        body[control:control] = [f".param {name} = {value}" for name, value in parameters]
    run = folder / "run.sp"
    run.write_text("\n".join([text[0], f".include {folder / 'header.spice'}",
                              f".include {netlist}"] + body) + "\n")
    say(f"ngspice {deck} in {folder}")
    try:
        result = subprocess.run(["ngspice", "-b", str(run)], cwd=folder, text=True,
                                capture_output=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"ngspice on {deck} ran out of time") from None
    except OSError as error:
        raise MeasureError(f"cannot run ngspice: {error.strerror}") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or FAILED.search(log):
        raise MeasureError(f"ngspice failed on {deck}, see {folder / 'run.log'}")
    return log


def stage_record(deck, layout, folder, netlist, header):
    spice(deck, folder, netlist, header)
    return model.record(model.delays(raw.read(folder / "waves.raw"), layout()))


def characterise(header, folder, netlist, copies=True, alone=False):
    """Stage deck, copies decks and arbiter deck under one corner header; with
    ALONE, the stage deck's second run, with STOP alone."""
    deck, layout = STAGES
    stages = folder / "stages"
    spice(deck, stages, netlist, header, [("also_alone", 1)] if alone else ())
    found = {"stages": model.record(model.delays(raw.read(stages / "waves.raw"), layout()))}
    if alone:
        found["alone"] = model.record(model.delays(raw.read(stages / "alone.raw"),
                                                   model.stop_alone_layout()))
    if copies:
        found["copies"] = model.merge(*(stage_record(*COPIES[name], folder / name, netlist, header)
                                        for name in COPIES))
    log = spice(OFFSETS, folder / "arbiters", netlist, header)
    found["offsets"], found["input_offsets"] = model.arbiter_offsets(log, ARBITERS)
    return found


# ==============================================================================
# Verilator
# ==============================================================================

# make model-sim builds the testbenches; a run only checks that they are
# newer than their sources, so that a changed model is never judged by an
# old binary.
TESTBENCHES = {
    "sweep":     ["rtl/gadvin_encode.sv", "model/gadvin_model.sv", "model/sweep_tb.sv",
                  "model/launch.svh"],
    "histogram": ["rtl/gadvin_encode.sv", "model/gadvin_model.sv", "rtl/gadvin_test.sv",
                  "model/histogram_tb.sv", "model/launch.svh"],
}
BUILT = Path("build/model")


def testbench(name, root=ROOT):
    """Path of the built testbench NAME, checked against its sources."""
    binary = root / BUILT / name
    if not binary.is_file():
        raise MeasureError(f"{BUILT / name} is missing; run make model-sim")
    built = binary.stat().st_mtime
    for source in TESTBENCHES[name]:
        try:
            changed = (root / source).stat().st_mtime
        except OSError as error:
            raise MeasureError(f"cannot read {source}: {error.strerror}") from None
        if changed > built:
            raise MeasureError(f"{BUILT / name} is older than {source}; run make model-sim")
    return binary


def simulate(binary, arguments, folder):
    """Runs one testbench in FOLDER; returns what it printed."""
    folder.mkdir(parents=True, exist_ok=True)
    try:
        result = subprocess.run([str(binary), "+verilator+quiet", *arguments], cwd=folder,
                                text=True, capture_output=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{binary.name} ran out of time") from None
    except OSError as error:
        raise MeasureError(f"cannot run {binary}: {error.strerror}") from None
    (folder / f"{binary.name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or result.stderr.strip():
        raise MeasureError(f"{binary.name} failed: "
                           f"{(result.stderr or result.stdout).strip()[-300:]}")
    return result.stdout


def sweep(binary, parameters, seed, folder):
    """Direct-sweep linearity of the instance drawn with SEED."""
    return model.linearity(model.sweep(simulate(
        binary, [f"+model_params={parameters}", f"+model_seed={seed}",
                 f"+from_fs={SWEEP_FROM_FS}", f"+to_fs={SWEEP_TO_FS}",
                 f"+step_fs={SWEEP_STEP_FS}"], folder)))


def instance(binaries, parameters, seed, folder):
    """Direct sweep and code-density run of one instance."""
    found = sweep(binaries["sweep"], parameters, seed, folder)
    bins = model.histogram(simulate(
        binaries["histogram"], [f"+model_params={parameters}", f"+model_seed={seed}",
                                f"+from_fs={SWEEP_FROM_FS}", f"+to_fs={SWEEP_TO_FS}",
                                f"+conversions={CONVERSIONS}"], folder), CONVERSIONS)
    found["histogram_error_lsb"] = model.histogram_error(bins, found["dnl"])
    return found


# ==============================================================================
# Bench
# ==============================================================================

def parameters(header, folder, netlist):
    """The model's parameter rows at HEADER's corner, from runs in FOLDER."""
    nominal = characterise(shared.corner_header(header), folder / "nominal", netlist, alone=True)
    runs = [characterise(shared.corner_header(header, seed), folder / f"seed{seed}", netlist)
            for seed in SEEDS]
    return model.parameters(nominal, runs)


def main():
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    binaries = {name: testbench(name) for name in TESTBENCHES}
    try:
        header = Path(settings["SIGNOFF_HEADER"]).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the sign-off header: {error.strerror}") from None

    rows = parameters(header, folder, settings["SIGNOFF_NETLIST"])
    path = folder / "model.params"
    path.write_text(model.parameter_file(rows))

    found = {}
    for seed in INSTANCES:
        say(f"instance {seed}")
        found[seed] = instance(binaries, path, seed, folder / f"instance{seed:02d}")

    print("\n".join(model.parameter_table(rows)))
    print("\n".join(model.instance_table(found)))
    print("\n".join(cli.figure(name, value) for name, value in model.worst(found)))


IDEAL = ("-" * 78, "model_nominal.params     ideal model instance, 20 ps a code", "-" * 78, "",
         "Written by python3 -m model.bench --ideal tests/cases/model_nominal.params.",
         "Threshold n lies at 20n - 10 ps, so code n is centred on 20n ps.", "")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--ideal"] and len(sys.argv) == 3:
            Path(sys.argv[2]).write_text(model.parameter_file(model.ideal(), IDEAL))
        else:
            main()
    except MeasureError as error:
        say(" ".join(str(error).split()))
        sys.exit(1)
