# ------------------------------------------------------------------------------
# names.py     vector names of the gadvin benches
# ------------------------------------------------------------------------------

# ==============================================================================
# Pins
# ==============================================================================

SUPPLY      = "v(vdd)"
CLOCK       = "v(clk)"
RESET       = "v(rst)"
START       = "v(start)"
STOP        = "v(stop)"
VALID       = "v(valid)"
CODE        = tuple(f"v(code{bit})" for bit in range(5))
RESET_PULSE = "v(xdut.rb)"

# ==============================================================================
# Lines
# ==============================================================================

STAGES     = (16, 8, 4, 2, 1)
LINES      = range(len(STAGES))
THRESHOLDS = range(1, 32)

# Lines 0 to 2 take their stop edges from stop line A, lines 3 and 4 from
# stop line B; stop tap j of a stop line serves stage j of each of its lines.
STOP_LINES = {0: "a", 1: "a", 2: "a", 3: "b", 4: "b"}


def _group(line):
    return f"xdut.xgroup{STOP_LINES[line]}"


def start_line(line):
    return f"v(xdut.start_line{line})"


def stop_line(line):
    return f"v(xdut.stop_line{STOP_LINES[line]})"


# Stages 1 to 7 of line 0 and of stop line A sit in the section subcircuit,
# with the arbiters of line 0's stages 1 to 8, while tap 8 is a port of the
# section and takes the group's name. The section is simulated from its
# extraction, which is flat: the arbiter node xa1.q is the net xa1_q.
SECTION_STAGES   = range(1, 8)
SECTION_ARBITERS = range(1, 9)


def _check(line, stage, first):
    if line not in LINES or not first <= stage <= STAGES[line]:
        raise ValueError(f"line {line} has no stage {stage}")


def start_tap(line, stage):
    _check(line, stage, 0)
    if stage == 0:
        return start_line(line)
    if line == 0 and stage in SECTION_STAGES:
        return f"v(xdut.xgroupa.xsection.s{stage})"
    return f"v({_group(line)}.s{line}_{stage})"


def stop_tap(line, stage):
    _check(line, stage, 0)
    if stage == 0:
        return stop_line(line)
    if STOP_LINES[line] == "a" and stage in SECTION_STAGES:
        return f"v(xdut.xgroupa.xsection.p{stage})"
    return f"v({_group(line)}.p{STOP_LINES[line]}{stage})"


def _arbiter(node, line, stage):
    _check(line, stage, 1)
    if line == 0 and stage in SECTION_ARBITERS:
        return f"v(xdut.xgroupa.xsection.xa{stage}_{node})"
    return f"v({_group(line)}.x{line}_{stage}.xa.{node})"


# The latch nodes fall where their side wins: Q for START, QB for STOP.
def start_latch(line, stage):
    return _arbiter("q", line, stage)


def stop_latch(line, stage):
    return _arbiter("qb", line, stage)


def start_won(line, stage):
    return f"v(xdut.l{line}s{stage})"


def stop_won(line, stage):
    return f"v(xdut.l{line}r{stage})"


def stages():
    return [(line, stage) for line in LINES for stage in range(1, STAGES[line] + 1)]


def saved():
    """Every vector that the lines, readout and conversions measures read
    from the lines, for the decks' .save lines."""
    found = []
    for line in LINES:
        for stage in range(STAGES[line] + 1):
            found += [start_tap(line, stage), stop_tap(line, stage)]
        for stage in range(1, STAGES[line] + 1):
            found += [start_won(line, stage), stop_won(line, stage),
                      start_latch(line, stage), stop_latch(line, stage)]
    return list(dict.fromkeys(found))


def threshold_stage(n):
    if n not in THRESHOLDS:
        raise ValueError(f"no threshold {n}")
    line = (n & -n).bit_length() - 1
    return line, ((n >> line) + 1) // 2
