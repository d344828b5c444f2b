#!/bin/sh
set -eu

root=$(pwd)
dir=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD
measure=$root/build/measure/comring_measure
fref=100e6
n=8
target=800e6
lead=1e-9
settle=100e-9
tstop=1.1e-6
started=$(date +%s)

[ -x "$measure" ] || { echo "comring_measure is not built; run make first" >&2; exit 1; }
calc() { awk "BEGIN { printf \"%.6g\", $1 }"; }

# run folder, whose header and netlist may already sit there under other names
cat "$SIGNOFF_HEADER" > "$dir/corner.spice.new"
cat "$SIGNOFF_NETLIST" circuits/comring_core.spice > "$dir/circuit.spice.new"
mv "$dir/corner.spice.new" "$dir/corner.spice"
mv "$dir/circuit.spice.new" "$dir/circuit.spice"
awk '/^\.subckt sky130_fd_sc_hd__clkbuf_(4|16) /, /^\.ends/' \
  "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" > "$dir/standard_cells.spice"
[ -s "$dir/standard_cells.spice" ] || { echo "clock buffer cells not found in the kit" >&2; exit 1; }
cp benches/loop/fixture.spice benches/loop/open.spice benches/loop/closed.spice "$dir/"
echo "set num_threads=1" > "$dir/.spiceinit"

# params BAND TRIM VALUES... writes params.spice in the current folder
params() {
  band=$1 trim=$2
  shift 2
  {
    echo ".param fref=$fref"
    for bit in 3 2 1 0; do echo ".param band$bit=$(( (band >> bit) & 1 ))"; done
    for bit in 4 3 2 1 0; do echo ".param trim$bit=$(( (trim >> bit) & 1 ))"; done
    echo ".param nsel1=$(( ((n - 5) >> 1) & 1 )) nsel0=$(( (n - 5) & 1 ))"
    for value in "$@"; do echo ".param $value"; done
  } > params.spice
}

# simulate NAME: one folder a run
simulate() {
  mkdir -p "$dir/$1"
  cd "$dir/$1"
  for file in corner.spice circuit.spice standard_cells.spice fixture.spice open.spice closed.spice .spiceinit; do
    ln -sf "../$file" .
  done
}

# open BAND: prints "frequency vddr" at vmid and at vmid - 40 mV, the ring running through the regulator
# each level is held long enough for the regulator to finish slewing at ss
open() {
  simulate "open_$1"
  params "$1" 16 "vhigh=$vmid" "vlow=$vlow" "tref=1" "tsync=1" "tstop=180n"
  ngspice -b open.spice > run.log 2>&1 || { tail -5 run.log >&2; exit 1; }
  for window in "90e-9 120e-9" "150e-9 180e-9"; do
    set -- $window
    frequency=$("$measure" frequency open.txt --node "v(ph0)" --threshold "$(calc "$vdd/2")" --skip "$1" --until "$2" | awk '/frequency_hz/ { print $3 }')
    vddr=$("$measure" average open.txt --node "v(vddr)" --skip "$1" --until "$2" | awk '/average/ { print $3 }')
    printf '%s %s ' "$frequency" "$vddr"
  done
  cd "$dir"
}

# preset band at each corner, the band nearest 800 MHz at vmid in the oscillator bench
case $SIGNOFF_CORNER in
  tt) band=3 ;;
  ss) band=1 ;;
  ff) band=6 ;;
  *) echo "no preset band for corner $SIGNOFF_CORNER" >&2; exit 1 ;;
esac

# lock point and gain from two points below vmid
vmid=$(calc "0.69*$vdd")
vlow=$(calc "$vmid-0.04")
points=$(open "$band")
set -- $points
[ $# -eq 4 ] || { echo "open loop run failed" >&2; exit 1; }
fhigh=$1 flow=$3
kv=$(calc "($1-$3)/($2-$4)")
vlock=$(calc "$vmid-($1-$target)*($vmid-$vlow)/($1-$3)")
vddrlock=$(calc "$2-($1-$target)/$kv")
k=$(calc "$kv/$target")

# trim for a 3 MHz crossover, fc = icp r k fref / 2 pi, with a 1 uA unit
trim=$(awk "BEGIN { t = 2*3.14159265*3e6/(7.5e3*$k*$fref)/1e-6 - 8; t = int(t + 0.5); if (t < 0) t = 0; if (t > 31) t = 31; print t }")
echo "band $band, lock near vctrl $vlock V and vddr $vddrlock V, k $k per volt, trim $trim"

# ring held for 100 ns with the divider and reference, as CLOSE holds them, to correct the preset
simulate held
params "$band" "$trim" "vlock=$vlock" "vddrlock=$vddrlock" "tref=1" "tsync=$settle" "tstop=$settle"
ngspice -b closed.spice > run.log 2>&1 || { tail -5 run.log >&2; exit 1; }
held=$("$measure" frequency closed.txt --node "v(ph0)" --threshold "$(calc "$vdd/2")" --skip 80e-9 | awk '/frequency_hz/ { print $3 }')
[ -n "$held" ] || { echo "held ring frequency not found" >&2; exit 1; }
cd "$dir"
vlock=$(calc "$vlock-($held-$target)*($vmid-$vlow)/($fhigh-$flow)")
vddrlock=$(calc "$vddrlock-($held-$target)/$kv")
echo "held at $(calc "$held/1e6") MHz, preset moved to vctrl $vlock V and vddr $vddrlock V"

# first divider edge from the corrected preset, the reference still held low
simulate first
params "$band" "$trim" "vlock=$vlock" "vddrlock=$vddrlock" "tref=1" "tsync=$settle" "tstop=$(calc "$settle+30e-9")"
ngspice -b closed.spice > run.log 2>&1 || { tail -5 run.log >&2; exit 1; }
first=$("$measure" first-edge closed.txt --node "v(div)" --threshold "$(calc "$vdd/2")" | awk '/first_edge_s/ { print $3 }')
[ -n "$first" ] || { echo "first divider edge not found" >&2; exit 1; }
cd "$dir"

# closed loop with the reference leading by about 1 ns
simulate closed
params "$band" "$trim" "vlock=$vlock" "vddrlock=$vddrlock" "tref=$(calc "$first-$lead")" "tsync=$settle" "tstop=$tstop"
ngspice -b closed.spice > run.log 2>&1 || { tail -5 run.log >&2; exit 1; }
"$measure" lock closed.txt --ref "v(ref)" --div "v(div)" --ring "v(ph0)" --vddr "v(vddr)" \
  --supply "i(vip)" --vdd "$vdd" --n "$n" --fref "$fref" --cycles 32 --kv "$kv" > lock.txt
"$measure" trajectory closed.txt --ref "v(ref)" --div "v(div)" --vdd "$vdd" > trajectory.txt
cd "$dir"
cat closed/lock.txt

echo "band_code = $band"
echo "trim_code = $trim"
echo "kring_per_v = $k"
echo "initial_error_ps = $(awk 'NR == 1 { print $3 }' closed/trajectory.txt)"
echo "loop_minutes = $(calc "($(date +%s)-$started)/60")"
times > times.txt
echo "loop_cpu_minutes = $(awk 'NR == 2 { split($1, user, /[ms]/); print user[1] + user[2]/60 }' times.txt)"
