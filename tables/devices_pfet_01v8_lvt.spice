* pfet_01v8_lvt, biased as the pfet_01v8 and binned by the kit only from l 0.35
xpfet_01v8_lvt_035 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfet_01v8_lvt_050 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfet_01v8_lvt_100 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias
vg g 0 0
egp gp 0 g 0 -1
vdn dn 0 0.9
edp dp 0 dn 0 -1

* sweep list
.control
set devices = ( pfet_01v8_lvt )
set lengths = ( "035" "050" "100" )
.endc
