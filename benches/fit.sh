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

[ $scope = whole ] && whole=1 || whole=0
tap_vmid=$(calc "0.69*$vdd")
tap_vhi=$(calc "0.75*$vdd")

# ramp lengths scale with the corner's expected ring period
case $SIGNOFF_PROCESS in
  ff) scale=0.45e-9 ;;
  tt) scale=0.6e-9 ;;
  *) scale=0.75e-9 ;;
esac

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
  awk 'NR == 2 { split($1, user, /[ms]/); split($2, kernel, /[ms]/); print user[1]*60 + user[2] + kernel[1]*60 + kernel[2] }' times.txt > cpu.txt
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

# ring frequency and current: ramps of vddr for every code, and a check held at
# the window's low edge
ring() {
  part ring ring.spice
  awk -v vdd="$vdd" -v scale="$scale" -v codes="0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8" -v periods=8 \
    -v first_settle=10 -v check_fraction=0.58 -v schedule=schedule.txt \
    -f "$decks/ring_stimulus.awk" > ring_stimulus.spice
  simulate ring.spice
  awk -v vdd="$vdd" -v fractions="$grid" -v schedule=schedule.txt -v report=report.txt \
    -f "$decks/ring_table.awk" schedule.txt ring.txt > fit.txt
  finish
}

# lock point: the band nearest the target at vmid, and vddr, current and k where it meets it
lock_point() {
  awk -v target="$target" -v at="$tap_vmid" '
    function value(line, v,    n, j, share) {
      n = split(line, item, " ")
      for (j = 2; j < n - 1 && grid_v[j] < v; j++) ;
      share = (v - grid_v[j - 1]) / (grid_v[j] - grid_v[j - 1])
      return item[j] + share * (item[j + 1] - item[j])
    }
    $1 == "ring_vddr" { points = split($0, grid_line, " "); for (j = 2; j <= points; j++) grid_v[j - 1] = grid_line[j] }
    $1 ~ /^ring_frequency_/ { band = substr($1, 16) + 0; frequency[band] = $0 }
    $1 ~ /^ring_current_/ { band = substr($1, 14) + 0; current[band] = $0 }
    END {
      for (band in frequency) {
        f = value(frequency[band], at)
        if (best == "" || (f - target) ^ 2 < (best_f - target) ^ 2) { best = band; best_f = f }
      }
      n = split(frequency[best], f_item, " ")
      split(current[best], i_item, " ")
      for (j = 2; j < n; j++) if ((f_item[j] - target) * (f_item[j + 1] - target) <= 0) break
      if (j == n) { print "no grid span of band " best " holds the target" > "/dev/stderr"; exit 1 }
      share = (target - f_item[j]) / (f_item[j + 1] - f_item[j])
      volts = grid_v[j - 1] + share * (grid_v[j] - grid_v[j - 1])
      amps = i_item[j] + share * (i_item[j + 1] - i_item[j])
      gain = (f_item[j + 1] - f_item[j]) / (grid_v[j] - grid_v[j - 1]) / target
      printf "%d %.6g %.6g %.6g\n", best, volts, amps, gain
    }' "$work/ring/fit.txt" > "$work/lock_point.txt"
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
  awk -v period="$(calc "1/$target")" -v kicks=$kicks -v charge=2e-15 -v width=20e-12 'BEGIN {
    t = 14 * period; line = "0 0"
    peak = 2 * charge / width
    for (k = 0; k < kicks; k++) {
      line = line sprintf(" %.6g 0 %.6g %.6g %.6g 0", t, t + width / 2, peak, t + width)
      printf "%.6g\n", t > "kick_times.txt"
      t += 3.618034 * period
    }
    printf "ikick 0 p0 pwl(%s)\n.param tstop=%.6g tstep=%.6g\n", line, t + 3 * period, period / 50
  }' > kicks.spice
  simulate isf.spice
  : > sensitivity.txt
  if [ $kicks -gt 0 ]; then
    awk -v kicks=kick_times.txt -v width=20e-12 -v charge=2e-15 -v report=report.txt \
      -f "$decks/isf.awk" kick_times.txt isf.txt > sensitivity.txt
  fi
  awk -v sensitivity=sensitivity.txt -v points=24 -v rise=10 -f "$decks/bias_points.awk" sensitivity.txt isf.txt > bias_points.spice
  finish
}

