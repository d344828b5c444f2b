#!/bin/sh
set -eu

root=$(pwd)
dir=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD
measure=$root/build/measure/comring_measure
model=$root/build/model/comring_model
fref=100e6
n=8
target=800e6
hold=40e-9
lead=0.5e-9
cycles=16
window=10
drift_bound=2
started=$(date +%s)

[ -x "$measure" ] || { echo "comring_measure is not built; run make first" >&2; exit 1; }
calc() { awk "BEGIN { printf \"%.6g\", $1 }"; }
figure() { awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$2"; }

# cpu seconds of every child that has finished, kept in $cpu
measure_cpu() {
  times > "$dir/times.txt"
  cpu=$(awk 'NR == 2 { for (i = 1; i <= 2; i++) { split($i, part, /[ms]/); total += part[1] * 60 + part[2] } }
             END { print total + 0 }' "$dir/times.txt")
}
minutes_since() { calc "($cpu-$1)/60"; }

# run folder, whose header and netlist may already sit there under other names
cat "$SIGNOFF_HEADER" > "$dir/corner.spice.new"
cat "$SIGNOFF_NETLIST" circuits/comring_core.spice > "$dir/circuit.spice.new"
mv "$dir/corner.spice.new" "$dir/corner.spice"
mv "$dir/circuit.spice.new" "$dir/circuit.spice"
awk '/^\.subckt sky130_fd_sc_hd__clkbuf_(4|16) /, /^\.ends/' \
  "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" > "$dir/standard_cells.spice"
[ -s "$dir/standard_cells.spice" ] || { echo "clock buffer cells not found in the kit" >&2; exit 1; }
cp benches/loop/*.spice "$dir/"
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

# simulate NAME: a folder of its own with links to the decks, left as the current folder
simulate() {
  mkdir -p "$dir/$1"
  cd "$dir/$1"
  for file in "$dir"/*.spice "$dir/.spiceinit"; do
    ln -sf "$file" .
  done
  rm -f params.spice
}
spice() { ngspice -b "$1" > run.log 2>&1 || { tail -5 run.log >&2; exit 1; }; }

# lock point from the model fit at this corner, or from an open-loop run without a fit
measure_cpu
fit=
start=$cpu
vmid=$(calc "0.69*$vdd")
if [ -f benches/fit.sh ] && sh benches/fit.sh --loop "$dir/fit.txt" > "$dir/fit.log" 2>&1; then
  fit=$dir/fit.txt
  band=$(figure lock_band "$dir/fit.log")
  vddrlock=$(figure lock_vddr_v "$dir/fit.log")
  k=$(figure lock_k_per_v "$dir/fit.log")
  gain=$(awk '$1 == "regulator_gain" { print $2 }' "$fit")
  offset=$(awk '$1 == "regulator_offset" { print $2 }' "$fit")
  [ -n "$band" ] && [ -n "$vddrlock" ] && [ -n "$k" ] && [ -n "$gain" ] && [ -n "$offset" ] ||
    { echo "the fit gave no lock point or regulator gain" >&2; exit 1; }
  vlock=$(calc "$vmid-($vmid-$vddrlock+$offset)/$gain")
  kvddr=$(calc "$k*$target")
  kv=$(calc "$kvddr*$gain")
  measure_cpu
  echo "fit_cpu_minutes = $(minutes_since "$start")"
else
  # A failed fit leaves model_agreement unmeasured, so its row fails, while the transistor rows are still taken.
  if [ -f benches/fit.sh ]; then
    echo "note: the model fit failed (see fit.log), so the loop presets from an open-loop run" >&2
    measure_cpu
    echo "fit_cpu_minutes = $(minutes_since "$start")"
    start=$cpu
  fi

  # preset band at each corner, the band nearest 800 MHz at vmid in the oscillator bench
  case $SIGNOFF_CORNER in
    tt) band=3 ;;
    ss) band=1 ;;
    ff) band=6 ;;
    *) echo "no preset band for corner $SIGNOFF_CORNER" >&2; exit 1 ;;
  esac

  # open loop: frequency and vddr over the last 25 ns of vmid and of a level 40 mV below. A lock point more than
  # 40 mV from vmid means that calibration would pick a neighbouring band, so the run moves there, at most twice.
  vlow=$(calc "$vmid-0.04")
  for attempt in 1 2 3; do
    simulate "open_$band"
    params "$band" 16 "vhigh=$vmid" "vlow=$vlow" "tref=1" "tsync=1" "tstop=150n"
    spice open.spice
    points=
    for span in "75e-9 100e-9" "125e-9 150e-9"; do
      set -- $span
      frequency=$("$measure" frequency open.txt --node "v(ph0)" --threshold "$(calc "$vdd/2")" --skip "$1" --until "$2")
      average=$("$measure" average open.txt --node "v(vddr)" --skip "$1" --until "$2")
      points="$points $(echo "$frequency" | awk '{ print $3 }') $(echo "$average" | awk '{ print $3 }')"
    done
    set -- $points
    [ $# -eq 4 ] || { echo "open loop run failed" >&2; exit 1; }
    kv=$(calc "($1-$3)/($vmid-$vlow)")
    kvddr=$(calc "($1-$3)/($2-$4)")
    vlock=$(calc "$vmid-($1-$target)/$kv")
    vddrlock=$(calc "$2-($1-$target)/$kvddr")
    k=$(calc "$kvddr/$target")
    cd "$dir"
    step=$(awk "BEGIN { d = $vlock - $vmid; print (d > 0.04) ? -1 : (d < -0.04) ? 1 : 0 }")
    [ "$step" -eq 0 ] && break
    [ "$attempt" -lt 3 ] || { echo "band $band locks at vctrl $vlock V, outside the band search's reach" >&2; exit 1; }
    echo "band $band locks at vctrl $vlock V, more than 40 mV from vmid; trying band $((band + step))"
    band=$((band + step))
    [ "$band" -ge 0 ] && [ "$band" -le 15 ] || { echo "no band left to try" >&2; exit 1; }
  done
  measure_cpu
  echo "open_cpu_minutes = $(minutes_since "$start")"
fi

# trim for a 3 MHz crossover, fc = icp r kv / (2 pi n), where icp r = (8 + trim) vdd / 368 and kv is per volt of vctrl
trim=$(awk "BEGIN { t = 2*3.14159265*3e6*368*$target/($fref*$vdd*$kv) - 8; t = int(t + 0.5); if (t < 0) t = 0; if (t > 31) t = 31; print t }")
echo "band $band, lock near vctrl $vlock V and vddr $vddrlock V, k $k per volt, trim $trim"

# settling run: transistor pfd, pump and filter, the regulator, ring and divider behavioural with the gain
# found above. It is run again twice as long if the phase error still drifts.
start=$cpu
simulate settle
length=1.5e-6
while :; do
  tref=20e-9
  # This deck can stop on a time step too small at a reference edge, which depends on the step limit, so a
  # failed run is repeated with other limits before it counts as a failure.
  for step in 25e-12 23e-12 17e-12; do
    params "$band" "$trim" "vlock=$vlock" "kv=$kv" "target=$target" "tref=$tref" "tdiv=$(calc "$tref+$lead")" \
      "tsync=1" "tstop=$length" "step=$step"
    ngspice -b settle.spice > run.log 2>&1 && break
    mv run.log "failed_$step.log"
    [ "$step" != 17e-12 ] || { tail -5 "failed_$step.log" >&2; exit 1; }
    echo "note: the settling run failed with a step limit of $step s and is repeated with a smaller one"
  done
  "$measure" lock settle.txt --ref "v(ref)" --div "v(div)" --vdd "$vdd" --fref "$fref" --cycles 32 > lock.txt
  drift=$(figure drift_ps lock.txt)
  awk "BEGIN { exit !($drift < $drift_bound && $drift > -$drift_bound) }" && break
  [ "$length" = 1.5e-6 ] || { echo "the settling run still drifts $drift ps at $length s" >&2; exit 1; }
  length=3e-6
done
"$measure" trajectory settle.txt --ref "v(ref)" --div "v(div)" --vdd "$vdd" > trajectory.txt
cd "$dir"
measure_cpu
settle_cpu=$(minutes_since "$start")

# transistor loop, ring held with the divider and reference as CLOSE holds them. The hold is 40 ns, because the
# ring settles from the preset within 10 ns, its frequency is read over the last 20 ns, and 40 ns is a whole
# number of periods at 800 MHz. The held pass corrects the preset by the ring's remaining frequency error, and
# the first pass finds the first divider edge from the corrected preset. Both passes are needed, because the
# divider's first count after release can be N + 1 when sync falls near a clock edge, so a release moved with
# the ring's predicted edges is not safe.
start=$cpu
simulate held
params "$band" "$trim" "vlock=$vlock" "vddrlock=$vddrlock" "tref=1" "tsync=1" "tstop=$hold"
spice closed.spice
held=$("$measure" frequency closed.txt --node "v(ph0)" --threshold "$(calc "$vdd/2")" --skip "$(calc "$hold-20e-9")" \
  | awk '/frequency_hz/ { print $3 }')
[ -n "$held" ] || { echo "held ring frequency not found" >&2; exit 1; }
vlock=$(calc "$vlock-($held-$target)/$kv")
vddrlock=$(calc "$vddrlock-($held-$target)/$kvddr")
echo "held at $(calc "$held/1e6") MHz, preset moved to vctrl $vlock V and vddr $vddrlock V"

# the preset's remaining error is read from the ring just before release
first_pass() {
  simulate first
  params "$band" "$trim" "vlock=$vlock" "vddrlock=$vddrlock" "tref=1" "tsync=$release" "tstop=$(calc "$release+5e-9")"
  spice closed.spice
  first=$("$measure" first-edge closed.txt --node "v(div)" --threshold "$(calc "$vdd/2")" | awk '/first_edge_s/ { print $3 }')
  released=$("$measure" frequency closed.txt --node "v(ph0)" --threshold "$(calc "$vdd/2")" --skip "$(calc "$hold-20e-9")" \
    --until "$hold" | awk '/frequency_hz/ { print $3 }')
  [ -n "$first" ] && [ -n "$released" ] || { echo "first pass gave no divider edge or ring frequency" >&2; exit 1; }
}
release=$hold
first_pass

# The PFD leaves the reset that sync holds only after its stretched reset pulse, so a reference edge less than
# 0.8 ns after release is lost and the first divider edge drives dn for a whole period. A release half a ring
# period later moves the first divider edge to the next ring edge.
if [ "$(calc "$first-$lead-$release < 0.8e-9")" = 1 ]; then
  release=$(calc "$hold+0.5/$released")
  first_pass
  echo "first divider edge too close to release, released $(calc "($release-$hold)*1e12") ps later"
fi
preset_error=$(calc "($released-$target)/$kv*1e3")

simulate closed
params "$band" "$trim" "vlock=$vlock" "vddrlock=$vddrlock" "tref=$(calc "$first-$lead")" "tsync=$release" \
  "tstop=$(calc "$first+($cycles+0.2)/$fref")"
spice closed.spice
"$measure" trajectory closed.txt --ref "v(ref)" --div "v(div)" --vdd "$vdd" > trajectory.txt
"$measure" locked closed.txt --ref "v(ref)" --div "v(div)" --ring "v(ph0)" --vddr "v(vddr)" --supply "i(vip)" \
  --vdd "$vdd" --n "$n" --fref "$fref" --cycles "$window" --kv "$kv" > locked.txt
cd "$dir"
measure_cpu
closed_cpu=$(minutes_since "$start")

# model from the transistor run's start: the same codes, preset and released frequency, the lead at the pfd, and
# the ring cycles of the divider's first interval, which can be N + 1 when sync falls close to a clock edge
if [ -n "$fit" ]; then
  [ -x "$model" ] || { echo "comring_model is not built" >&2; exit 1; }
  start=$cpu
  steps=$(wc -l < closed/trajectory.txt)
  initial=$(awk 'NR == 1 { printf "%.6g", $3 * 1e-12 }' closed/trajectory.txt)
  interval=$(awk -v frequency="$released" 'NR <= 2 { divider[NR] = $2 + $3 * 1e-12 }
    END { printf "%d", (divider[2] - divider[1]) * frequency + 0.5 }' closed/trajectory.txt)
  [ "$interval" -eq "$n" ] || [ "$interval" -eq $((n + 1)) ] ||
    { echo "the divider's first interval holds $interval ring cycles" >&2; exit 1; }
  "$model" step "$fit" --n "$n" --band "$band" --trim "$trim" --vctrl "$vlock" --hold "$release" --lead "$initial" \
    --cycles "$steps" --held "$released" --first-interval "$interval" > closed/model.txt
  "$measure" agreement closed/trajectory.txt --model closed/model.txt
  echo "model_first_interval_cycles = $interval"
  echo "# phase error a reference cycle, transistors against the model (ps)"
  awk 'NR == FNR { transistor[FNR - 1] = $3; next } FNR > 1 { printf "# %d %.1f %.1f\n", $1, transistor[$1], $2 * 1e12 }' \
    closed/trajectory.txt closed/model.txt
  measure_cpu
  echo "model_cpu_minutes = $(minutes_since "$start")"
else
  echo "note: no model fit, so the model is not compared" >&2
fi

echo "# settling run, ring and divider behavioural"
cat settle/lock.txt
echo "settle_initial_error_ps = $(awk 'NR == 1 { print $3 }' settle/trajectory.txt)"
echo "settle_microseconds = $(calc "$length*1e6")"
echo "# transistor run, $cycles reference cycles from a preset near lock"
cat closed/locked.txt
echo "initial_error_ps = $(awk 'NR == 1 { print $3 }' closed/trajectory.txt)"
echo "preset_error_mv = $preset_error"
echo "band_code = $band"
echo "trim_code = $trim"
echo "kring_per_v = $k"
echo "settle_cpu_minutes = $settle_cpu"
echo "closed_cpu_minutes = $closed_cpu"
echo "loop_minutes = $(calc "($(date +%s)-$started)/60")"
echo "loop_cpu_minutes = $(calc "$cpu/60")"
