comring settling loop, oscillator and divider behavioural
.include corner.spice
.include circuit.spice
.include standard_cells.spice
.include params.spice
.include stimulus.spice

xpfd ref div pfdsync up upb dn dnb refleads divleads vdd 0 comring_pfd
xpump ibias nbias up upb dn dnb trim4 trim3 trim2 trim1 trim0 offset6 offset5 offset4 offset3 offset2
+ offset1 offset0 en vctrl vdd 0 comring_pump
xfilter vctrl preset presethi en vdd 0 comring_filter

* wiring as in comring_core, and the regulator's tail gate on nbias
cref ref 0 20f
cdiv div 0 20f
cup up 0 20f
cupb upb 0 20f
cdn dn 0 20f
cdnb dnb 0 20f
cnbias nbias 0 10f
crefleads refleads 0 20f
cdivleads divleads 0 20f

* the behavioural divider is never held, so the pfd is released from the start
xpfdsync pfdsync code level=0

* regulator and ring as a gain from vctrl, fitted at this corner. The ring's time
* advance is integrated in ns on 1 nF, because in seconds it would sit below the
* simulator's tolerances.
.param advance_gain={kv/target} omega={2*3.141592653589793*fref} tgate={tdiv-0.25/fref}
badvance 0 advance i={advance_gain}*(v(vctrl)-{vlock})
cadvance advance 0 1n
radvance advance 0 1e21

* divider by N: a square wave at fref shifted by the ring's advance, held low until its first edge
bdivider divsource 0 v={vdd/4}*(1+tanh((time-{tgate})/20e-12))*(1+tanh(30*sin({omega}*(time+1e-9*v(advance)-{tdiv}))))
rdivider divsource div 1k

.ic v(vctrl)={vlock} v(xfilter.c1)={vlock} v(advance)=0
.options klu
.save v(ref) v(div) v(vctrl)
.tran {step} {tstop}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata settle.txt v(ref) v(div) v(vctrl)
.endc
.end
