.subckt comring_pump ibias nbias up upb dn dnb trim4 trim3 trim2 trim1 trim0 offset6 offset5 offset4
+ offset3 offset2 offset1 offset0 en out vdd vss

* enable, trim and sign complements
xdisable_p disable en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xdisable_n disable en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrimbar0_p trimbar0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrimbar0_n trimbar0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrimbar1_p trimbar1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrimbar1_n trimbar1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrimbar2_p trimbar2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrimbar2_n trimbar2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrimbar3_p trimbar3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrimbar3_n trimbar3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrimbar4_p trimbar4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrimbar4_n trimbar4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsink_p sink offset6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsink_n sink offset6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffsetbar0_p offsetbar0 offset0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoffsetbar0_n offsetbar0 offset0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffsetbar1_p offsetbar1 offset1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoffsetbar1_n offsetbar1 offset1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffsetbar2_p offsetbar2 offset2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoffsetbar2_n offsetbar2 offset2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffsetbar3_p offsetbar3 offset3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoffsetbar3_n offsetbar3 offset3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffsetbar4_p offsetbar4 offset4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoffsetbar4_n offsetbar4 offset4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffsetbar5_p offsetbar5 offset5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoffsetbar5_n offsetbar5 offset5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias input
xbiasswitch ibias en nbias vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drops under 10 mv at 10 ua
xbiasdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.68 as=0.34 pd=4.68 ps=2.34 m=2 mult=2 $ reference diode for every nbias mirror
xbiasoff nbias disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds nbias low when off
xpbiascopy pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.34 as=0.34 pd=2.34 ps=2.34 m=2 mult=2 $ 10 ua copy
xpbiasdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.34 as=0.425 pd=2.34 ps=2.925 m=4 mult=4
xpbiasoff pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds pbias high when off

* unit current from vdd over a replica of the filter resistor
xdividerswitch dividertop disable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ divider enable
xdivider0 dividertop divider1 vss sky130_fd_pr__res_high_po_0p35 l=50 $ 50 kohm unit, reference is vdd over 16, so the unit is vdd/(368 r)
xdivider1 divider1 divider2 vss sky130_fd_pr__res_high_po_0p35 l=50
xdivider2 divider2 divider3 vss sky130_fd_pr__res_high_po_0p35 l=50
xdivider3 divider3 divider4 vss sky130_fd_pr__res_high_po_0p35 l=50
xdivider4 divider4 divider5 vss sky130_fd_pr__res_high_po_0p35 l=50
xdivider5 divider5 divider6 vss sky130_fd_pr__res_high_po_0p35 l=50
xdivider6 divider6 divider7 vss sky130_fd_pr__res_high_po_0p35 l=50
xdivider7 divider7 divider8 vss sky130_fd_pr__res_high_po_0p35 l=50
xdivider8 divider8 divider9 vss sky130_fd_pr__res_high_po_0p35 l=50
xdivider9 divider9 divider10 vss sky130_fd_pr__res_high_po_0p35 l=50
xdivider10 divider10 divider11 vss sky130_fd_pr__res_high_po_0p35 l=50
xdivider11 divider11 divider12 vss sky130_fd_pr__res_high_po_0p35 l=50
xdivider12 divider12 divider13 vss sky130_fd_pr__res_high_po_0p35 l=50
xdivider13 divider13 divider14 vss sky130_fd_pr__res_high_po_0p35 l=50
xdivider14 divider14 reference vss sky130_fd_pr__res_high_po_0p35 l=50
xdivider15 reference vss vss sky130_fd_pr__res_high_po_0p35 l=50
xamptail amptail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 ua tail
xampplus ampload reference amptail vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.36 as=0.68 pd=8.68 ps=4.34 m=2 mult=2 $ 32 um2 each, so offset stays near 1% of the 0.11 v reference
xampminus followgate replicatop amptail vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=0.68 as=0.68 pd=4.34 ps=4.34 m=2 mult=2
xampmirror ampload ampload vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long load, its mismatch referred to the input under 1 mv
xampload followgate ampload vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xampcompensation followgate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf, follower loop compensation
xampoff followgate disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the follower off
xfollower unit followgate replicatop vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreplica0 replicatop replica1 vss sky130_fd_pr__res_high_po_0p69 l=8.863 $ copy of the 4.7 kohm filter resistor, 23 in series
xreplica1 replica1 replica2 vss sky130_fd_pr__res_high_po_0p69 l=8.863
xreplica2 replica2 replica3 vss sky130_fd_pr__res_high_po_0p69 l=8.863
xreplica3 replica3 replica4 vss sky130_fd_pr__res_high_po_0p69 l=8.863
xreplica4 replica4 replica5 vss sky130_fd_pr__res_high_po_0p69 l=8.863
xreplica5 replica5 replica6 vss sky130_fd_pr__res_high_po_0p69 l=8.863
xreplica6 replica6 replica7 vss sky130_fd_pr__res_high_po_0p69 l=8.863
xreplica7 replica7 replica8 vss sky130_fd_pr__res_high_po_0p69 l=8.863
xreplica8 replica8 replica9 vss sky130_fd_pr__res_high_po_0p69 l=8.863
xreplica9 replica9 replica10 vss sky130_fd_pr__res_high_po_0p69 l=8.863
xreplica10 replica10 replica11 vss sky130_fd_pr__res_high_po_0p69 l=8.863
xreplica11 replica11 replica12 vss sky130_fd_pr__res_high_po_0p69 l=8.863
xreplica12 replica12 replica13 vss sky130_fd_pr__res_high_po_0p69 l=8.863
xreplica13 replica13 replica14 vss sky130_fd_pr__res_high_po_0p69 l=8.863
xreplica14 replica14 replica15 vss sky130_fd_pr__res_high_po_0p69 l=8.863
xreplica15 replica15 replica16 vss sky130_fd_pr__res_high_po_0p69 l=8.863
xreplica16 replica16 replica17 vss sky130_fd_pr__res_high_po_0p69 l=8.863
xreplica17 replica17 replica18 vss sky130_fd_pr__res_high_po_0p69 l=8.863
xreplica18 replica18 replica19 vss sky130_fd_pr__res_high_po_0p69 l=8.863
xreplica19 replica19 replica20 vss sky130_fd_pr__res_high_po_0p69 l=8.863
xreplica20 replica20 replica21 vss sky130_fd_pr__res_high_po_0p69 l=8.863
xreplica21 replica21 replica22 vss sky130_fd_pr__res_high_po_0p69 l=8.863
xreplica22 replica22 vss vss sky130_fd_pr__res_high_po_0p69 l=8.863
xunit unit unit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ two half units

