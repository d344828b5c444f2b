comring regulator noise
.include header.spice
.include cells.spice
.option sparse

* ring stand-in as in reg_loop, at the window's middle, since an oscillating
* ring has no small-signal operating point
.param vset={0.69*vdd} iload=1.4m kring=1 cring=0.5p
.param ginc={(1 + kring*vset)*iload/vset}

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
noise v(vddr) vctrl dec 10 1k 100meg
setplot noise1

* ten points a decade from 1 kHz
let density = inoise_spectrum*1e9
let at10k = density[10]
let at100k = density[20]
let at1m = density[30]
let at10m = density[40]
echo "noise_nv_rthz = $&at1m"
echo "noise_10mhz_nv_rthz = $&at10m"
echo "input noise in nV/rtHz at 10k 100k 1M 10M: $&at10k $&at100k $&at1m $&at10m"
.endc
.end
