* fingered devices give w as the total width with drains on the inner strips,
* so ad = 0.29*(w/nf)*floor((nf+1)/2) and as = 0.29*(w/nf)*floor((nf+2)/2)
.subckt comring_reg_open vctrl sense vddr nbias en vdd vss

* enable
xenbp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter, speed not needed
xenbn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cenb enb vss 10f

* tail
xtail foot nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 8 x nbias, 80 ua for pair gm and noise
xtailsw tail en foot vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 12 mv drop at 80 ua

* input pair
xinp gate vctrl tail vss sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ gm/id 18, area against flicker; source follows, so vctrl sees under 0.12 pf
xinn mirror sense tail vss sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ matches xinp

* mirror load
xloadd mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gm/id 14, vsg near the pass device's at 3 ma
xloado gate mirror vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches xloadd

* pass device
xpass vddr gate vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.2 nf=10 m=8 ad=29 as=34.8 pd=202.9 ps=243.48 $ 3 ma at 0.2*vdd drop within the pair's swing at ff; l 0.2 for gm/gds 30

* compensation
* The dominant pole sits on the pass gate and is taken to vdd, not to vddr,
* so the gate follows supply ripple and the pass device's vsg stays still.
xcomp gate zero sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pf, with the pass gate 8.8 pf, sets the crossover
xzero zero vss vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=0.15 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ 75 ohm triode zero for phase at light load

* off state
xgateoff gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the pass device off
xdrain vddr enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks pass leakage, discharges the ring

* wiring
ctail tail vss 10f
cmirror mirror vss 10f
cgate gate vss 10f
.ends

* sense is a port of its own only so that the loop can be opened for measurement
.subckt comring_reg vctrl vddr nbias en vdd vss
xopen vctrl vddr vddr nbias en vdd vss comring_reg_open
.ends
