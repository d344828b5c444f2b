comring pfd and pump bench
.option method=trap klu

vsupply vdd 0 {vdd}
ibias vdd ibias 10u

* edges: the pump runs have two pairs 25 ns apart, the sampler run eleven pairs 4 ns apart
vref refsource 0 pulse(0 {vdd} 1n 60p 60p 4.94n 25n)
vdiv0 divzero 0 pulse(0 {vdd} 1.03n 60p 60p 4.94n 1)
vdiv1 divone divzero pulse(0 {vdd} 25.97n 60p 60p 4.94n 1)
vdiv2 divtwo divone pulse(0 0 1 60p 60p 1n 1)
vdiv3 divthree divtwo pulse(0 0 1 60p 60p 1n 1)
vdiv4 divfour divthree pulse(0 0 1 60p 60p 1n 1)
vdiv5 divfive divfour pulse(0 0 1 60p 60p 1n 1)
vdiv6 divsix divfive pulse(0 0 1 60p 60p 1n 1)
vdiv7 divseven divsix pulse(0 0 1 60p 60p 1n 1)
vdiv8 diveight divseven pulse(0 0 1 60p 60p 1n 1)
vdiv9 divnine diveight pulse(0 0 1 60p 60p 1n 1)
vdiv10 divsource divnine pulse(0 0 1 60p 60p 1n 1)
xrefbuffer refsource 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_2
xdivbuffer divsource 0 0 vdd vdd div sky130_fd_sc_hd__clkbuf_2
cref ref 0 20f
cdiv div 0 20f

* trim and offset bits, each through 1 kohm
vtrim0 trim0source 0 0
vtrim1 trim1source 0 0
vtrim2 trim2source 0 0
vtrim3 trim3source 0 0
vtrim4 trim4source 0 0
voffset0 offset0source 0 0
voffset1 offset1source 0 0
voffset2 offset2source 0 0
voffset3 offset3source 0 0
voffset4 offset4source 0 0
voffset5 offset5source 0 0
voffset6 offset6source 0 0
rtrim0 trim0source trim0 1k
rtrim1 trim1source trim1 1k
rtrim2 trim2source trim2 1k
rtrim3 trim3source trim3 1k
rtrim4 trim4source trim4 1k
roffset0 offset0source offset0 1k
roffset1 offset1source offset1 1k
roffset2 offset2source offset2 1k
roffset3 offset3source offset3 1k
roffset4 offset4source offset4 1k
roffset5 offset5source offset5 1k
roffset6 offset6source offset6 1k
ven ensource 0 {vdd}
ren ensource en 1k
rsync sync 0 1k

xpfd ref div sync up upb dn dnb refleads divleads vdd 0 comring_pfd
cup up 0 20f
cupb upb 0 20f
cdn dn 0 20f
cdnb dnb 0 20f
xpump ibias nbias up upb dn dnb trim4 trim3 trim2 trim1 trim0 offset6 offset5 offset4 offset3 offset2
+ offset1 offset0 en vctrl vdd 0 comring_pump

* synchroniser flop input and wire to the controller
crefleads refleads 0 12f
cdivleads divleads 0 12f

* vctrl is held by a source, and the source current is the net charge flow. The filter
* is left out because the source shorts its impedance, its leakage into vctrl stays under
* 0.4 nA at 125 C, and it doubles the cost of every time step.
vhold vctrl 0 {0.69*vdd}
.nodeset v(up)=0 v(dn)=0

* running integrals of the net current less its idle and of the pump input, with their
* first moments timed from each window's start, in fC, fC ns, V ns and V ns2 on 1 fF.
* vidlelevel carries a prediction of the idle so that the integrands stay small and the
* step control follows them; the prediction's error is removed afterwards.
vidlelevel idlelevel 0 0
bqcharge 0 qcharge i=(i(vhold) - 1e-6*v(idlelevel))*(time>0)
bqmoment 0 qmoment i=1e9*(time-25n*floor(time/25n))*(i(vhold) - 1e-6*v(idlelevel))*(time>0)
bqinput 0 qinput i=1e-6*(v(up)-v(dn))*(time>0)
bqinputmoment 0 qinputmoment i=1e3*(time-25n*floor(time/25n))*(v(up)-v(dn))*(time>0)
cqcharge qcharge 0 1f
cqmoment qmoment 0 1f
cqinput qinput 0 1f
cqinputmoment qinputmoment 0 1f
rqcharge qcharge 0 1e15
rqmoment qmoment 0 1e15
rqinput qinput 0 1e15
rqinputmoment qinputmoment 0 1e15