* trim legs of half a unit each
xlegbase legbase unit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8 $ eight fixed half units
xlegbaseswitch nmostail disable legbase vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the trim switches
xleg0 leg0 unit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ binary weights; mult gives each copy its own mismatch
xlegswitch0 nmostail trimbar0 leg0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drop under 20 mv
xleg1 leg1 unit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xlegswitch1 nmostail trimbar1 leg1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg2 leg2 unit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xlegswitch2 nmostail trimbar2 leg2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg3 leg3 unit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
xlegswitch3 nmostail trimbar3 leg3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg4 leg4 unit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16
xlegswitch4 nmostail trimbar4 leg4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnmostail nmostail nmostail vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 $ 4.2 to 20.3 ua at tt, doubled by the tails
xpmostail_copy pmostail nmostail vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 $ copy for the pmos tails
xpmostail pmostail pmostail vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.68 as=1.02 pd=4.34 ps=6.51 m=4 mult=4
xpmostail_off pmostail en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds pmostail high when off

* cascode gate bias
* The pmos cascode gate sits one replica vsg below a drop of four units through 15 copies
* of the filter resistor, which is 0.163 vdd at every resistor corner.
xdropleg dropfeed unit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8 $ four units
xdropdiode dropfeed dropfeed vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.145 as=0.145 pd=1.29 ps=1.29 m=4 mult=4
xpcascode_sink pcascode dropfeed vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.145 as=0.145 pd=1.29 ps=1.29 m=4 mult=4
xdrop0 vdd drop1 vss sky130_fd_pr__res_high_po_0p69 l=8.863
xdrop1 drop1 drop2 vss sky130_fd_pr__res_high_po_0p69 l=8.863
xdrop2 drop2 drop3 vss sky130_fd_pr__res_high_po_0p69 l=8.863
xdrop3 drop3 drop4 vss sky130_fd_pr__res_high_po_0p69 l=8.863
xdrop4 drop4 drop5 vss sky130_fd_pr__res_high_po_0p69 l=8.863
xdrop5 drop5 drop6 vss sky130_fd_pr__res_high_po_0p69 l=8.863
xdrop6 drop6 drop7 vss sky130_fd_pr__res_high_po_0p69 l=8.863
xdrop7 drop7 drop8 vss sky130_fd_pr__res_high_po_0p69 l=8.863
xdrop8 drop8 drop9 vss sky130_fd_pr__res_high_po_0p69 l=8.863
xdrop9 drop9 drop10 vss sky130_fd_pr__res_high_po_0p69 l=8.863
xdrop10 drop10 drop11 vss sky130_fd_pr__res_high_po_0p69 l=8.863
xdrop11 drop11 drop12 vss sky130_fd_pr__res_high_po_0p69 l=8.863
xdrop12 drop12 drop13 vss sky130_fd_pr__res_high_po_0p69 l=8.863
xdrop13 drop13 drop14 vss sky130_fd_pr__res_high_po_0p69 l=8.863
xdrop14 drop14 pcascode_drop vss sky130_fd_pr__res_high_po_0p69 l=8.863
xpcascode_hold pcascode vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pf, holds the gate line against pulse kicks
xpcascode_replica pcascode pcascode pcascode_drop vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=4.35 as=8.7 pd=30.29 ps=60.58 m=2 mult=2 $ at the standing-current density of the output cascodes
xncascode_feed ncascode pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=0.58 pd=8.58 ps=4.29 m=2 mult=2 $ 2.5 ua
xncascode_replica ncascode ncascode ncascode_drop vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=0.87 pd=4.29 ps=6.435 m=2 mult=2 $ replica of the nmos cascodes
xncascode_drop ncascode_drop ncascode vss vss sky130_fd_pr__nfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ triode, sets the nmos mirrors near 0.3 v of vds at idle
xncascode_hold ncascode vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* steering pairs
xtailup_n sourceup_n nmostail vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.98 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 $ twice nmostail, 2% shorter than the down tails to centre up and down over the window
xsteerup_n upgate up sourceup_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.33 pd=2.33 ps=2.33 m=2 mult=2 $ fast switch
xdumpup_n dumpup_n upb sourceup_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.66 as=0.33 pd=4.66 ps=2.33 m=2 mult=2 $ dump side
xdumploadup_n dumpup_n dumpup_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.305 as=0.87 pd=9.435 ps=6.29 m=4 mult=4 $ half the up mirror input, so the tail sees one level on either side
xtailup_p sourceup_p pmostail vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.98 ad=0.58 as=0.58 pd=4.29 ps=4.29 m=8 mult=8
xsteerup_p firstup upb sourceup_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33 m=2 mult=2
xdumpup_p dumpup_p up sourceup_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.32 as=0.66 pd=8.66 ps=4.33 m=2 mult=2
xdumploadup_p dumpup_p dumpup_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.435 as=0.29 pd=3.435 ps=2.29 m=4 mult=4 $ same as the first up mirror
xtaildown_n sourcedown_n nmostail vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xsteerdown_n firstdown dn sourcedown_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.33 pd=2.33 ps=2.33 m=2 mult=2
xdumpdown_n dumpdown_n dnb sourcedown_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.66 as=0.33 pd=4.66 ps=2.33 m=2 mult=2
xdumploaddown_n dumpdown_n dumpdown_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.25 ad=0.815625 as=0.54375 pd=6.06 ps=4.04 m=4 mult=4 $ same as the first down mirror
xtaildown_p sourcedown_p pmostail vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29 m=8 mult=8
xsteerdown_p downgate dnb sourcedown_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33 m=2 mult=2
xdumpdown_p dumpdown_p dn sourcedown_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.32 as=0.66 pd=8.66 ps=4.33 m=2 mult=2
xdumploaddown_p dumpdown_p dumpdown_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.435 as=0.29 pd=3.435 ps=2.29 m=4 mult=4 $ half the down mirror input

