comring constant-current threshold sweep
.include header.spice
.include devices.spice

.control
set wr_singlescale
set wr_vecnames
set appendwrite
save v(g)
save @m.xn015.msky130_fd_pr__nfet_01v8[id]
save @m.xn030.msky130_fd_pr__nfet_01v8[id]
save @m.xn050.msky130_fd_pr__nfet_01v8[id]
save @m.xn100.msky130_fd_pr__nfet_01v8[id]
save @m.xl015.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xl030.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xl050.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xl100.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xp015.msky130_fd_pr__pfet_01v8[id]
save @m.xp030.msky130_fd_pr__pfet_01v8[id]
save @m.xp050.msky130_fd_pr__pfet_01v8[id]
save @m.xp100.msky130_fd_pr__pfet_01v8[id]

foreach t -40 27 125
  option temp=$t
  foreach vd 0.1 0.9
    alter vdn $vd
    dc vg 0 1.8 0.002
    let tc = 0*v(g) + $t
    let vds = 0*v(g) + $vd
    wrdata nfet_01v8_015.dat tc vds @m.xn015.msky130_fd_pr__nfet_01v8[id]
    wrdata nfet_01v8_030.dat tc vds @m.xn030.msky130_fd_pr__nfet_01v8[id]
    wrdata nfet_01v8_050.dat tc vds @m.xn050.msky130_fd_pr__nfet_01v8[id]
    wrdata nfet_01v8_100.dat tc vds @m.xn100.msky130_fd_pr__nfet_01v8[id]
    wrdata nfet_01v8_lvt_015.dat tc vds @m.xl015.msky130_fd_pr__nfet_01v8_lvt[id]
    wrdata nfet_01v8_lvt_030.dat tc vds @m.xl030.msky130_fd_pr__nfet_01v8_lvt[id]
    wrdata nfet_01v8_lvt_050.dat tc vds @m.xl050.msky130_fd_pr__nfet_01v8_lvt[id]
    wrdata nfet_01v8_lvt_100.dat tc vds @m.xl100.msky130_fd_pr__nfet_01v8_lvt[id]
    wrdata pfet_01v8_015.dat tc vds @m.xp015.msky130_fd_pr__pfet_01v8[id]
    wrdata pfet_01v8_030.dat tc vds @m.xp030.msky130_fd_pr__pfet_01v8[id]
    wrdata pfet_01v8_050.dat tc vds @m.xp050.msky130_fd_pr__pfet_01v8[id]
    wrdata pfet_01v8_100.dat tc vds @m.xp100.msky130_fd_pr__pfet_01v8[id]
  end
end
.endc

.end
