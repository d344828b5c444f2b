comring regulator loop
.include header.spice
.include cells.spice
.option method=trap

* ring stand-in: a resistor to a knee voltage gives the ring's current and its
* incremental conductance at the window's bottom, middle and top, as the ring
* and its restorers draw them from a fixed vddr at each corner (band 15, 5, 15).
* the ring cases below print the ring's own current, which must stay near these
* values when the ring changes.
.param lighti={vdd < 1.75 ? 0.296m : (vdd > 1.85 ? 0.446m : 0.340m)}
.param lightg={vdd < 1.75 ? 1.47m : (vdd > 1.85 ? 2.53m : 1.87m)}
.param midi={vdd < 1.75 ? 0.645m : (vdd > 1.85 ? 1.08m : 0.796m)}
.param midg={vdd < 1.75 ? 2.24m : (vdd > 1.85 ? 3.56m : 2.78m)}
.param heavyi={vdd < 1.75 ? 1.07m : (vdd > 1.85 ? 1.87m : 1.38m)}
.param heavyg={vdd < 1.75 ? 2.70m : (vdd > 1.85 ? 4.21m : 3.38m)}
.param loadcase=1 cring=0.5p
.param frac={loadcase < 0.5 ? 0.58 : (loadcase < 1.5 ? 0.69 : (loadcase < 2.5 ? 0.80 : 0.58))}
.param vset={frac*vdd}
.param iload={loadcase < 0.5 ? lighti : (loadcase < 1.5 ? midi : (loadcase < 2.5 ? heavyi : lighti))}
.param ginc={loadcase < 0.5 ? lightg : (loadcase < 1.5 ? midg : (loadcase < 2.5 ? heavyg : lighti/vset))}
.param band3=0 band2=0 band1=0 band0=0 tone=1.5m

vdd vdd 0 {vdd}
ven enin 0 {vdd}
ren enin en 1k

* bias diode as in the pump
ibias vdd nbias 10u
rbias vdd nbias 5meg
xbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* open loop: dc closed through lbreak, ac injected at sense
vctrl vctrl 0 {vset}
xreg vctrl sense vddr nbias en vdd 0 comring_reg_open
lbreak vddr sense 1k
cbreak inject sense 1
vinject inject 0 dc 0 ac 1
rload vddr knee {1/ginc}
vknee knee 0 {vset - iload/ginc}
cload vddr 0 {cring}
cwire vddr 0 100f

* closed loop
ibias2 vdd nbias2 10u
rbias2 vdd nbias2 5meg
xbias2 nbias2 nbias2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vctrl2 vctrl2 0 dc {vset} ac 1
xreg2 vctrl2 vddr2 nbias2 en vdd 0 comring_reg
rload2 vddr2 knee2 {1/ginc}
vknee2 knee2 0 {vset - iload/ginc}
cload2 vddr2 0 {cring}
cwire2 vddr2 0 100f

* the ring itself, loop opened by a series tone source at the sense input,
* which is a gate and so far above the impedance of vddr
ibias3 vdd nbias3 10u
rbias3 vdd nbias3 5meg
xbias3 nbias3 nbias3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreg3 vctrl sense3 vddr3 nbias3 en vdd 0 comring_reg_open
vtone10 sense3 tone20 sin(0 {tone} 10meg)
vtone20 tone20 tone30 sin(0 {tone} 20meg)
vtone30 tone30 tone40 sin(0 {tone} 30meg)
vtone40 tone40 tone60 sin(0 {tone} 40meg)
vtone60 tone60 tone80 sin(0 {tone} 60meg)
vtone80 tone80 tone120 sin(0 {tone} 80meg)
vtone120 tone120 tone160 sin(0 {tone} 120meg)
vtone160 tone160 tone240 sin(0 {tone} 160meg)
vtone240 tone240 tone320 sin(0 {tone} 240meg)
vtone320 tone320 tone480 sin(0 {tone} 320meg)
vtone480 tone480 vddr3 sin(0 {tone} 480meg)
cwire3 vddr3 0 100f
vband3 bandin3 0 {band3*vdd}
vband2 bandin2 0 {band2*vdd}
vband1 bandin1 0 {band1*vdd}
vband0 bandin0 0 {band0*vdd}
rband3 bandin3 b3 1k
rband2 bandin2 b2 1k
rband1 bandin1 b1 1k
rband0 bandin0 b0 1k
xring vddr3 b3 b2 b1 b0 p0 n0 p1 n1 p2 n2 p3 n3 0 comring_ring