.control
set num_threads=1
let everytrim = 0
let supply = 0
let cycle = 10n
let window = 25n
let lead = 30p
let holdlevel = vector(3)
let holdlevel[0] = 0.69
let holdlevel[1] = 0.58
let holdlevel[2] = 0.80
let ladder = vector(10)
let ladder[0] = -40p
let ladder[1] = -25p
let ladder[2] = -15p
let ladder[3] = -8p
let ladder[4] = -3p
let ladder[5] = 3p
let ladder[6] = 8p
let ladder[7] = 15p
let ladder[8] = 25p
let ladder[9] = 40p
let measuredtrim = vector(32)
let measuredcount = 3
let measuredtrim[0] = 0
let measuredtrim[1] = 15
let measuredtrim[2] = 31
let idlezero = vector(3)
let early = vector(96)
let late = vector(96)
let excess = vector(96)
let measured = vector(96)
let stepsource = 0
let stepsink = 0
let lowcapture = 0
let highcapture = 0
let decided = 0
let refwins = 0
let divwins = 0
let fraction = 0
let level = 0
let high = 0
let delay = 0
let h = 0
let m = 0
let k = 0
let trim = 0
let index = 0
let previous = 0
let code = 0
let magnitude = 0
let guess = 0
let runs = 0
let idle = 0
let dac = 0
let weight = 0
let anchor = 0
let next = 0
let lowneed = 0
let highneed = 0
let chargeearly = 0
let chargelate = 0
let moment0 = 0
let moment1 = 0
let input0 = 0
let input1 = 0
let inputmoment0 = 0
let inputmoment1 = 0
let delaymoment = 0
let slowest = 0
let zero = 0
let worst = 0
let lowestcode = 63
let highestcode = -63
let largestidle = 0
let edge = 0
let last = 0

if everytrim
  let measuredcount = 32
  let m = 0
  while m < 32
    let measuredtrim[m] = m
    let m = m + 1
  end
end

* idle and dac steps at vmid, trim 0
op
let supply = v(vdd)
let level = 0.69*supply
alter vhold dc = $&level
op
let idlezero[0] = i(vhold)
alter voffset5 dc = $&supply
alter voffset6 dc = $&supply
op
let stepsource = (i(vhold) - idlezero[0])/32
alter voffset6 dc = 0
op
let stepsink = (idlezero[0] - i(vhold))/32
alter voffset5 dc = 0
echo dac step source $&stepsource A sink $&stepsink A

