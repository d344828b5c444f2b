.subckt comring_ring vddr band3 band2 band1 band0 p0 n0 p1 n1 p2 n2 p3 n3 vss

* stage 0 takes stage 3 crossed, so the differential loop inverts
* the latches are kept near 0.55 of the main inverters, because four stages
* make an even loop for common mode and weaker latches let 11 00 11 00 hold.
* xlatchdown_p0 is 0.05 um wider than its twin so that a start from an exactly
* symmetric state has a seed in simulation.

* band capacitors switch at their vss end. The band bits come at 1.8 V and are
* buffered on vddr, so that the switches' on-resistance, and with it the load,
* follows the regulated supply and not the ripple on vdd. Drawn areas run
* 1 : 2.4 : 5.0 : 10.6, super-binary so that the steps at the carries (codes 3
* to 4 and 7 to 8) stay near the others, and the largest step at vmid is about
* 16% over a range of 3.4 to 4.0.
* The three larger capacitors are square and the wide pfets are folded around
* a shared drain, which keeps the fixed load of the fastest band small.

* a switched-off capacitor holds its bottom plate to its own ring node through a
* pfet gated by the band bit, so the plate swings between vss and vddr with the
* node. Left floating, the plate swung below vss, where the switch's drain
* junction conducted on every cycle and pumped it back up over microseconds,
* and the frequency crept with it. The keeper is a pfet_01v8 at l 0.15 rather
* than an lvt device, which needs l 0.35 and so 2.5 times the gate capacitance.

