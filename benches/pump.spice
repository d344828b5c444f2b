comring pump up and down currents
.option method=trap noopiter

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

* trim bits decoded from one swept code
vcode code 0 0
btrim0 trim0source 0 v={vdd}*(floor(v(code)+0.5) - 2*floor(floor(v(code)+0.5)/2))
btrim1 trim1source 0 v={vdd}*(floor(floor(v(code)+0.5)/2) - 2*floor(floor(v(code)+0.5)/4))
btrim2 trim2source 0 v={vdd}*(floor(floor(v(code)+0.5)/4) - 2*floor(floor(v(code)+0.5)/8))
btrim3 trim3source 0 v={vdd}*(floor(floor(v(code)+0.5)/8) - 2*floor(floor(v(code)+0.5)/16))
btrim4 trim4source 0 v={vdd}*floor(floor(v(code)+0.5)/16)
ven ensource 0 {vdd}
rtrim0 trim0source trim0 1k
rtrim1 trim1source trim1 1k
rtrim2 trim2source trim2 1k
rtrim3 trim3source trim3 1k
rtrim4 trim4source trim4 1k
ren ensource en 1k

* offset sign and magnitude bits decoded from one swept magnitude
vmagnitude magnitude 0 0
vsign offset6source 0 0
boffset5 offset5source 0 v={vdd}*floor(floor(v(magnitude)+0.5)/32)
boffset4 offset4source 0 v={vdd}*(floor(floor(v(magnitude)+0.5)/16) - 2*floor(floor(v(magnitude)+0.5)/32))
boffset3 offset3source 0 v={vdd}*(floor(floor(v(magnitude)+0.5)/8) - 2*floor(floor(v(magnitude)+0.5)/16))
boffset2 offset2source 0 v={vdd}*(floor(floor(v(magnitude)+0.5)/4) - 2*floor(floor(v(magnitude)+0.5)/8))
boffset1 offset1source 0 v={vdd}*(floor(floor(v(magnitude)+0.5)/2) - 2*floor(floor(v(magnitude)+0.5)/4))
boffset0 offset0source 0 v={vdd}*(floor(v(magnitude)+0.5) - 2*floor(floor(v(magnitude)+0.5)/2))
roffset6 offset6source offset6 1k
roffset5 offset5source offset5 1k
roffset4 offset4source offset4 1k
roffset3 offset3source offset3 1k
roffset2 offset2source offset2 1k
roffset1 offset1source offset1 1k
roffset0 offset0source offset0 1k

xpump ibias nbias up upb dn dnb trim4 trim3 trim2 trim1 trim0 offset6 offset5 offset4 offset3 offset2
+ offset1 offset0 en vctrl vdd 0 comring_pump

* vctrl held at the window's edges and at vmid
vhold vctrl 0 {0.69*vdd}

.control
set num_threads=1
let supply = 0
let level = 0
let idle = 0
let upcurrent = vector(32)
let downcurrent = vector(32)
let mismatch = vector(32)
let worst = 0
let lowest = 1
let highest = 0
let sinking = vector(64)
let sourcing = vector(64)
let transfer = vector(127)
let step = 0
let dnl = 0
let code_dnl = 0
let k = 0
op
let supply = v(vdd)

* idle at code 0, then every code with up held and with dn held; the trim moves only
* tails that idle into the dumps, so one idle serves every code
foreach fraction 0.58 0.69 0.80
  let level = $fraction*supply
  alter vhold dc = $&level
  alter vup dc = 0
  alter vupb dc = $&supply
  alter vdn dc = 0
  alter vdnb dc = $&supply
  alter vcode dc = 0
  op
  let idle = i(vhold)
  alter vup dc = $&supply
  alter vupb dc = 0
  dc vcode 0 31 1
  let upcurrent = i(vhold) - idle
  alter vup dc = 0
  alter vupb dc = $&supply
  alter vdn dc = $&supply
  alter vdnb dc = 0
  dc vcode 0 31 1
  let downcurrent = idle - i(vhold)
  let mismatch = 2*abs(upcurrent - downcurrent)/(upcurrent + downcurrent)
  if $fraction = 0.69
    foreach code 0 15 31
      let up = upcurrent[$code]
      let down = downcurrent[$code]
      echo trim $code up $&up A down $&down A
    end
  end
  if maximum(mismatch) > worst
    let worst = maximum(mismatch)
  end
  if minimum(upcurrent) < lowest
    let lowest = minimum(upcurrent)
  end
  if maximum(upcurrent) > highest
    let highest = maximum(upcurrent)
  end
end

* offset dac at vmid and trim 0, both signs; the signed transfer runs from -63 to 63
let level = 0.69*supply
alter vhold dc = $&level
alter vcode dc = 0
alter vup dc = 0
alter vupb dc = $&supply
alter vdn dc = 0
alter vdnb dc = $&supply
alter vsign dc = 0
op
let idle = i(vhold)
dc vmagnitude 0 63 1
let k = 0
while k < 64
  let sinking[k] = i(vhold)[k] - idle
  let k = k + 1
end
alter vsign dc = $&supply
dc vmagnitude 0 63 1
let k = 0
while k < 64
  let sourcing[k] = i(vhold)[k] - idle
  let k = k + 1
end
let k = 0
while k < 64
  let transfer[63 + k] = sourcing[k]
  let transfer[63 - k] = sinking[k]
  let k = k + 1
end
let step = (transfer[126] - transfer[0])/126
let k = 1
while k < 127
  let code_dnl = (transfer[k] - transfer[k - 1])/step - 1
  if abs(code_dnl) > abs(dnl)
    let dnl = code_dnl
  end
  let k = k + 1
end

let up_down_mismatch_pct = 100*worst
let up_lowest_ua = 1e6*lowest
let up_highest_ua = 1e6*highest
echo up_down_mismatch_pct = $&up_down_mismatch_pct
echo up_lowest_ua = $&up_lowest_ua
echo up_highest_ua = $&up_highest_ua
let offset_step_na = 1e9*step
let offset_dnl_lsb = abs(dnl)
let offset_dnl_signed = dnl
echo offset_step_na = $&offset_step_na
echo offset_dnl_lsb = $&offset_dnl_lsb
echo offset_dnl_signed_lsb = $&offset_dnl_signed
.endc
.end
