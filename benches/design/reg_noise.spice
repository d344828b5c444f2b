comring regulator noise
.include header.spice
.include cells.spice
.option sparse

* ring stand-in as in reg_loop, since an oscillating ring has no small-signal
* operating point
.param lighti={vdd < 1.75 ? 0.296m : (vdd > 1.85 ? 0.446m : 0.340m)}
.param lightg={vdd < 1.75 ? 1.47m : (vdd > 1.85 ? 2.53m : 1.87m)}
.param midi={vdd < 1.75 ? 0.645m : (vdd > 1.85 ? 1.08m : 0.796m)}
.param midg={vdd < 1.75 ? 2.24m : (vdd > 1.85 ? 3.56m : 2.78m)}
.param heavyi={vdd < 1.75 ? 1.07m : (vdd > 1.85 ? 1.87m : 1.38m)}
.param heavyg={vdd < 1.75 ? 2.70m : (vdd > 1.85 ? 4.21m : 3.38m)}
.param loadcase=1 cring=0.5p
.param frac={loadcase < 0.5 ? 0.58 : (loadcase < 1.5 ? 0.69 : 0.80)}
.param vset={frac*vdd}
.param iload={loadcase < 0.5 ? lighti : (loadcase < 1.5 ? midi : heavyi)}
.param ginc={loadcase < 0.5 ? lightg : (loadcase < 1.5 ? midg : heavyg)}

vdd vdd 0 {vdd}
ven enin 0 {vdd}
ren enin en 1k

* bias diode as in the pump
ibias vdd nbias 10u
rbias vdd nbias 5meg
xbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

vctrl vctrl 0 dc {vset} ac 1
xreg vctrl vddr nbias en vdd 0 comring_reg
rload vddr knee {1/ginc}
vknee knee 0 {vset - iload/ginc}
cload vddr 0 {cring}
cwire vddr 0 100f

.control
set num_threads=1

* input noise at vctrl and output noise at vddr, ten points a decade from 1 kHz
let index = 0
foreach casename light mid heavy
  alterparam loadcase=$&index
  reset
  noise v(vddr) vctrl dec 10 1k 100meg
  setplot previous
  let input = inoise_spectrum*1e9
  let output = onoise_spectrum*1e9
  let in10k = input[10]
  let in100k = input[20]
  let in1m = input[30]
  let in10m = input[40]
  let out1m = output[30]
  let out10m = output[40]
  echo "noise_{$casename}_10khz_nv_rthz = $&in10k"
  echo "noise_{$casename}_100khz_nv_rthz = $&in100k"
  echo "noise_{$casename}_1mhz_nv_rthz = $&in1m"
  echo "noise_{$casename}_10mhz_nv_rthz = $&in10m"
  echo "case $casename noise at vddr in nV/rtHz at 1M 10M: $&out1m $&out10m"
  if index = 1
    set mid1m = "$&in1m"
    set mid10m = "$&in10m"
  end
  setplot const
  let index = index + 1
end
echo "noise_nv_rthz = $mid1m"
echo "noise_10mhz_nv_rthz = $mid10m"
.endc
.end