* sampler capture offset
* Ten pairs 4 ns apart, div later than ref by each ladder value. A coincident pair goes
* first and is not read, because the seen latches can both start set at ff and make the
* first capture after power-on wrong. A lead between the largest one read as divleads
* and the smallest read as refleads gives neither output, so the servo holds wherever
* its static error falls in that band. An output that never asserts moves its edge of
* the band out to 1 s.
let delay = 1n
alter @vref[pulse] = [ 0 $&supply $&delay 60e-12 60e-12 1.94e-9 4e-9 ]
alter @vdiv0[pulse] = [ 0 $&supply 1e-9 60e-12 60e-12 1.94e-9 1 ]
let delay = 5n + ladder[0]
alter @vdiv1[pulse] = [ 0 $&supply $&delay 60e-12 60e-12 1.94e-9 1 ]
let delay = 9n + ladder[1]
alter @vdiv2[pulse] = [ 0 $&supply $&delay 60e-12 60e-12 1.94e-9 1 ]
let delay = 13n + ladder[2]
alter @vdiv3[pulse] = [ 0 $&supply $&delay 60e-12 60e-12 1.94e-9 1 ]
let delay = 17n + ladder[3]
alter @vdiv4[pulse] = [ 0 $&supply $&delay 60e-12 60e-12 1.94e-9 1 ]
let delay = 21n + ladder[4]
alter @vdiv5[pulse] = [ 0 $&supply $&delay 60e-12 60e-12 1.94e-9 1 ]
let delay = 25n + ladder[5]
alter @vdiv6[pulse] = [ 0 $&supply $&delay 60e-12 60e-12 1.94e-9 1 ]
let delay = 29n + ladder[6]
alter @vdiv7[pulse] = [ 0 $&supply $&delay 60e-12 60e-12 1.94e-9 1 ]
let delay = 33n + ladder[7]
alter @vdiv8[pulse] = [ 0 $&supply $&delay 60e-12 60e-12 1.94e-9 1 ]
let delay = 37n + ladder[8]
alter @vdiv9[pulse] = [ 0 $&supply $&delay 60e-12 60e-12 1.94e-9 1 ]
let delay = 41n + ladder[9]
alter @vdiv10[pulse] = [ 0 $&supply $&delay 60e-12 60e-12 1.94e-9 1 ]
tran 20p 45n 0 1n
linearize v(refleads) v(divleads)
let lowcapture = -1
let highcapture = 1
let k = 0
while k < 10
  let index = floor((4n*k + 8.8n)/20p + 0.5)
  let refwins = v(refleads)[index] gt supply/2
  let divwins = v(divleads)[index] gt supply/2
  let level = ladder[k]
  echo lead $&level s refleads $&refwins divleads $&divwins
  if divwins > refwins
    let lowcapture = ladder[k]
    let decided = decided + 1
  end
  if refwins > divwins
    let decided = decided + 1
    if highcapture = 1
      let highcapture = ladder[k]
    end
  end
  let k = k + 1
end

* pump runs: div 30 ps late, then 30 ps early
let delay = 1n
alter @vref[pulse] = [ 0 $&supply $&delay 60e-12 60e-12 4.94e-9 25e-9 ]
let delay = 1n + lead
alter @vdiv0[pulse] = [ 0 $&supply $&delay 60e-12 60e-12 4.94e-9 1 ]
let delay = 26n - lead
alter @vdiv1[pulse] = [ 0 $&supply $&delay 60e-12 60e-12 4.94e-9 1 ]
alter @vdiv2[pulse] = [ 0 0 1 60e-12 60e-12 1e-9 1 ]
alter @vdiv3[pulse] = [ 0 0 1 60e-12 60e-12 1e-9 1 ]
alter @vdiv4[pulse] = [ 0 0 1 60e-12 60e-12 1e-9 1 ]
alter @vdiv5[pulse] = [ 0 0 1 60e-12 60e-12 1e-9 1 ]
alter @vdiv6[pulse] = [ 0 0 1 60e-12 60e-12 1e-9 1 ]
alter @vdiv7[pulse] = [ 0 0 1 60e-12 60e-12 1e-9 1 ]
alter @vdiv8[pulse] = [ 0 0 1 60e-12 60e-12 1e-9 1 ]
alter @vdiv9[pulse] = [ 0 0 1 60e-12 60e-12 1e-9 1 ]
alter @vdiv10[pulse] = [ 0 0 1 60e-12 60e-12 1e-9 1 ]

