#!/bin/sh
# run from the repository root: sh tables/generate.sh
set -eu
models=$PDK_ROOT/sky130A/libs.tech/combined
work=build/tables

# every devices file runs as a circuit of its own. ngspice iterates a circuit until all
# of its devices converge, so a device added to a circuit moves the last digit of the
# rows of the others.
groups="devices devices_pfet_01v8_lvt"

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

simulate() {
  (cd "$1" && ngspice -b deck.spice > "$2" 2>&1) || { tail -20 "$1/$2"; exit 1; }
  # a measure that finds no edge is allowed, and the inverter table shows it as a dash
  if grep -i '^error' "$1/$2" | grep -qv '^Error: measure '; then
    grep -i '^error' "$1/$2" | head -5
    exit 1
  fi
}

run() {
  deck=$1
  corner=$2
  shift 2
  dir=$work/$deck/$corner
  rm -rf "$dir"
  mkdir -p "$dir"
  header "$corner" > "$dir/header.spice"
  cp tables/$deck.spice "$dir/deck.spice"
  echo "set num_threads=1" > "$dir/.spiceinit"
  start=$(date +%s)
  if [ $# -eq 0 ]; then
    simulate "$dir" run.log
  fi
  for group in "$@"; do
    cp tables/$group.spice "$dir/devices.spice"
    simulate "$dir" $group.log
  done
  echo "$deck $corner $(( $(date +%s) - start )) s"
}

run gmid tt $groups
for corner in tt ss ff; do
  run threshold $corner $groups
  run gate_cap $corner $groups
  run inverter $corner
done

python3 tables/tabulate.py "$work" tables
