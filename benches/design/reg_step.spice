comring regulator step and start
.include header.spice
.include cells.spice
.option method=trap

.param vset={0.69*vdd}

vdd vdd 0 {vdd}
vddbuf vddbuf 0 {vdd}
ven enin 0 pulse(0 {vdd} 20n 100p 100p 1 2)
ren enin en 1k
cen en 0 10f
vctrl vctrl 0 pwl(0 {vset} 350n {vset} 350.1n {vset+0.01} 450n {vset+0.01} 450.1n {vset})

* bias diode as in the pump
ibias vddbuf nbias 10u
rbias vddbuf nbias 5meg
xbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ring in band 0011, near 800 MHz at vmid
xreg vctrl vddr nbias en vdd 0 comring_reg
cwire vddr 0 100f
vband3 bandin3 0 0
vband2 bandin2 0 0
vband1 bandin1 0 {vdd}
vband0 bandin0 0 {vdd}
rband3 bandin3 b3 1k
rband2 bandin2 b2 1k
rband1 bandin1 b1 1k
rband0 bandin0 b0 1k
xring vddr b3 b2 b1 b0 p0 n0 p1 n1 p2 n2 p3 n3 0 comring_ring

* restorers on every ring node, as in the core, on their own supply
xout0 p0 n0 ph0 ph180 vddbuf 0 comring_outbuf
xout2 p2 n2 ph90 ph270 vddbuf 0 comring_outbuf
xout1 p1 n1 clock clockb vddbuf 0 comring_outbuf
xout3 p3 n3 spare spareb vddbuf 0 comring_outbuf
cph0 ph0 0 50f
cph180 ph180 0 50f
cph90 ph90 0 50f
cph270 ph270 0 50f
cclock clock 0 20f
cclockb clockb 0 10f
cspare spare 0 10f
cspareb spareb 0 10f

.control
set num_threads=1
tran 10p 550n
linearize v(vddr) v(vctrl) v(p0) v(vdd) i(vdd)
let count = length(time)
let dt = time[1] - time[0]
let top = 0.8*v(vdd)[0]
let tstart = 20.05n

* raw vddr while off and through the start
let out = v(vddr)
let first = mean(time lt 10n)*count
let last = mean(time lt 20n)*count - 1
let off = mean(out[first,last])*1000
echo "vddr_off_mv = $&off"
let first = mean(time lt tstart)*count
let last = mean(time lt 340n)*count - 1
let above = (vecmax(out[first,last]) - top)*1000
echo "startup_above_window_mv = $&above"

* ring period from p0 just before the step
let first = mean(time lt 250n)*count
let last = mean(time lt 340n)*count - 1
let level = mean(out[first,last])
let high = v(p0)[first,last] gt level/2
let m = length(high)
let edges = mean(abs(high[1,m-1] - high[0,m-2]))*(m - 1)
let period = 2*(time[last] - time[first])/edges
let span = floor(period/dt + 0.5)
let frequency = 1/period/1e6
echo "case ring at $&frequency MHz, averaging over $&span samples"
let power = -mean(i(vdd)[first,last])*v(vdd)[0]*1000
echo "power_mw = $&power"

* vddr averaged over the last ring period, so that the ring's own ripple cancels
let area = integ(out)
let stime = time[span,count-1]
let scount = length(stime)
let smooth = (area[span,count-1] - area[0,count-1-span])/(span*dt)
let error = smooth - v(vctrl)[span,count-1]
let ripple = (vecmax(out[first,last]) - vecmin(out[first,last]))*1000
echo "ripple_mv = $&ripple"

* start from en
let first = mean(stime lt tstart + period)*scount
let last = mean(stime lt 340n)*scount - 1
let part = error[first,last]
let overshoot = vecmax(part)*1000
let outside = abs(part) gt 5m
let m = length(part)
let settled = (stime[first + vecmax(outside*vector(m)) + 1] - tstart)*1e9
echo "startup_ns = $&settled"
echo "startup_overshoot_mv = $&overshoot"
let offset = mean(error[mean(stime lt 300n)*scount, mean(stime lt 340n)*scount - 1])*1000
echo "offset_mv = $&offset"

* 10 mV up at 350 ns and down at 450 ns
foreach sign 1 -1
  if $sign > 0
    set edge = up
  else
    set edge = down
  end
  let t0 = 400.05n - 50n*$sign
  let base = mean(smooth[mean(stime lt t0 - 20n)*scount, mean(stime lt t0 - 1n)*scount - 1])
  let final = mean(smooth[mean(stime lt t0 + 70n)*scount, mean(stime lt t0 + 95n)*scount - 1])
  let delta = $sign*(final - base)
  let first = mean(stime lt t0)*scount
  let last = mean(stime lt t0 + 95n)*scount - 1
  let part = $sign*(smooth[first,last] - base)
  let m = length(part)
  let ramp = vector(m)
  let low = m - vecmax((part gt 0.1*delta)*(m - ramp))
  let high = m - vecmax((part gt 0.9*delta)*(m - ramp))
  let rise = (stime[first + high] - stime[first + low])*1e9
  let overshoot = (vecmax(part) - delta)/delta*100
  let outside = abs(part - delta) gt 1m
  let settle = (stime[first + vecmax(outside*ramp) + 1] - t0)*1e9
  let equivalent = 350/rise
  echo "step_{$edge}_rise_ns = $&rise"
  echo "step_{$edge}_overshoot_pct = $&overshoot"
  echo "step_{$edge}_settle_ns = $&settle"
  echo "case step $edge of $&delta V, single-pole bandwidth from the rise $&equivalent MHz"
end
.endc
.end
