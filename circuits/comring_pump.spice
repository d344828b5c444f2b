.subckt comring_pump ibias nbias up upb dn dnb trim4 trim3 trim2 trim1 trim0 en out vdd vss

* enable and trim inverters
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt0p trim0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt0n trim0b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt1p trim1b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt1n trim1b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt2p trim2b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt2n trim2b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt3p trim3b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt3n trim3b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt4p trim4b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt4n trim4b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cenb enb vss 10f
ctrim0b trim0b vss 10f
ctrim1b trim1b vss 10f
ctrim2b trim2b vss 10f
ctrim3b trim3b vss 10f
ctrim4b trim4b vss 10f

* bias input
xbsw ibias en nbias vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drops under 10 mv at 10 ua
xbdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference diode for every nbias mirror
xboff nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds nbias low when off
xpbn pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 ua copy
xpbd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 ua, long for matching
xpbiasoff pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds pbias high when off

* cascode gate bias
xcnsrc vbnc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 ua
xcnd vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long diode puts vbnc near 1.1 v
xcpsnk vbpc nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 ua
xcpd vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ puts vbpc near 0.8 v

* unit current from vdd over a replica of the filter resistor
xdsw dtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ divider enable
xdu0 dtop d1 vss sky130_fd_pr__res_high_po_0p35 l=50 $ 50 kohm unit, vref is vdd over ten
xdu1 d1 d2 vss sky130_fd_pr__res_high_po_0p35 l=50
xdu2 d2 d3 vss sky130_fd_pr__res_high_po_0p35 l=50
xdu3 d3 d4 vss sky130_fd_pr__res_high_po_0p35 l=50
xdu4 d4 d5 vss sky130_fd_pr__res_high_po_0p35 l=50
xdu5 d5 d6 vss sky130_fd_pr__res_high_po_0p35 l=50
xdu6 d6 d7 vss sky130_fd_pr__res_high_po_0p35 l=50
xdu7 d7 d8 vss sky130_fd_pr__res_high_po_0p35 l=50
xdu8 d8 vref vss sky130_fd_pr__res_high_po_0p35 l=50
xdl vref vss vss sky130_fd_pr__res_high_po_0p35 l=50 $ 50 kohm unit
xotail otail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 ua tail
xoinp oload vref otail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ large area for offset
xoinm gvi vx otail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoloadd oload oload vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
xoload gvi oload vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xocomp gvi vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf, follower loop compensation
xooff gvi enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the follower off
xvi pu gvi vx vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower, gm/id 25 at 1 ua
xrep0 vx r1 vss sky130_fd_pr__res_high_po_0p69 l=14.785 $ copy of the filter resistor, 23 in series
xrep1 r1 r2 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xrep2 r2 r3 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xrep3 r3 r4 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xrep4 r4 r5 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xrep5 r5 r6 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xrep6 r6 r7 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xrep7 r7 r8 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xrep8 r8 r9 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xrep9 r9 r10 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xrep10 r10 r11 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xrep11 r11 r12 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xrep12 r12 r13 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xrep13 r13 r14 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xrep14 r14 r15 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xrep15 r15 r16 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xrep16 r16 r17 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xrep17 r17 r18 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xrep18 r18 r19 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xrep19 r19 r20 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xrep20 r20 r21 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xrep21 r21 r22 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xrep22 r22 vss vss sky130_fd_pr__res_high_po_0p69 l=14.785
xpu pu pu vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ two half units

* trim legs of half a unit each
xleg8 l8 pu vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 $ fixed eight half units
xsw8 ntail enb l8 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the trim switches
xleg0 l0 pu vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ binary weight
xsw0 ntail trim0b l0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch drop under 20 mv
xleg1 l1 pu vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ binary weight
xsw1 ntail trim1b l1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch drop under 20 mv
xleg2 l2 pu vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 $ binary weight
xsw2 ntail trim2b l2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch drop under 20 mv
xleg3 l3 pu vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 $ binary weight
xsw3 ntail trim3b l3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch drop under 20 mv
xleg4 l4 pu vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 $ binary weight
xsw4 ntail trim4b l4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch drop under 20 mv
xntd ntail ntail vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ 4 to 19.5 ua
xptn ptail ntail vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ copy for the pmos tails
xptd ptail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 $ 4 to 19.5 ua
xptoff ptail en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds ptail high when off

* steering pairs
xta csa ntail vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ tail, copy of ntail
xsa1 ga up csa vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast switch
xsa2 dumpa upb csa vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump side
xdumpa dumpa dumpa vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ dummy of the up diode
xtb csb ntail vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ tail, copy of ntail
xsb1 pb dn csb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast switch
xsb2 dumpb dnb csb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump side
xdumpb dumpb dumpb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ dummy of the down input
xtc csc ptail vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 $ tail, copy of ptail
xsc1 gc dnb csc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast switch
xsc2 vss dn csc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dump side
xtd csd ptail vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 $ tail, copy of ptail
xsd1 nd upb csd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast switch
xsd2 vss up csd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dump side

* standing currents
* Every mirror idles near 2.2 uA so that its pole stays above 40 MHz. Both standing sinks
* and sources copy one reference branch, so their corner drift cancels at out.
xsref0 pstand nbias sref1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stack of four, 2.2 ua
xsref1 sref1 nbias sref2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsref2 sref2 nbias sref3 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsref3 sref3 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsd pstand pstand vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ standing reference, long for matching
xpcopy nstand pstand vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as psd
xnsd nstand nstand vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ standing reference, long for matching
xisb pb nstand vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as nsd
xisd nd pstand vdd vdd sky130_fd_pr__pfet_01v8 w=4.06 l=4 ad=1.1774 as=1.1774 pd=8.7 ps=8.7 $ trimmed against the output cascode
xpsoff pstand en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ releases the standing reference
xnsoff nstand enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output mirrors, each input cascoded like its output
xpa pam ga vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 39 ua with 0.2 v across at the window top
xpac ga vbpc pam vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ cascode
xpoa poam ga vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same as pa
xpoac out vbpc poam vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ cascode
xnc ncm gc vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 39 ua, small for speed
xncc gc vbnc ncm vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode
xnoc nocm gc vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as nc
xnocc out vbnc nocm vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode

* first mirrors of the twice-mirrored halves
xpb pbm pb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ down input
xpbc pb vbpc pbm vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode
xpb2 pb2m pb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ into the down diode
xpb2c gc vbpc pb2m vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode
xnd ndm nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ up input
xndc nd vbnc ndm vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
xnd2 nd2m nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ out of the up diode
xnd2c ga vbnc nd2m vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode

* mirror gates off
xgaoff ga en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off in use
xpboff pb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgcoff gc enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xndoff nd enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
