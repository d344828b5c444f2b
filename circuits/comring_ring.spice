.subckt comring_ring vddr band3 band2 band1 band0 p0 n0 p1 n1 p2 n2 p3 n3 vss

* stage 0 takes stage 3 crossed, so the differential loop inverts
* the latches are kept near 0.55 of the main inverters, because four stages
* make an even loop for common mode and weaker latches let 11 00 11 00 hold.
* xlatchdown_p0 is 0.05 um wider than its twin so that a start from an exactly
* symmetric state has a seed in simulation.

* band capacitors are weighted 1 : 2.15 : 4.6 : 10 rather than binary, to keep the
* largest step between adjacent codes under 20% over a 4.4x range, and their switches
* sit at the vss end so that the gate drive is the full vdd at every vddr

* stage 0
xmainup_p0 p0 n3 vddr vddr sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ l 0.15, 4x the drive of l 0.3 at vmid
xmaindown_p0 p0 n3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ equal to the pull-up at vmid
xlatchup_p0 p0 n0 vddr vddr sky130_fd_pr__pfet_01v8 w=6.8 l=0.15 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ 0.55 of the main pull-down
xlatchdown_p0 p0 n0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 $ 0.55 of the main pull-up, plus the seed
xmainup_n0 n0 p3 vddr vddr sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xmaindown_n0 n0 p3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xlatchup_n0 n0 p0 vddr vddr sky130_fd_pr__pfet_01v8 w=6.8 l=0.15 ad=1.972 as=1.972 pd=14.18 ps=14.18
xlatchdown_n0 n0 p0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 0.55 of the main pull-up
xcap0_p0 p0 band0_p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.45
xswitch0_p0 band0_p0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ron c near 12 ps
xcap1_p0 p0 band1_p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=5.27
xswitch1_p0 band1_p0 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ ron c near 12 ps
xcap2_p0 p0 band2_p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=11.27
xswitch2_p0 band2_p0 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.93 l=0.15 ad=0.5597 as=0.5597 pd=4.44 ps=4.44 $ ron c near 12 ps
xcap3_p0 p0 band3_p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=24.5
xswitch3_p0 band3_p0 band3 vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ ron c near 12 ps
xcap0_n0 n0 band0_n0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.45
xswitch0_n0 band0_n0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap1_n0 n0 band1_n0 sky130_fd_pr__cap_mim_m3_1 w=2 l=5.27
xswitch1_n0 band1_n0 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
xcap2_n0 n0 band2_n0 sky130_fd_pr__cap_mim_m3_1 w=2 l=11.27
xswitch2_n0 band2_n0 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.93 l=0.15 ad=0.5597 as=0.5597 pd=4.44 ps=4.44
xcap3_n0 n0 band3_n0 sky130_fd_pr__cap_mim_m3_1 w=2 l=24.5
xswitch3_n0 band3_n0 band3 vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98

* stage 1
xmainup_p1 p1 p0 vddr vddr sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xmaindown_p1 p1 p0 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xlatchup_p1 p1 n1 vddr vddr sky130_fd_pr__pfet_01v8 w=6.8 l=0.15 ad=1.972 as=1.972 pd=14.18 ps=14.18
xlatchdown_p1 p1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmainup_n1 n1 n0 vddr vddr sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xmaindown_n1 n1 n0 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xlatchup_n1 n1 p1 vddr vddr sky130_fd_pr__pfet_01v8 w=6.8 l=0.15 ad=1.972 as=1.972 pd=14.18 ps=14.18
xlatchdown_n1 n1 p1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xcap0_p1 p1 band0_p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.45
xswitch0_p1 band0_p1 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap1_p1 p1 band1_p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=5.27
xswitch1_p1 band1_p1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
xcap2_p1 p1 band2_p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=11.27
xswitch2_p1 band2_p1 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.93 l=0.15 ad=0.5597 as=0.5597 pd=4.44 ps=4.44
xcap3_p1 p1 band3_p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=24.5
xswitch3_p1 band3_p1 band3 vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xcap0_n1 n1 band0_n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.45
xswitch0_n1 band0_n1 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap1_n1 n1 band1_n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=5.27
xswitch1_n1 band1_n1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
xcap2_n1 n1 band2_n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=11.27
xswitch2_n1 band2_n1 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.93 l=0.15 ad=0.5597 as=0.5597 pd=4.44 ps=4.44
xcap3_n1 n1 band3_n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=24.5
xswitch3_n1 band3_n1 band3 vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98

