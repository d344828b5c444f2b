comring filter preset settling
.include header.spice
.include cells.spice
.option method=trap

vsupply vdd 0 {vdd}
ven ensource 0 {vdd}
ren ensource en 1k
vpreset presetsource 0 pwl(0 0 10n 0 10.08n {vdd})
rpreset presetsource preset 1k
vhi hisource 0 pwl(0 0 210n 0 210.08n {vdd})
rhi hisource presethi 1k
xfilter vctrl preset presethi en vdd 0 comring_filter
cvctrl vctrl 0 20f

* both filter nodes start empty, then vmid from 10 ns and vhi from 210 ns
.ic v(vctrl)=0 v(xfilter.c1)=0
.control
set num_threads=1
tran 1n 410n uic
meas tran vctrl_mid find v(vctrl) at=210n
meas tran c1_mid find v(xfilter.c1) at=210n
meas tran tap_mid find v(xfilter.vmid) at=209n
meas tran vctrl_hi find v(vctrl) at=410n
meas tran c1_hi find v(xfilter.c1) at=410n
meas tran tap_hi find v(xfilter.vhi) at=409n
meas tran ladder_current avg i(vsupply) from=300n to=400n
.endc
.end
