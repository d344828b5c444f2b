comring divider bench

.param period={vdd < 1.75 ? 1/1.3e9 : (vdd > 1.85 ? 1/2.3e9 : 1/1.75e9)}
.param tsync=3n
.param tseg=24n
.param tgate={1n+8.33*period}
.param tstop={max(tsync+4*tseg+2n, tgate+168*period)}
.csparam period={period}
.csparam tgate={tgate}

vdd vdd 0 {vdd}

* clock through a kit buffer
vclksrc clksrc 0 pulse(0 {vdd} 1n 60p 60p {period/2-60p} {period})
xclkbuf clksrc 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
cclk clk 0 20f

* static codes through 1 kohm
vnsel0 nsel0src 0 pwl(0 0 {tsync+tseg} 0 {tsync+tseg+80p} {vdd} {tsync+2*tseg} {vdd} {tsync+2*tseg+80p} 0 {tsync+3*tseg} 0 {tsync+3*tseg+80p} {vdd})
vnsel1 nsel1src 0 pwl(0 0 {tsync+2*tseg} 0 {tsync+2*tseg+80p} {vdd})
rnsel0 nsel0src nsel0 1k
rnsel1 nsel1src nsel1 1k
vsync syncsrc 0 pwl(0 {vdd} {tsync} {vdd} {tsync+80p} 0)
rsync syncsrc sync 1k

* two gate windows of 64 clock periods, edges a third of a period after a clock edge
vgatesrc gatesrc 0 pwl(0 0 {tgate} 0 {tgate+80p} {vdd} {tgate+64*period} {vdd} {tgate+64*period+80p} 0
+ {tgate+84*period} 0 {tgate+84*period+80p} {vdd} {tgate+148*period} {vdd} {tgate+148*period+80p} 0)
xgatebuf gatesrc 0 0 vdd vdd gate sky130_fd_sc_hd__clkbuf_1

xdut clk nsel1 nsel0 sync gate div count8 count7 count6 count5 count4 count3 count2 count1 count0 vdd 0 comring_divider

* div load: wire and a phase detector
cdiv div 0 20f
vrefsrc refsrc 0 pulse(0 {vdd} 2n 80p 80p 4.92n 10n)
xrefbuf refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_2
cref ref 0 20f
xpfd ref div up upb dn dnb vdd 0 comring_pfd
cup up 0 20f
cupb upb 0 20f
cdn dn 0 20f
cdnb dnb 0 20f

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
.tran {period/50} {tstop}

.control
set num_threads=1
run
let half = v(vdd)[0]/2
let tsync = 3e-9
let tseg = 24e-9
let errors = 0

* division: three intervals late in each segment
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
let counterrors = 0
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
.endc
.end
