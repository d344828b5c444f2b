comring divider bench

* The first pass runs the ring at its highest frequency (fastest band, vctrl at
* the window's top, the pump's compliance limit) with the divider held, and the
* second pass stops the ring and clocks the divider 5% above that frequency.
.param pass=1 period=500p
.param ring={pass == 1 ? 1 : 0}
.param clocked={pass == 2 ? 1 : 0}
.param tsync=3n
.param tseg=32n
.param tgate={1n+8.33*period}

* supplies
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
vload vload 0 {vdd}
vref vref 0 {vdd}

* ring at the window's top
iref vref nbias 10u
rref vref nbias 5meg
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
venable enablesource 0 {ring*vdd}
renable enablesource en 1k
vcontrol controlsource 0 {0.80*vdd}
rcontrol controlsource vctrl 1k
vband bandsource 0 0
rband3 bandsource band3 1k
rband2 bandsource band2 1k
rband1 bandsource band1 1k
rband0 bandsource band0 1k
xreg vctrl vddr nbias en vdd 0 comring_reg
xring vddr band3 band2 band1 band0 p0 n0 p1 n1 p2 n2 p3 n3 0 comring_ring
xout0 p0 n0 ph0 ph180 vbuf 0 comring_outbuf
xout2 p2 n2 ph90 ph270 vbuf 0 comring_outbuf
xout1 p1 n1 ringclock ringclockb vbuf 0 comring_outbuf
xout3 p3 n3 spare spareb vbuf 0 comring_outbuf
cvddr vddr 0 100f
cph0 ph0 0 50f
cph90 ph90 0 50f
cph180 ph180 0 50f
cph270 ph270 0 50f
xload0 ph0 0 0 vload vload load0 sky130_fd_sc_hd__clkbuf_16
xload90 ph90 0 0 vload vload load90 sky130_fd_sc_hd__clkbuf_16
xload180 ph180 0 0 vload vload load180 sky130_fd_sc_hd__clkbuf_16
xload270 ph270 0 0 vload vload load270 sky130_fd_sc_hd__clkbuf_16
cringclock ringclock 0 20f
cringclockb ringclockb 0 10f
cspare spare 0 10f
cspareb spareb 0 10f
.ic v(vddr)={ring*0.80*vdd}
.ic v(p0)={ring*0.80*vdd} v(n0)=0 v(p1)=0 v(n1)={ring*0.80*vdd}
.ic v(p2)={ring*0.80*vdd} v(n2)=0 v(p3)=0 v(n3)={ring*0.80*vdd}

* clock through a kit buffer
vclksrc clksrc 0 pulse(0 {clocked*vdd} 1n 60p 60p {period/2-60p} {period})
xclkbuf clksrc 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
cclk clk 0 20f

* static codes through 1 kohm
vnsel0 nsel0src 0 pwl(0 0 {tsync+tseg} 0 {tsync+tseg+80p} {vdd} {tsync+2*tseg} {vdd} {tsync+2*tseg+80p} 0 {tsync+3*tseg} 0 {tsync+3*tseg+80p} {vdd})
vnsel1 nsel1src 0 pwl(0 0 {tsync+2*tseg} 0 {tsync+2*tseg+80p} {vdd})
rnsel0 nsel0src nsel0 1k
rnsel1 nsel1src nsel1 1k
vsync syncsrc 0 pwl(0 {vdd} {tsync} {vdd} {tsync+80p} {ring*vdd})
rsync syncsrc sync 1k

* two gate windows of 64 clock periods, edges a third of a period after a clock edge
vgatesrc gatesrc 0 pwl(0 0 {tgate} 0 {tgate+80p} {clocked*vdd} {tgate+64*period} {clocked*vdd} {tgate+64*period+80p} 0
+ {tgate+84*period} 0 {tgate+84*period+80p} {clocked*vdd} {tgate+148*period} {clocked*vdd} {tgate+148*period+80p} 0)
xgatebuf gatesrc 0 0 vdd vdd gate sky130_fd_sc_hd__clkbuf_1

