* separate supplies for the ip, the bench's drivers and the phase loads
vip vdd 0 {vdd}
vbench vbench 0 {vdd}
vload vload 0 {vdd}

* reference through a clock buffer, held low until tref
vrefsource refsource 0 pulse(0 {vdd} {tref} 50p 50p {0.5/fref-50p} {1/fref})
xrefbuffer refsource 0 0 vbench vbench ref sky130_fd_sc_hd__clkbuf_4

* static codes through a source resistance
.subckt code out level=0
vcode in 0 {level}
rcode in out 1k
.ends
xtrim4 trim4 code level={vdd*trim4}
xtrim3 trim3 code level={vdd*trim3}
xtrim2 trim2 code level={vdd*trim2}
xtrim1 trim1 code level={vdd*trim1}
xtrim0 trim0 code level={vdd*trim0}
xband3 band3 code level={vdd*band3}
xband2 band2 code level={vdd*band2}
xband1 band1 code level={vdd*band1}
xband0 band0 code level={vdd*band0}
xnsel1 nsel1 code level={vdd*nsel1}
xnsel0 nsel0 code level={vdd*nsel0}
xen en code level={vdd}
xpreset preset code level=0
xpresethi presethi code level=0
xgate gate code level=0
xoffset6 offset6 code level=0
xoffset5 offset5 code level=0
xoffset4 offset4 code level=0
xoffset3 offset3 code level=0
xoffset2 offset2 code level=0
xoffset1 offset1 code level=0
xoffset0 offset0 code level=0
vsyncsource syncsource 0 pwl(0 {vdd} {tsync} {vdd} {tsync+100p} 0)
rsync syncsource sync 1k

* chip reference current with its output resistance
ibias vbench ibias 10u
rbias vbench ibias 5meg
