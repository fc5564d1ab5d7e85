#!/usr/bin/env bash
# ------------------------------------------------------------------------
# netlist.sh   Netlists the xschem schematics
# ------------------------------------------------------------------------
set -euo pipefail

cd "$(dirname "$0")/.."

cell=${1:-switch_core}
netlist_dir=build/netlist
netlist=$netlist_dir/$cell.spice
log=$netlist_dir/$cell.log

: "${PDK_ROOT:?PDK_ROOT must point at the PDK install}"

# Setup
# xschem can exit 1 without a netlist when HOME has no .xschem folder,
# so the folder is made before every run.
mkdir -p "$HOME/.xschem" "$netlist_dir"
rm -f "$netlist"

# Netlist
# The kit rc opens a TCP port for the bespice viewer, which is dropped here
# to keep parallel batch runs apart.
status=0
xschem -n -s -q -x -r \
    --rcfile schem/xschemrc \
    --tcl 'set undo_type memory; unset -nocomplain bespice_listen_port' \
    -o "$netlist_dir" -N "$cell.spice" \
    "schem/$cell.sch" </dev/null >"$log" 2>&1 || status=$?

# Relative paths
# xschem writes absolute paths in its comment lines, so the clone root is
# stripped to keep the netlist the same in every checkout.
if [ -s "$netlist" ]; then
    sed -i "s|$PWD/||g" "$netlist"
fi

# Checks
fail() {
    echo "netlist.sh: $cell: $1 (see $log)" >&2
    rm -f "$netlist"
    exit 1
}

[ -s "$netlist" ] || fail "no netlist written, xschem exit status $status"
[ "$status" -eq 0 ] || fail "xschem exit status $status, ERC errors are listed in the log"

# An unescaped brace inside an attribute ends the instance's record, and
# xschem then netlists the symbol's default sizes with exit status 0.
if grep -q 'SKIPPING\|SKIP RECORD' "$log"; then
    fail "xschem skipped part of a record, check the braces in the attributes"
fi
grep -q "^\.subckt $cell " "$netlist" || fail "no .subckt $cell in $netlist"
grep -q '^\.ends' "$netlist" || fail "no .ends in $netlist"
if grep -qi 'tcleval\|^\.include\|^\.lib' "$netlist"; then
    fail "unevaluated attribute or model include in $netlist"
fi

# A size missing from design/sizes.tcl leaves "?" values and a broken line,
# yet xschem still exits 0.
if grep -q '=?' "$netlist"; then
    fail "tcleval() error in $netlist, check the keys in design/sizes.tcl"
fi

echo "netlist.sh: wrote $netlist"
