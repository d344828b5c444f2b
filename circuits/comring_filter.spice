.subckt comring_filter vctrl preset presethi en vdd vss

* loop filter
xr vctrl c1 vss sky130_fd_pr__res_high_po_0p69 l=14.785 $ 7.5 kohm
xc1unit0 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12 $ 1.83 pf unit, 23 make c1
xc1unit1 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc1unit2 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc1unit3 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc1unit4 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc1unit5 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc1unit6 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc1unit7 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc1unit8 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc1unit9 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc1unit10 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc1unit11 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc1unit12 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc1unit13 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc1unit14 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc1unit15 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc1unit16 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc1unit17 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc1unit18 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc1unit19 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc1unit20 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc1unit21 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc1unit22 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.12
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2 $ 0.36 pf, 0.76 pf with the regulator input of 0.32 pf and wiring

* slow ladder
* it runs whenever en is high and holds both taps at 0.69 vdd between presets, since the
* idle fast ladder joins vhi to vmid through 125 ohm. that voltage lies inside the window,
* so every off preset switch keeps a negative gate drive.
xslow0 vdd slow1 vss sky130_fd_pr__res_high_po_0p35 l=19.1 $ 20 kohm unit, 5 ua ladder
xslow1 slow1 slow2 vss sky130_fd_pr__res_high_po_0p35 l=19.1
xslow2 slow2 slow3 vss sky130_fd_pr__res_high_po_0p35 l=19.1
xslow3 slow3 slow4 vss sky130_fd_pr__res_high_po_0p35 l=19.1
xslow4 slow4 vmid vss sky130_fd_pr__res_high_po_0p35 l=19.1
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
xslow15 slow15 slowbottom vss sky130_fd_pr__res_high_po_0p35 l=19.1
xslowenable slowbottom en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fast ladder
* it runs only during preset, because 42 pf must settle in 200 ns, and it is cut at both
* ends between presets. cut at the bottom alone, it would pull both taps to vdd.
xfasttop fasttop fastoff vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ 33 ohm
xfast0 fasttop fast1 vss sky130_fd_pr__res_high_po_5p73 l=0.5 $ 101 ohm, so that with the switches the taps stay at 0.69 and 0.75 vdd
xfast1 fast1 fast2 vss sky130_fd_pr__res_high_po_5p73 l=0.92 $ 125 ohm unit, 0.9 ma during preset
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
xfast15 fast15 fastbottom vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfastpreset fastbottom preset fastfoot vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 38 ohm for the pair
xfastenable fastfoot en vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* fast ladder enable
xfastoffup0 fastoff preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xfastoffup1 fastoff en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfastoffdown0 fastoff preset fastoffstack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair
xfastoffdown1 fastoffstack en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cfastoff fastoff vss 10f
cfastoffstack fastoffstack vss 10f

* tap select
xpresetmidup presetmid presethi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpresetmiddown presetmid presethi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhighnandup0 highb preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhighnandup1 highb presethi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhighnanddown0 highb preset highstack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhighnanddown1 highstack presethi vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhighup high highb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhighdown high highb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmidnandup0 midb preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmidnandup1 midb presetmid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmidnanddown0 midb preset midstack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmidnanddown1 midstack presetmid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmidup mid midb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmiddown mid midb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cpresetmid presetmid vss 10f
chighb highb vss 10f
chigh high vss 10f
chighstack highstack vss 10f
cmidb midb vss 10f
cmid mid vss 10f
cmidstack midstack vss 10f

* preset switches
* every switch is fingered with its drains on vctrl or c1, which keeps the junction
* sidewall leakage into the filter under 0.3 na at 125 c.
xvctrlmid_n vctrl mid vmid vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ transmission gates of 250 ohm
xvctrlmid_p vctrl midb vmid vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xvctrlhigh_n vctrl high vhi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvctrlhigh_p vctrl highb vhi vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xc1mid_n c1 mid vmid vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ near threshold at a 0.69 vdd tap at ss and -40 c, hence lvt
xc1mid_p c1 midb vmid vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ 4x the vctrl gate, so an empty c1 settles in 180 ns at ss and -40 c
xc1high_n c1 high vhi vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xc1high_p c1 highb vhi vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
.ends
