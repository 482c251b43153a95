# ------------------------------------------------------------------------------
# shared.py     corner headers of the model's decks
# ------------------------------------------------------------------------------

import re
from pathlib import Path

from measure import MeasureError

LIB     = re.compile(r"^\.lib\s+(\S+)\s+(\S+)\s*$", re.I)
SEED    = re.compile(r"\bseed=\d+\b", re.I)
NETLIST = re.compile(r"^\.include\s+cells\.spice\s*$", re.I)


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


def has_mismatch(header):
    """A header that loads any of the kit's mismatch sections."""
    return any(match and match.group(2).lower().endswith("_mismatch")
               for match in map(LIB.match, header.splitlines()))
