#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# fit_mims.py     MIM classes fitted to lines bench thresholds
# ------------------------------------------------------------------------------
#
# usage: fit_mims.py BASE PERTURBED --base-tree TREE --tree TREE [--current RUN]
#   BASE, PERTURBED: signoff sim output folders of the lines bench at the same
#   points, on two copies of the project (--base-tree, --tree) whose MIMs
#   differ; CURRENT, a run of this project as it stands (default BASE).
#
# The two runs give each stage's delta per fF of its MIM at every point. A
# trial set of sides then moves each threshold of the current run by the sum
# of those slopes times the change of capacitance of the stages up to it. The search
# minimises the largest ratio of a DNL, INL or spacing figure to its row over
# every point, and prints the sides that it found.

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy  # noqa: E402
import scipy.optimize  # noqa: E402

from measure import names  # noqa: E402

# the kit's MIM: area and edge capacitance
AREA_F_UM2 = 1.5e-15
EDGE_F_UM  = 40e-18

# rows
DNL_LSB    = 0.3
INL_LSB    = 0.5
SPACING_PS = 10.0

# classes: the section's three and the netlist's parameters
CLASSES = {
    "section_first":  [(0, 1)],
    "section_second": [(0, 2)],
    "section_later":  [(0, stage) for stage in range(3, 9)],
    "mim_l0_later":   [(0, stage) for stage in range(9, 17)],
    "mim_l1_first":   [(1, 1)],
    "mim_l1_second":  [(1, 2)],
    "mim_l1_later":   [(1, stage) for stage in range(3, 9)],
    "mim_l2_first":   [(2, 1)],
    "mim_l2_second":  [(2, 2)],
    "mim_l2_later":   [(2, 3), (2, 4)],
    "mim_l3_first":   [(3, 1)],
    "mim_l3_second":  [(3, 2)],
    "mim_l4_first":   [(4, 1)],
}
OWNER = {stage: name for name, stages in CLASSES.items() for stage in stages}
SECTION_STAGES = {"section_first": 1, "section_second": 2, "section_later": 3}

# the kit's smallest MIM side, um
SMALLEST = 1.14

# weight of each point's own largest ratio beside the largest of all
SPREAD = 0.2

# the four corners, ff at 1.08 V and 105 C, and ff at 1.32 V and 105 C
HOT_LOW = "fast_temp_105_vdd_1.08"
POINTS = ("typ", "slow", "cold", "fast", HOT_LOW, "fast_temp_105_vdd_1.32")

ROW = re.compile(r"^\s*(\d+)\s+(\d)\s+(\d+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s*$")


def capacitance(side):
    return (AREA_F_UM2 * side ** 2 + EDGE_F_UM * 4 * side) * 1e15


def sides(tree):
    """Side in um of every class in the project at TREE."""
    found = {}
    text = (tree / "spice/vdl_line.spice").read_text()
    section = (tree / "cells/line40_section.sch").read_text()
    for name in CLASSES:
        if name in SECTION_STAGES:
            match = re.search(rf"name=xs{SECTION_STAGES[name]} capw=([\d.]+)u", section)
        else:
            match = re.search(rf"\b{name}\s*=\s*([\d.]+)u", text)
        if not match:
            raise SystemExit(f"fit_mims: no side of {name} in {tree}")
        found[name] = float(match.group(1))
    return found


def thresholds(run):
    """Thresholds in ps by (line, stage) from a lines run's post log."""
    found = {}
    for line in (run / "post.log").read_text().splitlines():
        match = ROW.match(line)
        if match:
            found[int(match.group(2)), int(match.group(3))] = float(match.group(4))
    if sorted(found) != sorted(names.stages()):
        raise SystemExit(f"fit_mims: {run} holds {len(found)} thresholds, 31 are needed")
    return found


def slopes(base, perturbed, before, after):
    """ps of each stage's delta per fF of its MIM."""
    result = {}
    for line, stage in names.stages():
        change = perturbed[line, stage] - base[line, stage]
        if stage > 1:
            change -= perturbed[line, stage - 1] - base[line, stage - 1]
        owner = OWNER[line, stage]
        result[line, stage] = change / (capacitance(after[owner]) - capacitance(before[owner]))
    return result


def moved(base, slope, present, trial):
    result = {}
    for line, stage in names.stages():
        shift = sum(slope[line, index] * (capacitance(trial[OWNER[line, index]])
                                          - capacitance(present[OWNER[line, index]]))
                    for index in range(1, stage + 1))
        result[line, stage] = base[line, stage] + shift
    return result


