comring fit ring impulse sensitivity
.include corner.spice
.include circuit.spice
.include parameters.spice
.include kicks.spice

* ring at the lock point on a quiet supply, with its restorers
vdd vdd 0 {vdd}
vsupply vddr 0 {vlock}
vband3 bandsource3 0 {band3*vdd}
vband2 bandsource2 0 {band2*vdd}
vband1 bandsource1 0 {band1*vdd}
vband0 bandsource0 0 {band0*vdd}
rband3 bandsource3 band3 1k
rband2 bandsource2 band2 1k
rband1 bandsource1 band1 1k
rband0 bandsource0 band0 1k
cvddr vddr 0 100f

xring vddr band3 band2 band1 band0 p0 n0 p1 n1 p2 n2 p3 n3 0 comring_ring
xout0 p0 n0 ph0 ph180 vdd 0 comring_outbuf
xout2 p2 n2 ph90 ph270 vdd 0 comring_outbuf
xout1 p1 n1 clock clockb vdd 0 comring_outbuf
xout3 p3 n3 spare spareb vdd 0 comring_outbuf
cph0 ph0 0 50f
cph90 ph90 0 50f
cph180 ph180 0 50f
cph270 ph270 0 50f
cclock clock 0 10f
cclockb clockb 0 10f
cspare spare 0 10f
cspareb spareb 0 10f
.ic v(p0)=0 v(n0)={0.8*vdd} v(p1)=0 v(n1)={0.8*vdd} v(p2)={0.8*vdd} v(n2)=0 v(p3)={0.8*vdd} v(n3)=0

* the phase steps are a few ps, so the time step and tolerance are held tight
.options trtol=1 reltol=1e-4 klu
.save v(p0) v(n0) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3)
.tran 10p {tstop} 0 {tstep}
.control
set wr_singlescale
run
wrdata isf.txt v(p0)-v(n0) v(p0) v(n0) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3)
.endc
.end