* restorers on every ring node, as in the core
xout0 p0 n0 ph0 ph180 vdd 0 comring_outbuf
xout2 p2 n2 ph90 ph270 vdd 0 comring_outbuf
xout1 p1 n1 clock clockb vdd 0 comring_outbuf
xout3 p3 n3 spare spareb vdd 0 comring_outbuf
cph0 ph0 0 50f
cph180 ph180 0 50f
cph90 ph90 0 50f
cph270 ph270 0 50f
cclock clock 0 20f
cclockb clockb 0 10f
cspare spare 0 10f
cspareb spareb 0 10f
.ic v(p0)=0 v(n0)=1 v(p1)=0 v(n1)=1 v(p2)=1 v(n2)=0 v(p3)=1 v(n3)=0

.control
set num_threads=1

* stand-in cases: window bottom, middle and top, and a plain resistor at the
* bottom's current as a stress case outside the ring's range, which the
* worst-case figures leave out
set casenames = ( light mid heavy resistive )

let pm_worst = 1000
let bw_worst = 1e12
let index = 0
foreach casename $casenames
  alterparam loadcase=$&index
  reset
  op
  let offset = (v(vddr2) - v(vctrl2))*1000
  let current = i(vknee2)*1000
  let vgate = v(xreg2.xopen.gate)
  echo "offset_{$casename}_mv = $&offset"
  echo "case $casename load $&current mA gate $&vgate V"
  ac dec 40 10k 10g

  * input capacitance at 1 MHz, the 81st point
  let cin = -imag(i(vctrl2)[80])/(2*pi*real(frequency[80]))*1e15
  let gain = -v(vddr)/v(sense)
  let gaindb = db(gain)
  let gainph = 180/pi*cph(gain)
  let closeddb = db(v(vddr2)/v(vctrl2))
  let logf = log10(real(frequency))

  * unity crossing of the loop gain, which falls monotonically from dc
  let upper = mean(gaindb gt 0)*length(gaindb)
  let lower = upper - 1
  let share = (0 - gaindb[lower])/(gaindb[upper] - gaindb[lower])
  let fc = 10^(logf[lower] + share*(logf[upper] - logf[lower]))/1e6
  let pm = 180 + gainph[lower] + share*(gainph[upper] - gainph[lower])
  let dcgain = gaindb[0]
  let above = gaindb gt 0
  let last = length(above) - 1
  let crossings = mean(abs(above[0,last-1] - above[1,last]))*last

  let upper = mean(closeddb gt -3)*length(closeddb)
  let lower = upper - 1
  let share = (-3 - closeddb[lower])/(closeddb[upper] - closeddb[lower])
  let bw = 10^(logf[lower] + share*(logf[upper] - logf[lower]))/1e6
  let peak = vecmax(closeddb)

  echo "phase_margin_{$casename}_deg = $&pm"
  echo "crossover_{$casename}_mhz = $&fc"
  echo "bandwidth_{$casename}_mhz = $&bw"
  echo "input_cap_{$casename}_ff = $&cin"
  echo "loop_gain_{$casename}_db = $&dcgain"
  echo "peaking_{$casename}_db = $&peak"
  echo "case $casename unity crossings $&crossings"
  if index < 3
    if pm < pm_worst
      let pm_worst = pm
    end
    if bw < bw_worst
      let bw_worst = bw
    end
  end
  let index = index + 1