def figures(found):
    ordered = [found[names.threshold_stage(n)] for n in names.THRESHOLDS]
    lsb = (ordered[-1] - ordered[0]) / 30
    dnl = max(abs((b - a) / lsb - 1) for a, b in zip(ordered, ordered[1:]))
    inl = max(abs((t - ordered[0]) / lsb - i) for i, t in enumerate(ordered))
    spacing = min(b - a for a, b in zip(ordered, ordered[1:]))
    return dnl, inl, spacing, lsb


def cost(points, present, trial, bounds):
    """Largest ratio of a figure to its bound; BOUNDS holds the DNL and the
    spacing of each point, and the code width's range."""
    worst = 0.0
    low, high = bounds["width"]
    for point, (base, slope) in points.items():
        dnl, inl, spacing, lsb = figures(moved(base, slope, present, trial))
        dnl_bound, spacing_bound, inl_bound = bounds[point]
        worst = max(worst, dnl / dnl_bound, (lsb - spacing) / (lsb - spacing_bound),
                    inl / inl_bound, lsb / high, low / lsb)
    return worst


def linear_program(points, present, movable, bounds, trust):
    """One step of the minimax fit: the thresholds are linear in the change of
    each movable class's capacitance, and each point's LSB is held at its
    present value, so that the largest ratio of a DNL or spacing figure to its
    bound is a linear program, with the code width held within its bounds. A small weight on each point's own largest ratio keeps the
    points that do not bind from drifting. TRUST bounds each change, in fF."""
    count, names_of_points = len(movable), list(points)
    width = count + len(names_of_points) + 1
    rows, limits = [], []

    def add(coefficients, point, weight, limit):
        row = list(coefficients) + [0.0] * (len(names_of_points) + 1)
        if point is not None:
            row[count + names_of_points.index(point)] = -weight
        rows.append(row)
        limits.append(limit)

    for point, (base, slope) in points.items():
        dnl_bound, spacing_bound, inl_bound = bounds[point]
        ordered = [names.threshold_stage(n) for n in names.THRESHOLDS]
        values = [base[stage] for stage in ordered]
        gains = []
        for line, stage in ordered:
            row = [0.0] * count
            for earlier in range(1, stage + 1):
                owner = OWNER[line, earlier]
                if owner in movable:
                    row[movable.index(owner)] += slope[line, earlier]
            gains.append(numpy.array(row))
        lsb = (values[-1] - values[0]) / 30
        lsb_gain = (gains[-1] - gains[0]) / 30

        # DNL and spacing of each code, against the point's own largest ratio
        for index in range(30):
            code = values[index + 1] - values[index]
            code_gain = gains[index + 1] - gains[index]
            for sign in (1, -1):
                add(sign * (code_gain - lsb_gain), point, dnl_bound * lsb, -sign * (code - lsb))
            add(-(code_gain - lsb_gain), point, lsb - spacing_bound, code - lsb)

        # INL of each threshold, and the code width within its bounds
        for index in range(31):
            error = values[index] - values[0] - index * lsb
            error_gain = gains[index] - gains[0] - index * lsb_gain
            for sign in (1, -1):
                add(sign * error_gain, point, inl_bound * lsb, -sign * error)
        low, high = bounds["width"]
        add(lsb_gain, None, 0.0, high - lsb)
        add(-lsb_gain, None, 0.0, lsb - low)

        # the section's later stages at the fast corner, for its own row
        least = bounds.get("section_delta")
        if least and point == "fast":
            for stage in range(3, 9):
                later, earlier = ordered.index((0, stage)), ordered.index((0, stage - 1))
                add(-(gains[later] - gains[earlier]), None, 0.0,
                    values[later] - values[earlier] - least)

    # the largest ratio over the points
    for index in range(len(names_of_points)):
        row = [0.0] * width
        row[count + index] = 1.0
        row[-1] = -1.0
        rows.append(row)
        limits.append(0.0)

    objective = [0.0] * count + [SPREAD / len(names_of_points)] * len(names_of_points) + [1.0]
    limits_x = [(-trust, trust)] * count + [(0, None)] * (len(names_of_points) + 1)
    result = scipy.optimize.linprog(objective, A_ub=numpy.array(rows), b_ub=numpy.array(limits),
                                    bounds=limits_x, method="highs")
    if not result.success:
        return None
    return dict(zip(movable, result.x[:count]))


def side_of(capacitance_ff):
    area = max(capacitance_ff, capacitance(SMALLEST)) * 1e-15
    side = (-4 * EDGE_F_UM + math.sqrt((4 * EDGE_F_UM) ** 2 + 4 * AREA_F_UM2 * area)) \
        / (2 * AREA_F_UM2)
    return round(side / 0.005) * 0.005


