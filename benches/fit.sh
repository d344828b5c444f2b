#!/bin/sh
set -eu

# a loop fit leaves out the kicks, the noise and the sampler search
scope=whole
if [ "$1" = --loop ]; then
  scope=loop
  shift
fi
output=$1
root=$(pwd)
decks=$root/benches/fit
fit=$root/build/measure/comring_fit
work=$SIGNOFF_DIR/fit
vdd=$SIGNOFF_VDD
temp=$SIGNOFF_TEMP
fref=100e6
target=800e6
grid="0.55 0.58 0.61 0.64 0.665 0.69 0.72 0.75 0.775 0.80 0.83"
psrr="1e5 3.16228e5 1e6 3.16228e6 1e7 3.16228e7 1e8"
charge_codes="0 31"
charge_offsets="-500e-12 -50e-12 -15e-12 0 15e-12 50e-12 500e-12"

calc() { awk "BEGIN { printf \"%.6g\", $1 }"; }
fail() { echo "fit: $*" >&2; exit 1; }

[ -x "$fit" ] || fail "comring_fit is not built; run make measure first"

[ $scope = whole ] && whole=1 || whole=0
tap_vmid=$(calc "0.69*$vdd")
tap_vhi=$(calc "0.75*$vdd")

# run folder with the corner, the cells and the clock buffers of the kit
rm -rf "$work"
mkdir -p "$work"
cat "$SIGNOFF_HEADER" > "$work/corner.spice"
cat "$SIGNOFF_NETLIST" > "$work/circuit.spice"
awk '/^\.subckt sky130_fd_sc_hd__clkbuf_(2|16) /, /^\.ends/' \
  "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" > "$work/standard_cells.spice"
[ "$(grep -c '^\.subckt' "$work/standard_cells.spice")" -eq 2 ] || fail "clock buffer cells not found in the kit"

# part NAME DECK: a folder of its own with the deck, one thread for ngspice
part() {
  mkdir -p "$work/$1"
  cd "$work/$1"
  ln -sf ../corner.spice ../circuit.spice ../standard_cells.spice .
  echo "set num_threads=1" > .spiceinit
  cp "$decks/$2" .
  : > report.txt
}

# simulate DECK: any error in the log voids the run
simulate() {
  ngspice -b "$1" > run.log 2>&1 || { tail -20 run.log >&2; fail "ngspice failed on $1 in $(pwd)"; }
  if grep -i "error" run.log | grep -v "^Reference value" > errors.txt; then
    head -5 errors.txt >&2
    fail "ngspice reported an error on $1 in $(pwd)"
  fi
}

# finish: CPU seconds of the part's children
finish() {
  times > times.txt
  "$fit" cpu --times times.txt > cpu.txt
}

# both PART_A PART_B: two parts side by side, each in a subshell
both() {
  ( "$1" ) &
  first=$!
  ( "$2" ) &
  second=$!
  status=0
  wait $first || status=1
  wait $second || status=1
  [ $status -eq 0 ] || fail "$1 or $2 failed"
}

# probe NAME: a run of the ring deck in a folder of the ring part
probe() {
  mkdir "$1"
  cd "$1"
  ln -s ../corner.spice ../circuit.spice ../standard_cells.spice ../.spiceinit ../ring.spice .
}

# ring frequency and current: ramps of vddr for every code, and a check held at
# the window's low edge. Two probe runs first measure the fastest and slowest
# bands at the window's low edge and at the grid's top, and the ramps take
# 0.45 of a period for each of their 12 steps.
ring() {
  part ring ring.spice
  probe probe
  "$fit" ring-probe --vdd "$vdd" --codes "0 0 15" --fractions "0.83 0.58 0.83" --hold "10e-9 35e-9 20e-9" \
    --start 5e-9 --schedule schedule.txt > ring_stimulus.spice
  simulate ring.spice
  hold=$("$fit" ring-slow-hold --factor 4 schedule.txt ring.txt)
  cd ..
  probe slow
  "$fit" ring-probe --vdd "$vdd" --codes 15 --fractions 0.58 --hold "$hold" --start 5e-9 --schedule schedule.txt \
    > ring_stimulus.spice
  simulate ring.spice
  cd ..
  "$fit" ring-periods --codes "0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8" --report report.txt \
    probe/schedule.txt probe/ring.txt slow/schedule.txt slow/ring.txt > periods.txt
  "$fit" ring-stimulus --vdd "$vdd" --periods periods.txt --share 0.45 --steps 12 --window-low 0.58 \
    --first-settle 10 --settle 3 --check-fraction 0.58 --schedule schedule.txt > ring_stimulus.spice
  simulate ring.spice
  "$fit" ring-table --vdd "$vdd" --grid "$grid" --window-low 0.58 --schedule schedule.txt --record ring.txt \
    --report report.txt > fit.txt
  finish
}

