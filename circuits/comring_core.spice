.subckt comring_core ref ibias trim4 trim3 trim2 trim1 trim0 band3 band2 band1 band0 nsel1 nsel0
+ en preset presethi sync gate offset6 offset5 offset4 offset3 offset2 offset1 offset0
+ ph0 ph90 ph180 ph270 div count8 count7 count6 count5 count4 count3 count2 count1 count0
+ refleads divleads vctrl vddr vdd vss

xpfd ref div sync up upb dn dnb refleads divleads vdd vss comring_pfd
xpump ibias nbias up upb dn dnb trim4 trim3 trim2 trim1 trim0 offset6 offset5 offset4 offset3 offset2
+ offset1 offset0 en vctrl vdd vss comring_pump
xfilter vctrl preset presethi en vdd vss comring_filter
xreg vctrl vddr nbias en vdd vss comring_reg
xring vddr band3 band2 band1 band0 p0 n0 p1 n1 p2 n2 p3 n3 vss comring_ring

* one restorer on every ring node
xout0 p0 n0 ph0 ph180 vdd vss comring_outbuf
xout2 p2 n2 ph90 ph270 vdd vss comring_outbuf
xout1 p1 n1 clock clockb vdd vss comring_outbuf
xout3 p3 n3 spare spareb vdd vss comring_outbuf

xdivider clock nsel1 nsel0 sync gate div count8 count7 count6 count5 count4 count3 count2 count1
+ count0 vdd vss comring_divider

* estimated wiring until drawn
cref ref vss 20f
cdiv div vss 20f
cup up vss 20f
cupb upb vss 20f
cdn dn vss 20f
cdnb dnb vss 20f
crefleads refleads vss 20f
cdivleads divleads vss 20f
cvddr vddr vss 100f
cph0 ph0 vss 50f
cph90 ph90 vss 50f
cph180 ph180 vss 50f
cph270 ph270 vss 50f
cclock clock vss 10f
cclockb clockb vss 10f
cspare spare vss 10f
cspareb spareb vss 10f
.ends
