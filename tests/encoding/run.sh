#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh     encoding proof of the parity and Gray netlists
# ------------------------------------------------------------------------------
set -uo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
here=$root/tests/encoding
build=$root/build/encoding

fail() {
    echo "encoding: $*" >&2
    echo "0 passed, 1 failed"
    exit 1
}

# tools and kit
for tool in python3 iverilog vvp; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
for file in "$kit/spice/sg13g2_stdcell.spice" "$kit/verilog/sg13g2_stdcell.v"; do
    [ -f "$file" ] || fail "no kit file $file"
done

rm -rf "$build"
mkdir -p "$build"

# netlists to Verilog
for block in parity_gates gray_to_binary; do
    python3 "$here/spice_to_verilog.py" "$root/spice/$block.spice" \
        --kit-spice "$kit/spice/sg13g2_stdcell.spice" \
        --kit-verilog "$kit/verilog/sg13g2_stdcell.v" \
        -o "$build/$block.v" || fail "$block.spice could not be converted"
done

# build
# The kit models come first, so their timescale also covers the RTL.
iverilog -g2012 -gno-specify -s encoding_tb -o "$build/encoding_tb.vvp" \
    "$kit/verilog/sg13g2_stdcell.v" \
    "$root/rtl/gadvin_encode.sv" \
    "$build/parity_gates.v" \
    "$build/gray_to_binary.v" \
    "$here/encoding_tb.sv" > "$build/iverilog.log" 2>&1
status=$?

# Icarus apologises for every ifnone edge path in the kit's specify blocks.
# The proof is untimed, so those lines are left in the log only.
grep -v 'sorry: ifnone with an edge-sensitive path is not supported' "$build/iverilog.log"
[ $status -eq 0 ] || fail "iverilog failed"

# simulation
vvp -n "$build/encoding_tb.vvp" > "$build/vvp.log" 2>&1
status=$?
grep -v '^\(VCD info\|.*\$finish called\)' "$build/vvp.log" | grep -v '^[[:space:]]*$' | grep -v ' passed, [0-9]* failed$'
[ $status -eq 0 ] || fail "vvp exited with $status"

summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$build/vvp.log" | tail -n 1)
[ -n "$summary" ] || fail "the testbench printed no summary"
passes=${summary%% passed*}
failures=${summary##*, }
failures=${failures%% failed}
[ $((passes + failures)) -eq 62 ] || fail "$((passes + failures)) checks ran, 62 expected"
echo "$summary"
[ "$failures" -eq 0 ]
