#!/usr/bin/env bash
# Usage: cells/netlist.sh NAME
#
# Netlists cells/NAME/NAME.sch with xschem and the kit's xschemrc into
# build/xschem/NAME.spice. Run from the repository root (paths are relative
# to the working directory). The top level is written as ".subckt NAME ..."
# with the ports in the pin order of cells/NAME/NAME.sym.
#
# Exits non-zero, and leaves no build/xschem/NAME.spice, when xschem exits
# non-zero (it does on some load errors, e.g. a symbol/schematic pin
# mismatch), when its log reports an error, warning, skipped instance or
# missing symbol (xschem exits 0 after silently dropping such instances),
# or when it writes no .subckt NAME / .ends.
#
# Traps handled here:
#  - xschem keeps only the LAST --tcl option, so all settings go in one --tcl.
#  - Without top_is_subckt the top level is written as "**.subckt" (a comment).
#  - Runs started in the same second clash in /tmp: xschem seeds rand() with
#    time(NULL) and names its undo and xschem_web_ folders in XSCHEM_TMP_DIR
#    from it. Hence undo_type memory and a private XSCHEM_TMP_DIR per run.
#  - Where HOME has no .xschem folder some runs exit 1 with no netlist.
set -euo pipefail

if [ $# -ne 1 ] || [ -z "$1" ]; then
    echo "usage: $0 NAME  (run from the repository root)" >&2
    exit 2
fi
name=$1

: "${PDK_ROOT:?PDK_ROOT must be set}"
rcfile="$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc"
sch="cells/$name/$name.sch"
sym="cells/$name/$name.sym"
outdir="build/xschem"
out="$outdir/$name.spice"

[ -f "$rcfile" ] || { echo "netlist.sh: no xschemrc at $rcfile" >&2; exit 1; }
[ -f "$sch" ] || { echo "netlist.sh: no schematic $sch (run from the repository root)" >&2; exit 1; }
[ -f "$sym" ] || { echo "netlist.sh: no symbol $sym (it sets the port order)" >&2; exit 1; }

mkdir -p "$HOME/.xschem" "$outdir"
rm -f "$out"

tmp=$(mktemp -d "$outdir/.$name.XXXXXX")
trap 'rm -rf "$tmp"' EXIT
tmp=$(cd "$tmp" && pwd)

status=0
xschem -n -s -q -x \
    --rcfile "$rcfile" \
    --tcl "set top_is_subckt 1; set undo_type memory; set XSCHEM_TMP_DIR {$tmp}" \
    -l "$tmp/xschem.log" \
    -o "$tmp" -N "$name.spice" \
    "$sch" </dev/null >"$tmp/xschem.out" 2>&1 || status=$?

fail() {
    echo "netlist.sh: $name: $1" >&2
    cat "$tmp/xschem.log" "$tmp/xschem.out" >&2 2>/dev/null || true
    exit 1
}

[ "$status" -eq 0 ] || fail "xschem exited with status $status"
# xschem exits 0 even when it drops an instance it could not read (a line
# with an unbalanced brace, a symbol not found): its log is the only sign.
if grep -Eiq 'error|warning|not found|skipping|failed|missing' \
        "$tmp/xschem.log" "$tmp/xschem.out"; then
    fail "xschem reported load or netlist problems"
fi
[ -s "$tmp/$name.spice" ] || fail "xschem wrote no netlist"
grep -Eq "^\.subckt $name( |$)" "$tmp/$name.spice" || fail "netlist has no '.subckt $name'"
grep -Eq '^\.ends' "$tmp/$name.spice" || fail "netlist has no '.ends'"

mv "$tmp/$name.spice" "$out"
echo "$out"
