comring restorer duty and power
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
vload vload 0 {vdd}
vref vref 0 {vdd}
iref vref nbias 10u
rref vref nbias 5meg
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* band 0011 near 800 MHz
venable enablesource 0 {vdd}
renable enablesource en 1k
vcontrol controlsource 0 {0.681*vdd}
rcontrol controlsource vctrl 1k
vhigh highsource 0 {vdd}
vlow lowsource 0 0
rband3 lowsource band3 1k
rband2 lowsource band2 1k
rband1 highsource band1 1k
rband0 highsource band0 1k

xreg vctrl vddr nbias en vdd 0 comring_reg
xring vddr band3 band2 band1 band0 p0 n0 p1 n1 p2 n2 p3 n3 0 comring_ring
xout0 p0 n0 ph0 ph180 vbuf 0 comring_outbuf
xout2 p2 n2 ph90 ph270 vbuf 0 comring_outbuf
xout1 p1 n1 clock clockb vbuf 0 comring_outbuf
xout3 p3 n3 spare spareb vbuf 0 comring_outbuf

cvddr vddr 0 100f
cph0 ph0 0 50f
cph90 ph90 0 50f
cph180 ph180 0 50f
cph270 ph270 0 50f
xload0 ph0 0 0 vload vload load0 sky130_fd_sc_hd__clkbuf_16
xload90 ph90 0 0 vload vload load90 sky130_fd_sc_hd__clkbuf_16
xload180 ph180 0 0 vload vload load180 sky130_fd_sc_hd__clkbuf_16
xload270 ph270 0 0 vload vload load270 sky130_fd_sc_hd__clkbuf_16
cclock clock 0 20f
cclockb clockb 0 10f
cspare spare 0 10f
cspareb spareb 0 10f

.ic v(vddr)={0.681*vdd}
.ic v(p0)={0.681*vdd} v(n0)=0 v(p1)=0 v(n1)={0.681*vdd}
.ic v(p2)={0.681*vdd} v(n2)=0 v(p3)=0 v(n3)={0.681*vdd}
.option method=trap

.control
set num_threads=1
tran 5p 60n 0 5p
let half = v(vdd)[0]/2
let vsupply = v(vdd)[0]
meas tran start when v(ph0)=half rise=1 from=40n > /dev/null
meas tran finish when v(ph0)=half rise=11 from=40n > /dev/null
let period = (finish - start)/10
let frequency = 1e-6/period
echo "frequency $&frequency MHz"
meas tran rail avg v(vddr) from=$&start to=$&finish > /dev/null
let ringhalf = rail/2
foreach node ph0 ph90 ph180 ph270 clock
  meas tran rising when v($node)=half rise=2 from=40n > /dev/null
  meas tran falling when v($node)=half fall=1 from=$&rising > /dev/null
  let duty = 100*(falling - rising)/period
  echo "$node duty $&duty %"
end
foreach node p0 n0 p2 n2
  meas tran rising when v($node)=ringhalf rise=2 from=40n > /dev/null
  meas tran falling when v($node)=ringhalf fall=1 from=$&rising > /dev/null
  let duty = 100*(falling - rising)/period
  echo "$node duty $&duty %"
end
meas tran ringcurrent avg i(vdd) from=$&start to=$&finish > /dev/null
meas tran bufcurrent avg i(vbuf) from=$&start to=$&finish > /dev/null
let ringpower = -ringcurrent*vsupply*1000
let bufpower = -bufcurrent*vsupply*1000
echo "vddr $&rail V, regulator and ring $&ringpower mW, restorers $&bufpower mW"
.endc
.end
