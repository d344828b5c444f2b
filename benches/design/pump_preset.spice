comring filter preset settling
.include header.spice
.include cells.spice
.option method=trap

vsupply vdd 0 {vdd}
ven ensource 0 {vdd}
ren ensource en 1k
vpreset presetsource 0 pwl(0 0 10n 0 10.08n {vdd})
rpreset presetsource preset 1k
vhi hisource 0 pwl(0 0 410n 0 410.08n {vdd} 610n {vdd} 610.08n 0)
rhi hisource presethi 1k
xfilter vctrl preset presethi en vdd 0 comring_filter
cvctrl vctrl 0 20f

* both filter nodes start empty, then vmid from 10 ns, vhi from 410 ns and vmid again from 610 ns
.ic v(vctrl)=0 v(xfilter.c1)=0
.control
set num_threads=1
tran 0.1n 810n uic
linearize v(vdd) v(vctrl) v(xfilter.c1) v(xfilter.vmid) v(xfilter.vhi) i(vsupply)
let count = length(time)
let vdd = v(vdd)[0]

* errors 200 ns after each preset edge; the settle time from empty is searched
* over the 400 ns that the start state allows
foreach step 0 1 2
  let span = 200n
  if $step = 0
    set name = mid
    let t0 = 10n
    let span = 400n
    let tap = v(xfilter.vmid)
  end
  if $step = 1
    set name = high
    let t0 = 410n
    let tap = v(xfilter.vhi)
  end
  if $step = 2
    set name = back
    let t0 = 610n
    let tap = v(xfilter.vmid)
  end
  let first = mean(time lt t0)*count
  let last = mean(time lt t0 + 200n)*count - 1
  let level = tap[last]
  let c1error = (v(xfilter.c1)[last] - level)*1000
  let c2error = (v(vctrl)[last] - level)*1000
  let last = mean(time lt t0 + span)*count - 1
  let m = last - first + 1
  let ramp = vector(m)
  let outside = abs(v(xfilter.c1)[first,last] - tap[first,last]) gt 2m
  let c1settle = (time[first + vecmax(outside*ramp) + 1] - t0)*1e9
  let outside = abs(v(vctrl)[first,last] - tap[first,last]) gt 2m
  let c2settle = (time[first + vecmax(outside*ramp) + 1] - t0)*1e9
  let frac = level/vdd
  echo "tap_{$name}_frac = $&frac"
  echo "c1_{$name}_error_mv = $&c1error"
  echo "c2_{$name}_error_mv = $&c2error"
  echo "c1_{$name}_settle_ns = $&c1settle"
  echo "c2_{$name}_settle_ns = $&c2settle"
end

let first = mean(time lt 300n)*count
let last = mean(time lt 400n)*count - 1
let ladder = -mean(i(vsupply)[first,last])*1000
echo "ladder_current_ma = $&ladder"
.endc
.end
