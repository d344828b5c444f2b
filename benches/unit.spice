comring pump unit current against the filter resistor
.option method=trap klu

vsupply vdd 0 {vdd}
ibias vdd ibias 10u

* pump inputs through a gate's source resistance
vup upsource 0 0
vupb upbsource 0 {vdd}
vdn dnsource 0 0
vdnb dnbsource 0 {vdd}
rup upsource up 1k
rupb upbsource upb 1k
rdn dnsource dn 1k
rdnb dnbsource dnb 1k

* trim bits decoded from one swept code, offset dac at code 0
vcode code 0 0
btrim0 trim0source 0 v={vdd}*(floor(v(code)+0.5) - 2*floor(floor(v(code)+0.5)/2))
btrim1 trim1source 0 v={vdd}*(floor(floor(v(code)+0.5)/2) - 2*floor(floor(v(code)+0.5)/4))
btrim2 trim2source 0 v={vdd}*(floor(floor(v(code)+0.5)/4) - 2*floor(floor(v(code)+0.5)/8))
btrim3 trim3source 0 v={vdd}*(floor(floor(v(code)+0.5)/8) - 2*floor(floor(v(code)+0.5)/16))
btrim4 trim4source 0 v={vdd}*floor(floor(v(code)+0.5)/16)
rtrim0 trim0source trim0 1k
rtrim1 trim1source trim1 1k
rtrim2 trim2source trim2 1k
rtrim3 trim3source trim3 1k
rtrim4 trim4source trim4 1k
roffset6 offset6 0 1k
roffset5 offset5 0 1k
roffset4 offset4 0 1k
roffset3 offset3 0 1k
roffset2 offset2 0 1k
roffset1 offset1 0 1k
roffset0 offset0 0 1k
ven ensource 0 {vdd}
ren ensource en 1k

xpump ibias nbias up upb dn dnb trim4 trim3 trim2 trim1 trim0 offset6 offset5 offset4 offset3 offset2
+ offset1 offset0 en vctrl vdd 0 comring_pump
vhold vctrl 0 {0.69*vdd}

* filter on its own port, presets off
rpreset preset 0 1k
rpresethi presethi 0 1k
xfilter port preset presethi en vdd 0 comring_filter
vport port 0 dc {0.69*vdd} ac 1

.control
set num_threads=1
let supply = 0
let idle = 0
let resistance = 0
let units = 0
let upratio = 0
let downratio = 0
let ratio_lowest = 2
let ratio_highest = 0
op
let supply = v(vdd)

* filter resistance from the real part of the port admittance at 100 MHz, where
* c1 is a short beside r
ac lin 1 100meg 100meg
let resistance = 1/real(-i(vport))
echo filter resistance $&resistance ohm

* up and down currents at the codes that fix each trim leg, less the idle at code 0.
* The unit is vdd/(368 r), and a code switches in 8 + trim of them.
op
let idle = i(vhold)
foreach code 0 1 2 4 8 16 31
  alter vcode dc = $code
  let units = (8 + $code)*supply/(368*resistance)
  alter vup dc = $&supply
  alter vupb dc = 0
  op
  let upratio = (i(vhold) - idle)/units
  alter vup dc = 0
  alter vupb dc = $&supply
  alter vdn dc = $&supply
  alter vdnb dc = 0
  op
  let downratio = (idle - i(vhold))/units
  alter vdn dc = 0
  alter vdnb dc = $&supply
  echo trim $code up $&upratio down $&downratio of the design current
  if upratio < ratio_lowest
    let ratio_lowest = upratio
  end
  if downratio < ratio_lowest
    let ratio_lowest = downratio
  end
  if upratio > ratio_highest
    let ratio_highest = upratio
  end
  if downratio > ratio_highest
    let ratio_highest = downratio
  end
end

let filter_resistance_ohm = resistance
echo ratio_lowest = $&ratio_lowest
echo ratio_highest = $&ratio_highest
echo filter_resistance_ohm = $&filter_resistance_ohm
.endc
.end
