.subckt comring_pump ibias nbias up upb dn dnb trim4 trim3 trim2 trim1 trim0 en out vdd vss

* enable and trim complements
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
cdisable disable vss 10f
ctrimbar0 trimbar0 vss 10f
ctrimbar1 trimbar1 vss 10f
ctrimbar2 trimbar2 vss 10f
ctrimbar3 trimbar3 vss 10f
ctrimbar4 trimbar4 vss 10f

* bias input
xbiasswitch ibias en nbias vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drops under 10 mv at 10 ua
xbiasdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference diode for every nbias mirror
xbiasoff nbias disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds nbias low when off
xpbiascopy pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 ua copy
xpbiasdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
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
xampplus ampload reference amptail vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 32 um2 each, so offset stays near 1% of the 0.11 v reference
xampminus followgate replicatop amptail vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xampmirror ampload ampload vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long load, its mismatch referred to the input under 1 mv
xampload followgate ampload vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xampcompensation followgate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf, follower loop compensation
xampoff followgate disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the follower off
xfollower unit followgate replicatop vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreplica0 replicatop replica1 vss sky130_fd_pr__res_high_po_0p69 l=14.785 $ copy of the filter resistor, 23 in series
xreplica1 replica1 replica2 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xreplica2 replica2 replica3 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xreplica3 replica3 replica4 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xreplica4 replica4 replica5 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xreplica5 replica5 replica6 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xreplica6 replica6 replica7 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xreplica7 replica7 replica8 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xreplica8 replica8 replica9 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xreplica9 replica9 replica10 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xreplica10 replica10 replica11 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xreplica11 replica11 replica12 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xreplica12 replica12 replica13 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xreplica13 replica13 replica14 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xreplica14 replica14 replica15 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xreplica15 replica15 replica16 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xreplica16 replica16 replica17 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xreplica17 replica17 replica18 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xreplica18 replica18 replica19 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xreplica19 replica19 replica20 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xreplica20 replica20 replica21 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xreplica21 replica21 replica22 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xreplica22 replica22 vss vss sky130_fd_pr__res_high_po_0p69 l=14.785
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
xnmostail nmostail nmostail vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 $ 2.6 to 12.7 ua at tt
xpmostail_copy pmostail nmostail vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 $ copy for the pmos tails
xpmostail pmostail pmostail vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
xpmostail_off pmostail en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds pmostail high when off

* cascode gate bias
* The pmos cascode gate sits one replica vsg below a drop of four units through 15 copies
* of the filter resistor, which is 0.163 vdd at every resistor corner. The pmos mirrors
* idle at that vsd, and the output cascode keeps 0.037 vdd at the window top.
xdropleg dropfeed unit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8 $ four units
xdropdiode dropfeed dropfeed vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcascode_sink pcascode dropfeed vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrop0 vdd drop1 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xdrop1 drop1 drop2 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xdrop2 drop2 drop3 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xdrop3 drop3 drop4 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xdrop4 drop4 drop5 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xdrop5 drop5 drop6 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xdrop6 drop6 drop7 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xdrop7 drop7 drop8 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xdrop8 drop8 drop9 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xdrop9 drop9 drop10 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xdrop10 drop10 drop11 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xdrop11 drop11 drop12 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xdrop12 drop12 drop13 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xdrop13 drop13 drop14 vss sky130_fd_pr__res_high_po_0p69 l=14.785
xdrop14 drop14 pcascode_drop vss sky130_fd_pr__res_high_po_0p69 l=14.785
xpcascode_hold pcascode vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pf, holds the gate line against pulse kicks
xpcascode_replica pcascode pcascode pcascode_drop vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ at the standing-current density of the output cascodes
xncascode_feed ncascode pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 ua
xncascode_replica ncascode ncascode ncascode_drop vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of the nmos cascodes
xncascode_drop ncascode_drop ncascode vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode, sets the nmos mirrors near 0.3 v of vds at idle

* steering pairs
xtailup_n sourceup_n nmostail vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 $ copy of nmostail
xsteerup_n upgate up sourceup_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast switch
xdumpup_n dumpup_n upb sourceup_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump side
xdumploadup_n dumpup_n dumpup_n vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ half the up mirror, so the tail sees one level on either side
xtailup_p sourceup_p pmostail vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2 $ copy of pmostail
xsteerup_p firstup upb sourceup_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdumpup_p dumpup_p up sourceup_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdumploadup_p dumpup_p dumpup_p vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same as the first up mirror
xtaildown_n sourcedown_n nmostail vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xsteerdown_n firstdown dn sourcedown_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdumpdown_n dumpdown_n dnb sourcedown_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdumploaddown_n dumpdown_n dumpdown_n vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.75 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ same as the first down mirror
xtaildown_p sourcedown_p pmostail vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
xsteerdown_p downgate dnb sourcedown_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdumpdown_p dumpdown_p dn sourcedown_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdumploaddown_p dumpdown_p dumpdown_p vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ half the down mirror

* standing currents
* Every mirror idles near 2.3 ua so that the pulse response keeps its pole above 40 mhz.
* Both sides copy nbias through equal cascoded nfets, so their corner drift cancels at out.
xstanding_sink standingsink nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ long and strongly inverted for matching
xstanding_sinkcascode standing ncascode standingsink vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ l 1 keeps the drain difference of the two copies out
xstanding_diode standingdiode standing vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ small gate, a slow pole here would stretch the pulse tail
xstanding_diodecascode standing pcascode standingdiode vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xstanding_up standingup standing vdd vdd sky130_fd_pr__pfet_01v8 w=6.015 l=2 ad=1.7444 as=1.7444 pd=12.61 ps=12.61 $ 0.25% wider, centres the systematic idle current over the window
xstanding_upcascode firstup pcascode standingup vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xstanding_down standingdown nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as xstanding_sink
xstanding_downcascode firstdown ncascode standingdown vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xstanding_off standing en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l 0.5 keeps its leakage under 0.1 na at ff, 125 c

* output mirrors
xmirrorup_in upinner_in upgate vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ l 0.35 keeps the gate node fast, moderate inversion at 27 ua
xcascodeup_in upgate pcascode upinner_in vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ w 20, a wider one stores more charge on its source and rings back after a pulse
xmirrorup_out upinner_out upgate vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcascodeup_out out pcascode upinner_out vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmirrordown_in downinner_in downgate vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcascodedown_in downgate ncascode downinner_in vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmirrordown_out downinner_out downgate vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcascodedown_out out ncascode downinner_out vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* first mirrors of the twice-mirrored halves
* Each runs at the peak density of the output mirror of its own type, so one cascode
* bias serves both and the tails see equal drains on the up and down sides.
xfirstup_in firstupinner_in firstup vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfirstcascodeup_in firstup ncascode firstupinner_in vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfirstup_out firstupinner_out firstup vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfirstcascodeup_out upgate ncascode firstupinner_out vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfirstdown_in firstdowninner_in firstdown vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.75 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ l 0.75, larger area where the pole has room
xfirstcascodedown_in firstdown pcascode firstdowninner_in vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfirstdown_out firstdowninner_out firstdown vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.75 ad=4.35 as=4.35 pd=30.58 ps=30.58
xfirstcascodedown_out downgate pcascode firstdowninner_out vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* mirror gates off
xupgate_off upgate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off in use
xfirstdown_off firstdown en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdowngate_off downgate disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfirstup_off firstup disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
