comring fit supply tone at the lock point of the lowest crossover
.include corner.spice
.include circuit.spice
.include standard_cells.spice
.include parameters.spice

* vdd carries 5 mV at 1 MHz from tone_start. The band, divide and control bits are
* logic levels on a supply of their own, which is vdd stepped down and then up
* before the tone, for the ring's static sensitivity to it.
vdd vdd 0 dc {vdd} sin({vdd} {amplitude} {frequency} {tone_start})
vstep bits vdd pwl(0 0 {down} 0 {down+50p} {-step*vdd} {up} {-step*vdd} {up+50p} {step*vdd} {end} {step*vdd}
+ {end+50p} 0)
vload vload 0 {vdd}
.subckt code out bits level=0
ecode in 0 bits 0 {level}
rcode in out 1k
.ends
xband3 band3 bits code level={band3}
xband2 band2 bits code level={band2}
xband1 band1 bits code level={band1}
xband0 band0 bits code level={band0}
xnsel1 nsel1 bits code level={nsel1}
xnsel0 nsel0 bits code level={nsel0}
xen en bits code level=1
xgate gate bits code level=0
bsyncsource syncsource 0 v=v(bits)*(time < 1n ? 1 : 0)
rsync syncsource sync 1k

* vctrl clean at the model's lock point; nbias from the 10 ua reference in a copy
* of the pump's reference diode, in place of the extracted pump
vcontrol control 0 {vctrl}
rcontrol control vctrl 1k
ibias vload nbias 10u
xbiasdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2
xreg vctrl vddr nbias en vdd 0 comring_reg
xring vddr band3 band2 band1 band0 p0 n0 p1 n1 p2 n2 p3 n3 0 comring_ring
xout0 p0 n0 ph0 ph180 vdd 0 comring_outbuf
xout2 p2 n2 ph90 ph270 vdd 0 comring_outbuf
xout1 p1 n1 clock clockb vdd 0 comring_outbuf
xout3 p3 n3 spare spareb vdd 0 comring_outbuf
xdivider clock nsel1 nsel0 sync gate div count8 count7 count6 count5 count4 count3 count2 count1
+ count0 vdd 0 comring_divider

* wiring as in the core; one clock buffer, on the measured phase, since the
* restorers keep the other phases' loads off the ring
cvddr vddr 0 100f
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
.ic v(p0)=0 v(n0)={0.8*vdd} v(p1)=0 v(n1)={0.8*vdd} v(p2)={0.8*vdd} v(n2)=0 v(p3)={0.8*vdd} v(n3)=0

.options trtol=3 klu
.save v(p0) v(n0) v(ph0) v(div) v(vdd)
.tran 100p {tstop}
.control
set wr_singlescale
run
wrdata supply.txt v(p0)-v(n0) v(ph0) v(div) v(vdd)
.endc
.end