# lock point: the band nearest the target at vmid, and vddr, current and k where it meets it
lock_point() {
  "$fit" lock-point --table "$work/ring/fit.txt" --target "$target" --at "$tap_vmid" > "$work/lock_point.txt"
  read -r band vlock ilock kring < "$work/lock_point.txt"
  conductance=$(calc "(1 + $kring*$vlock)*$ilock/$vlock")
  bits=""
  for bit in 3 2 1 0; do bits="$bits band$bit=$(( (band >> bit) & 1 ))"; done
  {
    echo ".param tap_vmid=$tap_vmid vlock=$vlock ilock=$ilock conductance=$conductance $bits"
    echo "lock_band = $band"
    echo "lock_vddr_v = $vlock"
    echo "lock_current_a = $ilock"
    echo "lock_k_per_v = $kring"
  } > "$work/lock_point.report"
  head -1 "$work/lock_point.report" > "$work/parameters.spice"
}

# impulse sensitivity: 16 kicks of 2 fC into p0, 3.618 periods apart, so that
# their phases spread over the period whatever the exact frequency. The bias
# points come from a period before the first kick, which a loop fit runs alone.
isf() {
  part isf isf.spice
  ln -sf ../parameters.spice .
  kicks=$((16 * whole))
  "$fit" kicks --period "$(calc "1/$target")" --kicks $kicks --charge 2e-15 --width 20e-12 --times kick_times.txt > kicks.spice
  simulate isf.spice
  : > sensitivity.txt
  if [ $kicks -gt 0 ]; then
    "$fit" isf --kicks kick_times.txt --record isf.txt --width 20e-12 --charge 2e-15 --report report.txt > sensitivity.txt
  fi
  "$fit" bias-points --sensitivity sensitivity.txt --record isf.txt --points 24 --rise 10 > bias_points.spice
  finish
}

# device noise at the bias points of one period, and the ring's capacitance at vddr
ring_noise() {
  part ring_noise ring_noise.spice
  ln -sf ../parameters.spice ../isf/bias_points.spice .
  printf '.control\nsetplot const\nlet spectra = %d\n.endc\n' $whole > spectra.spice
  simulate ring_noise.spice
  if [ $whole -eq 1 ]; then
    files=$(j=0; while [ $j -lt 24 ]; do printf 'noise_%d.raw ' $j; j=$((j + 1)); done)
    "$fit" ring-noise --points bias_points.spice --report report.txt $files > fit.txt
  else
    : > fit.txt
  fi
  "$fit" capacitance --log run.log --points 24 > capacitance.txt || fail "ring capacitance missing"
  echo "ring_capacitance_f = $(cat capacitance.txt)" >> report.txt
  finish
}

# delays of ph0 and div from their ring edges, with vdd 2% low and 2% high
delay() {
  part delay delay.spice
  echo "$(cat ../parameters.spice) tlow=6n thigh=14n tstop=22n" > parameters.spice
  simulate delay.spice
  "$fit" delay --record delay.txt --low 6e-9 --high 14e-9 --stop 22e-9 --settle 1.5e-9 --vdd "$vdd" --target "$target" \
    --report report.txt > fit.txt
  finish
}

# pump currents, idle current and offset step; the regulator's offset, transfer,
# supply rejection and noise, and the filter, with the ring as its incremental
# load at the lock point
blocks() {
  part blocks blocks.spice
  {
    cat ../parameters.spice
    echo ".param cring=$(cat ../ring_noise/capacitance.txt)"
    echo ".control"
    echo "setplot const"
    echo "let supply = $vdd"
    echo "let tap = $tap_vmid"
    echo "compose taps values $tap_vmid $tap_vhi"
    echo "let idle_low = $(calc "0.55*$vdd")"
    echo "let idle_high = $(calc "0.835*$vdd")"
    echo "let idle_step = $(calc "0.04*$vdd")"
    echo "let spectra = $whole"
    echo ".endc"
  } > parameters.spice
  simulate blocks.spice
  "$fit" pump-table --idle pump_idle.txt --idle-vctrl pump_idle_vctrl.txt --log run.log --report report.txt > fit.txt
  if [ $whole -eq 1 ]; then
    "$fit" pump-noise --on noise_on.raw --idle noise_idle.raw --source noise_source.raw --sink noise_sink.raw \
      --report report.txt >> fit.txt
    "$fit" spectrum --raw regulator_noise.raw --vector onoise_spectrum --frequency-name regulator_noise_frequency \
      --value-name regulator_noise >> fit.txt
  fi
  "$fit" regulator --admittance regulator_ac.txt --psrr regulator_psrr.txt --fit-low 1e3 --fit-high 2e7 \
    --psrr-list "$psrr" --report report.txt >> fit.txt
  "$fit" preset --fit fit.txt --log run.log --report report.txt >> fit.txt
  finish
}

