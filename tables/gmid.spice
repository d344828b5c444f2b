comring gm/id sweep
.include header.spice
.include devices.spice

.control
set wr_singlescale
set wr_vecnames
set appendwrite

save v(g)
save @m.xn015.msky130_fd_pr__nfet_01v8[id] @m.xn015.msky130_fd_pr__nfet_01v8[gm] @m.xn015.msky130_fd_pr__nfet_01v8[gds] @m.xn015.msky130_fd_pr__nfet_01v8[cgg]
save @m.xn030.msky130_fd_pr__nfet_01v8[id] @m.xn030.msky130_fd_pr__nfet_01v8[gm] @m.xn030.msky130_fd_pr__nfet_01v8[gds] @m.xn030.msky130_fd_pr__nfet_01v8[cgg]
save @m.xn050.msky130_fd_pr__nfet_01v8[id] @m.xn050.msky130_fd_pr__nfet_01v8[gm] @m.xn050.msky130_fd_pr__nfet_01v8[gds] @m.xn050.msky130_fd_pr__nfet_01v8[cgg]
save @m.xn100.msky130_fd_pr__nfet_01v8[id] @m.xn100.msky130_fd_pr__nfet_01v8[gm] @m.xn100.msky130_fd_pr__nfet_01v8[gds] @m.xn100.msky130_fd_pr__nfet_01v8[cgg]
save @m.xl015.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl015.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl015.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xl015.msky130_fd_pr__nfet_01v8_lvt[cgg]
save @m.xl030.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl030.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl030.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xl030.msky130_fd_pr__nfet_01v8_lvt[cgg]
save @m.xl050.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl050.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl050.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xl050.msky130_fd_pr__nfet_01v8_lvt[cgg]
save @m.xl100.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl100.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl100.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xl100.msky130_fd_pr__nfet_01v8_lvt[cgg]
save @m.xp015.msky130_fd_pr__pfet_01v8[id] @m.xp015.msky130_fd_pr__pfet_01v8[gm] @m.xp015.msky130_fd_pr__pfet_01v8[gds] @m.xp015.msky130_fd_pr__pfet_01v8[cgg]
save @m.xp030.msky130_fd_pr__pfet_01v8[id] @m.xp030.msky130_fd_pr__pfet_01v8[gm] @m.xp030.msky130_fd_pr__pfet_01v8[gds] @m.xp030.msky130_fd_pr__pfet_01v8[cgg]
save @m.xp050.msky130_fd_pr__pfet_01v8[id] @m.xp050.msky130_fd_pr__pfet_01v8[gm] @m.xp050.msky130_fd_pr__pfet_01v8[gds] @m.xp050.msky130_fd_pr__pfet_01v8[cgg]
save @m.xp100.msky130_fd_pr__pfet_01v8[id] @m.xp100.msky130_fd_pr__pfet_01v8[gm] @m.xp100.msky130_fd_pr__pfet_01v8[gds] @m.xp100.msky130_fd_pr__pfet_01v8[cgg]

foreach t -40 27 125
  option temp=$t
  foreach vd 0.9 0.2
    alter vdn $vd
    dc vg 0 1.8 0.005
    let tc = 0*v(g) + $t
    let vds = 0*v(g) + $vd
    wrdata nfet_01v8_015.dat tc vds @m.xn015.msky130_fd_pr__nfet_01v8[id] @m.xn015.msky130_fd_pr__nfet_01v8[gm] @m.xn015.msky130_fd_pr__nfet_01v8[gds] @m.xn015.msky130_fd_pr__nfet_01v8[cgg]
    wrdata nfet_01v8_030.dat tc vds @m.xn030.msky130_fd_pr__nfet_01v8[id] @m.xn030.msky130_fd_pr__nfet_01v8[gm] @m.xn030.msky130_fd_pr__nfet_01v8[gds] @m.xn030.msky130_fd_pr__nfet_01v8[cgg]
    wrdata nfet_01v8_050.dat tc vds @m.xn050.msky130_fd_pr__nfet_01v8[id] @m.xn050.msky130_fd_pr__nfet_01v8[gm] @m.xn050.msky130_fd_pr__nfet_01v8[gds] @m.xn050.msky130_fd_pr__nfet_01v8[cgg]
    wrdata nfet_01v8_100.dat tc vds @m.xn100.msky130_fd_pr__nfet_01v8[id] @m.xn100.msky130_fd_pr__nfet_01v8[gm] @m.xn100.msky130_fd_pr__nfet_01v8[gds] @m.xn100.msky130_fd_pr__nfet_01v8[cgg]
    wrdata nfet_01v8_lvt_015.dat tc vds @m.xl015.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl015.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl015.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xl015.msky130_fd_pr__nfet_01v8_lvt[cgg]
    wrdata nfet_01v8_lvt_030.dat tc vds @m.xl030.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl030.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl030.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xl030.msky130_fd_pr__nfet_01v8_lvt[cgg]
    wrdata nfet_01v8_lvt_050.dat tc vds @m.xl050.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl050.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl050.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xl050.msky130_fd_pr__nfet_01v8_lvt[cgg]
    wrdata nfet_01v8_lvt_100.dat tc vds @m.xl100.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl100.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl100.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xl100.msky130_fd_pr__nfet_01v8_lvt[cgg]
    wrdata pfet_01v8_015.dat tc vds @m.xp015.msky130_fd_pr__pfet_01v8[id] @m.xp015.msky130_fd_pr__pfet_01v8[gm] @m.xp015.msky130_fd_pr__pfet_01v8[gds] @m.xp015.msky130_fd_pr__pfet_01v8[cgg]
    wrdata pfet_01v8_030.dat tc vds @m.xp030.msky130_fd_pr__pfet_01v8[id] @m.xp030.msky130_fd_pr__pfet_01v8[gm] @m.xp030.msky130_fd_pr__pfet_01v8[gds] @m.xp030.msky130_fd_pr__pfet_01v8[cgg]
    wrdata pfet_01v8_050.dat tc vds @m.xp050.msky130_fd_pr__pfet_01v8[id] @m.xp050.msky130_fd_pr__pfet_01v8[gm] @m.xp050.msky130_fd_pr__pfet_01v8[gds] @m.xp050.msky130_fd_pr__pfet_01v8[cgg]
    wrdata pfet_01v8_100.dat tc vds @m.xp100.msky130_fd_pr__pfet_01v8[id] @m.xp100.msky130_fd_pr__pfet_01v8[gm] @m.xp100.msky130_fd_pr__pfet_01v8[gds] @m.xp100.msky130_fd_pr__pfet_01v8[cgg]
  end
end
.endc

.end
