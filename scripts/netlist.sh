#!/usr/bin/env bash
# Netlist every leaf schematic (or the ones named) into build/netlist/NAME.spice
set -euo pipefail
cd "$(dirname "$0")/.."
: "${PDK_ROOT:=/opt/pdk}" "${PDK:=sky130A}"
export PDK_ROOT PDK
mkdir -p build/netlist "${HOME:-/tmp}/.xschem"
if [ $# -gt 0 ]; then cells=("$@"); else cells=(); for f in cells/*.sch; do cells+=("$(basename "$f" .sch)"); done; fi
status=0
for cell in "${cells[@]}"; do
  out=build/netlist/$cell.spice
  rm -f "$out"
  xschem -n -s -q -x --rcfile cells/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
    -o build/netlist -N "$cell.spice" "cells/$cell.sch" >build/netlist/$cell.log 2>&1 || true
  if ! grep -qi "^\.subckt $cell " "$out" 2>/dev/null; then
    echo "netlist: $cell failed (see build/netlist/$cell.log)" >&2
    status=1
  fi
done
exit $status