* standing currents
* Every mirror idles near 3 ua so that the pulse response keeps its pole above 50 mhz.
* Both sides copy one long nfet diode fed from pbias, so their corner drift cancels at out.
xstandingfeed standingbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xstandingbias standingbias standingbias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=8 ad=0.18125 as=0.18125 pd=1.54 ps=1.54 m=4 mult=4
xstanding_sink standingsink standingbias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=8 ad=0.18125 as=0.18125 pd=1.54 ps=1.54 m=4 mult=4 $ long and strongly inverted for matching
xstanding_sinkcascode standing ncascode standingsink vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=1.16 pd=4.29 ps=8.58 m=2 mult=2
xstanding_diode standingdiode standing vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.3625 as=0.54375 pd=2.79 ps=4.185 m=4 mult=4 $ small gate, a slow pole here would stretch the pulse tail
xstanding_diodecascode standing pcascode standingdiode vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.87 pd=4.29 ps=6.435 m=4 mult=4
xstanding_up standingup standing vdd vdd sky130_fd_pr__pfet_01v8 w=2.515 l=2 ad=0.36467 as=0.54701 pd=2.805 ps=4.2075 m=4 mult=4 $ 0.5% wider, centres the systematic idle current over the window
xstanding_upcascode firstup pcascode standingup vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.66 as=1.32 pd=4.33 ps=8.66 m=4 mult=4
xstanding_down standingdown standingbias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=8 ad=0.18125 as=0.18125 pd=1.54 ps=1.54 m=4 mult=4
xstanding_downcascode firstdown ncascode standingdown vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.33 as=0.66 pd=2.33 ps=4.66 m=4 mult=4
xstanding_off standing en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l 0.5 keeps its leakage under 0.1 na at ff, 125 c
xstandingbias_off standingbias disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output mirrors, 2 to 1
xmirrorup_in upinner_in upgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=0.87 as=0.87 pd=6.29 ps=6.29 m=8 mult=8 $ l 0.25 keeps the gate node fast
xcascodeup_in upgate pcascode upinner_in vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=0.87 as=0.87 pd=6.29 ps=6.29 m=8 mult=8
xmirrorup_out upinner_out upgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=0.87 as=0.87 pd=6.29 ps=6.29 m=4 mult=4
xcascodeup_out out pcascode upinner_out vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=0.87 as=0.87 pd=6.29 ps=6.29 m=4 mult=4
xmirrordown_in downinner_in downgate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29 m=4 mult=4
xcascodedown_in downgate ncascode downinner_in vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29 m=4 mult=4
xmirrordown_out downinner_out downgate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29 m=2 mult=2
xcascodedown_out out ncascode downinner_out vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29 m=2 mult=2