end

* ring cases: slowest band at the window's bottom, a middle band at vmid,
* fastest band at the top
setplot const
compose ringcode values 15 5 0
compose tones values 10e6 20e6 30e6 40e6 60e6 80e6 120e6 160e6 240e6 320e6 480e6
let ntones = length(tones)
let logf = log10(tones)
let index = 0
foreach casename light mid heavy
  let code = ringcode[index]
  let bit3 = floor(code/8)
  let bit2 = floor(code/4) - 2*bit3
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  alterparam loadcase=$&index
  alterparam band3=$&bit3
  alterparam band2=$&bit2
  alterparam band1=$&bit1
  alterparam band0=$&bit0
  reset
  save v(vddr3) v(sense3) @m.xreg3.xpass.msky130_fd_pr__pfet_01v8[id]
  tran 20p 550n uic
  let charge = integ(@m.xreg3.xpass.msky130_fd_pr__pfet_01v8[id])
  let first = mean(time lt 350n)*length(time)
  let last = length(time) - 1
  let ringcurrent = (charge[last] - charge[first])/(time[last] - time[first])*1000
  set ringcurrent = "$&ringcurrent"
  linearize v(vddr3) v(sense3)

  * tones over two periods of 10 MHz once the start has settled
  let count = length(time)
  let first = mean(time lt 350n)*count
  let last = mean(time lt 550n)*count - 1
  let window = time[first,last]
  let out = v(vddr3)[first,last]
  let in = v(sense3)[first,last]
  let level = mean(out)
  let out = out - level
  let in = in - mean(in)
  let gaindb = vector(ntones)
  let gainph = vector(ntones)
  let closeddb = vector(ntones)
  let k = 0
  while k < ntones
    let f = tones[k]
    let c = cos(2*pi*f*window)
    let s = sin(2*pi*f*window)
    let ore = mean(out*c)
    let oim = -mean(out*s)
    let ire = mean(in*c)
    let iim = -mean(in*s)
    let den = ire*ire + iim*iim
    let tre = -(ore*ire + oim*iim)/den
    let tim = -(oim*ire - ore*iim)/den
    let gaindb[k] = 10*log10(tre*tre + tim*tim)
    let gainph[k] = 180/pi*atan(tim/tre) - 180*(tre lt 0)
    let hden = (1 + tre)^2 + tim*tim
    let hre = (tre*(1 + tre) + tim*tim)/hden
    let him = tim/hden
    let closeddb[k] = 10*log10(hre*hre + him*him)
    let k = k + 1
  end

  let upper = mean(gaindb gt 0)*ntones
  let lower = upper - 1
  let share = (0 - gaindb[lower])/(gaindb[upper] - gaindb[lower])
  let fc = 10^(logf[lower] + share*(logf[upper] - logf[lower]))/1e6
  let pm = 180 + gainph[lower] + share*(gainph[upper] - gainph[lower])
  let upper = mean(closeddb gt -3)*ntones
  let lower = upper - 1
  let share = (-3 - closeddb[lower])/(closeddb[upper] - closeddb[lower])
  let bw = 10^(logf[lower] + share*(logf[upper] - logf[lower]))/1e6
  echo "ring_phase_margin_{$casename}_deg = $&pm"
  echo "ring_crossover_{$casename}_mhz = $&fc"
  echo "ring_bandwidth_{$casename}_mhz = $&bw"
  echo "case ring $casename band $&code vddr $&level V, ring current $ringcurrent mA"
  echo "case ring $casename gain in dB at the tones:" $&gaindb
  echo "case ring $casename phase in degrees at the tones:" $&gainph
  if pm < pm_worst
    let pm_worst = pm
  end
  if bw < bw_worst
    let bw_worst = bw
  end
  let index = index + 1
end

echo "phase_margin_deg = $&pm_worst"
echo "bandwidth_mhz = $&bw_worst"
.endc
.end
