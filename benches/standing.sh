#!/bin/sh
# standing offset of sixteen pumps with their own mismatch, at vmid with up and dn idle
set -eu

work=$1
runs=4
copies=4
rm -rf "$work"
mkdir -p "$work"
cd "$work"
echo "set num_threads=1" > .spiceinit
cp "$SIGNOFF_NETLIST" circuit.spice
grep -q '^\.param MC_MM_SWITCH=0' "$SIGNOFF_HEADER" || { echo "standing: no mismatch switch in the corner" >&2; exit 1; }
grep -q '^\.option seed=' "$SIGNOFF_HEADER" || { echo "standing: no seed in the corner" >&2; exit 1; }

# Sixteen copies in one operating point need gmin stepping, which grows faster
# than the circuit, so four runs of four copies each draw with a seed of their own.
run=1
currents=""
while [ $run -le $runs ]; do
  sed -e 's/^\.param MC_MM_SWITCH=0/.param MC_MM_SWITCH=1/' -e "s/^\.option seed=[0-9]*/.option seed=$run/" \
    "$SIGNOFF_HEADER" > corner$run.spice
  {
    echo "comring standing offset of $copies pumps with mismatch, seed $run"
    echo ".include corner$run.spice"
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
    line="echo standing"
    copy=0
    while [ $copy -lt $copies ]; do
      echo "let current$copy = i(vhold$copy)"
      line="$line \$&current$copy"
      copy=$((copy + 1))
    done
    echo "$line"
    echo ".endc"
    echo ".end"
  } > standing$run.spice
  ngspice -b standing$run.spice > run$run.log 2>&1 || { tail -20 run$run.log >&2; echo "standing: ngspice failed in $work" >&2; exit 1; }
  if grep -i "error" run$run.log > errors.txt; then
    head -5 errors.txt >&2
    echo "standing: ngspice reported an error in $work" >&2
    exit 1
  fi
  values=$(grep '^standing ' run$run.log | cut -d' ' -f2-)
  [ "$(echo $values | wc -w)" -eq $copies ] || { echo "standing: run $run gave no $copies currents" >&2; exit 1; }
  currents="$currents $values"
  run=$((run + 1))
done
echo "pump_standing$currents"
