comring pfd and pump bench
.option method=trap noopiter

vsupply vdd 0 {vdd}
ibias vdd ibias 10u

* edge pairs 30 ns apart: coincident, then div 50 ps late, 500 ps late, 50 ps early, 500 ps early
vref refsource 0 pulse(0 {vdd} 1n 60p 60p 4.94n 30n)
vdiv0 div0 0 pulse(0 {vdd} 1n 60p 60p 4.94n 150n)
vdiv1 div1 div0 pulse(0 {vdd} 31.05n 60p 60p 4.94n 150n)
vdiv2 div2 div1 pulse(0 {vdd} 61.5n 60p 60p 4.94n 150n)
vdiv3 div3 div2 pulse(0 {vdd} 90.95n 60p 60p 4.94n 150n)
vdiv4 divsource div3 pulse(0 {vdd} 120.5n 60p 60p 4.94n 150n)
xrefbuffer refsource 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_2
xdivbuffer divsource 0 0 vdd vdd div sky130_fd_sc_hd__clkbuf_2
cref ref 0 20f
cdiv div 0 20f

vtrim0 trim0source 0 0
vtrim1 trim1source 0 0
vtrim2 trim2source 0 0
vtrim3 trim3source 0 0
vtrim4 trim4source 0 0
ven ensource 0 {vdd}
rtrim0 trim0source trim0 1k
rtrim1 trim1source trim1 1k
rtrim2 trim2source trim2 1k
rtrim3 trim3source trim3 1k
rtrim4 trim4source trim4 1k
ren ensource en 1k
rpreset preset 0 1k
rpresethi presethi 0 1k

xpfd ref div up upb dn dnb vdd 0 comring_pfd
cup up 0 20f
cupb upb 0 20f
cdn dn 0 20f
cdnb dnb 0 20f
xpump ibias nbias up upb dn dnb trim4 trim3 trim2 trim1 trim0 en vctrl vdd 0 comring_pump
xfilter vctrl preset presethi en vdd 0 comring_filter
cvctrl vctrl 0 20f

* vctrl is held by a source, and the source current is the net charge flow
vhold vctrl 0 {0.69*vdd}
.nodeset v(up)=0 v(dn)=0

* running integrals of the net current less its idle and of the pump input, with their
* first moments timed from each window's start, in fC, fC ns, V ns and V ns2 on 1 fF. The
* idle comes from an operating point through vidlelevel, so the moment has no step at a
* window's start, and the integrals sit well above vntol, so the step control follows them.
vidlelevel idlelevel 0 0
bqcharge 0 qcharge i=(i(vhold) - 1e-6*v(idlelevel))*(time>0)
bqmoment 0 qmoment i=1e9*(time-30n*floor(time/30n))*(i(vhold) - 1e-6*v(idlelevel))*(time>0)
bqinput 0 qinput i=1e-6*(v(up)-v(dn))*(time>0)
bqinputmoment 0 qinputmoment i=1e3*(time-30n*floor(time/30n))*(v(up)-v(dn))*(time>0)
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
let supply = 0
let level = 0
let high = 0
let h = 0
let code = 0
let index = 0
let fraction = 0
let holdlevel = vector(3)
let holdlevel[0] = 0.69
let holdlevel[1] = 0.58
let holdlevel[2] = 0.80
let idles = vector(96)
let charges = vector(96)
let window = vector(5)
let slopes = vector(8)
let localup = 0
let largeup = 0
let localdown = 0
let largedown = 0
let weight = 0
let idle = 0
let charge = 0
let cycle = 0
let offset = 0
let worst = 0
let leakage = 0
let netcharge = 0
let slowest = 0
let delay = 0
let k = 0
let first = 0
let last = 0
let moment0 = 0
let moment1 = 0
let input0 = 0
let input1 = 0
let inputmoment0 = 0
let inputmoment1 = 0
op
let supply = v(vdd)

