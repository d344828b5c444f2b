.include corner.spice
.include circuit.spice
.include standard_cells.spice
.include params.spice
.include stimulus.spice

xdut ref ibias trim4 trim3 trim2 trim1 trim0 band3 band2 band1 band0 nsel1 nsel0
+ en preset presethi sync gate offset6 offset5 offset4 offset3 offset2 offset1 offset0
+ ph0 ph90 ph180 ph270 div count8 count7 count6 count5 count4 count3 count2 count1 count0
+ refleads divleads vctrl vddr vdd 0 comring_core

* serialiser clock buffers on their own supply
xload0 ph0 0 0 vload vload load0 sky130_fd_sc_hd__clkbuf_16
xload90 ph90 0 0 vload vload load90 sky130_fd_sc_hd__clkbuf_16
xload180 ph180 0 0 vload vload load180 sky130_fd_sc_hd__clkbuf_16
xload270 ph270 0 0 vload vload load270 sky130_fd_sc_hd__clkbuf_16
ccount8 count8 0 10f
ccount7 count7 0 10f
ccount6 count6 0 10f
ccount5 count5 0 10f
ccount4 count4 0 10f
ccount3 count3 0 10f
ccount2 count2 0 10f
ccount1 count1 0 10f
ccount0 count0 0 10f
crefleads refleads 0 10f
cdivleads divleads 0 10f
