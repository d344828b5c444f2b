comring closed loop
.include fixture.spice

* preset near the lock point, ring started in a differential state
.ic v(vctrl)={vlock} v(vddr)={vddrlock} v(xdut.xfilter.c1)={vlock}
.ic v(xdut.p0)={vddrlock} v(xdut.n0)=0 v(xdut.p1)=0 v(xdut.n1)={vddrlock}
.ic v(xdut.p2)={vddrlock} v(xdut.n2)=0 v(xdut.p3)=0 v(xdut.n3)={vddrlock}
.options method=trap klu
.save v(ref) v(div) v(ph0) v(vddr) v(vctrl) i(vip)
.tran 25p {tstop}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata closed.txt v(ref) v(div) v(ph0) v(vddr) v(vctrl) i(vip)
.endc
.end
