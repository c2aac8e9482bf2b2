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
  # crossed corners, outside sign-off; the sign-off corners come from the limits file below
  ff_hot_lowv)    proc=ff; vdd=1.71; temp=105; res=low;  cap=low ;;
  ff_cold_lowv)   proc=ff; vdd=1.71; temp=-20; res=low;  cap=low ;;
  ff_hot)         proc=ff; vdd=1.89; temp=105; res=low;  cap=low ;;
  ss_cold_highv)  proc=ss; vdd=1.89; temp=-20; res=high; cap=high ;;
  ss_hot_highv)   proc=ss; vdd=1.89; temp=105; res=high; cap=high ;;
  sf_hot)         proc=sf; vdd=1.8;  temp=105; res=nom;  cap=nom ;;
  sf_cold)        proc=sf; vdd=1.8;  temp=-20; res=nom;  cap=nom ;;
  fs_hot)         proc=fs; vdd=1.8;  temp=105; res=nom;  cap=nom ;;
  fs_cold)        proc=fs; vdd=1.8;  temp=-20; res=nom;  cap=nom ;;
  ss_hot_rclow)   proc=ss; vdd=1.71; temp=105; res=low;  cap=low ;;
  ss_cold_rclow)  proc=ss; vdd=1.71; temp=-20; res=low;  cap=low ;;
  ff_cold_rchigh) proc=ff; vdd=1.89; temp=-20; res=high; cap=high ;;
  ff_hot_rchigh)  proc=ff; vdd=1.89; temp=105; res=high; cap=high ;;
  tt_rhigh_clow)  proc=tt; vdd=1.8;  temp=25;  res=high; cap=low ;;
  tt_rlow_chigh)  proc=tt; vdd=1.8;  temp=25;  res=low;  cap=high ;;
  *) read -r proc vdd temp res cap < <(python3 -m tellen.limits "$corner") \
       || { echo "blocksim: unknown corner $corner" >&2; exit 2; } ;;
esac
# the kit names its nominal resistor and capacitor file typical
rescap=res_${res/nom/typical}__cap_${cap/nom/typical}
[ -e "$kit/rescap/$rescap.spice" ] || { echo "blocksim: the kit has no rescap/$rescap" >&2; exit 2; }
name=$(basename "$deck" .sp)
# BLOCKSIM_DIR keeps a second run of the same deck and corner out of the first one's folder
dir=${BLOCKSIM_DIR:-build/blocksim/$name/$corner}
mkdir -p "$dir"
{
  head -n 1 "$deck"
  echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
  for f in continuous/parameters_fet_$proc continuous/parameters_res_$res continuous/parameters_cap_$cap \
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
# the same ngspice settings as signoff's runs: without ngbehavior=hsa this ngspice picks the
# bin of a multi-finger device by its total W but evaluates it at W/nf
printf '%s\n' "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" "set ngbehavior=hsa" >"$dir/.spiceinit"
cd "$dir"
ngspice -b deck.sp >run.log 2>&1 || { tail -30 run.log; echo "blocksim: ngspice failed ($dir/run.log)" >&2; exit 1; }
grep -v "^\s*$" run.log | tail -40

# ngspice exits 0 when a model check stops an analysis, and the deck then prints stale figures
if grep -qE "^Fatal|simulation\(s\) aborted" run.log; then
  grep -m 3 -E "^Fatal|simulation\(s\) aborted" run.log >&2
  echo "blocksim: an analysis was aborted ($dir/run.log)" >&2
  exit 1
fi
