.subckt comring_filter vctrl preset presethi en vdd vss

* loop filter
xr vctrl c1 vss sky130_fd_pr__res_high_po_0p69 l=8.863 $ 4.7 kohm, the unit that the pump's replica copies
xc1unit0 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.6 $ 1.86 pf unit, 36 make c1
xc1unit1 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.6
xc1unit2 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.6
xc1unit3 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.6
xc1unit4 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.6
xc1unit5 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.6
xc1unit6 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.6
xc1unit7 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.6
xc1unit8 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.6
xc1unit9 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.6
xc1unit10 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.6
xc1unit11 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.6
xc1unit12 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.6
xc1unit13 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.6
xc1unit14 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.6
xc1unit15 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.6
xc1unit16 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.6
xc1unit17 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.6
xc1unit18 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.6
xc1unit19 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.6
xc1unit20 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.6
xc1unit21 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.6
xc1unit22 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.6
xc1unit23 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.6
xc1unit24 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.6
xc1unit25 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.6
xc1unit26 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.6
xc1unit27 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.6
xc1unit28 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.6
xc1unit29 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.6
xc1unit30 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.6
xc1unit31 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.6
xc1unit32 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.6
xc1unit33 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.6
xc1unit34 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.6
xc1unit35 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.6
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 0.67 pf, 1.2 pf on vctrl with the regulator input of 0.32 pf and the wiring
cwiring vctrl vss 160f $ estimated wiring until drawn

* slow ladder
* it runs whenever en is high and holds both taps at 0.69 vdd between presets, since the
* idle fast ladder joins vhi to vmid through 62 ohm. that voltage lies inside the window,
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
* it runs only during preset, because 67 pf must settle in 200 ns, and it is cut at both
* ends between presets. cut at the bottom alone, it would pull both taps to vdd.
xfasttop fasttop fastoff vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 $ 17 ohm
xfast0_0 fasttop fast1 vss sky130_fd_pr__res_high_po_5p73 l=0.5 $ pairs of 101 ohm, so that with the switches the taps stay at 0.69 and 0.75 vdd
xfast0_1 fasttop fast1 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xfast1_0 fast1 fast2 vss sky130_fd_pr__res_high_po_5p73 l=0.92 $ pairs of 125 ohm, 1.8 ma during preset
xfast1_1 fast1 fast2 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfast2_0 fast2 fast3 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfast2_1 fast2 fast3 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfast3_0 fast3 vhi vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfast3_1 fast3 vhi vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfast4_0 vhi vmid vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfast4_1 vhi vmid vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfast5_0 vmid fast6 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfast5_1 vmid fast6 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfast6_0 fast6 fast7 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfast6_1 fast6 fast7 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfast7_0 fast7 fast8 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfast7_1 fast7 fast8 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfast8_0 fast8 fast9 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfast8_1 fast8 fast9 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfast9_0 fast9 fast10 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfast9_1 fast9 fast10 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfast10_0 fast10 fast11 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfast10_1 fast10 fast11 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfast11_0 fast11 fast12 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfast11_1 fast11 fast12 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfast12_0 fast12 fast13 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfast12_1 fast12 fast13 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfast13_0 fast13 fast14 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfast13_1 fast13 fast14 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfast14_0 fast14 fast15 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfast14_1 fast14 fast15 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfast15_0 fast15 fastbottom vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfast15_1 fast15 fastbottom vss sky130_fd_pr__res_high_po_5p73 l=0.92
xfastpreset fastbottom preset fastfoot vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=4 ad=11.6 as=17.4 pd=82.32 ps=123.48 $ 19 ohm for the pair
xfastenable fastfoot en vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=4 ad=11.6 as=17.4 pd=82.32 ps=123.48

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
xc1mid_n c1 mid vmid vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ near threshold at a 0.69 vdd tap at ss and -40 c, hence lvt
xc1mid_p c1 midb vmid vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54 $ 6x the vctrl gate, so an empty c1 settles in 165 ns at ss and -40 c
xc1high_n c1 high vhi vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xc1high_p c1 highb vhi vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54
.ends
