#!/bin/sh
# usage: sh benches/crossings.sh [BENCH...]   (default: every bench below)
# CROSSINGS="slow_cold fast_hot" limits the run to those crossings
set -u

root=$(pwd)
out=$root/build/crossings
status=0

benches="oscillator startup quadrature coldtap divider pfd_pump idle pump regulator model"
crossings=${CROSSINGS:-slow_cold fast_hot ss_lowrc ff_highrc}

# process, supply, temperature and passives of each crossing
corner() {
  case $1 in
    slow_cold) echo "ss 1.71 -40 high" ;;
    fast_hot)  echo "ff 1.71 125 low" ;;
    ss_lowrc)  echo "ss 1.71 125 low" ;;
    ff_highrc) echo "ff 1.89 -40 high" ;;
  esac
}

# signoff options of each crossing; the passives crossings are corners of their own
where() {
  case $1 in
    slow_cold) echo "--corner ss --at temp=-40 --at vdd=1.71" ;;
    fast_hot)  echo "--corner ff --at temp=125 --at vdd=1.71" ;;
    *)         echo "--corner $1" ;;
  esac
}

# rows with mismatch samples run nominal only
bench() {
  name=$1
  crossing=$2
  config=signoff/crossings.toml
  extra=
  case $name in
    pump) config=signoff/crossings_pump.toml ;;
    quadrature|pfd_pump) extra="--samples 0" ;;
  esac
  signoff sim $config $name $(where $crossing) $extra -j 1 --out "$out/$crossing/$name" \
    > "$out/$crossing/$name.log" 2>&1
}

# the regulator's design decks, with a header of their own for each crossing
regulator() {
  set -- $(corner $1) $1
  process=$1 vdd=$2 temp=$3 passives=$4 crossing=$5
  case $passives in
    high) rescap=res_high__cap_high ;;
    low)  rescap=res_low__cap_low ;;
  esac
  models=$PDK_ROOT/sky130A/libs.tech/combined
  result=0
  for deck in benches/design/reg_*.spice; do
    deck_name=$(basename "$deck" .spice)
    dir=$out/$crossing/regulator/$deck_name
    rm -rf "$dir"
    mkdir -p "$dir"
    {
      echo "* $crossing"
      echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
      for part in parameters_fet_$process parameters_res_$passives parameters_cap_$passives \
                  models_global models_fet models_bjt models_diodes models_resistors models_capacitors; do
        echo ".include $models/continuous/$part.spice"
      done
      echo ".include $models/corners/$process.spice"
      echo ".include $models/corners/$process/specialized_cells.spice"
      echo ".include $models/rescap/$rescap.spice"
      echo ".include $models/rescap/${rescap}__lin.spice"
      echo ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
      echo ".temp $temp"
      echo ".param vdd=$vdd"
    } > "$dir/header.spice"
    cat circuits/*.spice > "$dir/cells.spice"
    cp "$deck" "$dir/deck.spice"
    echo "set num_threads=1" > "$dir/.spiceinit"
    if (cd "$dir" && ROOT=$root ngspice -b deck.spice > run.log 2>&1); then
      echo "$deck_name:"
      grep -E '^[a-z_0-9]+ *= *[-+0-9.eE]+' "$dir/run.log" || true
    else
      echo "$deck_name: ngspice failed, see $dir/run.log"
      result=1
    fi
  done > "$out/$crossing/regulator.log"
  return $result
}

# cpu seconds of every child that has finished, kept in $cpu; times must run
# in this shell, since a subshell reports its own children only
measure_cpu() {
  times > "$out/times_$$.txt"
  cpu=$(awk 'NR == 2 { for (i = 1; i <= 2; i++) { split($i, part, /[ms]/); total += part[1] * 60 + part[2] } }
             END { printf "%.0f", total }' "$out/times_$$.txt")
}

[ $# -gt 0 ] && benches="$*"
mkdir -p "$out"

for crossing in $crossings; do
  mkdir -p "$out/$crossing"
  for name in $benches; do
    measure_cpu
    start=$cpu
    if [ "$name" = regulator ]; then
      regulator $crossing
    else
      bench $name $crossing
    fi
    result=$?
    [ $result -eq 0 ] || status=1
    measure_cpu
    {
      echo "== $crossing $name (exit $result, $((cpu - start)) cpu seconds)"
      if [ "$name" = regulator ]; then
        cat "$out/$crossing/regulator.log"
      else
        grep -v '^Not a sign-off' "$out/$crossing/$name.log"
      fi
    } > "$out/$crossing/$name.summary"
  done
done

# every result held in build/crossings, from this run or an earlier one
for crossing in $crossings; do
  cat "$out/$crossing"/*.summary 2>/dev/null
done
exit $status
