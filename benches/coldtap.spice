comring cold tap bench

* supplies
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
vload vload 0 {vdd}
vref vref 0 {vdd}

* bias from the chip reference
iref vref nbias 10u
rref vref nbias 5meg
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fastest band, control at vhi and then at vmid
venable enablesource 0 {vdd}
renable enablesource en 1k
vcontrol controlsource 0 pwl(0 {0.75*vdd} 30n {0.75*vdd} 31n {0.69*vdd})
rcontrol controlsource vctrl 1k
vband bandsource 0 0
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

* start in the differential mode with vddr at vhi
.ic v(vddr)={0.75*vdd}
.ic v(p0)={0.75*vdd} v(n0)=0 v(p1)=0 v(n1)={0.75*vdd}
.ic v(p2)={0.75*vdd} v(n2)=0 v(p3)=0 v(n3)={0.75*vdd}

.option method=trap

.control
set num_threads=1
tran 10p 62n 0 20p
let vsupply = v(vdd)[0]
let half = vsupply/2
let valid = 1

* four periods of ph0 once vddr has settled at each tap, 22 ns after the start
* and 21 ns after the step
compose from values 22n 52n
compose to values 30n 62n
let frequency = vector(2)
let rail = vector(2)
let index = 0
while index < 2
  let start = from[index]
  let first = 0
  let last = 0
  meas tran first when v(ph0)=half rise=1 from=$&start > /dev/null
  meas tran last when v(ph0)=half rise=5 from=$&start > /dev/null
  if last > first
    if last < to[index]
      let frequency[index] = 4/(last - first)
      meas tran average avg v(vddr) from=$&first to=$&last > /dev/null
      let rail[index] = average
    else
      let valid = 0
      echo "window $&index is too short"
    end
  else
    let valid = 0
    echo "no oscillation in window $&index"
  end
  let index = index + 1
end

* k as the trim sees it: the count change between the taps over the count at vhi
if valid > 0
  let fhigh = frequency[0]/1e6
  let fmid = frequency[1]/1e6
  let gain = (fhigh - fmid)/(fhigh*0.06*vsupply)
  let vhigh = rail[0]
  let vmid = rail[1]
  echo "ffast_vhi_mhz = $&fhigh"
  echo "ffast_vmid_mhz = $&fmid"
  echo "k_vhi = $&gain"
  echo "vddr $&vhigh V at vhi and $&vmid V at vmid"
end
.endc

.end
