comring divider speed bench
.include header.spice
.include cells.spice

.param period=625p
.param tgate={1n+8.33*period}

vdd vdd 0 {vdd}
vclksrc clksrc 0 pulse(0 {vdd} 1n 40p 40p {period/2-40p} {period})
xclkbuf clksrc 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
cclk clk 0 20f

vnsel nselsrc 0 {vdd}
rnsel1 nselsrc nsel1 1k
rnsel0 nselsrc nsel0 1k
vsync syncsrc 0 pwl(0 {vdd} 3n {vdd} 3.08n 0)
rsync syncsrc sync 1k
vgatesrc gatesrc 0 pwl(0 0 {tgate} 0 {tgate+80p} {vdd} {tgate+32*period} {vdd} {tgate+32*period+80p} 0)
xgatebuf gatesrc 0 0 vdd vdd gate sky130_fd_sc_hd__clkbuf_1

xdut clk nsel1 nsel0 sync gate div count8 count7 count6 count5 count4 count3 count2 count1 count0 vdd 0 comring_divider
cdiv div 0 20f
xpfd 0 div sync up upb dn dnb refleads divleads vdd 0 comring_pfd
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
.tran 10p 30n

.control
set num_threads=1
let fmax = 0
let failed = 0
let mhz = 1600
while mhz <= 2800
  let period = 1e-6/mhz
  alterparam period=$&period
  reset
  let stop = 1n + 8.33*period + 32*period + 4e-9
  tran 10p $&stop
  let half = v(vdd)[0]/2
  let wrong = 0
  let k = 1
  while k <= 3
    let edge = 0
    let last = 0
    let j = k + 1
    meas tran last when v(div)=$&half rise=$&k td=5n > /dev/null
    meas tran edge when v(div)=$&half rise=$&j td=5n > /dev/null
    if abs((edge - last)/period - 8) gt 0.25
      let wrong = wrong + 1
    end
    let k = k + 1
  end
  let reading = 0
  let read = stop - 1e-9
  let bit = 8
  while bit >= 0
    let level = 0
    meas tran level find v(count$&bit) at=$&read > /dev/null
    let reading = 2*reading + (level gt half)
    let bit = bit - 1
  end
  if reading ne 32
    let wrong = wrong + 1
  end
  echo "at $&mhz MHz: $&wrong wrong, count $&reading"
  if wrong ne 0
    let failed = 1
  end
  if failed eq 0
    let fmax = mhz
  end
  let mhz = mhz + 300
end
echo "fmax_mhz = $&fmax"
.endc
.end