def centred(points, present, movable, bounds):
    """Every movable class scaled alike, so that the code width's range over
    the points sits in the middle of its bounds, as a ratio."""
    low, high = bounds["width"]
    best, chosen = math.inf, dict(present)
    for step in range(-80, 81):
        scale = 1 + step * 0.001
        trial = dict(present, **{name: present[name] * math.sqrt(scale) for name in movable})
        widths = [figures(moved(base, slope, present, trial))[3] for base, slope in points.values()]
        value = max(max(widths) / high, low / min(widths))
        if value < best:
            best, chosen = value, trial
    return {name: round(side / 0.005) * 0.005 for name, side in chosen.items()}


def search(points, present, fixed, bounds):
    """Sequential linear programs over the classes not FIXED, each from the
    thresholds that the last one predicts, within a shrinking trust region."""
    movable = [name for name in CLASSES if name not in fixed]
    trial = centred(points, present, movable, bounds)
    best = cost(points, present, trial, bounds)
    for trust in (2.0,) * 6 + (1.0,) * 4 + (0.5,) * 4:
        moved_points = {point: (moved(base, slope, present, trial), slope)
                        for point, (base, slope) in points.items()}
        change = linear_program(moved_points, trial, movable, bounds, trust)
        if change is None:
            continue
        candidate = dict(trial, **{name: side_of(capacitance(trial[name]) + change[name])
                                   for name in movable})
        value = cost(points, present, candidate, bounds)
        if value < best:
            trial, best = candidate, value
    return trial, best


def main():
    parser = argparse.ArgumentParser(description="fits the MIM classes to lines runs")
    parser.add_argument("base", type=Path)
    parser.add_argument("perturbed", type=Path)
    parser.add_argument("--base-tree", type=Path, default=ROOT, help="the base copy")
    parser.add_argument("--tree", type=Path, required=True, help="the perturbed copy")
    parser.add_argument("--current", type=Path, help="a run of this project")
    parser.add_argument("--fixed", nargs="*", default=[], help="classes left as they are")
    parser.add_argument("--width", nargs=2, type=float, default=(13.4, 31.5), metavar=("LOW", "HIGH"),
                        help="code width range in ps at every point, inside the rows' 13 to 32 ps")
    parser.add_argument("--bounds", nargs=4, type=float, metavar=("DNL", "SPACING", "HOT_DNL", "HOT_SPACING"),
                        default=(DNL_LSB, SPACING_PS, DNL_LSB, SPACING_PS),
                        help="DNL in LSB and spacing in ps to fit to, at the corners and at ff, "
                             "1.08 V, 105 C (default: the rows)")
    parser.add_argument("--inl", type=float, default=INL_LSB,
                        help="INL in LSB to fit to at the corners (default: the row)")
    parser.add_argument("--section-delta", type=float, metavar="PS",
                        help="least delta in ps of stages 3 to 8 of line 0 at the fast corner")
    arguments = parser.parse_args()

    present = sides(ROOT)
    before, after = sides(arguments.base_tree), sides(arguments.tree)
    current = arguments.current or arguments.base
    points = {}
    for point in POINTS:
        base = thresholds(arguments.base / "spec/lines" / point)
        other = thresholds(arguments.perturbed / "spec/lines" / point)
        points[point] = (thresholds(current / "spec/lines" / point),
                         slopes(base, other, before, after))

    dnl, spacing, hot_dnl, hot_spacing = arguments.bounds
    # the INL row holds at the corners; at ff, 1.08 V, 105 C the INL is
    # bounded by the DNL's bound there
    bounds = {point: (hot_dnl, hot_spacing, hot_dnl) if point == HOT_LOW
              else (dnl, spacing, arguments.inl) for point in POINTS}
    bounds["width"] = arguments.width
    bounds["section_delta"] = arguments.section_delta
    fitted, best = search(points, present, set(arguments.fixed), bounds)
    print(f"largest ratio to the bounds: {cost(points, present, present, bounds):.3f} now, "
          f"{best:.3f} fitted")
    print(f"{'point':<28} {'DNL':>6} {'INL':>6} {'space':>7} {'LSB':>6}   fitted: "
          f"{'DNL':>6} {'INL':>6} {'space':>7} {'LSB':>6}")
    for point, (base, slope) in points.items():
        now = figures(base)
        after = figures(moved(base, slope, present, fitted))
        print(f"{point:<28} {now[0]:6.3f} {now[1]:6.3f} {now[2]:7.2f} {now[3]:6.2f}   "
              f"        {after[0]:6.3f} {after[1]:6.3f} {after[2]:7.2f} {after[3]:6.2f}")
    print()
    for name in present:
        print(f"{name:<15} {present[name]:7.3f}u -> {fitted[name]:7.3f}u")
    return 0


if __name__ == "__main__":
    sys.exit(main())
