comring startup bench

.param forced=1 bit=0

* supplies
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
vload vload 0 {vdd}
vref vref 0 {vdd}

* bias from the chip reference
iref vref nbias 10u
rref vref nbias 5meg
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* enable is high from the start in a forced run and rises at 1 ns in a ramp run
venable enablesource 0 pwl(0 {forced*vdd} 1n {forced*vdd} 1.05n {vdd})
renable enablesource en 1k
vcontrol controlsource 0 {0.69*vdd}
rcontrol controlsource vctrl 1k

* end bands, all bits low or all high
vband bandsource 0 {bit*vdd}
rband3 bandsource band3 1k
rband2 bandsource band2 1k
rband1 bandsource band1 1k
rband0 bandsource band0 1k

* regulator, ring and restorers
xreg vctrl vddr nbias en vdd 0 comring_reg
xring vddr band3 band2 band1 band0 p0 n0 p1 n1 p2 n2 p3 n3 0 comring_ring
xout0 p0 n0 ph0 ph180 vbuf 0 comring_outbuf
xout2 p2 n2 ph90 ph270 vbuf 0 comring_outbuf
xout1 p1 n1 clock clockb vbuf 0 comring_outbuf
xout3 p3 n3 spare spareb vbuf 0 comring_outbuf

* loads
cvddr vddr 0 100f
cph0 ph0 0 50f
cph90 ph90 0 50f
cph180 ph180 0 50f
cph270 ph270 0 50f
xload0 ph0 0 0 vload vload load0 sky130_fd_sc_hd__clkbuf_16
xload90 ph90 0 0 vload vload load90 sky130_fd_sc_hd__clkbuf_16
xload180 ph180 0 0 vload vload load180 sky130_fd_sc_hd__clkbuf_16
xload270 ph270 0 0 vload vload load270 sky130_fd_sc_hd__clkbuf_16
cclock clock 0 20f
cclockb clockb 0 10f
cspare spare 0 10f
cspareb spareb 0 10f

* common-mode state 11 00 11 00 with vddr at vmid, or everything discharged
.ic v(vddr)={forced*0.69*vdd}
.ic v(p0)={forced*0.69*vdd} v(n0)={forced*0.69*vdd} v(p1)=0 v(n1)=0
.ic v(p2)={forced*0.69*vdd} v(n2)={forced*0.69*vdd} v(p3)=0 v(n3)=0

.option method=trap

.control
set num_threads=1
let vsupply = 0
let result = vector(2)*0

* a forced run lasts 60 ns and a ramp run 90 ns, since the regulator brings
* vddr within 5 mV of vmid about 60 ns after en rises at ss. Full-swing cycles
* of ph0 and ph180 are counted over the last 30 ns, or 45 ns in the slowest
* band, which runs at 126 MHz at ss, 1.71 V and -40 C.
let mode = 0
while mode < 2
  let passes = 0
  let bit = 0
  while bit < 2
    alterparam forced = $&mode
    alterparam bit = $&bit
    reset
    let stop = 90n - 30n*mode + 15n*bit
    let from = stop - 30n - 15n*bit
    tran 10p $&stop 0 20p
    let vsupply = v(vdd)[0]
    let railstart = v(vddr)[0]
    let p0start = v(p0)[0]
    let n0start = v(n0)[0]
    let p1start = v(p1)[0]
    let n1start = v(n1)[0]
    echo "forced $&mode band bits $&bit: start vddr $&railstart p0 $&p0start n0 $&n0start p1 $&p1start n1 $&n1start"
    let passing = 1
    foreach node ph0 ph180
      meas tran top max v($node) from=$&from to=$&stop > /dev/null
      meas tran bottom min v($node) from=$&from to=$&stop > /dev/null
      let travel = abs(deriv(v($node)))
      meas tran distance integ travel from=$&from to=$&stop > /dev/null
      let cycles = distance/(2*vsupply)
      echo "forced $&mode band bits $&bit $node: $&cycles cycles, $&bottom V to $&top V"
      if top < 0.9*vsupply
        let passing = 0
      end
      if bottom > 0.1*vsupply
        let passing = 0
      end
      if cycles < 5
        let passing = 0
      end
    end
    let passes = passes + passing
    let bit = bit + 1
  end
  if passes > 1
    let result[mode] = 1
  end
  let mode = mode + 1
end
let forcedresult = result[1]
let rampresult = result[0]
echo "start_forced = $&forcedresult"
echo "start_ramp = $&rampresult"
.endc

.end
