#!/bin/sh
# run from the repository root: sh tables/generate.sh
set -eu
models=$PDK_ROOT/sky130A/libs.tech/combined
work=build/tables

header() {
  case $1 in
    tt) vdd=1.8;  temp=27;  res=nom;  cap=nom;  rescap=res_typical__cap_typical ;;
    ss) vdd=1.71; temp=125; res=high; cap=high; rescap=res_high__cap_high ;;
    ff) vdd=1.89; temp=-40; res=low;  cap=low;  rescap=res_low__cap_low ;;
  esac
  echo "* $1"
  echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
  for part in parameters_fet_$1 parameters_res_$res parameters_cap_$cap \
              models_global models_fet models_bjt models_diodes models_resistors models_capacitors; do
    echo ".include $models/continuous/$part.spice"
  done
  echo ".include $models/corners/$1.spice"
  echo ".include $models/corners/$1/specialized_cells.spice"
  echo ".include $models/rescap/$rescap.spice"
  echo ".include $models/rescap/${rescap}__lin.spice"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
}

run() {
  dir=$work/$1/$2
  rm -rf "$dir"
  mkdir -p "$dir"
  header "$2" > "$dir/header.spice"
  cp tables/$1.spice "$dir/deck.spice"
  cp tables/devices.spice "$dir/devices.spice"
  echo "set num_threads=1" > "$dir/.spiceinit"
  start=$(date +%s)
  (cd "$dir" && ngspice -b deck.spice > run.log 2>&1) || { tail -20 "$dir/run.log"; exit 1; }
  # a measure that finds no edge is allowed, and the inverter table shows it as a dash
  if grep -i '^error' "$dir/run.log" | grep -qv '^Error: measure '; then
    grep -i '^error' "$dir/run.log" | head -5
    exit 1
  fi
  echo "$1 $2 $(( $(date +%s) - start )) s"
}

run gmid tt
for corner in tt ss ff; do
  run threshold $corner
  run gate_cap $corner
  run inverter $corner
done

python3 tables/tabulate.py "$work" tables
