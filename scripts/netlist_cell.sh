#!/bin/sh
# ==============================================================================
# netlist_cell.sh  xschem leaf cell to a SPICE subcircuit
# ==============================================================================
# Usage: scripts/netlist_cell.sh CELL OUTDIR
# The cell is netlisted as the child of a one-instance wrapper, because xschem
# writes the symbol's parameters on the .subckt line only for a child.
set -eu

cell=$1
outdir=$2
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# wrapper schematic
cat > "$work/wrap_$cell.sch" <<SCH
v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {$cell.sym} 0 0 0 0 {name=x1}
SCH

# netlist
# xschem exits non-zero after a clean batch netlist, so its log is read instead.
xschem -n -s -q -x \
    --rcfile "$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc" \
    --tcl "append XSCHEM_LIBRARY_PATH :$root/cells" \
    -o "$work" --netlist_filename "$cell.full.spice" \
    "$work/wrap_$cell.sch" > "$work/xschem.log" 2>&1 || true
if grep -qi "error\|not found\|cannot" "$work/xschem.log"; then
    cat "$work/xschem.log" >&2
    exit 1
fi

# keep the cell's own subcircuits
mkdir -p "$outdir"
awk '/^\.subckt /{keep=1} keep{print} /^\.ends/{keep=0}' \
    "$work/$cell.full.spice" > "$outdir/$cell.spice"
grep -q "^\.subckt $cell " "$outdir/$cell.spice" || {
    echo "netlist_cell: no subcircuit $cell in the netlist" >&2
    exit 1
}
