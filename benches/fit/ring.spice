comring fit ring table
.include corner.spice
.include circuit.spice
.include ring_stimulus.spice

* the restorers isolate the ring from the clock buffers and the divider, so those
* loads are left out here and the delay deck checks this table with them in place
vdd vdd 0 {vdd}
rband3 bandsource3 band3 1k
rband2 bandsource2 band2 1k
rband1 bandsource1 band1 1k
rband0 bandsource0 band0 1k
vsense supply vddr 0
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

* trtol=1 gives about 60 steps a period in every band, within 0.1% of a 10 ps step
.options trtol=1 klu
.save v(p0) v(n0) v(vddr) i(vsense)
.tran 100p {tstop}
.control
set wr_singlescale
run
wrdata ring.txt v(p0)-v(n0) v(vddr) i(vsense)
.endc
.end
