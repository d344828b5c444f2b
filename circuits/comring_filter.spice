.subckt comring_filter vctrl preset presethi en vdd vss

* loop filter
xr vctrl c1 vss sky130_fd_pr__res_high_po_0p69 l=14.785 $ 7.5 kohm
xc1u0 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12 $ 1.83 pf unit, 23 make c1
xc1u1 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc1u2 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc1u3 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc1u4 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc1u5 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc1u6 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc1u7 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc1u8 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc1u9 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc1u10 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc1u11 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc1u12 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc1u13 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc1u14 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc1u15 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc1u16 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc1u17 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc1u18 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc1u19 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc1u20 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc1u21 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc1u22 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17 $ 0.6 pf

* preset taps
* The slow ladder holds the taps inside the window between presets, so the off switches
* keep a negative gate drive. The fast ladder only runs during preset, because 42 pF must
* settle in 200 ns.
xslow0 vdd slow1 vss sky130_fd_pr__res_high_po_0p35 l=19.1 $ 20 kohm unit, 5 ua ladder
xslow1 slow1 slow2 vss sky130_fd_pr__res_high_po_0p35 l=19.1
xslow2 slow2 slow3 vss sky130_fd_pr__res_high_po_0p35 l=19.1
xslow3 slow3 vhi vss sky130_fd_pr__res_high_po_0p35 l=19.1
xslow4 vhi vmid vss sky130_fd_pr__res_high_po_0p35 l=19.1
xslow5 vmid slow6 vss sky130_fd_pr__res_high_po_0p35 l=19.1
xslow6 slow6 slow7 vss sky130_fd_pr__res_high_po_0p35 l=19.1
xslow7 slow7 slow8 vss sky130_fd_pr__res_high_po_0p35 l=19.1
xslow8 slow8 slow9 vss sky130_fd_pr__res_high_po_0p35 l=19.1
xslow9 slow9 slow10 vss sky130_fd_pr__res_high_po_0p35 l=19.1
xslow10 slow10 slow11 vss sky130_fd_pr__res_high_po_0p35 l=19.1
xslow11 slow11 slow12 vss sky130_fd_pr__res_high_po_0p35 l=19.1
xslow12 slow12 slow13 vss sky130_fd_pr__res_high_po_0p35 l=19.1
xslow13 slow13 slow14 vss sky130_fd_pr__res_high_po_0p35 l=19.1
xslow14 slow14 slow15 vss sky130_fd_pr__res_high_po_0p35 l=19.1
xslow15 slow15 slowbot vss sky130_fd_pr__res_high_po_0p35 l=19.1
xslowsw slowbot en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 ua enable
xfast0 vdd fast1 vss sky130_fd_pr__res_high_po_5p73 l=0.92 $ 125 ohm unit, 0.9 ma during preset
xfast1 fast1 fast2 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfast2 fast2 fast3 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfast3 fast3 vhi vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfast4 vhi vmid vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfast5 vmid fast6 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfast6 fast6 fast7 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfast7 fast7 fast8 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfast8 fast8 fast9 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfast9 fast9 fast10 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfast10 fast10 fast11 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfast11 fast11 fast12 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfast12 fast12 fast13 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfast13 fast13 fast14 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfast14 fast14 fast15 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfast15 fast15 fastbot vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfastsw1 fastbot preset fastmid vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 15 ohm at 0.9 ma
xfastsw2 fastmid en vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* tap select
xhibp presethib presethi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xhibn presethib presethi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselhinp1 selhib preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselhinp2 selhib presethi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselhinn1 selhib preset selhix vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair
xselhinn2 selhix presethi vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselhiip selhi selhib vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xselhiin selhi selhib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselmidnp1 selmidb preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselmidnp2 selmidb presethib vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselmidnn1 selmidb preset selmidx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair
xselmidnn2 selmidx presethib vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselmidip selmid selmidb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xselmidin selmid selmidb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cpresethib presethib vss 10f
cselhib selhib vss 10f
cselhi selhi vss 10f
cselmidb selmidb vss 10f
cselmid selmid vss 10f
cselhix selhix vss 10f
cselmidx selmidx vss 10f

* preset switches
xvmidn vctrl selmid vmid vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ transmission gate, 250 ohm with the pfet
xvmidp vctrl selmidb vmid vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ transmission gate, 250 ohm with the nfet
xvhin vctrl selhi vhi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ transmission gate, 250 ohm with the pfet
xvhip vctrl selhib vhi vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ transmission gate, 250 ohm with the nfet
xc1midn c1 selmid vmid vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ transmission gate, 250 ohm with the pfet
xc1midp c1 selmidb vmid vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ transmission gate, 250 ohm with the nfet
xc1hin c1 selhi vhi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ transmission gate, 250 ohm with the pfet
xc1hip c1 selhib vhi vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ transmission gate, 250 ohm with the nfet
.ends
