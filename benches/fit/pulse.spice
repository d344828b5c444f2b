comring fit pfd and pump charge against the offset
.include corner.spice
.include circuit.spice
.include standard_cells.spice
.include parameters.spice
.include divider_stimulus.spice

* ref and div through clock buffers, ref every 10 ns from 2 ns, div after it by
* the offset of each cycle
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vrefsource refsource 0 pulse(0 {vdd} 2n 60p 60p 4.94n 10n)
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
rsync sync 0 1k

xpfd ref div sync up upb dn dnb refleads divleads vdd 0 comring_pfd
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

.options trtol=1 klu
.control
set wr_singlescale
setplot const
let high = supply
let half = supply/2

* one run a trim code through every offset of the stimulus
foreach code $codes
  let code = $code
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
  tran 100p $&const.stop
  wrdata charge_{$code}.txt v(ref) v(div) v(up) v(dn) i(vhold)
  setplot const
end

* phase sampler at trim 0, at the reference rate: ref every 10 ns from 2 ns, div
* with it for one cycle, then one cycle at one offset for refleads, read just
* before the third ref edge, and one at another for divleads, read before the
* fourth; both thresholds by bisection between -150 and 150 ps to 5 ps,
* refleads turning on above its threshold and divleads off
if sampler
  alter vtrim0 dc = 0
  alter vtrim1 dc = 0
  alter vtrim2 dc = 0
  alter vtrim3 dc = 0
  alter vtrim4 dc = 0
  let ref_low = -150e-12
  let ref_high = 150e-12
  let div_low = -150e-12
  let div_high = 150e-12
  let step = 0
  while step < 6
    let ref_offset = (ref_low + ref_high)/2
    let div_offset = (div_low + div_high)/2
    let e1 = 12e-9 + ref_offset
    let e2 = 22e-9 + div_offset
    let t1 = e1 + 60e-12
    let f1 = e1 + 4.94e-9
    let g1 = f1 + 60e-12
    let t2 = e2 + 60e-12
    let f2 = e2 + 4.94e-9
    let g2 = f2 + 60e-12
    alter @vdivsource[pwl] = [ 0 0 2n 0 2.06n $&high 6.94n $&high 7n 0 $&e1 0 $&t1 $&high $&f1 $&high $&g1 0 $&e2 0 $&t2 $&high $&f2 $&high $&g2 0 ]
    tran 100p 31.5n
    meas tran refleads_level find v(refleads) at=21.5n
    meas tran divleads_level find v(divleads) at=31.5n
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
end
.endc
.end
