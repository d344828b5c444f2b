comring fit restorer and divider delays against vdd
.include corner.spice
.include circuit.spice
.include standard_cells.spice
.include parameters.spice

* the ring on a quiet vddr at the lock point; vdd of the restorers and the divider
* steps 2% down and then 2% up
vdd vdd 0 pwl(0 {vdd} {tlow} {vdd} {tlow+50p} {0.98*vdd} {thigh} {0.98*vdd} {thigh+50p} {1.02*vdd})
vbench vbench 0 {vdd}
vload vload 0 {vdd}
vsupply vddr 0 {vlock}
cvddr vddr 0 100f
.subckt code out level=0
vcode in 0 {level}
rcode in out 1k
.ends
xband3 band3 code level={band3*vdd}
xband2 band2 code level={band2*vdd}
xband1 band1 code level={band1*vdd}
xband0 band0 code level={band0*vdd}
xnsel1 nsel1 code level=0
xnsel0 nsel0 code level=0
xgate gate code level=0
vsyncsource syncsource 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rsync syncsource sync 1k

xring vddr band3 band2 band1 band0 p0 n0 p1 n1 p2 n2 p3 n3 0 comring_ring
xout0 p0 n0 ph0 ph180 vdd 0 comring_outbuf
xout2 p2 n2 ph90 ph270 vdd 0 comring_outbuf
xout1 p1 n1 clock clockb vdd 0 comring_outbuf
xout3 p3 n3 spare spareb vdd 0 comring_outbuf
xdivider clock nsel1 nsel0 sync gate div count8 count7 count6 count5 count4 count3 count2 count1
+ count0 vdd 0 comring_divider

* wiring and loads as in the core, the clock buffers on their own supply
cdiv div 0 20f
cph0 ph0 0 50f
cph90 ph90 0 50f
cph180 ph180 0 50f
cph270 ph270 0 50f
cclock clock 0 10f
cclockb clockb 0 10f
cspare spare 0 10f
cspareb spareb 0 10f
ccount8 count8 0 10f
ccount7 count7 0 10f
ccount6 count6 0 10f
ccount5 count5 0 10f
ccount4 count4 0 10f
ccount3 count3 0 10f
ccount2 count2 0 10f
ccount1 count1 0 10f
ccount0 count0 0 10f
xload0 ph0 0 0 vload vload load0 sky130_fd_sc_hd__clkbuf_16
xload90 ph90 0 0 vload vload load90 sky130_fd_sc_hd__clkbuf_16
xload180 ph180 0 0 vload vload load180 sky130_fd_sc_hd__clkbuf_16
xload270 ph270 0 0 vload vload load270 sky130_fd_sc_hd__clkbuf_16
.ic v(p0)=0 v(n0)={0.8*vdd} v(p1)=0 v(n1)={0.8*vdd} v(p2)={0.8*vdd} v(n2)=0 v(p3)={0.8*vdd} v(n3)=0

* trtol=3 keeps the delays within 1.5% of trtol=1 in about two thirds of the time
.options trtol=3 klu
.save v(p0) v(n0) v(p1) v(n1) v(clock) v(ph0) v(div) v(vdd)
.tran 100p {tstop}
.control
set wr_singlescale
run
wrdata delay.txt v(p0)-v(n0) v(p1)-v(n1) v(clock) v(ph0) v(div) v(vdd)
.endc
.end
