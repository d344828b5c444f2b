* fingered devices give w as the total width with drains on the inner strips,
* so ad = 0.29*(w/nf)*floor((nf+1)/2) and as = 0.29*(w/nf)*floor((nf+2)/2)
.subckt comring_reg_open vctrl sense vddr nbias en vdd vss

* enable
xdisableup disable en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter, speed not needed
xdisabledown disable en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cdisable disable vss 10f

* tail
xtail foot nbias vss vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9 $ 40 x nbias, 400 ua for pair gm and noise
xtailswitch tail en foot vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 11 mv drop

* input pair
xpairctrl gate vctrl tail vss sky130_fd_pr__nfet_01v8 w=120 l=1.7 nf=6 ad=17.4 as=23.2 pd=121.74 ps=162.32 $ gm/id 12 at 27 c, area against flicker; vctrl sees 0.3 pf
xpairsense mirror sense tail vss sky130_fd_pr__nfet_01v8 w=120 l=1.7 nf=6 ad=17.4 as=23.2 pd=121.74 ps=162.32

* mirror load
* the loads are lvt so that the mirror sits near 1 v and the pair keeps its headroom at
* the window's top. a pfet_01v8 load at l = 1 would need 1.15 v of vsg at -40 c.
xloaddiode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=1 nf=4 ad=10.44 as=15.66 pd=73.16 ps=109.74 $ gm/id 6, l 1 against flicker
xloadout gate mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=1 nf=4 ad=10.44 as=15.66 pd=73.16 ps=109.74

* pass device
xpass vddr gate vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.2 nf=10 m=16 mult=16 ad=29 as=34.8 pd=202.9 ps=243.48 $ 3200 um, so the gate stays above 0.9 v at 1.8 ma at ff; l 0.2 for gm/gds 25

* compensation
* the dominant pole sits on the pass gate and is taken to vdd, not to vddr,
* so the gate follows supply ripple and the pass device's vsg stays still.
xcompensation gate zero sky130_fd_pr__cap_mim_m3_1 w=71 l=71 $ 10 pf, with the pass gate sets the crossover
xzero zero vss vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=0.15 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ 75 ohm triode zero for phase at light load

* off state
xgateoff gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the pass device off
xdrain vddr disable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks pass leakage, discharges the ring

* wiring
ctail tail vss 10f
cmirror mirror vss 10f
cgate gate vss 10f
.ends

* sense is a port of its own only so that the loop can be opened for measurement
.subckt comring_reg vctrl vddr nbias en vdd vss
xopen vctrl vddr vddr nbias en vdd vss comring_reg_open
.ends
