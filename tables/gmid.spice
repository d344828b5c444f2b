comring gm/id sweep
.include header.spice
.include devices.spice

.control
set wr_singlescale
set wr_vecnames
set appendwrite

save v(g)
foreach device $devices
  foreach tag $lengths
    set probe = @m.x{$device}_{$tag}.msky130_fd_pr__{$device}
    save {$probe}[id] {$probe}[gm] {$probe}[gds] {$probe}[cgg]
  end
end

foreach t -40 27 125
  option temp=$t
  foreach vd 0.9 0.2
    alter vdn $vd
    dc vg 0 1.8 0.005
    let tc = 0*v(g) + $t
    let vds = 0*v(g) + $vd
    foreach device $devices
      foreach tag $lengths
        set probe = @m.x{$device}_{$tag}.msky130_fd_pr__{$device}
        wrdata {$device}_{$tag}.dat tc vds {$probe}[id] {$probe}[gm] {$probe}[gds] {$probe}[cgg]
      end
    end
  end
end
.endc

.end
