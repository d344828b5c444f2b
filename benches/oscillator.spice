comring oscillator bench

* supplies
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
vload vload 0 {vdd}
vref vref 0 {vdd}

* bias from the chip reference
iref vref nbias 10u
rref vref nbias 5meg
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* enable, then the control window's low edge, middle and high edge
venable enablesource 0 pwl(0 0 1n 0 1.05n {vdd})
renable enablesource en 1k
vcontrol controlsource 0 pwl(0 {0.58*vdd} 260.5n {0.58*vdd} 261.5n {0.69*vdd} 389.5n {0.69*vdd}
+ 390.5n {0.80*vdd})
rcontrol controlsource vctrl 1k

* band codes 0 to 15 at each control level, in windows of 1.8 periods of the slowest corner plus 1 ns
vband3 bandsource3 0 pwl(0 0 154.45n 0 154.5n {vdd} 260.45n {vdd} 260.5n 0 321.95n 0 322n {vdd}
+ 389.45n {vdd} 389.5n 0 443.45n 0 443.5n {vdd} 494.95n {vdd} 495n 0)
vband2 bandsource2 0 pwl(0 0 121.45n 0 121.5n {vdd} 154.45n {vdd} 154.5n 0 201.45n 0 201.5n {vdd}
+ 260.45n {vdd} 260.5n 0 300.45n 0 300.5n {vdd} 321.95n {vdd} 322n 0 352.45n 0 352.5n {vdd}
+ 389.45n {vdd} 389.5n 0 426.45n 0 426.5n {vdd} 443.45n {vdd} 443.5n 0 466.45n 0 466.5n {vdd}
+ 494.95n {vdd} 495n 0)
vband1 bandsource1 0 pwl(0 0 109.45n 0 109.5n {vdd} 121.45n {vdd} 121.5n 0 136.45n 0 136.5n {vdd}
+ 154.45n {vdd} 154.5n 0 176.45n 0 176.5n {vdd} 201.45n {vdd} 201.5n 0 229.45n 0 229.5n {vdd}
+ 260.45n {vdd} 260.5n 0 291.95n 0 292n {vdd} 300.45n {vdd} 300.5n 0 310.45n 0 310.5n {vdd}
+ 321.95n {vdd} 322n 0 336.45n 0 336.5n {vdd} 352.45n {vdd} 352.5n 0 369.95n 0 370n {vdd}
+ 389.45n {vdd} 389.5n 0 419.95n 0 420n {vdd} 426.45n {vdd} 426.5n 0 434.45n 0 434.5n {vdd}
+ 443.45n {vdd} 443.5n 0 453.95n 0 454n {vdd} 466.45n {vdd} 466.5n 0 479.95n 0 480n {vdd}
+ 494.95n {vdd} 495n 0)
vband0 bandsource0 0 pwl(0 0 104.45n 0 104.5n {vdd} 109.45n {vdd} 109.5n 0 114.95n 0 115n {vdd}
+ 121.45n {vdd} 121.5n 0 128.45n 0 128.5n {vdd} 136.45n {vdd} 136.5n 0 144.95n 0 145n {vdd}
+ 154.45n {vdd} 154.5n 0 164.95n 0 165n {vdd} 176.45n {vdd} 176.5n 0 188.45n 0 188.5n {vdd}
+ 201.45n {vdd} 201.5n 0 214.95n 0 215n {vdd} 229.45n {vdd} 229.5n 0 244.45n 0 244.5n {vdd}
+ 260.45n {vdd} 260.5n 0 288.45n 0 288.5n {vdd} 291.95n {vdd} 292n 0 295.95n 0 296n {vdd}
+ 300.45n {vdd} 300.5n 0 305.45n 0 305.5n {vdd} 310.45n {vdd} 310.5n 0 315.95n 0 316n {vdd}
+ 321.95n {vdd} 322n 0 328.95n 0 329n {vdd} 336.45n {vdd} 336.5n 0 344.45n 0 344.5n {vdd}
+ 352.45n {vdd} 352.5n 0 360.95n 0 361n {vdd} 369.95n {vdd} 370n 0 379.45n 0 379.5n {vdd}
+ 389.45n {vdd} 389.5n 0 416.95n 0 417n {vdd} 419.95n {vdd} 420n 0 422.95n 0 423n {vdd}
+ 426.45n {vdd} 426.5n 0 430.45n 0 430.5n {vdd} 434.45n {vdd} 434.5n 0 438.95n 0 439n {vdd}
+ 443.45n {vdd} 443.5n 0 448.45n 0 448.5n {vdd} 453.95n {vdd} 454n 0 459.95n 0 460n {vdd}
+ 466.45n {vdd} 466.5n 0 472.95n 0 473n {vdd} 479.95n {vdd} 480n 0 487.45n 0 487.5n {vdd}
+ 494.95n {vdd} 495n 0)
rband3 bandsource3 band3 1k
rband2 bandsource2 band2 1k
rband1 bandsource1 band1 1k
rband0 bandsource0 band0 1k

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

.option method=trap