* Every code runs at vmid. The window's edges run codes 0 and 31 and take the rest from
* vmid with the edge difference interpolated, because the trim moves only tails that idle
* into the dumps; one operating point gives each hold's idle for the same reason. Each pulse
* charge is taken over 30 ns after an isolated edge pair, within 0.03 fC of the periodic
* cycle. Runs that set a slope or an edge difference use reltol 1e-4, since the default
* leaves the 50 ps step 25% low.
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
  op
  let idle = i(vhold)
  let level = 1e6*idle
  alter vidlelevel dc = $&level
  let code = 0
  while code < 32
    let high = supply*(code - 2*floor(code/2))
    alter vtrim0 dc = $&high
    let high = supply*(floor(code/2) - 2*floor(code/4))
    alter vtrim1 dc = $&high
    let high = supply*(floor(code/4) - 2*floor(code/8))
    alter vtrim2 dc = $&high
    let high = supply*(floor(code/8) - 2*floor(code/16))
    alter vtrim3 dc = $&high
    let high = supply*floor(code/16)
    alter vtrim4 dc = $&high
    if h = 0 & (code = 0 | code = 31)
      option reltol=1e-4
      tran 20p 150n 0 1n
      option reltol=1e-3
    else
      if h > 0
        option reltol=1e-4
      end
      tran 20p 30n 0 2n
      option reltol=1e-3
    end
    linearize qcharge qmoment qinput qinputmoment
    let index = 32*h + code
    let idles[index] = idle
    let charges[index] = (v(qcharge)[1500] - v(qcharge)[0])*1e-15

    * slopes and pulse-response delay from the offset steps
    if h = 0 & (code = 0 | code = 31)
      let k = 0
      while k < 5
        let first = 1500*k
        let last = first + 1500
        let window[k] = (v(qcharge)[last] - v(qcharge)[first])*1e-15
        let k = k + 1
      end
      let index = 4*(code/31)
      let slopes[index] = (window[1] - window[0])/50p
      let slopes[index + 1] = (window[2] - window[1])/450p
      let slopes[index + 2] = (window[0] - window[3])/50p
      let slopes[index + 3] = (window[3] - window[4])/450p
      let moment0 = (v(qmoment)[1500] - v(qmoment)[0])*1e-24
      let input0 = (v(qinput)[1500] - v(qinput)[0])*1e-9
      let inputmoment0 = (v(qinputmoment)[1500] - v(qinputmoment)[0])*1e-18

      * delay of the extra charge behind the extra input, 50 ps late and 50 ps early
      foreach step 1 3
        let first = 1500*$step
        let last = first + 1500
        let moment1 = (v(qmoment)[last] - v(qmoment)[first])*1e-24
        let input1 = (v(qinput)[last] - v(qinput)[first])*1e-9
        let inputmoment1 = (v(qinputmoment)[last] - v(qinputmoment)[first])*1e-18
        let delay = (moment1 - moment0)/(window[$step] - window[0]) - (inputmoment1 - inputmoment0)/(input1 - input0)
        if delay > slowest
          let slowest = delay
        end
        echo code $&code step $step delay $&delay s
      end
      let localup = slopes[index]
      let largeup = slopes[index + 1]
      let localdown = slopes[index + 2]
      let largedown = slopes[index + 3]
      echo code $&code slopes $&localup $&largeup $&localdown $&largedown A
    end
    if h = 0
      let code = code + 1
    else
      let code = code + 31
    end
  end
  let h = h + 1
end

* offset for zero net charge in a 10 ns cycle, along the measured charge against offset
let h = 0
while h < 3
  let fraction = holdlevel[h]
  let code = 0
  while code < 32
    let weight = code/31
    let localup = slopes[0] + (slopes[4] - slopes[0])*weight
    let largeup = slopes[1] + (slopes[5] - slopes[1])*weight
    let localdown = slopes[2] + (slopes[6] - slopes[2])*weight
    let largedown = slopes[3] + (slopes[7] - slopes[3])*weight
    let index = 32*h + code
    if h > 0 & code > 0 & code < 31
      let idles[index] = idles[32*h]
      let charges[index] = charges[code] + (charges[32*h] - charges[0])*(1 - weight) + (charges[32*h + 31] - charges[31])*weight
    end
    let idle = idles[index]
    let charge = charges[index]
    let cycle = charge + idle*10n
    if cycle < 0
      let offset = -cycle/localup
      if offset > 50p
        let offset = 50p + (-cycle - localup*50p)/largeup
      end
    else
      let offset = -cycle/localdown
      if offset < -50p
        let offset = -50p - (cycle - localdown*50p)/largedown
      end
    end
    echo hold $&fraction code $&code idle $&idle A charge $&charge C offset $&offset s
    if abs(offset) > worst
      let worst = abs(offset)
    end
    if abs(idle) > leakage
      let leakage = abs(idle)
    end
    if code = 0 & abs(charge) > netcharge
      let netcharge = abs(charge)
    end
    let code = code + 1
  end
  let h = h + 1
end

let static_phase_error_ps = worst*1e12
let net_charge_fc = netcharge*1e15
let leakage_na = leakage*1e9
let pole_mhz = 1e-6/(2*pi*slowest)
echo static_phase_error_ps = $&static_phase_error_ps
echo net_charge_fc = $&net_charge_fc
echo leakage_na = $&leakage_na
echo pole_mhz = $&pole_mhz
.endc
.end
