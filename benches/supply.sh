#!/bin/sh
# the supply tone on the transistors at the lock point of the lowest crossover,
# appended to the fit that the model calibrates from
set -eu

fit_file=$1
root=$(pwd)
model=$root/build/model/comring_model
fit=$root/build/measure/comring_fit
work=$SIGNOFF_DIR/supply
vdd=$SIGNOFF_VDD
fref=100e6
amplitude=5e-3
frequency=1e6
step=0.01
down=25e-9
up=45e-9
end=65e-9
tone_start=70e-9
tone_settle=20e-9

fail() { echo "supply: $*" >&2; exit 1; }
calc() { awk "BEGIN { printf \"%.6g\", $1 }"; }

[ -x "$model" ] || fail "comring_model is not built; run make model first"
[ -x "$fit" ] || fail "comring_fit is not built; run make measure first"
point=$("$model" lowest "$fit_file") || fail "no lock point from the model"
set -- $point
[ $# -eq 4 ] || fail "the model gave '$point' for the lock point"
n=$1 band=$2 trim=$3 vctrl=$4

# the corner, the cells and the clock buffers of the fit's run folder
rm -rf "$work"
mkdir -p "$work"
cd "$work"
for file in corner.spice circuit.spice standard_cells.spice; do
  [ -f "$SIGNOFF_DIR/fit/$file" ] || fail "$SIGNOFF_DIR/fit/$file is missing; benches/fit.sh runs first"
  ln -s "$SIGNOFF_DIR/fit/$file" .
done
echo "set num_threads=1" > .spiceinit
cp "$root/benches/fit/supply.spice" .
{
  printf '.param band3=%d band2=%d band1=%d band0=%d' $(( (band >> 3) & 1 )) $(( (band >> 2) & 1 )) \
    $(( (band >> 1) & 1 )) $(( band & 1 ))
  printf ' nsel1=%d nsel0=%d vctrl=%s\n' $(( ((n - 5) >> 1) & 1 )) $(( (n - 5) & 1 )) "$vctrl"
  echo ".param amplitude=$amplitude frequency=$frequency step=$step down=$down up=$up end=$end"
  echo ".param tone_start=$tone_start tstop=$(calc "$tone_start + $tone_settle + 1/$frequency + 2e-9")"
} > parameters.spice
: > report.txt

ngspice -b supply.spice > run.log 2>&1 || { tail -20 run.log >&2; fail "ngspice failed in $(pwd)"; }
if grep -i "error" run.log | grep -v "^Reference value" > errors.txt; then
  head -5 errors.txt >&2
  fail "ngspice reported an error in $(pwd)"
fi
{
  echo "supply_point $n $band $trim $vctrl"
  "$fit" supply --record supply.txt --vdd "$vdd" --step $step --down $down --up $up --end $end --settle 5e-9 \
    --tone-start $tone_start --tone-settle $tone_settle --tone-frequency $frequency --tone-amplitude $amplitude \
    --target "$(calc "$n*$fref")" --report report.txt
} >> "$fit_file" || fail "the supply record could not be reduced"

times > times.txt
echo "supply_n = $n"
echo "supply_band = $band"
cat report.txt
echo "supply_cpu_s = $("$fit" cpu --times times.txt)"
