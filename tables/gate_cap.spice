comring gate capacitance sweep
.include header.spice
.include devices.spice

.control
set wr_singlescale
set wr_vecnames
alter vdn 0

save @m.xn015.msky130_fd_pr__nfet_01v8[cgg]
save @m.xn030.msky130_fd_pr__nfet_01v8[cgg]
save @m.xn050.msky130_fd_pr__nfet_01v8[cgg]
save @m.xn100.msky130_fd_pr__nfet_01v8[cgg]
save @m.xl015.msky130_fd_pr__nfet_01v8_lvt[cgg]
save @m.xl030.msky130_fd_pr__nfet_01v8_lvt[cgg]
save @m.xl050.msky130_fd_pr__nfet_01v8_lvt[cgg]
save @m.xl100.msky130_fd_pr__nfet_01v8_lvt[cgg]
save @m.xp015.msky130_fd_pr__pfet_01v8[cgg]
save @m.xp030.msky130_fd_pr__pfet_01v8[cgg]
save @m.xp050.msky130_fd_pr__pfet_01v8[cgg]
save @m.xp100.msky130_fd_pr__pfet_01v8[cgg]

dc vg 0 1.8 0.005
wrdata nfet_01v8_015.dat @m.xn015.msky130_fd_pr__nfet_01v8[cgg]
wrdata nfet_01v8_030.dat @m.xn030.msky130_fd_pr__nfet_01v8[cgg]
wrdata nfet_01v8_050.dat @m.xn050.msky130_fd_pr__nfet_01v8[cgg]
wrdata nfet_01v8_100.dat @m.xn100.msky130_fd_pr__nfet_01v8[cgg]
wrdata nfet_01v8_lvt_015.dat @m.xl015.msky130_fd_pr__nfet_01v8_lvt[cgg]
wrdata nfet_01v8_lvt_030.dat @m.xl030.msky130_fd_pr__nfet_01v8_lvt[cgg]
wrdata nfet_01v8_lvt_050.dat @m.xl050.msky130_fd_pr__nfet_01v8_lvt[cgg]
wrdata nfet_01v8_lvt_100.dat @m.xl100.msky130_fd_pr__nfet_01v8_lvt[cgg]
wrdata pfet_01v8_015.dat @m.xp015.msky130_fd_pr__pfet_01v8[cgg]
wrdata pfet_01v8_030.dat @m.xp030.msky130_fd_pr__pfet_01v8[cgg]
wrdata pfet_01v8_050.dat @m.xp050.msky130_fd_pr__pfet_01v8[cgg]
wrdata pfet_01v8_100.dat @m.xp100.msky130_fd_pr__pfet_01v8[cgg]
.endc

.end
