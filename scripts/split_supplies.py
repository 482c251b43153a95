#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# split_supplies.py     gadvin_core with one supply port a block
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

CORE  = "gadvin_core"
SPLIT = "gadvin_core_supplies"

# supply port of each instance, in port order
SUPPLIES = {
    "xgroupa":   "VDD_GROUPA",
    "xgroupb":   "VDD_GROUPB",
    "xstartbuf": "VDD_START",
    "xstopbuf":  "VDD_STOP",
    "xspare1":   "VDD_STOP",
    "xspare2":   "VDD_STOP",
    "xspare4":   "VDD_STOP",
    "xreset":    "VDD_RESET",
    "xparity":   "VDD_LOGIC",
    "xflops":    "VDD_LOGIC",
    "xbinary":   "VDD_LOGIC",
}
PORTS = list(dict.fromkeys(SUPPLIES.values()))

SUPPLY = re.compile(r"(?i)(?<!\S)VDD(?!\S)")


class SplitError(Exception):
    pass


def split(text, source):
    lines = text.splitlines()
    header = [number for number, line in enumerate(lines)
              if re.match(rf"(?i)\.subckt\s+{CORE}\s", line)]
    if len(header) != 1:
        raise SplitError(f"{source} defines {CORE} {len(header)} times")
    first = header[0]
    last = next((number for number in range(first, len(lines))
                 if re.match(r"(?i)\.ends\b", lines[number])), None)
    if last is None:
        raise SplitError(f"{source}: {CORE} has no .ends")

    out = []
    owner, found = None, {}
    for number in range(first, last + 1):
        line = lines[number]
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            out.append(line)
            continue

        # owner of this line and its continuations
        if words[0][0] != "+":
            owner = words[0].lower()
        if owner == ".subckt":
            line = re.sub(rf"(?i)\b{CORE}\b", SPLIT, line, count=1)
            replacement = " ".join(PORTS)
        elif owner.startswith("x"):
            replacement = SUPPLIES.get(owner)
            if replacement is None:
                raise SplitError(f"{source}:{number + 1}: instance {owner} has no supply "
                                 f"in {Path(__file__).name}")
        elif owner == ".ends":
            out.append(re.sub(rf"(?i)\b{CORE}\b", SPLIT, line))
            continue
        else:
            raise SplitError(f"{source}:{number + 1}: '{words[0]}' is not an instance")

        line, count = SUPPLY.subn(replacement, line)
        found[owner] = found.get(owner, 0) + count
        out.append(line)

    # every block on exactly one supply
    wrong = [owner for owner, count in found.items() if count != 1]
    if wrong:
        raise SplitError(f"{source}: {', '.join(wrong)} name VDD other than once")
    missing = [name for name in SUPPLIES if name not in found]
    if missing:
        raise SplitError(f"{source}: {CORE} has no instance {', '.join(missing)}")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=f"writes {SPLIT}, {CORE} with one supply a block")
    parser.add_argument("source", type=Path)
    parser.add_argument("-o", "--output", type=Path, required=True)
    arguments = parser.parse_args()

    try:
        body = split(arguments.source.read_text(), arguments.source)
    except (OSError, SplitError) as error:
        print(f"split_supplies: {error}", file=sys.stderr)
        return 1

    banner = "* " + "-" * 78
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(
        f"{banner}\n* {arguments.output.name}     written from {arguments.source.name}\n{banner}\n\n"
        + body)
    return 0


if __name__ == "__main__":
    sys.exit(main())
