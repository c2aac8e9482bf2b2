#!/usr/bin/env bash
# Run a bench deck outside sign-off: blocksim.sh DECK [CORNER [NAME=VALUE ...]]
# The deck carries its own title, stimulus and .control; this adds models, leaf netlists and std cells.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
deck=$1
corner=${2:-tt}
shift $(( $# < 2 ? $# : 2 ))
: "${PDK_ROOT:=/opt/pdk}" "${PDK:=sky130A}"
kit=$PDK_ROOT/$PDK/libs.tech/combined
case $corner in
  tt)      proc=tt; vdd=1.8;  temp=25;  rc=nom;  rescap=res_typical__cap_typical ;;
  ss_hot)  proc=ss; vdd=1.71; temp=105; rc=high; rescap=res_high__cap_high ;;
  ss_cold) proc=ss; vdd=1.71; temp=-20; rc=high; rescap=res_high__cap_high ;;
  ff_cold) proc=ff; vdd=1.89; temp=-20; rc=low;  rescap=res_low__cap_low ;;
  *) echo "blocksim: unknown corner $corner" >&2; exit 2 ;;
esac
name=$(basename "$deck" .sp)
dir=build/blocksim/$name/$corner
mkdir -p "$dir"
{
  head -n 1 "$deck"
  echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
  for f in continuous/parameters_fet_$proc continuous/parameters_res_$rc continuous/parameters_cap_$rc \
           continuous/models_global continuous/models_fet continuous/models_bjt continuous/models_diodes \
           continuous/models_resistors continuous/models_capacitors corners/$proc corners/$proc/specialized_cells \
           rescap/$rescap rescap/${rescap}__lin; do
    echo ".include $kit/$f.spice"
  done
  echo ".temp $temp"
  echo ".param vdd=$vdd"
  echo ".include $PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
  for f in build/netlist/*.spice; do [ -e "$f" ] && echo ".include $root/$f"; done
  # overrides after the deck's own .param lines, ahead of .control: ngspice keeps the last
  tail -n +2 "$deck" | sed "s#\$ROOT#$root#g" | awk -v overrides="$*" '
    !done && tolower($1) ~ /^\.(control|end)$/ { n = split(overrides, o, " "); for (i = 1; i <= n; i++) print ".param " o[i]; done = 1 }
    { print }'
} >"$dir/deck.sp"
cd "$dir"
ngspice -b deck.sp >run.log 2>&1 || { tail -30 run.log; echo "blocksim: ngspice failed ($dir/run.log)" >&2; exit 1; }
grep -v "^\s*$" run.log | tail -40