# net charge a cycle against the ref-to-div offset at the trim codes of the curve,
# each code one transient; the net charge of the other codes is interpolated
# against log(8 + trim); pfd reset and delay, and the phase sampler's thresholds,
# at trim 0
pulse() {
  part pulse pulse.spice
  "$fit" divider-stimulus --offsets "$charge_offsets" --period 10e-9 --start 2e-9 --warm 3 --vdd "$vdd" --ramp 60e-12 \
    --schedule schedule.txt --stop stop.txt > divider_stimulus.spice
  {
    echo ".param tap_vmid=$tap_vmid"
    echo ".control"
    echo "setplot const"
    echo "let supply = $vdd"
    echo "let stop = $(cat stop.txt)"
    echo "set codes = ( $charge_codes )"
    echo "let sampler = $whole"
    echo ".endc"
  } > parameters.spice
  simulate pulse.spice
  for code in $charge_codes; do
    "$fit" charge --record "charge_$code.txt" --code "$code" --vdd "$vdd" --period 10e-9 --schedule schedule.txt \
      || fail "charge of trim $code failed in $(pwd)"
  done > charge.txt
  "$fit" pulse-summary --charge charge.txt --log run.log --codes "$charge_codes" --offsets "$charge_offsets" \
    --sampler $whole --report report.txt > fit.txt
  finish
}

started=$(date +%s)
( ring )
lock_point
both isf delay
( ring_noise )
both blocks pulse

# the fit file in the order of its definition, every name present exactly once
{
  echo "scope $scope"
  echo "corner $SIGNOFF_CORNER"
  echo "vdd $vdd"
  echo "temp $temp"
  echo "fref $fref"
  echo "window_low $(calc "0.58*$vdd")"
  echo "tap_vmid $tap_vmid"
  echo "tap_vhi $tap_vhi"
  echo "window_high $(calc "0.80*$vdd")"
  cat "$work"/*/fit.txt
} > "$work/pool.txt"
names="scope corner vdd temp fref window_low tap_vmid tap_vhi window_high ring_vddr"
band=0
while [ $band -lt 16 ]; do names="$names ring_frequency_$band ring_current_$band"; band=$((band + 1)); done
names="$names pump_up pump_down pump_net_charge pump_charge_offset pump_charge_trim"
for code in $charge_codes; do names="$names pump_charge_$code"; done
names="$names pump_idle_vctrl pump_idle pump_offset_step pump_pole"
[ $whole -eq 0 ] || names="$names pump_noise_frequency pump_noise pump_noise_idle"
names="$names pfd_reset pfd_delay"
[ $whole -eq 0 ] || names="$names sampler_offset sampler_window"
names="$names filter_r filter_c1 filter_c2 preset_ladder preset_switch_vctrl preset_switch_c1 regulator_gain
  regulator_offset regulator_bandwidth regulator_damping regulator_psrr_frequency regulator_psrr_magnitude
  regulator_psrr_phase"
[ $whole -eq 0 ] || names="$names regulator_noise_frequency regulator_noise ring_noise_frequency ring_noise"
names="$names divider_delay delay_supply_sensitivity_ph0 delay_supply_sensitivity_div"
{
  echo "# comring loop model parameters at corner $SIGNOFF_CORNER, from transistor runs of the blocks"
  echo "# by benches/fit.sh. pump_up and pump_down are simulated at trim 0, 1, 2, 4, 8, 16 and 31,"
  echo "# the charge curves and pump_net_charge at trim $(echo $charge_codes | sed 's/ / and /'), and the codes between follow"
  if [ $whole -eq 1 ]; then
    echo "# the forms given there. ring_noise is an estimate from the impulse sensitivity and device noise"
    echo "# at the cycle's bias points, because ngspice has no periodic noise analysis."
  else
    echo "# the forms given there. A loop fit, without the phase sampler and the noise."
  fi
  for name in $names; do
    [ "$(grep -c "^$name " "$work/pool.txt")" -eq 1 ] || fail "$name is missing or given twice"
    grep "^$name " "$work/pool.txt"
  done
} > "$output"
[ "$(grep -vc '^#' "$output")" -eq "$(grep -c . "$work/pool.txt")" ] || fail "the parts wrote a name that the fit file does not hold"

# figures of the fit and the CPU seconds of each part
tail -n +2 "$work/lock_point.report"
for name in ring isf delay ring_noise blocks pulse; do
  cat "$work/$name/report.txt"
  echo "fit_cpu_${name}_s = $(cat "$work/$name/cpu.txt")"
done
echo "fit_cpu_s = $("$fit" cpu-total "$work"/*/cpu.txt)"
echo "fit_minutes = $(calc "($(date +%s) - $started)/60")"