* stage 2
xmainup_p2 p2 p1 vddr vddr sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xmaindown_p2 p2 p1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xlatchup_p2 p2 n2 vddr vddr sky130_fd_pr__pfet_01v8 w=6.8 l=0.15 ad=1.972 as=1.972 pd=14.18 ps=14.18
xlatchdown_p2 p2 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmainup_n2 n2 n1 vddr vddr sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xmaindown_n2 n2 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xlatchup_n2 n2 p2 vddr vddr sky130_fd_pr__pfet_01v8 w=6.8 l=0.15 ad=1.972 as=1.972 pd=14.18 ps=14.18
xlatchdown_n2 n2 p2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xcap0_p2 p2 band0_p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.45
xswitch0_p2 band0_p2 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap1_p2 p2 band1_p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=5.27
xswitch1_p2 band1_p2 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
xcap2_p2 p2 band2_p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=11.27
xswitch2_p2 band2_p2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.93 l=0.15 ad=0.5597 as=0.5597 pd=4.44 ps=4.44
xcap3_p2 p2 band3_p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=24.5
xswitch3_p2 band3_p2 band3 vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xcap0_n2 n2 band0_n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.45
xswitch0_n2 band0_n2 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap1_n2 n2 band1_n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=5.27
xswitch1_n2 band1_n2 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
xcap2_n2 n2 band2_n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=11.27
xswitch2_n2 band2_n2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.93 l=0.15 ad=0.5597 as=0.5597 pd=4.44 ps=4.44
xcap3_n2 n2 band3_n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=24.5
xswitch3_n2 band3_n2 band3 vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98

* stage 3
xmainup_p3 p3 p2 vddr vddr sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xmaindown_p3 p3 p2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xlatchup_p3 p3 n3 vddr vddr sky130_fd_pr__pfet_01v8 w=6.8 l=0.15 ad=1.972 as=1.972 pd=14.18 ps=14.18
xlatchdown_p3 p3 n3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmainup_n3 n3 n2 vddr vddr sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xmaindown_n3 n3 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xlatchup_n3 n3 p3 vddr vddr sky130_fd_pr__pfet_01v8 w=6.8 l=0.15 ad=1.972 as=1.972 pd=14.18 ps=14.18
xlatchdown_n3 n3 p3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xcap0_p3 p3 band0_p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.45
xswitch0_p3 band0_p3 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap1_p3 p3 band1_p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=5.27
xswitch1_p3 band1_p3 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
xcap2_p3 p3 band2_p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=11.27
xswitch2_p3 band2_p3 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.93 l=0.15 ad=0.5597 as=0.5597 pd=4.44 ps=4.44
xcap3_p3 p3 band3_p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=24.5
xswitch3_p3 band3_p3 band3 vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xcap0_n3 n3 band0_n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.45
xswitch0_n3 band0_n3 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap1_n3 n3 band1_n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=5.27
xswitch1_n3 band1_n3 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
xcap2_n3 n3 band2_n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=11.27
xswitch2_n3 band2_n3 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.93 l=0.15 ad=0.5597 as=0.5597 pd=4.44 ps=4.44
xcap3_n3 n3 band3_n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=24.5
xswitch3_n3 band3_n3 band3 vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98

* wiring
cwire_p0 p0 vss 5f
cwire_n0 n0 vss 5f
cwire_p1 p1 vss 5f
cwire_n1 n1 vss 5f
cwire_p2 p2 vss 5f
cwire_n2 n2 vss 5f
cwire_p3 p3 vss 5f
cwire_n3 n3 vss 5f
.ends
