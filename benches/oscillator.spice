comring oscillator bench

.param level=0.58

* supplies
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
vload vload 0 {vdd}
vref vref 0 {vdd}

* bias from the chip reference
iref vref nbias 10u
rref vref nbias 5meg
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* control level and band codes, rewritten by the control section for each run
venable enablesource 0 {vdd}
renable enablesource en 1k
vcontrol controlsource 0 pwl(0 {level*vdd} 10u {level*vdd})
rcontrol controlsource vctrl 1k
vband3 bandsource3 0 pwl(0 0 10u 0)
vband2 bandsource2 0 pwl(0 0 10u 0)
vband1 bandsource1 0 pwl(0 0 10u 0)
vband0 bandsource0 0 pwl(0 0 10u 0)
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

* every run starts in the differential mode with vddr at its control level
.ic v(vddr)={level*vdd}
.ic v(p0)={level*vdd} v(n0)=0 v(p1)=0 v(n1)={level*vdd}
.ic v(p2)={level*vdd} v(n2)=0 v(p3)=0 v(n3)={level*vdd}

.option method=trap

.control
set num_threads=1
let vsupply = @vdd[dc]
compose levels values 0.58 0.69 0.80

* windows in ns, 1.8 periods of the slowest corner plus 1 ns for each code,
* at the window's low edge, at vmid and at the high edge
compose window values 4.5 5 5.5 6 7 7.5 8.5 9 10 10.5 11.5 12 13 13.5 14.5 15
+ 3 3.5 3.5 4 4.5 5 5 5.5 6.5 6.5 7 7.5 8 8.5 9 9
+ 2.5 3 3 3 3.5 3.5 4 4 4.5 5 5.5 5.5 6 6 6.5 7
let settle = 40
let frequency = vector(48)*0
let supply = vector(48)*0
let current = vector(48)*0
let stretch = vector(3)*0
let valid = 1

* loop vectors live in the constant plot, so that every run's plot sees them
let half = vsupply/2
let index = 0
let level = 0
let code = 0
let position = 0
let slot = 0
let before = 0
let at = 0
let s = 0
let from = 0
let to = 0
let ta = 0
let tb = 0
let allowed = 0
let average = 0
let rail = 0
let stop = 0
let timestep = 0
let maxstep = 0
let start = vector(17)*0
let bits3 = vector(62)*0
let bits2 = vector(62)*0
let bits1 = vector(62)*0
let bits0 = vector(62)*0

* The slowest band is timed first at each level in one coarse run, and a level
* whose period is longer than its windows allow has its run stretched in time,
* windows and step limit alike, so a slow crossing costs no more points.
alterparam level=0.80
reset
let ramp = vector(12)
let ramp[0] = 0
let ramp[1] = 0.80*vsupply
let ramp[2] = 30n
let ramp[3] = 0.80*vsupply
let ramp[4] = 31n
let ramp[5] = 0.69*vsupply
let ramp[6] = 70n
let ramp[7] = 0.69*vsupply
let ramp[8] = 71n
let ramp[9] = 0.58*vsupply
let ramp[10] = 1u
let ramp[11] = 0.58*vsupply
let slowest = vector(4)
let slowest[0] = 0
let slowest[1] = vsupply
let slowest[2] = 1u
let slowest[3] = vsupply
alter @vcontrol[pwl] = ramp
alter @vband3[pwl] = slowest
alter @vband2[pwl] = slowest
alter @vband1[pwl] = slowest
alter @vband0[pwl] = slowest
compose probefrom values 95n 55n 20n
compose probeto values 220n 70n 30n
tran 100p 220n 0 100p
let index = 0
while index < 3
  let from = probefrom[index]
  let to = probeto[index]
  let ta = 0
  let tb = 0
  meas tran ta when v(ph0)=half rise=1 from=$&from > /dev/null
  meas tran tb when v(ph0)=half rise=2 from=$&from > /dev/null
  let allowed = (window[16*index + 15] - 1)/1.8
  let level = levels[index]
  if tb > ta
    if tb < to
      let stretch[index] = 1e9*(tb - ta)/allowed
      if stretch[index] < 1
        let stretch[index] = 1
      end
      let s = stretch[index]
      echo "slowest band at level $&level: stretch $&s"
    else
      echo "slowest band at level $&level is too slow to time"
    end
  else
    echo "no oscillation in the slowest band at level $&level"
  end
  let index = index + 1
end

