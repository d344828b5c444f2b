comring closed loop
.include fixture.spice

* preset near the lock point, ring started in a differential state
.ic v(vctrl)={vlock} v(vddr)={vlock} v(xdut.xfilter.bottom)={vlock}
.ic v(xdut.p0)={vlock} v(xdut.n0)=0 v(xdut.p1)=0 v(xdut.n1)={vlock}
.ic v(xdut.p2)={vlock} v(xdut.n2)=0 v(xdut.p3)=0 v(xdut.n3)={vlock}
.options method=trap
.save v(ref) v(div) v(ph0) v(vddr) v(vctrl) i(vip)
.tran 5p {tstop}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata closed.txt v(ref) v(div) v(ph0) v(vddr) v(vctrl) i(vip)
.endc
.end
