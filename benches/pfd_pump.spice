comring pfd and pump bench
.param trim0=0 trim1=0 trim2=0 trim3=0 trim4=0 hold=0.69
.param first=0 second=0 third=50p divperiod=30n refperiod=10n
.option method=trap

vsupply vdd 0 {vdd}
ibias vdd ibias 10u

* div repeats three offsets, one per reference cycle
vref refsource 0 pulse(0 {vdd} 1n 60p 60p 4.94n {refperiod})
vdiv1 div1 0 pulse(0 {vdd} {1n+first} 60p 60p 4.94n {divperiod})
vdiv2 div2 div1 pulse(0 {vdd} {11n+second} 60p 60p 4.94n {divperiod})
vdiv3 divsource div2 pulse(0 {vdd} {21n+third} 60p 60p 4.94n {divperiod})
xrefbuffer refsource 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_2
xdivbuffer divsource 0 0 vdd vdd div sky130_fd_sc_hd__clkbuf_2
cref ref 0 20f
cdiv div 0 20f

vtrim0 trim0source 0 {trim0*vdd}
vtrim1 trim1source 0 {trim1*vdd}
vtrim2 trim2source 0 {trim2*vdd}
vtrim3 trim3source 0 {trim3*vdd}
vtrim4 trim4source 0 {trim4*vdd}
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
vhold vctrl 0 {hold*vdd}

* first moments of the net current and of the pump input within each 10 ns window
bwindow window 0 v=time*1e8-floor(time*1e8-0.05)
bcharge chargemoment 0 v=v(window)*i(vhold)
binput input 0 v=v(up)-v(dn)
binputmoment inputmoment 0 v=v(window)*v(input)

* running integrals, read at window edges, so no measure can fail
bqcharge 0 qcharge i=i(vhold)*(time>0)
bqmoment 0 qmoment i=v(chargemoment)*(time>0)
bqinput 0 qinput i=v(input)*(time>0)
bqinputmoment 0 qinputmoment i=v(inputmoment)*(time>0)
bqup 0 qup i=v(up)*(time>0)
bqdn 0 qdn i=v(dn)*(time>0)
cqcharge qcharge 0 1
cqmoment qmoment 0 1
cqinput qinput 0 1
cqinputmoment qinputmoment 0 1
cqup qup 0 1
cqdn qdn 0 1
rqcharge qcharge 0 1e15
rqmoment qmoment 0 1e15
rqinput qinput 0 1e15
rqinputmoment qinputmoment 0 1e15
rqup qup 0 1e15
rqdn qdn 0 1e15

.control
set num_threads=1

* offset for zero net charge at every trim code, from a zero and a 50 ps cycle
let worst = 0
let slowest = 0
let chargezero = 0
let latecharge = 0
let lateup = 0
let latedown = 0
let lowidle = 0
let highidle = 0
let idle = 0
let mismatch = 0
let leakage = 0
let code = 0
while code < 32
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit4 = floor(code/16)
  alterparam trim0 = $&bit0
  alterparam trim1 = $&bit1
  alterparam trim2 = $&bit2
  alterparam trim3 = $&bit3
  alterparam trim4 = $&bit4
  reset
  tran 20p 30.5n
  linearize qcharge qmoment qinput qinputmoment
  let qzero = v(qcharge)[1025] - v(qcharge)[525]
  let qstep = v(qcharge)[1525] - v(qcharge)[1025]
  let mzero = v(qmoment)[1025] - v(qmoment)[525]
  let mstep = v(qmoment)[1525] - v(qmoment)[1025]
  let azero = v(qinput)[1025] - v(qinput)[525]
  let astep = v(qinput)[1525] - v(qinput)[1025]
  let uzero = v(qinputmoment)[1025] - v(qinputmoment)[525]
  let ustep = v(qinputmoment)[1525] - v(qinputmoment)[1025]
  let offset = -qzero*50e-12/(qstep - qzero)
  let delay = 1e-8*((mstep - mzero)/(qstep - qzero) - (ustep - uzero)/(astep - azero))
  echo code $&code offset $&offset s delay $&delay s charge $&qzero C
  if abs(offset) > worst
    let worst = abs(offset)
  end
  if delay > slowest
    let slowest = delay
  end
  if code = 0
    let chargezero = abs(qzero)
  end
  let code = code + 1
end

* leakage with en high after one coincident edge pair, at both window edges
alterparam trim0 = 0
alterparam trim1 = 0
alterparam trim2 = 0
alterparam trim3 = 0
alterparam trim4 = 0
alterparam second = 100n
alterparam third = 100n
alterparam refperiod = 1u
alterparam divperiod = 3u
alterparam hold = 0.58
reset
tran 50p 26n
linearize qcharge
let lowidle = (v(qcharge)[520] - v(qcharge)[420])/5e-9
alterparam hold = 0.80
reset
tran 50p 26n
linearize qcharge
let highidle = (v(qcharge)[520] - v(qcharge)[420])/5e-9
echo idle at the window edges $&lowidle $&highidle A
let leakage = max(abs(lowidle), abs(highidle))

* up and down currents from 1 ns offsets at both window edges, trim 0, idle removed
alterparam refperiod = 10n
alterparam divperiod = 30n
foreach edge 0.58 0.80
  alterparam hold = $edge
  if $edge = 0.58
    let idle = lowidle
  else
    let idle = highidle
  end
  alterparam first = 1n
  alterparam second = 1n
  alterparam third = 1n
  reset
  tran 20p 18.5n
  linearize qcharge qup qdn vdd
  let latecharge = v(qcharge)[925] - v(qcharge)[425] - idle*10e-9
  let lateup = v(qup)[925] - v(qup)[425]
  let latedown = v(qdn)[925] - v(qdn)[425]
  alterparam first = -1n
  alterparam second = -1n
  alterparam third = -1n
  reset
  tran 20p 18.5n
  linearize qcharge qup qdn vdd
  let earlycharge = v(qcharge)[925] - v(qcharge)[425] - idle*10e-9
  let earlyup = v(qup)[925] - v(qup)[425]
  let earlydown = v(qdn)[925] - v(qdn)[425]
  let determinant = latedown*earlyup - lateup*earlydown
  let iup = v(vdd)[0]*(earlycharge*latedown - latecharge*earlydown)/determinant
  let idn = v(vdd)[0]*(earlycharge*lateup - latecharge*earlyup)/determinant
  echo edge $edge up $&iup A down $&idn A
  if abs(iup - idn)/(iup + idn) > mismatch
    let mismatch = abs(iup - idn)/(iup + idn)
  end
end

let static_phase_error_ps = worst*1e12
let net_charge_fc = chargezero*1e15
let leakage_na = leakage*1e9
let pole_mhz = 1e-6/(2*3.14159265*slowest)
let up_dn_mismatch_pct = 200*mismatch
echo static_phase_error_ps = $&static_phase_error_ps
echo net_charge_fc = $&net_charge_fc
echo leakage_na = $&leakage_na
echo pole_mhz = $&pole_mhz
echo up_dn_mismatch_pct = $&up_dn_mismatch_pct
.endc
.end
