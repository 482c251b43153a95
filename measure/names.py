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


def start_line(line):
    return f"v(xdut.start_line{line})"


def stop_line(line):
    return f"v(xdut.stop_line{line})"


# line 0's inputs time the edge buffers
START_LINE = start_line(0)
STOP_LINE  = stop_line(0)

# Stages 1 to 7 of line 0 sit in its own section subcircuit. Arbiter 8 sits
# there too, while tap 8 is a port of the section and takes the line's name.
# The section is simulated from its extraction, which is flat: the arbiter
# node xa1.sd is the net xa1_sd.
SECTION_STAGES   = range(1, 8)
SECTION_ARBITERS = range(1, 9)


def _tap(path, line_input, line, stage):
    if not 0 <= stage <= STAGES[line]:
        raise ValueError(f"line {line} has no tap {stage}")
    if stage == 0:
        return line_input(line)
    if line == 0 and stage in SECTION_STAGES:
        return f"v(xdut.xline0.xsection.{path}{stage})"
    return f"v(xdut.xline{line}.{path}{stage})"


def start_tap(line, stage):
    return _tap("s", start_line, line, stage)


def stop_tap(line, stage):
    return _tap("p", stop_line, line, stage)


def _decision(node, line, stage):
    if not 1 <= stage <= STAGES[line]:
        raise ValueError(f"line {line} has no arbiter {stage}")
    if line == 0 and stage in SECTION_ARBITERS:
        return f"v(xdut.xline0.xsection.xa{stage}_{node})"
    return f"v(xdut.xline{line}.x{stage}.xa.{node})"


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
