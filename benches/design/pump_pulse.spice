comring pump pulse response
.include header.spice
.include cells.spice
.option method=trap noopiter

vsupply vdd 0 {vdd}
ibias vdd ibias 10u
* a 200 ps pulse on up or on dn, chosen by vupon and vdownon
vpulse pulse 0 pulse(0 1 5n 50p 50p 200p 40n)
vupon upon 0 1
vdownon downon 0 0
bup upsource 0 v={vdd}*v(pulse)*v(upon)
bupb upbsource 0 v={vdd}*(1 - v(pulse)*v(upon))
bdn dnsource 0 v={vdd}*v(pulse)*v(downon)
bdnb dnbsource 0 v={vdd}*(1 - v(pulse)*v(downon))
rup upsource up 1k
rupb upbsource upb 1k
rdn dnsource dn 1k
rdnb dnbsource dnb 1k
cup up 0 20f
cupb upb 0 20f
cdn dn 0 20f
cdnb dnb 0 20f
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
ven en 0 {vdd}
vout out 0 {0.69*vdd}
xdut ibias nbias up upb dn dnb trim4 trim3 trim2 trim1 trim0 0 0 0 0 0 0 0 en out vdd 0 comring_pump

* charge and first moment after the pulse centre, idle removed, on 1 fF
vidlelevel idlelevel 0 0
bqcharge 0 qcharge i=(i(vout) - 1e-6*v(idlelevel))*(time>4.9n)
bqmoment 0 qmoment i=1e9*(time-5.15n)*(i(vout) - 1e-6*v(idlelevel))*(time>4.9n)
cqcharge qcharge 0 1f
cqmoment qmoment 0 1f
rqcharge qcharge 0 1e15
rqmoment qmoment 0 1e15

* mean delay of the output charge behind the pulse centre at both end codes, up then down
.control
set num_threads=1
option reltol=1e-4
let supply = 0
let high = 0
let level = 0
let charge = 0
let delay = 0
let pole = 0
op
let supply = v(vdd)
let level = 1e6*i(vout)
alter vidlelevel dc = $&level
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
  foreach side up down
    if $side = up
      alter vupon dc = 1
      alter vdownon dc = 0
    else
      alter vupon dc = 0
      alter vdownon dc = 1
    end
    tran 20p 40n 0 1n
    let charge = v(qcharge)[length(time)-1]*1e-15
    let delay = v(qmoment)[length(time)-1]/v(qcharge)[length(time)-1]*1e-9
    let pole = 1/(2*pi*delay)
    echo code $code side $side charge $&charge C delay $&delay s pole $&pole Hz
  end
end
.endc
.end
