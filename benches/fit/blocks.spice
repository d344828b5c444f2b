comring fit pump, filter and regulator
.include corner.spice
.include circuit.spice
.include parameters.spice

* vctrl held at vmid through a noiseless 1 ohm, so the source carries the net
* current into vctrl and the noise of the pump appears across the 1 ohm
vdd vdd 0 dc {vdd} ac 0
vbench vbench 0 {vdd}
vhold hold 0 dc {tap_vmid} ac 0
rhold hold vctrl 1 noisy=0
iinject 0 vctrl dc 0 ac 0

* the ring as a noiseless conductance (1 + k v) i / v to a knee, with its
* capacitance at vddr, from the ring table and the ring noise deck
rload vddr knee {1/conductance} noisy=0
vknee knee 0 {vlock - ilock/conductance}
cload vddr 0 {cring}
cvddr vddr 0 100f

* static pfd outputs and codes through a source resistance; the trim bits
* follow one swept code, so that a dc sweep covers every code
ibias vbench ibias 10u
rbias vbench ibias 5meg noisy=0
vupsource upsource 0 0
vupbsource upbsource 0 {vdd}
vdnsource dnsource 0 0
vdnbsource dnbsource 0 {vdd}
rup upsource up 1k
rupb upbsource upb 1k
rdn dnsource dn 1k
rdnb dnbsource dnb 1k
vcode code 0 0
btrim4 trimsource4 0 v={vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
btrim3 trimsource3 0 v={vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
btrim2 trimsource2 0 v={vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
btrim1 trimsource1 0 v={vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
btrim0 trimsource0 0 v={vdd}*(floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))
rtrim4 trimsource4 trim4 1k
rtrim3 trimsource3 trim3 1k
rtrim2 trimsource2 trim2 1k
rtrim1 trimsource1 trim1 1k
rtrim0 trimsource0 trim0 1k
voffset6 offsetsource6 0 0
voffset5 offsetsource5 0 0
voffset4 offsetsource4 0 0
voffset3 offsetsource3 0 0
voffset2 offsetsource2 0 0
voffset1 offsetsource1 0 0
voffset0 offsetsource0 0 0
roffset6 offsetsource6 offset6 1k
roffset5 offsetsource5 offset5 1k
roffset4 offsetsource4 offset4 1k
roffset3 offsetsource3 offset3 1k
roffset2 offsetsource2 offset2 1k
roffset1 offsetsource1 offset1 1k
roffset0 offsetsource0 offset0 1k
ven ensource 0 {vdd}
ren ensource en 1k
vpresetsource presetsource 0 0
vpresethisource presethisource 0 0
rpreset presetsource preset 1k
rpresethi presethisource presethi 1k

xpump ibias nbias up upb dn dnb trim4 trim3 trim2 trim1 trim0 offset6 offset5 offset4 offset3 offset2
+ offset1 offset0 en vctrl vdd 0 comring_pump
xfilter vctrl preset presethi en vdd 0 comring_filter
xreg vctrl vddr nbias en vdd 0 comring_reg

* the default solver, because KLU breaks .noise
.options sparse
.control
set wr_singlescale
set filetype=ascii
setplot const
let high = supply
let none = 0

* regulator offset at vmid, the idle current at every trim code, and the up and
* down currents at the codes that fix each trim leg, the compression and a check;
* each of the latter is an operating point of its own, because a dc sweep with up
* or down held converges no faster
op
let offset = v(vddr) - v(vctrl)
echo "regulator_offset $&offset"
setplot const
dc vcode 0 31 1
wrdata pump_idle.txt i(vhold)
setplot const
alter vupsource dc = $&const.high
alter vupbsource dc = $&const.none
foreach code 0 1 2 4 8 16 31 21
  alter vcode dc = $code
  op
  let current = i(vhold)
  echo "up $code $&current"
  setplot const
end
alter vupsource dc = $&const.none
alter vupbsource dc = $&const.high
alter vdnsource dc = $&const.high
alter vdnbsource dc = $&const.none
foreach code 0 1 2 4 8 16 31 21
  alter vcode dc = $code
  op
  let current = i(vhold)
  echo "down $code $&current"
  setplot const
end
alter vdnsource dc = $&const.none
alter vdnbsource dc = $&const.high
alter vcode dc = 0

* idle current across the window, trim 0 from here on
dc vhold $&const.idle_low $&const.idle_high $&const.idle_step
wrdata pump_idle_vctrl.txt i(vhold)
setplot const
alter vhold dc = $&const.tap

* offset current at both signs and two magnitudes
foreach magnitude 0 32 63
  foreach sign 0 1
    let level = high*$sign
    alter voffset6 dc = $&level
    let level = high*(floor($magnitude/32) - 2*floor($magnitude/64))
    alter voffset5 dc = $&level
    let level = high*(floor($magnitude/16) - 2*floor($magnitude/32))
    alter voffset4 dc = $&level
    let level = high*(floor($magnitude/8) - 2*floor($magnitude/16))
    alter voffset3 dc = $&level
    let level = high*(floor($magnitude/4) - 2*floor($magnitude/8))
    alter voffset2 dc = $&level
    let level = high*(floor($magnitude/2) - 2*floor($magnitude/4))
    alter voffset1 dc = $&level
    let level = high*($magnitude - 2*floor($magnitude/2))
    alter voffset0 dc = $&level
    op
    let current = i(vhold)
    echo "offset $sign $magnitude $&current"
    setplot const
  end
end
alter voffset6 dc = 0
alter voffset5 dc = 0
alter voffset4 dc = 0
alter voffset3 dc = 0
alter voffset2 dc = 0
alter voffset1 dc = 0
alter voffset0 dc = 0

* preset source resistance: vctrl 10 mV either side of each tap with the preset
* on, the tap node and c1 read inside the filter
alter vpresetsource dc = $&const.high
foreach tap 0 1
  let level = high*$tap
  alter vpresethisource dc = $&level
  foreach side -1 1
    let level = taps[$tap] + 0.01*$side
    alter vhold dc = $&level
    op
    let current = i(vhold)
    let vctrl_level = v(vctrl)
    let c1_level = v(xfilter.c1)
    let middle_level = v(xfilter.vmid)
    let high_level = v(xfilter.vhi)
    echo "preset $tap $side $&current $&vctrl_level $&c1_level $&middle_level $&high_level"
    setplot const
  end
end
alter vpresetsource dc = 0
alter vpresethisource dc = 0
alter vhold dc = $&const.tap

* vctrl admittance and the regulator's closed-loop transfer, 10 points a decade
alter vhold ac = 1
ac dec 10 1k 1g
let admittance = -i(vhold)
wrdata regulator_ac.txt real(admittance) imag(admittance) real(v(vddr)) imag(v(vddr))
setplot const

* supply rejection
alter vhold ac = 0
alter vdd ac = 1
ac dec 10 1k 1g
wrdata regulator_psrr.txt real(v(vddr)) imag(v(vddr))
setplot const
alter vdd ac = 0

* noise at vddr, and the pump's output noise current between pulses and with
* both switches on, as in the reset pulse
if spectra
  noise v(vddr) vhold dec 2 1k 100meg 1
  setplot previous
  write regulator_noise.raw
  setplot const
  alter iinject ac = 1
  noise v(vctrl) iinject dec 2 1k 100meg 1
  setplot previous
  write noise_idle.raw
  setplot const

  * the dac conducts all the time, so idle noise is taken again at 16 steps
  * (about one sigma of the standing mismatch) of either sign
  alter voffset4 dc = $&const.high
  alter voffset6 dc = $&const.high
  noise v(vctrl) iinject dec 2 1k 100meg 1
  setplot previous
  write noise_source.raw
  setplot const
  alter voffset6 dc = 0
  noise v(vctrl) iinject dec 2 1k 100meg 1
  setplot previous
  write noise_sink.raw
  setplot const
  alter voffset4 dc = 0
  alter vupsource dc = $&const.high
  alter vupbsource dc = $&const.none
  alter vdnsource dc = $&const.high
  alter vdnbsource dc = $&const.none
  noise v(vctrl) iinject dec 2 1k 100meg 1
  setplot previous
  write noise_on.raw
end
.endc
.end
