.subckt comring_pfd_flop clock reset slavebar vdd vss

* clock
xclockinverter_n clockbar clock vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fo2
xclockinverter_p clockbar clock vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x for equal edges

* master
xarm armed clock vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ arms the master while clock is low
xarmblock master reset armed vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ blocks arming during reset
xmasterclear master reset vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clears the master inside the reset pulse
xmasterinverter_n masterbar master vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmasterinverter_p masterbar master vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast rise so masterbar settles before reset falls
xmasterkeep_p0 masterkeep_p masterbar vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keepers minimum
xmasterkeep_p1 master clockbar masterkeep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmasterkeep_n0 master clock masterkeep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmasterkeep_n1 masterkeep_n masterbar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave
xslavestack_p0 slavestack_p0 reset vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stack of three, 4 for a short clock to slavebar
xslavestack_p1 slavestack_p1 masterbar slavestack_p0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslavestack_p2 slave clockbar slavestack_p1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslaveset_n0 slave clock slaveset vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets slave on the clock edge
xslaveset_n1 slaveset masterbar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslaveclear slave reset vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong, so the pfet ramp of reset sets the pulse
xslaveinverter_n slavebar slave vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslaveinverter_p slavebar slave vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ slavebar rise ends the reset, pfet-dominated for low corner spread
xslavekeep_p0 slavekeep_p slavebar vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xslavekeep_p1 slave clock slavekeep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xslavekeep_n0 slave clockbar slavekeep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xslavekeep_n1 slavekeep_n slavebar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wiring
cclockbar clockbar vss 10f
cmaster master vss 10f
cmasterbar masterbar vss 10f
cslave slave vss 10f
cslavebar slavebar vss 10f
.ends comring_pfd_flop

.subckt comring_pfd_out in out outb vdd vss
xinverter_n inverted in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ p 3.5 matches the pass leg at tt
xinverter_p inverted in vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xpass_n passed vdd in vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to the inverter leg
xpass_p passed vss in vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xalign_n0 inverted passed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cross-coupled aligner, minimum
xalign_p0 inverted passed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xalign_n1 passed inverted vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xalign_p1 passed inverted vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_n out inverted vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives the drawn pump's switch gates and 23 to 32 ff of its wiring
xdrive_p out inverted vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdrivebar_n outb passed vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdrivebar_p outb passed vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
cinverted inverted vss 10f
cpassed passed vss 10f
.ends comring_pfd_out

.subckt comring_pfd_capture data clock q vdd vss

* clock
xclockinverter_n clockbar clock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclockinverter_p clockbar clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* master, open while clock is low
xmastergate_n master clockbar data vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmastergate_p master clock data vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmasterinverter_n masterbar master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmasterinverter_p masterbar master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmasterfeedback_n masterloop masterbar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmasterfeedback_p masterloop masterbar vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmasterhold_n master clock masterloop vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmasterhold_p master clockbar masterloop vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, open while clock is high
xslavegate_n slave clock masterbar vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xslavegate_p slave clockbar masterbar vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xslaveinverter_n slavebar slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xslaveinverter_p slavebar slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xslavefeedback_n slaveloop slavebar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xslavefeedback_p slaveloop slavebar vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xslavehold_n slave clockbar slaveloop vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xslavehold_p slave clock slaveloop vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output, drives the wire to the controller
xoutput_n q slave vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutput_p q slave vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

cclockbar clockbar vss 10f
cmaster master vss 10f
cmasterbar masterbar vss 10f
cslave slave vss 10f
cslavebar slavebar vss 10f
.ends comring_pfd_capture

.subckt comring_pfd ref div sync up upb dn dnb refleads divleads vdd vss
xrefflop ref reset refslavebar vdd vss comring_pfd_flop
xdivflop div reset divslavebar vdd vss comring_pfd_flop

* reset, also held high by sync
xsyncinverter_n syncbar sync vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsyncinverter_p syncbar sync vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xresetpull_p0 resetstack refslavebar vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ weak nor pull-up stretches the pulse so that the pump charge near zero lead grows at about icp
xresetpull_p1 reset divslavebar resetstack vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xresethold reset syncbar vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xresetrelease_ref reset refslavebar release vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ releases reset once a slavebar is back
xresetrelease_div reset divslavebar release vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreleaseenable release syncbar vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, so the release stays as fast as without it
csyncbar syncbar vss 10f
creset reset vss 10f
cresetstack resetstack vss 10f
crelease release vss 10f

* outputs
xrefbuffer_n refstate refslavebar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ buffers slavebar for the output legs
xrefbuffer_p refstate refslavebar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdivbuffer_n divstate divslavebar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdivbuffer_p divstate divslavebar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefsample_n refsample refslavebar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the sampler's own copy, so its load leaves the pulse width alone
xrefsample_p refsample refslavebar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdivsample_n divsample divslavebar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdivsample_p divsample divslavebar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
crefstate refstate vss 10f
cdivstate divstate vss 10f
crefsample refsample vss 10f
cdivsample divsample vss 10f
xupdriver refstate up upb vdd vss comring_pfd_out
xdndriver divstate dn dnb vdd vss comring_pfd_out

