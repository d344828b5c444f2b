#!/bin/sh
# standing offset of sixteen pumps with their own mismatch, at vmid with up and dn idle
set -eu

work=$1
copies=16
rm -rf "$work"
mkdir -p "$work"
cd "$work"
echo "set num_threads=1" > .spiceinit

# the corner as signoff gives it, with device mismatch switched on at its fixed seed
sed 's/^\.param MC_MM_SWITCH=0/.param MC_MM_SWITCH=1/' "$SIGNOFF_HEADER" > corner.spice
grep -q '^\.param MC_MM_SWITCH=1' corner.spice || { echo "standing: no mismatch switch in the corner" >&2; exit 1; }
cp "$SIGNOFF_NETLIST" circuit.spice

{
  echo "comring standing offset of $copies pumps with mismatch"
  echo ".include corner.spice"
  echo ".include circuit.spice"
  echo "vsupply vdd 0 {vdd}"
  echo "vlow low 0 0"
  echo "vhigh high 0 {vdd}"
  copy=0
  while [ $copy -lt $copies ]; do
    echo "ibias$copy vdd ibias$copy 10u"
    echo "vhold$copy out$copy 0 {0.69*vdd}"
    echo "xpump$copy ibias$copy nbias$copy low high low high low low low low low low low low low low low low high out$copy vdd 0 comring_pump"
    copy=$((copy + 1))
  done
  echo ".control"
  echo "op"
  line="echo pump_standing"
  copy=0
  while [ $copy -lt $copies ]; do
    echo "let current$copy = i(vhold$copy)"
    line="$line \$&current$copy"
    copy=$((copy + 1))
  done
  echo "$line"
  echo ".endc"
  echo ".end"
} > standing.spice

ngspice -b standing.spice > run.log 2>&1 || { tail -20 run.log >&2; echo "standing: ngspice failed in $work" >&2; exit 1; }
if grep -i "error" run.log > errors.txt; then
  head -5 errors.txt >&2
  echo "standing: ngspice reported an error in $work" >&2
  exit 1
fi
grep '^pump_standing ' run.log
