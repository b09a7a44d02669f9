#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# netlist.sh  xschem netlist of one cell
# ---------------------------------------------------------------------------
set -euo pipefail

if [ $# -ne 1 ] || [ -z "$1" ]; then
    echo "usage: $0 NAME  (run from the repository root)" >&2
    exit 2
fi
name=$1

# Inputs and outputs
: "${PDK_ROOT:?PDK_ROOT must be set}"
rcfile="$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc"
sch="cells/$name/$name.sch"
sym="cells/$name/$name.sym"
outdir="build/xschem"
out="$outdir/$name.spice"

[ -f "$rcfile" ] || { echo "netlist.sh: no xschemrc at $rcfile" >&2; exit 1; }
[ -f "$sch" ] || { echo "netlist.sh: no schematic $sch (run from the repository root)" >&2; exit 1; }
[ -f "$sym" ] || { echo "netlist.sh: no symbol $sym (it sets the port order)" >&2; exit 1; }

# Some xschem runs exit 1 with no netlist where HOME has no .xschem folder.
mkdir -p "$HOME/.xschem" "$outdir"
rm -f "$out"

# Private work folder
tmp=$(mktemp -d "$outdir/.$name.XXXXXX")
trap 'rm -rf "$tmp"' EXIT
tmp=$(cd "$tmp" && pwd)

# Every setting goes in one --tcl option, as xschem keeps only the last one.
# Without top_is_subckt the top level is written as a comment (**.subckt).
# Undo is kept in memory and XSCHEM_TMP_DIR is private to the run, because
# xschem names its /tmp folders from a time-seeded rand() and runs started in
# the same second clash.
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

# Checks
[ "$status" -eq 0 ] || fail "xschem exited with status $status"

# xschem exits 0 after dropping an instance it cannot read (an unbalanced
# brace, a symbol not found), so the log is scanned for it.
if grep -Eiq 'error|warning|not found|skipping|failed|missing' \
        "$tmp/xschem.log" "$tmp/xschem.out"; then
    fail "xschem reported load or netlist problems"
fi

[ -s "$tmp/$name.spice" ] || fail "xschem wrote no netlist"
grep -Eq "^\.subckt $name( |$)" "$tmp/$name.spice" || fail "netlist has no '.subckt $name'"
grep -Eq '^\.ends' "$tmp/$name.spice" || fail "netlist has no '.ends'"

mv "$tmp/$name.spice" "$out"
echo "$out"
