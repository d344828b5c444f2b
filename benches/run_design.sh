#!/bin/sh
set -eu
deck=$1
corner=${2:-tt}
case $corner in
  tt) vdd=1.8;  temp=27;  res=nom;  cap=nom;  rescap=res_typical__cap_typical ;;
  ss) vdd=1.71; temp=125; res=high; cap=high; rescap=res_high__cap_high ;;
  ff) vdd=1.89; temp=-40; res=low;  cap=low;  rescap=res_low__cap_low ;;
  *) echo "unknown corner $corner" >&2; exit 2 ;;
esac
root=$(pwd)
name=$(basename "$deck" .spice)
dir=build/design/$name/$corner
models=$PDK_ROOT/sky130A/libs.tech/combined
rm -rf "$dir"
mkdir -p "$dir"

{
  echo "* $corner"
  echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
  for part in parameters_fet_$corner parameters_res_$res parameters_cap_$cap \
              models_global models_fet models_bjt models_diodes models_resistors models_capacitors; do
    echo ".include $models/continuous/$part.spice"
  done
  echo ".include $models/corners/$corner.spice"
  echo ".include $models/corners/$corner/specialized_cells.spice"
  echo ".include $models/rescap/$rescap.spice"
  echo ".include $models/rescap/${rescap}__lin.spice"
  echo ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
} > "$dir/header.spice"
cat circuits/*.spice > "$dir/cells.spice"
cp "$deck" "$dir/deck.spice"
echo "set num_threads=1" > "$dir/.spiceinit"

cd "$dir"
ROOT=$root ngspice -b deck.spice > run.log 2>&1 || { tail -20 run.log; exit 1; }
grep -E '^[a-z_0-9]+ *= *[-+0-9.eE]+' run.log || true
