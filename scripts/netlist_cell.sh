#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# netlist_cell.sh     xschem schematic to a SPICE subcircuit
# ------------------------------------------------------------------------------
# usage: netlist_cell.sh CELL OUTDIR [own]
#   own: keep only the cell's own .subckt (children come from their own files)
set -euo pipefail

cell=$1
outdir=$2
mode=${3:-all}
root=$(cd "$(dirname "$0")/.." && pwd)
rc=$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc

# xschem exits 1 with no netlist when HOME has no .xschem
mkdir -p "${HOME:-/root}/.xschem" "$outdir"
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT

xschem -n -s -q -x --rcfile "$rc" \
    --tcl "set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$root/cells" \
    -o "$tmp" -N "$cell.spice" "$root/cells/$cell.sch" > "$tmp/xschem.log" 2>&1 || {
    cat "$tmp/xschem.log" >&2
    exit 1
}
[ -s "$tmp/$cell.spice" ] || { echo "netlist_cell: no netlist for $cell" >&2; exit 1; }

# Subcircuit parameters come from the symbol's template, which xschem drops
# on a top-level netlist.
params=$(sed -n '/^K {/,/^}/p' "$root/cells/$cell.sym" \
    | sed -n 's/^template="\(.*\)"$/\1/p; s/^template="\(.*\)/\1/p' \
    | tr ' ' '\n' | grep '=' | grep -v '^name=' | tr '\n' ' ' || true)

awk -v params="$params" -v mode="$mode" '
    /^\.subckt / { n++; if (n == 1 && params != "") { sub(/[ ]*$/, ""); $0 = $0 " " params } }
    mode == "own" && done { next }
    { print }
    /^\.ends/ { done = 1 }
' "$tmp/$cell.spice" > "$outdir/$cell.spice"
grep -q "^\.subckt $cell " "$outdir/$cell.spice" || grep -q "^\.subckt $cell$" "$outdir/$cell.spice" \
    || { echo "netlist_cell: $cell.spice has no .subckt $cell" >&2; exit 1; }
