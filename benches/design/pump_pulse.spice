comring pump pulse response
.include header.spice
.include cells.spice
.param upon=1 downon=0 width=200p
.option method=trap

vsupply vdd 0 {vdd}
ibias vdd ibias 10u
vup upsource 0 pulse(0 {upon*vdd} 5n 50p 50p {width} 40n)
vupb upbsource 0 pulse({vdd} {(1-upon)*vdd} 5n 50p 50p {width} 40n)
vdn dnsource 0 pulse(0 {downon*vdd} 5n 50p 50p {width} 40n)
vdnb dnbsource 0 pulse({vdd} {(1-downon)*vdd} 5n 50p 50p {width} 40n)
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
xdut ibias nbias up upb dn dnb trim4 trim3 trim2 trim1 trim0 en out vdd 0 comring_pump
bmoment moment 0 v=(time-5n)*1e9*i(vout)

* mean delay of the output charge after the pulse centre, idle current removed
.control
set num_threads=1
foreach side 1 2
  if $side = 2
    alterparam upon = 0
    alterparam downon = 1
  end
  reset
  tran 10p 30n
  meas tran idle avg i(vout) from=3n to=4.9n
  meas tran charge integ i(vout) from=4.9n to=29n
  meas tran moment integ v(moment) from=4.9n to=29n
  let net = charge - idle*24.1e-9
  let netmoment = moment*1e-9 - idle*((24e-9)^2 - (0.1e-9)^2)/2
  let delay = netmoment/net - 0.15e-9
  let pole = 1/(2*3.14159265*delay)
  echo side $side charge $&net C delay $&delay s pole $&pole Hz idle $&idle A
end
.endc
.end