* servo search and static error at each hold
* The measured trims run at the code that the search predicts, and once more when the
* measured pulse charges move it by more than one step. Within one step the run's line
* is shifted by the dac's dc step, because the pulse charges change by under 0.001 fC
* from one code to the next. The other trims take their pulse charges and idle excess
* from the measured trims, interpolated along the trim.
let h = 0
while h < 3
  let fraction = holdlevel[h]
  let level = fraction*supply
  alter vhold dc = $&level
  alter vtrim0 dc = 0
  alter vtrim1 dc = 0
  alter vtrim2 dc = 0
  alter vtrim3 dc = 0
  alter vtrim4 dc = 0
  alter voffset0 dc = 0
  alter voffset1 dc = 0
  alter voffset2 dc = 0
  alter voffset3 dc = 0
  alter voffset4 dc = 0
  alter voffset5 dc = 0
  alter voffset6 dc = 0
  if h > 0
    op
    let idlezero[h] = i(vhold)
  end
  if abs(idlezero[h]) > largestidle
    let largestidle = abs(idlezero[h])
  end

  let m = 0
  while m < measuredcount
    let trim = measuredtrim[m]
    let index = 32*h + trim
    if h > 0
      let early[index] = early[trim]
      let late[index] = late[trim]
      let excess[index] = excess[trim]
    else
      if m > 0
        let previous = measuredtrim[m - 1]
        let weight = (8 + trim)/(8 + previous)
        let early[index] = (early[previous] + late[previous])/2 + weight*(early[previous] - late[previous])/2
        let late[index] = (early[previous] + late[previous])/2 - weight*(early[previous] - late[previous])/2
        let excess[index] = excess[previous]
      else
        let early[index] = (stepsource + stepsink)*26*8*lead
        let late[index] = -early[index]
      end
    end
    let high = supply*(trim - 2*floor(trim/2))
    alter vtrim0 dc = $&high
    let high = supply*(floor(trim/2) - 2*floor(trim/4))
    alter vtrim1 dc = $&high
    let high = supply*(floor(trim/4) - 2*floor(trim/8))
    alter vtrim2 dc = $&high
    let high = supply*(floor(trim/8) - 2*floor(trim/16))
    alter vtrim3 dc = $&high
    let high = supply*floor(trim/16)
    alter vtrim4 dc = $&high
    let measured[index] = 99
    let runs = 0
    while runs < 2

      * search on the present estimate
      let lowneed = -(late[index] + (early[index] - late[index])*(lowcapture + lead)/(2*lead))/cycle - idlezero[h] - excess[index]
      let highneed = -(late[index] + (early[index] - late[index])*(highcapture + lead)/(2*lead))/cycle - idlezero[h] - excess[index]
      let code = 0
      if highneed > 0
        let code = floor(highneed/stepsource)
        if (code + 1)*stepsource < lowneed
          let code = code + 1
        end
      end
      if lowneed < 0
        let code = ceil(lowneed/stepsink)
        if (code - 1)*stepsink > highneed
          let code = code - 1
        end
      end
      if code > 63
        let code = 63
      end
      if code < -63
        let code = -63
      end
      if decided = 0
        let code = 0
      end
      if abs(code - measured[index]) <= 1
        break
      end

      * transient at that code
      let magnitude = abs(code)
      let high = supply*(code gt 0)
      alter voffset6 dc = $&high
      let high = supply*(magnitude - 2*floor(magnitude/2))
      alter voffset0 dc = $&high
      let high = supply*(floor(magnitude/2) - 2*floor(magnitude/4))
      alter voffset1 dc = $&high
      let high = supply*(floor(magnitude/4) - 2*floor(magnitude/8))
      alter voffset2 dc = $&high
      let high = supply*(floor(magnitude/8) - 2*floor(magnitude/16))
      alter voffset3 dc = $&high
      let high = supply*(floor(magnitude/16) - 2*floor(magnitude/32))
      alter voffset4 dc = $&high
      let high = supply*floor(magnitude/32)
      alter voffset5 dc = $&high
      if code > 0
        let dac = code*stepsource
      else
        let dac = code*stepsink
      end
      let guess = 1e6*(idlezero[h] + dac + excess[index])
      alter vidlelevel dc = $&guess
      let edge = floor(window/20p + 0.5)
      tran 20p 50n 0 1n
      let idle = i(vhold)[0]
      linearize qcharge qmoment qinput qinputmoment
      let last = 2*edge
      let chargeearly = (v(qcharge)[edge] - v(qcharge)[0])*1e-15 - (idle - 1e-6*guess)*window
      let chargelate = (v(qcharge)[last] - v(qcharge)[edge])*1e-15 - (idle - 1e-6*guess)*window
      let early[index] = chargeearly
      let late[index] = chargelate

      * pole from the delay of the extra charge behind the extra input
      let moment0 = (v(qmoment)[edge] - v(qmoment)[0])*1e-24
      let moment1 = (v(qmoment)[last] - v(qmoment)[edge])*1e-24
      let input0 = (v(qinput)[edge] - v(qinput)[0])*1e-9
      let input1 = (v(qinput)[last] - v(qinput)[edge])*1e-9
      let inputmoment0 = (v(qinputmoment)[edge] - v(qinputmoment)[0])*1e-18
      let inputmoment1 = (v(qinputmoment)[last] - v(qinputmoment)[edge])*1e-18
      let delaymoment = (moment0 - moment1)/(chargeearly - chargelate) - (inputmoment0 - inputmoment1)/(input0 - input1)
      if delaymoment > slowest
        let slowest = delaymoment
      end
      echo hold $&fraction trim $&trim code $&code idle $&idle A early $&chargeearly C late $&chargelate C delay $&delaymoment s
      let excess[index] = idle - idlezero[h] - dac
      let measured[index] = code
      let runs = runs + 1
    end
    let m = m + 1
  end

  * every trim
  let trim = 0
  while trim < 32
    let index = 32*h + trim
    if everytrim = 0 & trim <> 0 & trim <> 15 & trim <> 31
      if trim < 15
        let anchor = 32*h
        let next = 32*h + 15
        let weight = trim/15
      else
        let anchor = 32*h + 15
        let next = 32*h + 31
        let weight = (trim - 15)/16
      end
      let early[index] = early[anchor] + (early[next] - early[anchor])*weight
      let late[index] = late[anchor] + (late[next] - late[anchor])*weight
      let excess[index] = excess[anchor] + (excess[next] - excess[anchor])*weight
    end
    let lowneed = -(late[index] + (early[index] - late[index])*(lowcapture + lead)/(2*lead))/cycle - idlezero[h] - excess[index]
    let highneed = -(late[index] + (early[index] - late[index])*(highcapture + lead)/(2*lead))/cycle - idlezero[h] - excess[index]
    let code = 0
    if highneed > 0
      let code = floor(highneed/stepsource)
      if (code + 1)*stepsource < lowneed
        let code = code + 1
      end
    end
    if lowneed < 0
      let code = ceil(lowneed/stepsink)
      if (code - 1)*stepsink > highneed
        let code = code - 1
      end
    end
    if code > 63
      let code = 63
    end
    if code < -63
      let code = -63
    end
    if decided = 0
      let code = 0
    end
    if code > 0
      let dac = code*stepsource
    else
      let dac = code*stepsink
    end
    let idle = idlezero[h] + excess[index] + dac
    let chargeearly = early[index] + idle*cycle
    let chargelate = late[index] + idle*cycle
    let zero = -lead + 2*lead*chargelate/(chargelate - chargeearly)
    echo hold $&fraction trim $&trim final code $&code idle $&idle A static error $&zero s
    if abs(zero) > worst
      let worst = abs(zero)
    end
    if code < lowestcode
      let lowestcode = code
    end
    if code > highestcode
      let highestcode = code
    end
    let trim = trim + 1
  end
  let h = h + 1
end

let static_phase_error_ps = worst*1e12
let sampler_decisions = decided
let capture_offset_ps = -0.5e12*(lowcapture + highcapture)
let pole_mhz = 1e-6/(2*pi*slowest)
let offset_code_lowest = lowestcode
let offset_code_highest = highestcode
let dac_step_source_na = stepsource*1e9
let dac_step_sink_na = stepsink*1e9
let idle_largest_na = largestidle*1e9
echo static_phase_error_ps = $&static_phase_error_ps
echo sampler_decisions = $&sampler_decisions
if lowcapture > -1 & highcapture < 1
  echo capture_offset_ps = $&capture_offset_ps
end
echo pole_mhz = $&pole_mhz
echo offset_code_lowest = $&offset_code_lowest
echo offset_code_highest = $&offset_code_highest
echo dac_step_source_na = $&dac_step_source_na
echo dac_step_sink_na = $&dac_step_sink_na
echo idle_largest_na = $&idle_largest_na
.endc
.end
