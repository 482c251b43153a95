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

START_LINE = "v(xdut.start_line)"
STOP_LINE  = "v(xdut.stop_line)"

# Stages 1 to 7 of line 0 sit in its own section subcircuit. Arbiter 8 sits
# there too, while tap 8 is a port of the section and takes the line's name.
SECTION_STAGES   = range(1, 8)
SECTION_ARBITERS = range(1, 9)


def _tap(path, common, line, stage):
    if not 0 <= stage <= STAGES[line]:
        raise ValueError(f"line {line} has no tap {stage}")
    if stage == 0:
        return common
    if line == 0 and stage in SECTION_STAGES:
        return f"v(xdut.xline0.xsection.{path}{stage})"
    return f"v(xdut.xline{line}.{path}{stage})"


def start_tap(line, stage):
    return _tap("s", START_LINE, line, stage)


def stop_tap(line, stage):
    return _tap("p", STOP_LINE, line, stage)


def _decision(node, line, stage):
    if not 1 <= stage <= STAGES[line]:
        raise ValueError(f"line {line} has no arbiter {stage}")
    if line == 0 and stage in SECTION_ARBITERS:
        return f"v(xdut.xline0.xsection.xa{stage}.{node})"
    return f"v(xdut.xline{line}.xa{stage}.{node})"


def start_decision(line, stage):
    return _decision("sd", line, stage)


def stop_decision(line, stage):
    return _decision("rd", line, stage)


def start_won(line, stage):
    return f"v(xdut.l{line}s{stage})"


def stop_won(line, stage):
    return f"v(xdut.l{line}r{stage})"


def stages():
    return [(line, stage) for line in LINES for stage in range(1, STAGES[line] + 1)]


def threshold_stage(n):
    if n not in THRESHOLDS:
        raise ValueError(f"no threshold {n}")
    line = (n & -n).bit_length() - 1
    return line, ((n >> line) + 1) // 2