* phase sampler
* Each state sets a seen latch that holds until the clear pulse after the capture, so
* the arbiter has the lead, the pulse and the capture delay to settle. A cross-coupled
* nand pair grants the side seen first, and the filter passes a grant only once the
* nand outputs differ by a threshold, so a metastable pair reads as no grant.
xrefseennor_p0 refseenstack refsample vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrefseennor_p1 refseenbar refhold refseenstack vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrefseennor_n0 refseenbar refsample vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefseennor_n1 refseenbar refhold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefholdnor_p0 refholdstack refseenbar vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrefholdnor_p1 refhold clear refholdstack vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrefholdnor_n0 refhold refseenbar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefholdnor_n1 refhold clear vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefseeninverter_n refseen refseenbar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefseeninverter_p refseen refseenbar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdivseennor_p0 divseenstack divsample vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdivseennor_p1 divseenbar divhold divseenstack vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdivseennor_n0 divseenbar divsample vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdivseennor_n1 divseenbar divhold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdivholdnor_p0 divholdstack divseenbar vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdivholdnor_p1 divhold clear divholdstack vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdivholdnor_n0 divhold divseenbar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdivholdnor_n1 divhold clear vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdivseeninverter_n divseen divseenbar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdivseeninverter_p divseen divseenbar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefnand_p0 refgrantbar refseen vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrefnand_p1 refgrantbar divgrantbar vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrefnand_n0 refgrantbar refseen refnandstack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ seen input outermost on both sides
xrefnand_n1 refnandstack divgrantbar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdivnand_p0 divgrantbar divseen vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdivnand_p1 divgrantbar refgrantbar vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdivnand_n0 divgrantbar divseen divnandstack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdivnand_n1 divnandstack refgrantbar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreffilter_p refgrant refgrantbar divgrantbar divgrantbar sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ source on the other nand output
xreffilter_n refgrant refgrantbar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdivfilter_p divgrant divgrantbar refgrantbar refgrantbar sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdivfilter_n divgrant divgrantbar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
crefseenbar refseenbar vss 10f
crefseenstack refseenstack vss 10f
crefhold refhold vss 10f
crefholdstack refholdstack vss 10f
crefseen refseen vss 10f
crefgrantbar refgrantbar vss 10f
crefnandstack refnandstack vss 10f
crefgrant refgrant vss 10f
cdivseenbar divseenbar vss 10f
cdivseenstack divseenstack vss 10f
cdivhold divhold vss 10f
cdivholdstack divholdstack vss 10f
cdivseen divseen vss 10f
cdivgrantbar divgrantbar vss 10f
cdivnandstack divnandstack vss 10f
cdivgrant divgrant vss 10f

* capture after the pulse, then clear
* The flops are open while either state is high and close nine gates after the last
* state falls, because the grant filter and the master need about 400 ps at ss. The
* clear is a pulse of six inverter delays from that clock edge, so the grants hold past
* the edge.
xneithernor_p0 neitherstack refsample vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xneithernor_p1 neither divsample neitherstack vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xneithernor_n0 neither refsample vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xneithernor_n1 neither divsample vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcapturedelay0_n capturedelay0 neither vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcapturedelay0_p capturedelay0 neither vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcapturedelay1_n capturedelay1 capturedelay0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcapturedelay1_p capturedelay1 capturedelay0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcapturedelay2_n capturedelay2 capturedelay1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcapturedelay2_p capturedelay2 capturedelay1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcapturedelay3_n capturedelay3 capturedelay2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcapturedelay3_p capturedelay3 capturedelay2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcapturedelay4_n capturedelay4 capturedelay3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcapturedelay4_p capturedelay4 capturedelay3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcapturedelay5_n capturedelay5 capturedelay4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcapturedelay5_p capturedelay5 capturedelay4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcapturedelay6_n capturedelay6 capturedelay5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcapturedelay6_p capturedelay6 capturedelay5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcaptureclock_n captureclock capturedelay6 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcaptureclock_p captureclock capturedelay6 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcaptureclockbar_n captureclockbar captureclock vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcaptureclockbar_p captureclockbar captureclock vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclearwidth0_n clearwidth0 captureclock vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclearwidth0_p clearwidth0 captureclock vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclearwidth1_n clearwidth1 clearwidth0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclearwidth1_p clearwidth1 clearwidth0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclearwidth2_n clearwidth2 clearwidth1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclearwidth2_p clearwidth2 clearwidth1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclearwidth3_n clearwidth3 clearwidth2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclearwidth3_p clearwidth3 clearwidth2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclearwidth4_n clearwidth4 clearwidth3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclearwidth4_p clearwidth4 clearwidth3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclearwidth5_n clearwidth5 clearwidth4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclearwidth5_p clearwidth5 clearwidth4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclearnor_p0 clearstack captureclockbar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclearnor_p1 clear clearwidth5 clearstack vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclearnor_n0 clear captureclockbar vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xclearnor_n1 clear clearwidth5 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
cneither neither vss 10f
cneitherstack neitherstack vss 10f
ccapturedelay0 capturedelay0 vss 10f
ccapturedelay1 capturedelay1 vss 10f
ccapturedelay2 capturedelay2 vss 10f
ccapturedelay3 capturedelay3 vss 10f
ccapturedelay4 capturedelay4 vss 10f
ccapturedelay5 capturedelay5 vss 10f
ccapturedelay6 capturedelay6 vss 10f
ccaptureclock captureclock vss 10f
ccaptureclockbar captureclockbar vss 10f
cclearwidth0 clearwidth0 vss 10f
cclearwidth1 clearwidth1 vss 10f
cclearwidth2 clearwidth2 vss 10f
cclearwidth3 clearwidth3 vss 10f
cclearwidth4 clearwidth4 vss 10f
cclearwidth5 clearwidth5 vss 10f
cclear clear vss 10f
cclearstack clearstack vss 10f
xrefcapture refgrant captureclock refleads vdd vss comring_pfd_capture
xdivcapture divgrant captureclock divleads vdd vss comring_pfd_capture
.ends comring_pfd