xdut clk nsel1 nsel0 sync gate div count8 count7 count6 count5 count4 count3 count2 count1 count0 vdd 0 comring_divider

* div load: wire and a phase detector
cdiv div 0 20f
vrefsrc refsrc 0 pulse(0 {clocked*vdd} 2n 80p 80p 4.92n 10n)
xrefbuf refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_2
cref ref 0 20f
xpfd ref div sync up upb dn dnb refleads divleads vdd 0 comring_pfd
cup up 0 20f
cupb upb 0 20f
cdn dn 0 20f
cdnb dnb 0 20f
crefleads refleads 0 20f
cdivleads divleads 0 20f

ccount0 count0 0 10f
ccount1 count1 0 10f
ccount2 count2 0 10f
ccount3 count3 0 10f
ccount4 count4 0 10f
ccount5 count5 0 10f
ccount6 count6 0 10f
ccount7 count7 0 10f
ccount8 count8 0 10f

.option method=trap

.control
set num_threads=1
let vsupply = @vdd[dc]
let half = vsupply/2
let tsync = 3e-9
let tseg = 32e-9
let errors = 0
let counterrors = 0
let period = 0
let tgate = 0
let tstop = 0
let timestep = 0
let edge = 0
let last = 0
let first = 0
let level = 0
let fring = 0

* ring: eight periods once vddr has settled
tran 10p 32n 0 20p
meas tran first when v(ringclock)=half rise=1 from=22n > /dev/null
meas tran last when v(ringclock)=half rise=9 from=22n > /dev/null
if last > first
  let fring = 8/(last - first)
  let period = 1/(1.05*fring)
  let mhz = fring/1e6
  echo "ring_fmax_mhz = $&mhz"
else
  echo "no ring oscillation at the window's top"
end

* divider
if period > 0
  alterparam pass=2
  alterparam period=$&period
  reset
  let tgate = 1e-9 + 8.33*period
  let tstop = tgate + 168*period
  if tstop < tsync + 4*tseg + 2e-9
    let tstop = tsync + 4*tseg + 2e-9
  end
  * 25 steps a period, since the stopped ring still costs as much a step as the
  * divider; edge times move by 2.3 ps against 50 steps at tt
  let timestep = period/25
  tran $&timestep $&tstop

  * division: three intervals late in each segment, which must end inside it, so
  * a segment holds 6 ns and four divided periods of N = 7 at a 0.93 ns clock
  let n = 5
  while n <= 8
    let start = tsync + (n - 5)*tseg + 6e-9
    let k = 1
    let edge = 0
    meas tran edge when v(div)=$&half rise=1 td=$&start > /dev/null
    let last = edge
    while k <= 3
      let k = k + 1
      let edge = 0
      meas tran edge when v(div)=$&half rise=$&k td=$&start > /dev/null
      let cycles = (edge - last)/period
      if abs(cycles - n) gt 0.25
        let errors = errors + 1
      end
      let last = edge
    end
    let n = n + 1
  end
  echo "division_errors = $&errors"

  * gated counts, each read twice before the next window opens
  let w = 1
  while w <= 2
    let close = tgate + (64 + (w - 1)*84)*period
    let first = close + 10*period
    let second = close + 18*period
    let reading = 0
    let again = 0
    let bit = 8
    while bit >= 0
      let level = -1
      meas tran level find v(count$&bit) at=$&first > /dev/null
      let reading = 2*reading + (level gt half)
      let level = -1
      meas tran level find v(count$&bit) at=$&second > /dev/null
      let again = 2*again + (level gt half)
      let bit = bit - 1
    end
    if reading ne 64
      let counterrors = counterrors + 1
    end
    if again ne reading
      let counterrors = counterrors + 1
    end
    if w eq 1
      let countfirst = reading
    else
      let countsecond = reading
    end
    let w = w + 1
  end
  echo "count_errors = $&counterrors"
  echo "count_first = $&countfirst"
  echo "count_second = $&countsecond"
  let mhz = 1e-6/period
  echo "clk_mhz = $&mhz"
end
.endc
.end
