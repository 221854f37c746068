#!/usr/bin/env bash
set -euo pipefail

if [[ $# -ne 2 ]]; then
    echo "usage: $0 CELL OUTDIR" >&2
    exit 2
fi
cell=$1
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
schematic=$here/$cell.sch
[[ -f $schematic ]] || { echo "netlist.sh: no schematic $schematic" >&2; exit 1; }
: "${PDK_ROOT:?netlist.sh: PDK_ROOT must point at the kit install}"

mkdir -p "$2"
outdir=$(cd "$2" && pwd)
netlist=$outdir/$cell.spice
rm -f "$netlist"

export PDK=ihp-sg13g2

# Testbenches are netlisted as top-level decks, cells as subcircuits.
if [[ $cell == tb_* ]]; then
    top_is_subckt=0
else
    top_is_subckt=1
fi

# Some xschem runs exit 1 without writing a netlist when ~/.xschem is missing.
mkdir -p "${HOME:?}/.xschem"

# NETLIST
# lvs_netlist stays off because the kit's lvs_format writes M-prefixed devices.
xschem -n -s -q -x -r --rcfile "$here/xschemrc" \
    --tcl "set undo_type memory; set top_is_subckt $top_is_subckt; set lvs_netlist 0" \
    -o "$outdir" -N "$cell.spice" "$schematic" </dev/null

# CHECK OUTPUT
[[ -s $netlist ]] || { echo "netlist.sh: nothing written to $netlist" >&2; exit 1; }
if [[ $top_is_subckt == 0 ]]; then
    # ngspice drops the first line as the title, so it must be xschem's comment line and not a device.
    read -r title <"$netlist"
    if [[ $title != \** ]] || ! grep -qi '^\.end[[:space:]]*$' "$netlist"; then
        echo "netlist.sh: no title line or .end in $netlist" >&2
        exit 1
    fi
elif ! grep -qi '^\.subckt ' "$netlist"; then
    echo "netlist.sh: no subcircuit written to $netlist" >&2
    exit 1
fi

# xschem still exits 0 when a symbol cannot be found and leaves a comment in place of the device.
if grep -q 'IS MISSING' "$netlist"; then
    echo "netlist.sh: unresolved symbols in $netlist" >&2
    exit 1
fi
