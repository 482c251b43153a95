# ------------------------------------------------------------------------------
# bench.py     model bench: stage classes on transistors, model in Verilator
# ------------------------------------------------------------------------------

import fcntl
import hashlib
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from measure import MeasureError, cli, lines, model, raw, shared

ROOT = Path(__file__).resolve().parents[1]

ARBITERS      = 5
# fixed seeds of the characterisation runs, apart from the samples' seeds
SEEDS         = range(101, 109)
CONVERSIONS   = 65536
SWEEP_FROM_FS = -60_000
SWEEP_TO_FS   = 1_100_000
SWEEP_STEP_FS = 200
TIMEOUT_S     = 1800

# the sign-off netlist holds these cells, so a deck's own copies are dropped
OWN_CELLS = re.compile(r"^\.include\s+\S*(build/cells/|build/spice/line40_section)", re.I)
FAILED    = re.compile(r"^\s*(error\b|error:|fatal\b)|simulation\(s\) aborted|"
                       r"interrupted due to error|timestep too small|no such command",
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

def spice(deck, folder, settings, header):
    """Runs one deck with HEADER and the sign-off netlist; returns its log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    text = deck.read_text().splitlines()
    body = [line.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", settings["PDK_ROOT"])
            for line in text[1:] if not OWN_CELLS.match(line)]
    run = folder / "run.sp"
    run.write_text("\n".join([text[0],
                              f".include {folder / 'header.spice'}",
                              f".include {settings['SIGNOFF_NETLIST']}",
                              f".include {settings['PDK_ROOT']}/ihp-sg13g2/libs.ref/"
                              "sg13g2_stdcell/spice/sg13g2_stdcell.spice"] + body) + "\n")
    say(f"ngspice {deck.name} in {folder}")
    try:
        result = subprocess.run(["ngspice", "-b", str(run)], cwd=folder, text=True,
                                capture_output=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"ngspice on {deck.name} ran out of time") from None
    except OSError as error:
        raise MeasureError(f"cannot run ngspice: {error.strerror}") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or FAILED.search(log):
        raise MeasureError(f"ngspice failed on {deck.name}, see {folder / 'run.log'}")
    return log


# ==============================================================================
# Verilator
# ==============================================================================

# Verilator prints the same sweep and bins as Icarus, and draws the same
# instance, in about 1/30 of the time: 0.4 s against 11 s for the 65,536
# conversions. A testbench is built once for its sources, into a folder named
# by their digest, and every run of the bench shares it.
TESTBENCHES = {
    "sweep":     ["rtl/gadvin_encode.sv", "model/gadvin_model.sv", "model/sweep_tb.sv"],
    "histogram": ["rtl/gadvin_encode.sv", "model/gadvin_model.sv", "rtl/gadvin_test.sv",
                  "model/histogram_tb.sv"],
}
INCLUDED = ["model/launch.svh"]
VERILATOR = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
             "-j", "1", "-I" + str(ROOT / "model")]
BUILT = ROOT / "build/model"


def testbench(name):
    """Path of the built testbench NAME, built here if its sources changed."""
    digest = hashlib.sha256()
    try:
        version = subprocess.run(["verilator", "--version"], text=True, capture_output=True,
                                 timeout=TIMEOUT_S).stdout
        digest.update(" ".join(VERILATOR + [version]).encode())
        for source in TESTBENCHES[name] + INCLUDED:
            digest.update(source.encode() + b"\0" + (ROOT / source).read_bytes())
    except OSError as error:
        raise MeasureError(f"cannot hash the sources of {name}: {error}") from None
    folder = BUILT / f"{name}-{digest.hexdigest()[:16]}"
    binary = folder / name
    if binary.exists():
        return binary
    BUILT.mkdir(parents=True, exist_ok=True)
    # one build at a time; a run that waited finds the binary built
    with open(BUILT / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if binary.exists():
            return binary
        say(f"Verilator builds {name}")
        work = Path(tempfile.mkdtemp(dir=BUILT, prefix=f"{name}-building-"))
        try:
            built = subprocess.run(VERILATOR + ["--top-module", f"{name}_tb", "--Mdir", str(work),
                                                "-o", name,
                                                *(str(ROOT / source) for source in TESTBENCHES[name])],
                                   text=True, capture_output=True, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"Verilator ran out of time on {name}") from None
        except OSError as error:
            raise MeasureError(f"cannot run Verilator: {error.strerror}") from None
        (work / "build.log").write_text(built.stdout + built.stderr)
        if built.returncode != 0 or not (work / name).exists():
            raise MeasureError(f"Verilator failed on {name}, see {work / 'build.log'}")
        os.rename(work, folder)
    return binary


def simulate(name, arguments, folder):
    """Runs testbench NAME in FOLDER; returns what it printed."""
    binary = testbench(name)
    say(f"Verilator {name}")
    try:
        result = subprocess.run([str(binary), "+verilator+quiet", *arguments], cwd=folder,
                                text=True, capture_output=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name} ran out of time") from None
    except OSError as error:
        raise MeasureError(f"cannot run {binary}: {error.strerror}") from None
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or result.stderr.strip():
        raise MeasureError(f"{name} failed: {(result.stderr or result.stdout).strip()[-300:]}")
    return result.stdout


# ==============================================================================
# Corner records
# ==============================================================================

# The stage and arbiter decks run once a corner without mismatch, for the
# means, and once for each characterisation seed, for the sigmas. Every run of
# the bench at that corner shares these records, kept under a digest of the
# corner and of every source that they depend on; each record is made by the
# first run that reaches it, and the others wait for it.
SOURCES = ["model/stages.sp", "model/arbiters.sp", "model/bench.py", "spice/*.spice",
           "measure/*.py"]


def corner_folder(header, settings):
    """Folder of this corner's records, named by the digest of what they depend on."""
    return BUILT / f"corner-{shared.digest(header, SOURCES, [settings['SIGNOFF_NETLIST']])}"


def characterise(header, folder, settings):
    """Record of one run of the stage and arbiter decks under HEADER."""
    spice(ROOT / "model/stages.sp", folder / "stages", settings, header)
    delays = model.stage_delays(raw.read(folder / "stages/waves.raw"))
    log = spice(ROOT / "model/arbiters.sp", folder / "arbiters", settings, header)
    return model.record(delays, model.arbiter_offsets(log, ARBITERS))


def _make(path, make, wait):
    """The record at PATH, made here if no other run has made it. Without WAIT,
    None if another run is making it."""
    if path.exists():
        return json.loads(path.read_text())
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path.with_suffix(".lock"), "w") as lock:
        try:
            fcntl.flock(lock, fcntl.LOCK_EX | (0 if wait else fcntl.LOCK_NB))
        except BlockingIOError:
            return None
        if not path.exists():
            shared.publish(path, make())
        return json.loads(path.read_text())


