#!/bin/sh
# netlist.sh - netlist the leaf-cell schematics xschem/NAME.sch into build/netlist/NAME.spice,
# each as a subcircuit (.subckt NAME <ports in the symbol's order> ... .ends).
#
# Usage: scripts/netlist.sh [NAME ...]    (default: all six leaf cells)
# Needs xschem on PATH (or XSCHEM=command) and PDK_ROOT, the open_pdks install that holds
# sky130A; the kit's own xschemrc is used. Exit status 1 if a netlist is missing or empty.

set -u

root=$(cd "$(dirname "$0")/.." && pwd)
: "${PDK_ROOT:?PDK_ROOT must point at the open_pdks install that holds sky130A}"
rc=$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc
xschem=${XSCHEM:-xschem}
cells=${*:-bias stage1 stage2 stage3 stage4 trim}
out=$root/build/netlist

if [ ! -f "$rc" ]; then
    echo "netlist.sh: no xschem setup at $rc" >&2
    exit 1
fi
# xschem keeps its user state in $HOME/.xschem and fails without it
mkdir -p "$HOME/.xschem" "$out" || exit 1

status=0
for cell in $cells; do
    sch=$root/xschem/$cell.sch
    net=$out/$cell.spice
    rm -f "$net"
    if [ ! -f "$sch" ]; then
        echo "netlist.sh: no schematic $sch" >&2
        status=1
        continue
    fi
    log=$("$xschem" -n -s -q -x --rcfile "$rc" \
        --tcl 'set undo_type memory; set top_is_subckt 1' \
        -o "$out" -N "$cell.spice" "$sch" 2>&1)
    if [ ! -s "$net" ]; then
        echo "netlist.sh: $cell: no netlist written" >&2
        [ -n "$log" ] && printf '%s\n' "$log" >&2
        status=1
    elif ! grep -q "^\.subckt $cell " "$net"; then
        echo "netlist.sh: $cell: no .subckt $cell line in $net" >&2
        status=1
    else
        echo "netlist.sh: $cell -> build/netlist/$cell.spice"
    fi
done
exit $status
