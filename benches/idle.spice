comring idle current into vctrl
.option method=trap

vsupply vdd 0 {vdd}
ibias vdd ibias 10u

* up and dn idle through a gate's source resistance
vup upsource 0 0
vupb upbsource 0 {vdd}
vdn dnsource 0 0
vdnb dnbsource 0 {vdd}
rup upsource up 1k
rupb upbsource upb 1k
rdn dnsource dn 1k
rdnb dnbsource dnb 1k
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
roffset6 offset6 0 1k
roffset5 offset5 0 1k
roffset4 offset4 0 1k
roffset3 offset3 0 1k
roffset2 offset2 0 1k
roffset1 offset1 0 1k
roffset0 offset0 0 1k

xpump ibias nbias up upb dn dnb trim4 trim3 trim2 trim1 trim0 offset6 offset5 offset4 offset3 offset2
+ offset1 offset0 en vctrl vdd 0 comring_pump
xfilter vctrl preset presethi en vdd 0 comring_filter

* vctrl held at the window's edges and at vmid; positive current raises vctrl
vhold vctrl 0 {0.69*vdd}

.control
set num_threads=1
let supply = 0
let level = 0
let high = 0
let idle = 0
let worst = 0
op
let supply = v(vdd)

* the trim only moves tails that idle into the dumps, so its end codes stand for all
foreach code 0 31
  let high = 0
  if $code = 31
    let high = supply
  end
  alter vtrim0 dc = $&high
  alter vtrim1 dc = $&high
  alter vtrim2 dc = $&high
  alter vtrim3 dc = $&high
  alter vtrim4 dc = $&high
  foreach fraction 0.58 0.69 0.80
    let level = $fraction*supply
    alter vhold dc = $&level
    op
    let idle = i(vhold)
    echo code $code hold $fraction idle $&idle A
    if abs(idle) > worst
      let worst = abs(idle)
    end
  end
end

let idle_current_na = 1e9*worst
echo idle_current_na = $&idle_current_na
.endc
.end
