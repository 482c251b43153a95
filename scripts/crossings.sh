#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# crossings.sh     block benches at the crossing corners, documented
# ------------------------------------------------------------------------------
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

config=crossings/crossings.toml
work=build/crossings
document=doc/crossings.rst
workers=4

# benches and crossings
read -r benches corners < <(python3 - "$config" <<'EOF'
import sys, tomllib
with open(sys.argv[1], "rb") as file:
    config = tomllib.load(file)
print(",".join(bench["name"] for bench in config["bench"]),
      ",".join(corner["name"] for corner in config["corner"]))
EOF
)
[ -n "${corners:-}" ] || { echo "crossings: no benches or corners in $config" >&2; exit 1; }

# one configuration per crossing
# signoff sim empties build/signoff/NAME.sim.BENCH, so each crossing's copy
# gives every run a folder of its own, and parallel runs never share one.
rm -rf "$work"
mkdir -p "$work/runs"
for corner in ${corners//,/ }; do
    cp "$config" "$work/crossings_$corner.toml"
done

# one run
run() {
    local bench=$1 corner=$2 delay=$3
    local out=$work/runs/$corner.$bench

    # Every run extracts the drawn section to the same file, and two that
    # start together can simulate the schematic instead, so starts are spread.
    sleep "$delay"
    /usr/bin/time -f '%U %S %e' -o "$out.time" \
        signoff sim "$work/crossings_$corner.toml" "$bench" --corner "$corner" --samples 0 \
        > "$out.log" 2>&1
    echo $? > "$out.rc"
    echo "crossings: $bench at $corner, exit $(cat "$out.rc")"
}
export -f run
export work

# all runs, the longest benches first
# The configuration lists the benches from the shortest to the longest.
started=$(date +%s)
job=0
for bench in $(tr ',' '\n' <<< "$benches" | tac); do
    for corner in ${corners//,/ }; do
        echo "$bench $corner $(( job < workers ? 30 * job : 0 ))"
        job=$(( job + 1 ))
    done
done | xargs -P "$workers" -n 3 bash -c 'run "$@"' run
wall=$(( $(date +%s) - started ))

# document
python3 - "$config" "$work/runs" "$document" "$wall" <<'EOF'
import re, sys, textwrap, time, tomllib
from pathlib import Path

config_path, runs, document, wall = sys.argv[1], Path(sys.argv[2]), Path(sys.argv[3]), int(sys.argv[4])
with open(config_path, "rb") as file:
    config = tomllib.load(file)
benches = [bench["name"] for bench in config["bench"]]
corners = config["corner"]
specs = config.get("spec", [])


def limit(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        bound = f"{spec['min']} to {spec['max']} {unit}"
    elif "min" in spec:
        bound = f"at least {spec['min']} {unit}"
    else:
        bound = f"at most {spec['max']} {unit}"
    if "samples" in spec:
        return f"{spec.get('statistic', 'each')} of {spec['samples']} samples {bound}"
    return bound


# reading a run
# signoff prints "BENCH CORNER: name=value, ..." for the figures, or the
# error in their place, then a line "row NAME, VERDICT: detail" for each row.
# Past 30 figures it ends with "and N more", which the logs of the run hold.
FIGURE = re.compile(r"^[A-Za-z_]\w*=\S+$")
ROW = re.compile(r"^row (\S+), (met|missed|not measured)(?: on the \w+)?: (.*)$")
MORE = re.compile(r" and (\d+) more$")
LOGGED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
                    r"(?:\s+\w+=\s*\S+)*\s*$")


def logged(folder, printed, count):
    figures = {}
    for name in ("run.log", "post.log"):
        if (folder / name).exists():
            for line in (folder / name).read_text(errors="replace").splitlines():
                match = LOGGED.match(line)
                if match and match[1] not in printed and match[1] not in figures:
                    figures[match[1]] = f"{float(match[2]):.5g}"
    return dict(list(figures.items())[:count]) if len(figures) >= count else None


def parse(bench, corner):
    result = {"figures": {}, "rows": {}, "errors": [], "notes": [], "netlists": set()}
    log = runs / f"{corner}.{bench}.log"
    if not log.exists():
        result["errors"].append("not run")
        return result
    head = f"{bench} {corner}: "
    text = log.read_text(errors="replace")
    folder = re.search(r"runs in (\S+?)/?$", text, re.M)
    folder = Path(folder[1] if folder else f"build/signoff/crossings_{corner}.sim.{bench}/spec") / bench / corner
    for line in text.splitlines():
        line = line.strip()
        row = ROW.match(line)
        if line.startswith(head):
            printed = line[len(head):]
            more = MORE.search(printed)
            items = printed[:more.start()].split(", ") if more else printed.split(", ")
            if not all(FIGURE.match(item) for item in items):
                result["errors"].append(printed)
                continue
            result["figures"].update(item.split("=", 1) for item in items)
            if more:
                rest = logged(folder, result["figures"], int(more[1]))
                if rest is None:
                    result["errors"].append(f"{more[1]} figures past the printed ones not found in {folder}")
                else:
                    result["figures"].update(rest)
        elif row:
            name, verdict, detail = row.groups()
            detail = detail.removesuffix(f" at {corner}")
            if verdict != "not measured":
                detail = detail.split(" ", 1)[0]
            result["rows"][name] = (verdict, detail)
        elif line.startswith("Not a sign-off."):
            result["netlists"].add(line.split(".", 1)[1].split(";")[0].split(" of ")[0].strip())
        elif line:
            result["notes"].append(line)

    status = runs / f"{corner}.{bench}.rc"
    status = status.read_text().strip() if status.exists() else "no status"
    times = runs / f"{corner}.{bench}.time"
    times = times.read_text().split("\n") if times.exists() else []
    times = [line for line in times if re.match(r"^[\d.]+ [\d.]+ [\d.]+$", line)]
    result["cpu"] = sum(map(float, times[-1].split()[:2])) if times else 0.0
    if status not in ("0", "1"):
        result["errors"].append(f"signoff sim exited with {status}")
    if not result["figures"] and not result["errors"]:
        result["errors"].append("no figures printed")
    return result


results = {(bench, corner["name"]): parse(bench, corner["name"]) for bench in benches for corner in corners}

# judging the runs
failed, missed, unjudged = [], [], []
for (bench, corner), result in results.items():
    for spec in specs:
        if spec["figure"].split(".")[0] != bench:
            continue
        verdict = result["rows"].get(spec["name"])
        if verdict is None and "samples" in spec:
            unjudged.append(spec["name"])
        elif verdict is None:
            result["errors"].append(f"row {spec['name']} gave no verdict")
        elif verdict[0] == "missed":
            missed.append((bench, corner, spec, verdict[1]))
        elif verdict[0] == "not measured":
            result["errors"].append(f"row {spec['name']} not measured")
    if result["errors"]:
        failed.append((bench, corner, result["errors"]))


# table
def cell(text):
    return str(text).replace("*", r"\*").replace("`", "'") or "--"


names = [corner["name"] for corner in corners]
table = [["Bench", "Figure"] + names]
for bench in benches:
    line = [bench, "run"]
    for name in names:
        result = results[bench, name]
        status = result["errors"] or [f"made, {result.get('cpu', 0.0):.0f} s CPU"]
        line.append("; ".join(status + result["notes"]))
    table.append(line)
    for spec in specs:
        if spec["figure"].split(".")[0] != bench:
            continue
        line = [bench, f"row {spec['name']}, {limit(spec)}"]
        for name in names:
            verdict = results[bench, name]["rows"].get(spec["name"])
            line.append(", ".join(verdict) if verdict else "no verdict")
        table.append(line)
    figures = []
    for name in names:
        figures += [figure for figure in results[bench, name]["figures"] if figure not in figures]
    for figure in figures:
        table.append([bench, figure] + [results[bench, name]["figures"].get(figure, "not printed")
                                       for name in names])

rows, named = [], None
for line in table:
    rows.append(("   * - " + (cell(line[0]) if line[0] != named else "")).rstrip())
    rows += ["     - " + cell(item) for item in line[1:]]
    named = line[0]

# crossings
described = []
for corner in corners:
    passives = {corner.get(key, "typical") for key in ("res", "cap", "hbt")}
    passives = (f"res, cap and hbt {passives.pop()}" if len(passives) == 1 else
                ", ".join(f"{key} {corner.get(key, 'typical')}" for key in ("res", "cap", "hbt")))
    described.append(f"- {corner['name']}: {corner['process']}, {corner['vdd']:.2f} V, "
                     f"{corner['temp']} C, {passives}.")

# findings
findings = []
for bench, corner, spec, value in missed:
    findings.append(f"- {bench} at {corner} missed row {spec['name']}: {value} {spec.get('unit', '')} "
                    f"against {limit(spec)}.")
for bench, corner, errors in failed:
    findings.append(f"- {bench} at {corner} could not be made: {cell('; '.join(errors))}.")
if not findings:
    findings.append("- Every run was made and met its rows.")
unjudged = sorted(set(unjudged))

netlists = set().union(*(result["netlists"] for result in results.values()))
netlists = " and ".join(sorted(netlists)).lower() or "unknown"
cpu = sum(result.get("cpu", 0.0) for result in results.values())
date = time.strftime("%Y-%m-%d")
widths = " ".join(["10", "18"] + [str(72 // len(names))] * len(names))
rows = "\n".join(rows)
crossings = "\n".join(described)

scope = textwrap.fill(
    "Before the corners count as closed, the specification asks for each block's shortest bench "
    "to be run once at the crossings that its ranges allow, and for every result to be recorded. "
    "This document is generated by ``scripts/crossings.sh`` (``make crossings``) and is not a "
    f"sign-off. The runs of {date} used the {netlists} netlists, with no mismatch (one nominal "
    "run for each bench and crossing). The crossings are judged by the project's rows on these "
    f"benches, with the same limits. The {len(results)} runs took {cpu / 60:.1f} CPU minutes "
    f"and {wall / 60:.1f} minutes of wall time.", 79)
findings = "\n".join(textwrap.fill(finding, 79, subsequent_indent="  ") for finding in findings)
if unjudged:
    findings += "\n\n" + textwrap.fill(
        f"The rows {' and '.join(unjudged)} are judged on mismatch samples, which these runs have "
        "none of, so they give no verdict here; the table gives the figure of the nominal run.", 79)

text = f""".. ------------------------------------------------------------------------------
.. crossings.rst     benches of gadvin at the crossing corners
.. ------------------------------------------------------------------------------

======================
gadvin crossing runs
======================

1. Scope
========

{scope}

2. Crossings
============

Each crossing sets the process, the supply, the temperature and the corners
of the resistors, MIM capacitors and bipolars, as follows.

{crossings}

3. Results
==========

The table gives, for each bench and crossing, how the run ended, the verdict
and value of each row, and every figure that the bench printed, as printed.

.. list-table::
   :header-rows: 1
   :widths: {widths}

{rows}

4. Failures
===========

The runs that missed a row or could not be made are listed below.

{findings}
"""
document.write_text(text)
print(f"crossings: {document}, {len(missed)} rows missed, {len(failed)} runs not made, "
      f"{cpu / 60:.1f} CPU minutes")
sys.exit(1 if failed else 0)
EOF
