# ------------------------------------------------------------------------------
# shared.py     corner headers and results shared between runs
# ------------------------------------------------------------------------------

import hashlib
import json
import os
import re
from pathlib import Path

from measure import MeasureError

ROOT    = Path(__file__).resolve().parents[1]
RECORDS = ROOT / "build/model"
LIB     = re.compile(r"^\.lib\s+(\S+)\s+(\S+)\s*$", re.I)
SEED    = re.compile(r"\bseed=\d+\b", re.I)
NETLIST = re.compile(r"^\.include\s+cells\.spice\s*$", re.I)

# what the lines deck's run depends on, besides the corner
LINES_SOURCES = ["benches/lines.sp", "spice/*.spice", "build/cells/*.spice",
                 "build/spice/*.spice", "build/layout/*.gds", "measure/*.py"]


# ==============================================================================
# Corner headers
# ==============================================================================

def _has_section(path, section):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    return re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$", text, re.I | re.M) is not None


def corner_header(header, seed=None):
    """The sign-off header of this corner without mismatch (SEED None), or with
    the kit's mismatch under SEED."""
    lines, seeds = [], 0
    for line in header.splitlines():
        if line.startswith("*") or not line.strip():
            continue
        match = LIB.match(line)
        if match:
            path, section = match.groups()
            base = section[:-len("_mismatch")] if section.lower().endswith("_mismatch") else section
            if not _has_section(path, base):
                raise MeasureError(f"{path} has no section {base}")
            if seed is not None and _has_section(path, base + "_mismatch"):
                base += "_mismatch"
            line = f".lib {path} {base}"
        elif line.lower().startswith(".option"):
            found = len(SEED.findall(line))
            if found != 1:
                raise MeasureError(f"option line with {found} seeds: {line}")
            seeds += 1
            line = SEED.sub(f"seed={seed or 1}", line)
        lines.append(line)
    if seeds != 1:
        raise MeasureError(f"the header has {seeds} option lines with a seed, 1 expected")
    return "\n".join(lines) + "\n"


def header_of_run(deck):
    """The corner header of a deck as the sign-off writes it: the lines after
    the title up to the netlist's include."""
    lines = deck.splitlines()
    for number, line in enumerate(lines[1:], 1):
        if NETLIST.match(line):
            return "\n".join(lines[1:number]) + "\n"
    raise MeasureError("the deck has no include of cells.spice after its header")


# ==============================================================================
# Lines record
# ==============================================================================

def digest(header, patterns, files=()):
    """First 16 hex digits of the digest of the corner without mismatch, of
    FILES and of the project's files that match PATTERNS."""
    found = hashlib.sha256(corner_header(header).encode())
    try:
        for path in files:
            found.update(Path(path).read_bytes())
        for pattern in patterns:
            for path in sorted(ROOT.glob(pattern)):
                found.update(str(path.relative_to(ROOT)).encode() + b"\0" + path.read_bytes())
    except OSError as error:
        raise MeasureError(f"cannot hash the sources of a record: {error}") from None
    return found.hexdigest()[:16]


def lines_path(header):
    """Where the code width of the lines deck without mismatch at HEADER's
    corner is kept, named by the digest of the corner and the sources."""
    return RECORDS / f"lines-{digest(header, LINES_SOURCES)}.json"


def publish(path, record):
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(f".{os.getpid()}.part")
    partial.write_text(json.dumps(record))
    os.replace(partial, path)


def read(path, name):
    """NAME from the record at PATH, or None where there is no record."""
    if not path.exists():
        return None
    try:
        value = json.loads(path.read_text())[name]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"unreadable record {path}: {error}") from None
    if not isinstance(value, float):
        raise MeasureError(f"{name} in {path} is not a number: {value!r}")
    return value
