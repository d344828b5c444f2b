comring quadrature bench

* supplies
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
vload vload 0 {vdd}
vref vref 0 {vdd}

* bias from the chip reference
iref vref nbias 10u
rref vref nbias 5meg
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* band 0011 and the control voltage that give 800 MHz at tt
venable enablesource 0 {vdd}
renable enablesource en 1k
vcontrol controlsource 0 {0.687*vdd}
rcontrol controlsource vctrl 1k
vhigh highsource 0 {vdd}
vlow lowsource 0 0
rband3 lowsource band3 1k
rband2 lowsource band2 1k
rband1 highsource band1 1k
rband0 highsource band0 1k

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

* start in the differential mode with vddr near its final value
.ic v(vddr)={0.687*vdd}
.ic v(p0)={0.687*vdd} v(n0)=0 v(p1)=0 v(n1)={0.687*vdd}
.ic v(p2)={0.687*vdd} v(n2)=0 v(p3)=0 v(n3)={0.687*vdd}

.option method=trap

.control
set num_threads=1
let half = @vdd[dc]/2
let spacing = vector(4)*0
let first = 0
let second = 0
let last = 0
let stop = 0
tran 10p 40n 0 10p

* a ring slower than about 800 MHz, at a crossing, is run again for long enough
meas tran last when v(ph0)=half rise=11 from=25n > /dev/null
if last eq 0
  meas tran first when v(ph0)=half rise=1 from=25n > /dev/null
  meas tran second when v(ph0)=half rise=2 from=25n > /dev/null
  if second > first
    let stop = 26n + 12*(second - first)
    tran 10p $&stop 0 10p
  end
end
meas tran first when v(ph0)=half rise=1 from=25n > /dev/null

* spacings summed over ten cycles from the first ph0 edge after 25 ns
let counted = 0
let cycle = 1
while cycle < 11
  let next = cycle + 1
  let t0 = 0
  let t90 = 0
  let t180 = 0
  let t270 = 0
  let t360 = 0
  meas tran t0 when v(ph0)=half rise=$&cycle from=25n > /dev/null
  meas tran t360 when v(ph0)=half rise=$&next from=25n > /dev/null
  meas tran t90 when v(ph90)=half rise=$&cycle from=$&first > /dev/null
  meas tran t180 when v(ph180)=half rise=$&cycle from=$&first > /dev/null
  meas tran t270 when v(ph270)=half rise=$&cycle from=$&first > /dev/null
  if t0 > 0
    if t90 > t0
      if t180 > t90
        if t270 > t180
          if t360 > t270
            let counted = counted + 1
          end
        end
      end
    end
  end
  let spacing[0] = spacing[0] + t90 - t0
  let spacing[1] = spacing[1] + t180 - t90
  let spacing[2] = spacing[2] + t270 - t180
  let spacing[3] = spacing[3] + t360 - t270
  let cycle = cycle + 1
end
let period = spacing[0] + spacing[1] + spacing[2] + spacing[3]
let worst = 0
let index = 0
while index < 4
  let error = abs(360*spacing[index]/period - 90)
  echo "spacing $&index: $&error degrees off"
  if error > worst
    let worst = error
  end
  let index = index + 1
end
let frequency = 10/period/1e6
echo "frequency $&frequency MHz"
if counted > 9
  echo "spacing_error_deg = $&worst"
else
  echo "phases out of order in $&counted of 10 cycles"
end
.endc

.end