* band bits on vddr
xbandup3 inverted3 band3 vddr vddr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the bits are static
xbanddown3 inverted3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgateup3 gate3 inverted3 vddr vddr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives sixteen gates
xgatedown3 gate3 inverted3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbandup2 inverted2 band2 vddr vddr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbanddown2 inverted2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgateup2 gate2 inverted2 vddr vddr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgatedown2 gate2 inverted2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbandup1 inverted1 band1 vddr vddr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbanddown1 inverted1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgateup1 gate1 inverted1 vddr vddr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgatedown1 gate1 inverted1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbandup0 inverted0 band0 vddr vddr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbanddown0 inverted0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgateup0 gate0 inverted0 vddr vddr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgatedown0 gate0 inverted0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* stage 0
xmainup_p0 p0 n3 vddr vddr sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=2 ad=1.885 as=3.77 pd=13.58 ps=27.16 $ l 0.15, 4x the drive of l 0.3 at vmid
xmaindown_p0 p0 n3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ equal to the pull-up at vmid
xlatchup_p0 p0 n0 vddr vddr sky130_fd_pr__pfet_01v8 w=6.8 l=0.15 nf=2 ad=0.986 as=1.972 pd=7.38 ps=14.76 $ 0.55 of the main pull-down
xlatchdown_p0 p0 n0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 $ 0.55 of the main pull-up, plus the seed
xmainup_n0 n0 p3 vddr vddr sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=2 ad=1.885 as=3.77 pd=13.58 ps=27.16
xmaindown_n0 n0 p3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xlatchup_n0 n0 p0 vddr vddr sky130_fd_pr__pfet_01v8 w=6.8 l=0.15 nf=2 ad=0.986 as=1.972 pd=7.38 ps=14.76
xlatchdown_n0 n0 p0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xcap0_p0 p0 band0_p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.21
xswitch0_p0 band0_p0 gate0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ lvt at 1.5x width for the vddr gate drive
xkeeper0_p0 band0_p0 gate0 p0 vddr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, since its own capacitance loads the node and its resistance only sets the settling
xcap1_p0 p0 band1_p0 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xswitch1_p0 band1_p0 gate1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.69 l=0.15 ad=0.2001 as=0.2001 pd=1.96 ps=1.96 $ narrower than the area's share, since wider switches load the fastest band
xkeeper1_p0 band1_p0 gate1 p0 vddr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap2_p0 p0 band2_p0 sky130_fd_pr__cap_mim_m3_1 w=4.69 l=4.69
xswitch2_p0 band2_p0 gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.41 l=0.15 ad=0.4089 as=0.4089 pd=3.4 ps=3.4
xkeeper2_p0 band2_p0 gate2 p0 vddr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap3_p0 p0 band3_p0 sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83
xswitch3_p0 band3_p0 gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xkeeper3_p0 band3_p0 gate3 p0 vddr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap0_n0 n0 band0_n0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.21
xswitch0_n0 band0_n0 gate0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xkeeper0_n0 band0_n0 gate0 n0 vddr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap1_n0 n0 band1_n0 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xswitch1_n0 band1_n0 gate1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.69 l=0.15 ad=0.2001 as=0.2001 pd=1.96 ps=1.96
xkeeper1_n0 band1_n0 gate1 n0 vddr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap2_n0 n0 band2_n0 sky130_fd_pr__cap_mim_m3_1 w=4.69 l=4.69
xswitch2_n0 band2_n0 gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.41 l=0.15 ad=0.4089 as=0.4089 pd=3.4 ps=3.4
xkeeper2_n0 band2_n0 gate2 n0 vddr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap3_n0 n0 band3_n0 sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83
xswitch3_n0 band3_n0 gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xkeeper3_n0 band3_n0 gate3 n0 vddr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 1
xmainup_p1 p1 p0 vddr vddr sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=2 ad=1.885 as=3.77 pd=13.58 ps=27.16
xmaindown_p1 p1 p0 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xlatchup_p1 p1 n1 vddr vddr sky130_fd_pr__pfet_01v8 w=6.8 l=0.15 nf=2 ad=0.986 as=1.972 pd=7.38 ps=14.76
xlatchdown_p1 p1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmainup_n1 n1 n0 vddr vddr sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=2 ad=1.885 as=3.77 pd=13.58 ps=27.16
xmaindown_n1 n1 n0 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xlatchup_n1 n1 p1 vddr vddr sky130_fd_pr__pfet_01v8 w=6.8 l=0.15 nf=2 ad=0.986 as=1.972 pd=7.38 ps=14.76
xlatchdown_n1 n1 p1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xcap0_p1 p1 band0_p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.21
xswitch0_p1 band0_p1 gate0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xkeeper0_p1 band0_p1 gate0 p1 vddr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap1_p1 p1 band1_p1 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xswitch1_p1 band1_p1 gate1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.69 l=0.15 ad=0.2001 as=0.2001 pd=1.96 ps=1.96
xkeeper1_p1 band1_p1 gate1 p1 vddr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap2_p1 p1 band2_p1 sky130_fd_pr__cap_mim_m3_1 w=4.69 l=4.69
xswitch2_p1 band2_p1 gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.41 l=0.15 ad=0.4089 as=0.4089 pd=3.4 ps=3.4
xkeeper2_p1 band2_p1 gate2 p1 vddr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap3_p1 p1 band3_p1 sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83
xswitch3_p1 band3_p1 gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xkeeper3_p1 band3_p1 gate3 p1 vddr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap0_n1 n1 band0_n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.21
xswitch0_n1 band0_n1 gate0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xkeeper0_n1 band0_n1 gate0 n1 vddr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap1_n1 n1 band1_n1 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xswitch1_n1 band1_n1 gate1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.69 l=0.15 ad=0.2001 as=0.2001 pd=1.96 ps=1.96
xkeeper1_n1 band1_n1 gate1 n1 vddr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap2_n1 n1 band2_n1 sky130_fd_pr__cap_mim_m3_1 w=4.69 l=4.69
xswitch2_n1 band2_n1 gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.41 l=0.15 ad=0.4089 as=0.4089 pd=3.4 ps=3.4
xkeeper2_n1 band2_n1 gate2 n1 vddr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap3_n1 n1 band3_n1 sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83
xswitch3_n1 band3_n1 gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xkeeper3_n1 band3_n1 gate3 n1 vddr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 2
xmainup_p2 p2 p1 vddr vddr sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=2 ad=1.885 as=3.77 pd=13.58 ps=27.16
xmaindown_p2 p2 p1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xlatchup_p2 p2 n2 vddr vddr sky130_fd_pr__pfet_01v8 w=6.8 l=0.15 nf=2 ad=0.986 as=1.972 pd=7.38 ps=14.76
xlatchdown_p2 p2 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmainup_n2 n2 n1 vddr vddr sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=2 ad=1.885 as=3.77 pd=13.58 ps=27.16
xmaindown_n2 n2 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xlatchup_n2 n2 p2 vddr vddr sky130_fd_pr__pfet_01v8 w=6.8 l=0.15 nf=2 ad=0.986 as=1.972 pd=7.38 ps=14.76
xlatchdown_n2 n2 p2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xcap0_p2 p2 band0_p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.21
xswitch0_p2 band0_p2 gate0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xkeeper0_p2 band0_p2 gate0 p2 vddr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap1_p2 p2 band1_p2 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xswitch1_p2 band1_p2 gate1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.69 l=0.15 ad=0.2001 as=0.2001 pd=1.96 ps=1.96
xkeeper1_p2 band1_p2 gate1 p2 vddr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap2_p2 p2 band2_p2 sky130_fd_pr__cap_mim_m3_1 w=4.69 l=4.69
xswitch2_p2 band2_p2 gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.41 l=0.15 ad=0.4089 as=0.4089 pd=3.4 ps=3.4
xkeeper2_p2 band2_p2 gate2 p2 vddr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap3_p2 p2 band3_p2 sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83
xswitch3_p2 band3_p2 gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xkeeper3_p2 band3_p2 gate3 p2 vddr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap0_n2 n2 band0_n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.21
xswitch0_n2 band0_n2 gate0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xkeeper0_n2 band0_n2 gate0 n2 vddr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap1_n2 n2 band1_n2 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xswitch1_n2 band1_n2 gate1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.69 l=0.15 ad=0.2001 as=0.2001 pd=1.96 ps=1.96
xkeeper1_n2 band1_n2 gate1 n2 vddr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap2_n2 n2 band2_n2 sky130_fd_pr__cap_mim_m3_1 w=4.69 l=4.69
xswitch2_n2 band2_n2 gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.41 l=0.15 ad=0.4089 as=0.4089 pd=3.4 ps=3.4
xkeeper2_n2 band2_n2 gate2 n2 vddr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap3_n2 n2 band3_n2 sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83
xswitch3_n2 band3_n2 gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xkeeper3_n2 band3_n2 gate3 n2 vddr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 3
xmainup_p3 p3 p2 vddr vddr sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=2 ad=1.885 as=3.77 pd=13.58 ps=27.16
xmaindown_p3 p3 p2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xlatchup_p3 p3 n3 vddr vddr sky130_fd_pr__pfet_01v8 w=6.8 l=0.15 nf=2 ad=0.986 as=1.972 pd=7.38 ps=14.76
xlatchdown_p3 p3 n3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmainup_n3 n3 n2 vddr vddr sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=2 ad=1.885 as=3.77 pd=13.58 ps=27.16
xmaindown_n3 n3 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xlatchup_n3 n3 p3 vddr vddr sky130_fd_pr__pfet_01v8 w=6.8 l=0.15 nf=2 ad=0.986 as=1.972 pd=7.38 ps=14.76
xlatchdown_n3 n3 p3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xcap0_p3 p3 band0_p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.21
xswitch0_p3 band0_p3 gate0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xkeeper0_p3 band0_p3 gate0 p3 vddr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap1_p3 p3 band1_p3 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xswitch1_p3 band1_p3 gate1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.69 l=0.15 ad=0.2001 as=0.2001 pd=1.96 ps=1.96
xkeeper1_p3 band1_p3 gate1 p3 vddr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap2_p3 p3 band2_p3 sky130_fd_pr__cap_mim_m3_1 w=4.69 l=4.69
xswitch2_p3 band2_p3 gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.41 l=0.15 ad=0.4089 as=0.4089 pd=3.4 ps=3.4
xkeeper2_p3 band2_p3 gate2 p3 vddr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap3_p3 p3 band3_p3 sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83
xswitch3_p3 band3_p3 gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xkeeper3_p3 band3_p3 gate3 p3 vddr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap0_n3 n3 band0_n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.21
xswitch0_n3 band0_n3 gate0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xkeeper0_n3 band0_n3 gate0 n3 vddr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap1_n3 n3 band1_n3 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xswitch1_n3 band1_n3 gate1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.69 l=0.15 ad=0.2001 as=0.2001 pd=1.96 ps=1.96
xkeeper1_n3 band1_n3 gate1 n3 vddr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap2_n3 n3 band2_n3 sky130_fd_pr__cap_mim_m3_1 w=4.69 l=4.69
xswitch2_n3 band2_n3 gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.41 l=0.15 ad=0.4089 as=0.4089 pd=3.4 ps=3.4
xkeeper2_n3 band2_n3 gate2 n3 vddr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap3_n3 n3 band3_n3 sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83
xswitch3_n3 band3_n3 gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xkeeper3_n3 band3_n3 gate3 n3 vddr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wiring
cwire_p0 p0 vss 5f
cwire_n0 n0 vss 5f
cwire_p1 p1 vss 5f
cwire_n1 n1 vss 5f
cwire_p2 p2 vss 5f
cwire_n2 n2 vss 5f
cwire_p3 p3 vss 5f
cwire_n3 n3 vss 5f