# device noise at the bias points of one period, and the ring's capacitance at vddr
ring_noise() {
  part ring_noise ring_noise.spice
  ln -sf ../parameters.spice ../isf/bias_points.spice .
  printf '.control\nsetplot const\nlet spectra = %d\n.endc\n' $whole > spectra.spice
  simulate ring_noise.spice
  if [ $whole -eq 1 ]; then
    points=$(ls noise_*.raw | wc -l)
    [ "$points" -eq 24 ] || fail "$points of 24 ring noise points"
    files=$(j=0; while [ $j -lt 24 ]; do printf 'noise_%d.raw ' $j; j=$((j + 1)); done)
    awk -v points_file=bias_points.spice -v report=report.txt -f "$decks/ring_noise.awk" bias_points.spice $files > fit.txt
  else
    : > fit.txt
  fi
  awk '$1 == "ring_capacitance" { sum += $3; n++ } END { if (n != 24) exit 1; printf "%.6g\n", sum / n }' run.log > capacitance.txt \
    || fail "ring capacitance missing"
  echo "ring_capacitance_f = $(cat capacitance.txt)" >> report.txt
  finish
}

# delays of ph0 and div from their ring edges, with vdd 2% low and 2% high
delay() {
  part delay delay.spice
  echo "$(cat ../parameters.spice) tlow=6n thigh=14n tstop=22n" > parameters.spice
  simulate delay.spice
  awk -v low=6e-9 -v high=14e-9 -v stop=22e-9 -v settle=1.5e-9 -v vdd="$vdd" -v target="$target" -v report=report.txt \
    -f "$decks/delay.awk" delay.txt > fit.txt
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
  awk -v report=report.txt '
    # the legs add at the tail and one mirror copies the sum, so each code is the
    # sum of its legs less a compression quadratic in that sum, fixed at code 31
    function current(state, code,    bit, sum, squares) {
      sum = 0; squares = 0
      for (bit = 0; bit < 5; bit++)
        if (int(code / 2 ^ bit) % 2) { sum += leg[state, bit]; squares += leg[state, bit] ^ 2 }
      return base[state] + sum - compression[state] * (sum ^ 2 - squares)
    }
    FILENAME == "pump_idle.txt" { idle[int($1 + 0.5)] = $2; next }
    FILENAME == "pump_idle_vctrl.txt" { grid = grid sprintf(" %.6g", $1); idle_line = idle_line sprintf(" %.6g", $2); next }
    $1 == "up" { measured["up", $2] = $3 - idle[$2] }
    $1 == "down" { measured["down", $2] = idle[$2] - $3 }
    $1 == "offset" { offset[$2, $3] = $4 }
    $1 == "regulator_offset" { regulator = $2 }
    END {
      split("up down", states, " ")
      for (k = 1; k <= 2; k++) {
        state = states[k]
        base[state] = measured[state, 0]
        sum = 0; squares = 0
        for (bit = 0; bit < 5; bit++) {
          leg[state, bit] = measured[state, 2 ^ bit] - base[state]
          sum += leg[state, bit]; squares += leg[state, bit] ^ 2
        }
        compression[state] = (base[state] + sum - measured[state, 31]) / (sum ^ 2 - squares)
        line = "pump_" state
        for (code = 0; code < 32; code++) line = line sprintf(" %.6g", current(state, code))
        print line
        printf "pump_%s_check_error_pct = %.4g\n", state, 100 * (current(state, 21) / measured[state, 21] - 1) >> report
      }
      print "pump_idle_vctrl" grid
      print "pump_idle" idle_line
      printf "pump_offset_step %.6g\n", (offset[1, 63] - offset[0, 63]) / 126
      printf "regulator_offset %.6g\n", regulator
      printf "pump_offset_step_half_scale_a = %.6g\n", (offset[1, 32] - offset[0, 32]) / 64 >> report
      printf "pump_offset_zero_a = %.6g\n", offset[1, 0] - offset[0, 0] >> report
    }' pump_idle.txt pump_idle_vctrl.txt run.log > fit.txt
  if [ $whole -eq 1 ]; then
    for state in on idle source sink; do
      awk -f "$decks/pump_noise.awk" "noise_$state.raw" > "noise_$state.txt"
    done
    awk -v report=report.txt '
      FILENAME == "noise_on.txt" { frequencies = frequencies sprintf(" %.6g", $1); on = on sprintf(" %.6g", $2) }
      FILENAME == "noise_idle.txt" { off[FNR] = $2 }
      FILENAME == "noise_source.txt" { source[FNR] = $2 }
      FILENAME == "noise_sink.txt" {
        larger = $2 > source[FNR] ? $2 : source[FNR]
        idle = idle sprintf(" %.6g", larger)
        if ($1 == 1e6) printf "pump_noise_idle_1mhz_a2hz = %.4g\npump_noise_idle_dac_off_1mhz_a2hz = %.4g\n", larger, off[FNR] >> report
      }
      END { print "pump_noise_frequency" frequencies; print "pump_noise" on; print "pump_noise_idle" idle }
    ' noise_on.txt noise_idle.txt noise_source.txt noise_sink.txt >> fit.txt
    awk -v vector=onoise_spectrum -v frequency_name=regulator_noise_frequency -v value_name=regulator_noise \
      -f "$decks/spectrum.awk" regulator_noise.raw >> fit.txt
  fi
  awk -v admittance_file=regulator_ac.txt -v psrr_file=regulator_psrr.txt -v fit_low=1e3 -v fit_high=2e7 \
    -v psrr_list="$psrr" -v report=report.txt -f "$decks/regulator.awk" regulator_ac.txt regulator_psrr.txt >> fit.txt

  # the tap node takes the whole current into the ladder, and the current through R
  # at dc is the current through the c1 switch
  awk -v report=report.txt '
    FILENAME == "fit.txt" && $1 == "filter_r" { resistance = $2 }
    FILENAME == "run.log" && $1 == "preset" {
      current[$2, $3] = $4; vctrl[$2, $3] = $5; c1[$2, $3] = $6; node[$2, $3] = $2 == 0 ? $7 : $8
    }
    END {
      if (resistance == "" || !((1, 1) in current) || !((0, -1) in current)) { print "preset points missing" > "/dev/stderr"; exit 1 }
      for (tap = 0; tap < 2; tap++) {
        total = current[tap, -1] - current[tap, 1]
        swing = vctrl[tap, 1] - vctrl[tap, -1]
        inside = c1[tap, 1] - c1[tap, -1]
        at_tap = node[tap, 1] - node[tap, -1]
        through = (swing - inside) / resistance
        ladder[tap] = at_tap / total
        to_c1[tap] = (inside - at_tap) / through
        to_vctrl[tap] = (swing - at_tap) / (total - through)
        open_circuit = (node[tap, 1] + node[tap, -1]) / 2 + ladder[tap] * (current[tap, 1] + current[tap, -1]) / 2
        printf "preset_tap_%s_v = %.6g\npreset_source_%s_ohm = %.5g\n", tap ? "vhi" : "vmid", open_circuit, tap ? "vhi" : "vmid", swing / total >> report
      }
      printf "preset_ladder %.6g %.6g\n", ladder[0], ladder[1]
      printf "preset_switch_vctrl %.6g %.6g\n", to_vctrl[0], to_vctrl[1]
      printf "preset_switch_c1 %.6g %.6g\n", to_c1[0], to_c1[1]
    }' fit.txt run.log >> fit.txt
  finish
}