.control
set num_threads=1
tran 10p 495n 0 20p
compose start values 100n 104.5n 109.5n 115n 121.5n 128.5n 136.5n 145n 154.5n 165n 176.5n 188.5n
+ 201.5n 215n 229.5n 244.5n 285.5n 288.5n 292n 296n 300.5n 305.5n 310.5n 316n 322n 329n 336.5n 344.5n
+ 352.5n 361n 370n 379.5n 414.5n 417n 420n 423n 426.5n 430.5n 434.5n 439n 443.5n 448.5n 454n 460n
+ 466.5n 473n 480n 487.5n
compose stop values 104.5n 109.5n 115n 121.5n 128.5n 136.5n 145n 154.5n 165n 176.5n 188.5n 201.5n
+ 215n 229.5n 244.5n 260.5n 288.5n 292n 296n 300.5n 305.5n 310.5n 316n 322n 329n 336.5n 344.5n 352.5n
+ 361n 370n 379.5n 389.5n 417n 420n 423n 426.5n 430.5n 434.5n 439n 443.5n 448.5n 454n 460n 466.5n
+ 473n 480n 487.5n 495n
let frequency = vector(48)*0
let supply = vector(48)*0
let current = vector(48)*0
let half = v(vdd)[0]/2
let valid = 1

* one period of ph0 in every window
let level = 0
while level < 3
  let code = 0
  while code < 16
    let slot = 16*level + code
    let from = start[slot] + 1n
    let to = stop[slot]
    let ta = 0
    let tb = 0
    meas tran ta when v(ph0)=half cross=1 from=$&from > /dev/null
    meas tran tb when v(ph0)=half cross=3 from=$&from > /dev/null
    if tb > ta
      if tb < to
        let frequency[slot] = 1/(tb - ta)
        meas tran average avg i(vdd) from=$&ta to=$&tb > /dev/null
        let current[slot] = -average
        meas tran rail avg v(vddr) from=$&ta to=$&tb > /dev/null
        let supply[slot] = rail
      else
        let valid = 0
        echo "window $&code at level $&level is too short"
      end
    else
      let valid = 0
      echo "no oscillation in window $&code at level $&level"
    end
    let code = code + 1
  end
  let level = level + 1
end

* figures
if valid > 0
  let vsupply = v(vdd)[0]
  let fmin = 1e30
  let fmax = 0
  let fslow = 1e30
  let ffast = 0
  let overlap = 1e30
  let step = 0
  let kmin = 1e30
  let kmax = 0
  let nearest = 1e30
  let power = 0
  let code = 0
  while code < 16
    let low = frequency[code]
    let mid = frequency[16 + code]
    let high = frequency[32 + code]
    let x0 = supply[code]
    let x1 = supply[16 + code]
    let x2 = supply[32 + code]
    if low < fmin
      let fmin = low
    end
    if high > fmax
      let fmax = high
    end
    if mid < fslow
      let fslow = mid
    end
    if mid > ffast
      let ffast = mid
    end
    * slope at vmid of the parabola through the three window points
    let slope = (mid - low)/(x1 - x0)*(x2 - x1)/(x2 - x0) + (high - mid)/(x2 - x1)*(x1 - x0)/(x2 - x0)
    let gain = slope/mid
    if gain < kmin
      let kmin = gain
    end
    if gain > kmax
      let kmax = gain
    end
    if abs(mid - 800e6) < nearest
      let nearest = abs(mid - 800e6)
      let power = current[16 + code]*vsupply
    end
    if code < 15
      let next = code + 1
      let lownext = frequency[next]
      let midnext = frequency[16 + next]
      let highnext = frequency[32 + next]
      let top = high
      if highnext < top
        let top = highnext
      end
      let bottom = low
      if lownext > bottom
        let bottom = lownext
      end
      let narrow = high - low
      if highnext - lownext < narrow
        let narrow = highnext - lownext
      end
      let share = 100*(top - bottom)/narrow
      if share < overlap
        let overlap = share
      end
      let ratio = mid/midnext
      if ratio < 1
        let ratio = 1/ratio
      end
      if 100*(ratio - 1) > step
        let step = 100*(ratio - 1)
      end
    end
    let code = code + 1
  end
  let fmin = fmin/1e6
  let fmax = fmax/1e6
  let fslow = fslow/1e6
  let ffast = ffast/1e6
  let power = power*1000
  echo "fmin_mhz = $&fmin"
  echo "fmax_mhz = $&fmax"
  echo "overlap_pct = $&overlap"
  echo "fslow_vmid_mhz = $&fslow"
  echo "ffast_vmid_mhz = $&ffast"
  echo "band_step_max_pct = $&step"
  echo "k_vmid_min = $&kmin"
  echo "k_vmid_max = $&kmax"
  echo "power_mw_ring = $&power"
  let code = 0
  while code < 16
    let low = frequency[code]/1e6
    let mid = frequency[16 + code]/1e6
    let high = frequency[32 + code]/1e6
    echo "band $&code: $&low $&mid $&high MHz"
    let code = code + 1
  end
end
.endc

.end