* bottom plates: metal-3 plate and fringe from the kit's magic technology file,
* plus 0.65 ff of strap to the switch
cbottom0_p0 band0_p0 vss 1.11f
cbottom1_p0 band1_p0 vss 1.39f
cbottom2_p0 band2_p0 vss 1.77f
cbottom3_p0 band3_p0 vss 2.44f
cbottom0_n0 band0_n0 vss 1.11f
cbottom1_n0 band1_n0 vss 1.39f
cbottom2_n0 band2_n0 vss 1.77f
cbottom3_n0 band3_n0 vss 2.44f
cbottom0_p1 band0_p1 vss 1.11f
cbottom1_p1 band1_p1 vss 1.39f
cbottom2_p1 band2_p1 vss 1.77f
cbottom3_p1 band3_p1 vss 2.44f
cbottom0_n1 band0_n1 vss 1.11f
cbottom1_n1 band1_n1 vss 1.39f
cbottom2_n1 band2_n1 vss 1.77f
cbottom3_n1 band3_n1 vss 2.44f
cbottom0_p2 band0_p2 vss 1.11f
cbottom1_p2 band1_p2 vss 1.39f
cbottom2_p2 band2_p2 vss 1.77f
cbottom3_p2 band3_p2 vss 2.44f
cbottom0_n2 band0_n2 vss 1.11f
cbottom1_n2 band1_n2 vss 1.39f
cbottom2_n2 band2_n2 vss 1.77f
cbottom3_n2 band3_n2 vss 2.44f
cbottom0_p3 band0_p3 vss 1.11f
cbottom1_p3 band1_p3 vss 1.39f
cbottom2_p3 band2_p3 vss 1.77f
cbottom3_p3 band3_p3 vss 2.44f
cbottom0_n3 band0_n3 vss 1.11f
cbottom1_n3 band1_n3 vss 1.39f
cbottom2_n3 band2_n3 vss 1.77f
cbottom3_n3 band3_n3 vss 2.44f
.ends