# net charge a cycle against the ref-to-div offset at the trim codes of the curve,
# each code one transient; the net charge of the other codes is interpolated
# against log(8 + trim); pfd reset and delay, and the phase sampler's thresholds,
# at trim 0
pulse() {
  part pulse pulse.spice
  ln -sf "$decks/charge.awk" .
  awk -v offsets="$charge_offsets" -v period=10e-9 -v start=2e-9 -v warm=3 -v vdd="$vdd" -v ramp=60e-12 'BEGIN {
    n = split(offsets, list, " ")
    cycles = 0
    for (k = 0; k < warm; k++) { role[cycles] = "warm"; delay[cycles++] = 0 }
    for (j = 1; j <= n; j++) {
      role[cycles] = "offset"; delay[cycles++] = list[j]
      role[cycles] = "quiet"; delay[cycles++] = 0
    }
    print "vdivsource divsource 0 pwl(0 0"
    for (k = 0; k < cycles; k++) {
      t = start + k * period + delay[k]
      printf "+ %.6g 0 %.6g %.6g %.6g %.6g %.6g 0\n", t, t + ramp, vdd, t + period / 2 - ramp, vdd, t + period / 2
      printf "%d %s %.6g\n", k, role[k], delay[k] > "schedule.txt"
    }
    print "+ )"
    printf "%.6g\n", cycles * period > "stop.txt"
  }' > divider_stimulus.spice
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
    awk -v code="$code" -v vdd="$vdd" -v period=10e-9 -v schedule=schedule.txt -f charge.awk "charge_$code.txt"
  done > charge.txt
  awk -v report=report.txt -v codes="$charge_codes" -v offsets="$charge_offsets" -v sampler=$whole '
    function between(trim,    k, a, b) {
      for (k = 1; k < count - 1 && code_at[k + 1] < trim; k++) ;
      a = log(8 + code_at[k]); b = log(8 + code_at[k + 1])
      return net[code_at[k]] + (log(8 + trim) - a) / (b - a) * (net[code_at[k + 1]] - net[code_at[k]])
    }
    FILENAME == "charge.txt" && $1 == "charge" {
      points[$2]++; measured[$2, points[$2]] = $5; offset_at[$2, points[$2]] = $4
      if ($3 == 0) net[$2] = $5
    }
    # a pole too fast for the moments to resolve can come out negative, and is passed over
    FILENAME == "charge.txt" && $1 == "pole" {
      printf "pump_pole_%d_%s_hz = %.4g\n", $2, ($3 > 0 ? "up" : "down"), $4 >> report
      if ($4 > 0 && (slowest == "" || $4 < slowest)) slowest = $4
    }
    FILENAME == "charge.txt" && $1 == "idle" { printf "pump_pulse_idle_%d_a = %.4g\n", $2, $3 >> report }
    FILENAME == "charge.txt" && $1 == "tail" { printf "pump_tail_fraction_%d = %.4g\n", $2, $3 >> report }
    FILENAME == "charge.txt" && $1 == "edges" && $2 == 0 { reset = $3; pfd_delay = $4; down_delay = $5 }
    FILENAME == "run.log" && $1 == "threshold" { low_threshold[$2] = $3; high_threshold[$2] = $4 }
    END {
      count = split(codes, code_at, " ")
      length_offsets = split(offsets, nominal, " ")
      for (k = 1; k <= count; k++)
        if (points[code_at[k]] != length_offsets || !(code_at[k] in net)) { print "charge points of trim " code_at[k] " missing" > "/dev/stderr"; exit 1 }
      if (slowest == "" || reset == "") { print "pulse runs missing" > "/dev/stderr"; exit 1 }
      if (sampler && (!(1 in low_threshold) || !(0 in low_threshold))) { print "sampler runs missing" > "/dev/stderr"; exit 1 }
      for (k = 0; k < 2 && sampler; k++)
        if (high_threshold[k] > 149e-12 || low_threshold[k] < -149e-12) { print "a sampler threshold lies outside 150 ps" > "/dev/stderr"; exit 1 }

      # ref and div pass through equal buffers, so the offset at the pfd is the stimulus
      # own; the edges read from the run stray from it by the time step alone
      line = "pump_charge_offset"
      largest = 0
      for (j = 1; j <= length_offsets; j++) {
        line = line sprintf(" %.6g", nominal[j])
        for (k = 1; k <= count; k++) {
          stray = offset_at[code_at[k], j] - nominal[j]
          if (stray ^ 2 > largest ^ 2) largest = stray
        }
      }
      if (largest ^ 2 > (5e-12) ^ 2) { print "an offset at the pfd strays " largest " s from its stimulus" > "/dev/stderr"; exit 1 }
      printf "pump_charge_offset_stray_s = %.3g\n", largest >> report
      print line
      print "pump_charge_trim " codes
      for (k = 1; k <= count; k++) {
        line = "pump_charge_" code_at[k]
        for (j = 1; j <= length_offsets; j++) line = line sprintf(" %.6g", measured[code_at[k], j])
        print line
      }
      line = "pump_net_charge"
      for (trim = 0; trim < 32; trim++) line = line sprintf(" %.6g", trim in net ? net[trim] : between(trim))
      print line
      printf "pump_pole %.6g\npfd_reset %.6g\npfd_delay %.6g\n", slowest, reset, pfd_delay
      printf "pfd_down_delay_s = %.6g\n", down_delay >> report
      if (sampler) {
        printf "sampler_offset %.6g\n", (low_threshold[1] + high_threshold[1] + low_threshold[0] + high_threshold[0]) / 4
        printf "sampler_window %.6g\n", (low_threshold[1] + high_threshold[1] - low_threshold[0] - high_threshold[0]) / 2
        printf "sampler_refleads_threshold_s = %.6g\nsampler_divleads_threshold_s = %.6g\n", (low_threshold[1] + high_threshold[1]) / 2, (low_threshold[0] + high_threshold[0]) / 2 >> report
      }
    }' charge.txt run.log > fit.txt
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
echo "fit_cpu_s = $(cat "$work"/*/cpu.txt | awk '{ sum += $1 } END { print sum }')"
echo "fit_minutes = $(calc "($(date +%s) - $started)/60")"