def corner_records(header, folder, settings, seed):
    """The corner's record without mismatch, and those of the characterisation
    seeds when SEED is set. A run starts with the seed after its own sample's
    place, so the runs of a corner share the work."""
    records = corner_folder(header, settings)
    nominal = _make(records / "nominal.json",
                    lambda: characterise(shared.corner_header(header), folder / "nominal", settings), True)
    if not seed:
        return nominal, []

    def make(one):
        return lambda: characterise(shared.corner_header(header, one), folder / f"seed{one}", settings)

    order = list(SEEDS)
    first = int(seed) % len(order)
    order = order[first:] + order[:first]
    for one in order:
        _make(records / f"seed{one}.json", make(one), False)
    return nominal, [_make(records / f"seed{one}.json", make(one), True) for one in SEEDS]


# ==============================================================================
# Bench
# ==============================================================================

def main():
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    seed = os.environ.get("SIGNOFF_SEED", "")
    if seed and not seed.isdigit():
        raise MeasureError(f"SIGNOFF_SEED is {seed}, not a number")
    try:
        header = Path(settings["SIGNOFF_HEADER"]).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the sign-off header: {error.strerror}") from None
    figures = []

    # stage classes and arbiters on transistors, once a corner
    nominal, runs = corner_records(header, folder, settings, seed)
    rows = model.parameters(nominal, runs)
    parameters = folder / "model.params"
    parameters.write_text(model.parameter_file(rows))

    # one model instance: direct sweep and code-density run
    draw = [f"+model_params={parameters}", f"+model_seed={seed or 1}"]
    conversions = model.sweep(simulate(
        "sweep", draw + [f"+from_fs={SWEEP_FROM_FS}", f"+to_fs={SWEEP_TO_FS}",
                         f"+step_fs={SWEEP_STEP_FS}"], folder))
    direct = model.linearity(conversions)
    bins = model.histogram(simulate(
        "histogram", draw + [f"+from_fs={SWEEP_FROM_FS}", f"+to_fs={SWEEP_TO_FS}",
                             f"+conversions={CONVERSIONS}"], folder), CONVERSIONS)

    figures += [("missing_codes",       direct["missing_codes"]),
                ("dnl_lsb",             direct["dnl_lsb"]),
                ("inl_lsb",             direct["inl_lsb"]),
                ("histogram_error_lsb", model.histogram_error(bins, direct["dnl"])),
                ("code_width_ps",       direct["lsb_ps"])]

    # the five transistor lines, in the run without mismatch: the lines
    # bench's own run where it has kept its code width, else run here
    if not seed:
        kept = shared.lines_path(header)
        transistor = shared.read(kept, "code_width_ps")
        if transistor is None:
            spice(ROOT / "benches/lines.sp", folder / "lines", settings, header)
            _, found = lines.measure(raw.read(folder / "lines/waves.raw"))
            transistor = dict(found)["code_width_ps"]
            shared.publish(kept, {"code_width_ps": transistor})
        else:
            say(f"lines code width {transistor:.4f} ps from {kept}")
        figures += [("lines_code_width_ps",  transistor),
                    ("code_width_error_pct", model.agreement(direct["lsb_ps"], transistor))]

    print("\n".join(model.parameter_table(rows)))
    print("\n".join(cli.figure(name, value) for name, value in figures))


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["--build"]:
            for testbench_name in TESTBENCHES:
                testbench(testbench_name)
        else:
            main()
    except MeasureError as error:
        say(" ".join(str(error).split()))
        sys.exit(1)
