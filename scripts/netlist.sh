#!/usr/bin/env bash
# Netlist one xschem leaf as a simulatable subcircuit
set -euo pipefail
cell=$1
out=$2
folder=$(dirname "$out")

# give xschem its user folder, which an empty HOME lacks
mkdir -p "$folder" "${HOME:?}/.xschem"
rm -f "$out"
echo "netlist: $cell"
PDK=ihp-sg13g2 xschem --rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc" -n -s -q -x \
    --tcl 'set undo_type memory; set top_is_subckt 1' -o "$folder" -N "$cell.spice" "xschem/$cell.sch"

# fail on a missing or cut netlist
if ! grep -q "^\.subckt $cell " "$out" || ! grep -q "^\.ends" "$out"; then
    echo "netlist: $out is missing or incomplete" >&2
    rm -f "$out"
    exit 1
fi
