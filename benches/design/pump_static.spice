comring pump static currents
.include header.spice
.include cells.spice
.param upstate=0 downstate=0 trim0=0 trim1=0 trim2=0 trim3=0 trim4=0

vsupply vdd 0 {vdd}
ibias vdd ibias 10u
vup upsource 0 {upstate*vdd}
vupb upbsource 0 {(1-upstate)*vdd}
vdn dnsource 0 {downstate*vdd}
vdnb dnbsource 0 {(1-downstate)*vdd}
rup upsource up 1k
rupb upbsource upb 1k
rdn dnsource dn 1k
rdnb dnbsource dnb 1k
vtrim0 trim0 0 {trim0*vdd}
vtrim1 trim1 0 {trim1*vdd}
vtrim2 trim2 0 {trim2*vdd}
vtrim3 trim3 0 {trim3*vdd}
vtrim4 trim4 0 {trim4*vdd}
ven en 0 {vdd}
vout out 0 {0.69*vdd}
xdut ibias nbias up upb dn dnb trim4 trim3 trim2 trim1 trim0 en out vdd 0 comring_pump

.control
set num_threads=1
* idle, up held and down held at every code
foreach code 0 8 16 31
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit3 = floor($code/8) - 2*floor($code/16)
  let bit4 = floor($code/16)
  alterparam trim0 = $&bit0
  alterparam trim1 = $&bit1
  alterparam trim2 = $&bit2
  alterparam trim3 = $&bit3
  alterparam trim4 = $&bit4
  foreach state 0 1 2
    alterparam upstate = 0
    alterparam downstate = 0
    if $state = 1
      alterparam upstate = 1
    end
    if $state = 2
      alterparam downstate = 1
    end
    reset
    dc vout 0.9 1.6 0.01
    let low = 0.58*v(vdd)[0]
    let middle = 0.69*v(vdd)[0]
    let high = 0.80*v(vdd)[0]
    meas dc ilow find i(vout) at=$&low
    meas dc imiddle find i(vout) at=$&middle
    meas dc ihigh find i(vout) at=$&high
    echo code $code state $state current into out $&ilow $&imiddle $&ihigh A
  end
end
.endc
.end
