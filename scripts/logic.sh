#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# logic.sh     test-mode logic bench and reset test in Icarus
# ------------------------------------------------------------------------------
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
tests=$root/tests/logic
work=${SIGNOFF_DIR:-$root/build/logic}
model=$root/model/gadvin_model.sv
params=$root/tests/cases/model_nominal.params
seed=1
minutes=10

fail() {
    echo "logic: $*" >&2
    exit 1
}

# tools and sources
for tool in iverilog vvp timeout; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done
for file in "$model" "$params" "$root/rtl/gadvin_encode.sv" "$root/rtl/gadvin_test.sv" \
        "$tests/logic_tb.sv" "$tests/reset_tb.sv"; do
    [ -f "$file" ] || fail "no file $file"
done
mkdir -p "$work" || fail "cannot make $work"

# build and run one testbench, then print its figure
run() {
    local bench=$1 figure=$2 status lines

    iverilog -g2012 -s "$bench" -o "$work/$bench.vvp" \
        "$model" "$root/rtl/gadvin_encode.sv" "$root/rtl/gadvin_test.sv" "$tests/$bench.sv" \
        > "$work/$bench.iverilog.log" 2>&1 || {
        cat "$work/$bench.iverilog.log" >&2
        fail "$bench did not compile"
    }

    timeout $((minutes * 60)) vvp -n "$work/$bench.vvp" \
        "+model_params=$params" "+model_seed=$seed" > "$work/$bench.log" 2>&1
    status=$?
    [ $status -ne 124 ] || fail "$bench timed out after $minutes minutes"
    [ $status -eq 0 ] || {
        tail -n 20 "$work/$bench.log" >&2
        fail "$bench exited with $status"
    }

    # The testbench adds every check it did not reach to its figure.
    grep -E '^(FAIL|unknown [A-Z]|time-out|[0-9]+ of [0-9]+ )' "$work/$bench.log" >&2
    lines=$(grep -E "^$figure = [0-9]+$" "$work/$bench.log")
    [ -n "$lines" ] || fail "$bench printed no $figure"
    [ "$(printf '%s\n' "$lines" | wc -l)" -eq 1 ] || fail "$bench printed $figure more than once"
    echo "$lines"
}

run logic_tb failures
run reset_tb unknown_outputs
