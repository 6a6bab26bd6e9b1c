#!/usr/bin/env bash
# Netlist one xschem leaf as a subcircuit: netlist.sh xschem/CELL.sch OUTDIR
set -euo pipefail
schematic=$1
outdir=$2
cell=$(basename "$schematic" .sch)
mkdir -p "$outdir"

# xschem writes its own settings under HOME and exits without a netlist
# where HOME has no .xschem folder.
mkdir -p "${HOME:-/tmp}/.xschem"
rm -f "$outdir/$cell.spice"
xschem -n -s -q -x \
  --tcl 'set undo_type memory; set top_is_subckt 1' \
  --rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc" \
  -o "$outdir" -N "$cell.spice" "$schematic" >/dev/null
grep -q "^\.subckt $cell " "$outdir/$cell.spice"