* first mirrors of the twice-mirrored halves
xfirstup_in firstupinner_in firstup vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.29 as=0.29 pd=2.29 ps=2.29 m=4 mult=4
xfirstcascodeup_in firstup ncascode firstupinner_in vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.29 as=0.29 pd=2.29 ps=2.29 m=4 mult=4
xfirstup_out firstupinner_out firstup vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.29 as=0.29 pd=2.29 ps=2.29 m=4 mult=4
xfirstcascodeup_out upgate ncascode firstupinner_out vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.29 as=0.29 pd=2.29 ps=2.29 m=4 mult=4
xfirstdown_in firstdowninner_in firstdown vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.25 ad=0.54375 as=0.54375 pd=4.04 ps=4.04 m=4 mult=4
xfirstcascodedown_in firstdown pcascode firstdowninner_in vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.5 ad=0.54375 as=0.54375 pd=4.04 ps=4.04 m=4 mult=4
xfirstdown_out firstdowninner_out firstdown vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.25 ad=0.54375 as=0.54375 pd=4.04 ps=4.04 m=4 mult=4
xfirstcascodedown_out downgate pcascode firstdowninner_out vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.5 ad=0.54375 as=0.54375 pd=4.04 ps=4.04 m=4 mult=4

* offset dac
* Every unit conducts at every code, into dacsum when its bit is set and into vdd when it
* is not, so dacbias never moves with the code. dacsum feeds the input of the up or the
* down output mirror, whose 2 to 1 ratio halves the 40 na unit into out.
xdacfeed dacbias unit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a unit
xdacbias dacbias dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=13 mult=13 $ 13 units of 40 na
xdacbias_off dacbias disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacbit0 dacbit0 dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit k is 2^k units, l 20 for matching at 40 na
xdacon0 dacsum offset0 dacbit0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacoff0 vdd offsetbar0 dacbit0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacbit1 dacbit1 dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2
xdacon1 dacsum offset1 dacbit1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacoff1 vdd offsetbar1 dacbit1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacbit2 dacbit2 dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
xdacon2 dacsum offset2 dacbit2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacoff2 vdd offsetbar2 dacbit2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacbit3 dacbit3 dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8
xdacon3 dacsum offset3 dacbit3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacoff3 vdd offsetbar3 dacbit3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacbit4 dacbit4 dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16
xdacon4 dacsum offset4 dacbit4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacoff4 vdd offsetbar4 dacbit4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacbit5 dacbit5 dacbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32 mult=32
xdacon5 dacsum offset5 dacbit5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacoff5 vdd offsetbar5 dacbit5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacsource upgate offset6 dacsum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacsink dacmirror sink dacsum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacmirror_in dacmirror dacmirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns a sink into a source for the down mirror
xdacmirror_out downgate dacmirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror gates off
xupgate_off upgate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off in use
xfirstdown_off firstdown en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdowngate_off downgate disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfirstup_off firstup disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
