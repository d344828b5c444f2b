* nfet_01v8
xnfet_01v8_015 dn g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnfet_01v8_030 dn g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnfet_01v8_050 dn g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnfet_01v8_100 dn g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nfet_01v8_lvt
xnfet_01v8_lvt_015 dn g 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnfet_01v8_lvt_030 dn g 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnfet_01v8_lvt_050 dn g 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnfet_01v8_lvt_100 dn g 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pfet_01v8, source and bulk at ground with gate and drain driven negative
xpfet_01v8_015 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfet_01v8_030 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfet_01v8_050 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfet_01v8_100 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias
vg g 0 0
egp gp 0 g 0 -1
vdn dn 0 0.9
edp dp 0 dn 0 -1

* sweep list for the decks, with the tags quoted so that ngspice keeps the leading zero
.control
set devices = ( nfet_01v8 nfet_01v8_lvt pfet_01v8 )
set lengths = ( "015" "030" "050" "100" )
.endc
