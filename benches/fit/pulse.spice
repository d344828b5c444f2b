comring fit pfd and pump pulses
.include corner.spice
.include circuit.spice
.include standard_cells.spice
.include parameters.spice

* ref and div through clock buffers: coincident at 1 and 11 ns, div 50 ps late at 21 ns
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vrefsource refsource 0 pulse(0 {vdd} 1n 60p 60p 4.94n 10n)
vdivsource divsource 0 pwl(0 0 1n 0 1.06n {vdd} 6n {vdd} 6.06n 0 11n 0 11.06n {vdd} 16n {vdd} 16.06n 0
+ 21.05n 0 21.11n {vdd} 26.05n {vdd} 26.11n 0)
xrefbuffer refsource 0 0 vbench vbench ref sky130_fd_sc_hd__clkbuf_2
xdivbuffer divsource 0 0 vbench vbench div sky130_fd_sc_hd__clkbuf_2
ibias vbench ibias 10u
rbias vbench ibias 5meg
vtrim4 trimsource4 0 0
vtrim3 trimsource3 0 0
vtrim2 trimsource2 0 0
vtrim1 trimsource1 0 0
vtrim0 trimsource0 0 0
rtrim4 trimsource4 trim4 1k
rtrim3 trimsource3 trim3 1k
rtrim2 trimsource2 trim2 1k
rtrim1 trimsource1 trim1 1k
rtrim0 trimsource0 trim0 1k
roffset6 offset6 0 1k
roffset5 offset5 0 1k
roffset4 offset4 0 1k
roffset3 offset3 0 1k
roffset2 offset2 0 1k
roffset1 offset1 0 1k
roffset0 offset0 0 1k
ven ensource 0 {vdd}
ren ensource en 1k

xpfd ref div up upb dn dnb refleads divleads vdd 0 comring_pfd
xpump ibias nbias up upb dn dnb trim4 trim3 trim2 trim1 trim0 offset6 offset5 offset4 offset3 offset2
+ offset1 offset0 en vctrl vdd 0 comring_pump
cref ref 0 20f
cdiv div 0 20f
cup up 0 20f
cupb upb 0 20f
cdn dn 0 20f
cdnb dnb 0 20f
crefleads refleads 0 10f
cdivleads divleads 0 10f

* vctrl is held, so the source's current is the pump's net current; the filter
* is left out, since its leakage adds only to the idle current, which is removed
vhold vctrl 0 {tap_vmid}

* charge, its first moment in each 10 ns cycle, and the same for up - dn, as
* running integrals on 1 F, so that nothing searched can fail
bwindow window 0 v=time*1e8-floor(time*1e8-0.05)
bcharge 0 charge i=i(vhold)*(time>0)
bchargemoment 0 chargemoment i=v(window)*i(vhold)*(time>0)
binput 0 input i=(v(up)-v(dn))*(time>0)
binputmoment 0 inputmoment i=v(window)*(v(up)-v(dn))*(time>0)
ccharge charge 0 1
cchargemoment chargemoment 0 1
cinput input 0 1
cinputmoment inputmoment 0 1
rcharge charge 0 1e15
rchargemoment chargemoment 0 1e15
rinput input 0 1e15
rinputmoment inputmoment 0 1e15

.options trtol=1
.control
setplot const
let high = supply
let half = supply/2

* trim codes: idle current at the operating point, charges at the window edges
let index = 0
while index < length(codes)
  let code = codes[index]
  let level = high*(code - 2*floor(code/2))
  alter vtrim0 dc = $&level
  let level = high*(floor(code/2) - 2*floor(code/4))
  alter vtrim1 dc = $&level
  let level = high*(floor(code/4) - 2*floor(code/8))
  alter vtrim2 dc = $&level
  let level = high*(floor(code/8) - 2*floor(code/16))
  alter vtrim3 dc = $&level
  let level = high*floor(code/16)
  alter vtrim4 dc = $&level
  tran 100p 30.5n
  let idle = i(vhold)[0]
  meas tran q0 find v(charge) at=10.5n
  meas tran q1 find v(charge) at=20.5n
  meas tran q2 find v(charge) at=30.5n
  meas tran m0 find v(chargemoment) at=10.5n
  meas tran m1 find v(chargemoment) at=20.5n
  meas tran m2 find v(chargemoment) at=30.5n
  meas tran a0 find v(input) at=10.5n
  meas tran a1 find v(input) at=20.5n
  meas tran a2 find v(input) at=30.5n
  meas tran u0 find v(inputmoment) at=10.5n
  meas tran u1 find v(inputmoment) at=20.5n
  meas tran u2 find v(inputmoment) at=30.5n
  echo "cycle $&const.code $&idle $&q0 $&q1 $&q2 $&m0 $&m1 $&m2 $&a0 $&a1 $&a2 $&u0 $&u1 $&u2"
  if const.code = 0
    meas tran refedge when v(ref)=const.half rise=2
    meas tran uprise when v(up)=const.half rise=2
    meas tran upfall when v(up)=const.half fall=2
    meas tran divedge when v(div)=const.half rise=2
    meas tran dnrise when v(dn)=const.half rise=2
    meas tran dnfall when v(dn)=const.half fall=2
    echo "edges $&refedge $&uprise $&upfall $&divedge $&dnrise $&dnfall"
  end
  setplot const
  let index = index + 1
end

* phase sampler at trim 0: a coincident cycle at 1 ns, then div at one offset from
* ref at 4 ns for refleads and at another at 7 ns for divleads, each read 2.5 ns
* later; both thresholds by bisection between -300 and 300 ps, refleads turning
* on above its threshold and divleads off
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter @vrefsource[pulse] = [ 0 $&high 1n 60p 60p 1.44n 3n ]
let ref_low = -300e-12
let ref_high = 300e-12
let div_low = -300e-12
let div_high = 300e-12
let step = 0
while step < 9
  let ref_offset = (ref_low + ref_high)/2
  let div_offset = (div_low + div_high)/2
  let first = 4e-9 + ref_offset
  let first_top = first + 60e-12
  let first_drop = first + 1.5e-9
  let first_bottom = first + 1.56e-9
  let second = 7e-9 + div_offset
  let second_top = second + 60e-12
  let second_drop = second + 1.5e-9
  let second_bottom = second + 1.56e-9
  alter @vdivsource[pwl] = [ 0 0 1n 0 1.06n $&high 2.5n $&high 2.56n 0 $&first 0 $&first_top $&high $&first_drop $&high $&first_bottom 0 $&second 0 $&second_top $&high $&second_drop $&high $&second_bottom 0 ]
  tran 100p 9.5n
  meas tran refleads_level find v(refleads) at=6.5n
  meas tran divleads_level find v(divleads) at=9.5n
  set ref_answer = "$&refleads_level"
  set div_answer = "$&divleads_level"
  setplot const
  let ref_bit = $ref_answer gt half
  let div_bit = $div_answer gt half
  echo "sampler $&ref_offset $&ref_bit $&div_offset $&div_bit"
  if ref_bit
    let ref_high = ref_offset
  else
    let ref_low = ref_offset
  end
  if div_bit
    let div_low = div_offset
  else
    let div_high = div_offset
  end
  let step = step + 1
end
echo "threshold 1 $&ref_low $&ref_high"
echo "threshold 0 $&div_low $&div_high"
.endc
.end