* One run a level, band codes from 15 down to 0, so that the large capacitor
* is only ever switched off. Switching it on dumps the charge of its bottom
* plate onto the ring nodes, which stalled the ring for about 40 ns at the
* window's low edge at ss, 1.71 V, -40 C.
let index = 0
while index < 3
  let level = levels[index]
  let s = stretch[index]
  if s > 0
    alterparam level=$&level
    reset
    let start[0] = settle*s*1e-9
    let position = 0
    while position < 16
      let code = 15 - position
      let start[position + 1] = start[position] + window[16*index + code]*s*1e-9
      let position = position + 1
    end
    let bits3[1] = vsupply
    let bits2[1] = vsupply
    let bits1[1] = vsupply
    let bits0[1] = vsupply
    let position = 1
    while position < 16
      let before = 16 - position
      let code = 15 - position
      let at = 4*position - 2
      let bits3[at] = start[position] - 50e-12
      let bits2[at] = bits3[at]
      let bits1[at] = bits3[at]
      let bits0[at] = bits3[at]
      let bits3[at + 1] = floor(before/8)*vsupply
      let bits2[at + 1] = (floor(before/4) - 2*floor(before/8))*vsupply
      let bits1[at + 1] = (floor(before/2) - 2*floor(before/4))*vsupply
      let bits0[at + 1] = (before - 2*floor(before/2))*vsupply
      let bits3[at + 2] = start[position]
      let bits2[at + 2] = start[position]
      let bits1[at + 2] = start[position]
      let bits0[at + 2] = start[position]
      let bits3[at + 3] = floor(code/8)*vsupply
      let bits2[at + 3] = (floor(code/4) - 2*floor(code/8))*vsupply
      let bits1[at + 3] = (floor(code/2) - 2*floor(code/4))*vsupply
      let bits0[at + 3] = (code - 2*floor(code/2))*vsupply
      let position = position + 1
    end
    alter @vband3[pwl] = bits3
    alter @vband2[pwl] = bits2
    alter @vband1[pwl] = bits1
    alter @vband0[pwl] = bits0
    let stop = start[16]
    let timestep = 10e-12*s
    let maxstep = 20e-12*s
    tran $&timestep $&stop 0 $&maxstep

    * one period of ph0 in every window
    let position = 0
    while position < 16
      let code = 15 - position
      let slot = 16*index + code
      let from = start[position] + 1e-9*s
      let to = start[position + 1]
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
      let position = position + 1
    end
  else
    let valid = 0
  end
  let index = index + 1
end

* Each window starts 1 ns after a band change, while the regulator still
* recovers from the step in load, so vddr differs by up to about 10 mV between
* windows. The figures take every band at the mean vddr of its level, on the
* parabola through the band's three measured points.
if valid > 0
  let reference = vector(3)
  let index = 0
  while index < 3
    let reference[index] = mean(supply[16*index, 16*index + 15])
    let index = index + 1
  end
  let levelled = frequency*0
  let gain = vector(16)
  let code = 0
  while code < 16
    let f0 = frequency[code]
    let f1 = frequency[16 + code]
    let f2 = frequency[32 + code]
    let x0 = supply[code]
    let x1 = supply[16 + code]
    let x2 = supply[32 + code]
    let d0 = (x0 - x1)*(x0 - x2)
    let d1 = (x1 - x0)*(x1 - x2)
    let d2 = (x2 - x0)*(x2 - x1)
    let index = 0
    while index < 3
      let x = reference[index]
      let levelled[16*index + code] = f0*(x - x1)*(x - x2)/d0 + f1*(x - x0)*(x - x2)/d1 + f2*(x - x0)*(x - x1)/d2
      let index = index + 1
    end
    let x = reference[1]
    let slope = f0*(2*x - x1 - x2)/d0 + f1*(2*x - x0 - x2)/d1 + f2*(2*x - x0 - x1)/d2
    let gain[code] = slope/levelled[16 + code]
    let code = code + 1
  end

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
    let low = levelled[code]
    let mid = levelled[16 + code]
    let high = levelled[32 + code]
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
    if gain[code] < kmin
      let kmin = gain[code]
    end
    if gain[code] > kmax
      let kmax = gain[code]
    end
    if abs(mid - 800e6) < nearest
      let nearest = abs(mid - 800e6)
      let power = current[16 + code]*vsupply
    end
    if code < 15
      let next = code + 1
      let lownext = levelled[next]
      let midnext = levelled[16 + next]
      let highnext = levelled[32 + next]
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
  let x0 = reference[0]
  let x1 = reference[1]
  let x2 = reference[2]
  echo "vddr at the three levels: $&x0 $&x1 $&x2 V"
  let code = 0
  while code < 16
    let low = levelled[code]/1e6
    let mid = levelled[16 + code]/1e6
    let high = levelled[32 + code]/1e6
    let k = gain[code]
    echo "band $&code: $&low $&mid $&high MHz, k $&k per volt at vmid"
    let code = code + 1
  end
end
.endc

.end
