comring open loop frequency
.include fixture.spice

* vctrl held by the bench, the loop open, one step after the regulator has settled
vforce vforce 0 pwl(0 {vhigh} 100n {vhigh} 101n {vlow})
rforce vforce vctrl 1
.ic v(vddr)={vhigh}
.options method=trap klu
.save v(ph0) v(vddr)
.tran 25p {tstop}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata open.txt v(ph0) v(vddr)
.endc
.end
