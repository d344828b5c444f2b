comring constant-current threshold sweep
.include header.spice
.include devices.spice

.control
set wr_singlescale
set wr_vecnames
set appendwrite
save v(g)
foreach device $devices
  foreach tag $lengths
    save @m.x{$device}_{$tag}.msky130_fd_pr__{$device}[id]
  end
end

foreach t -40 27 125
  option temp=$t
  foreach vd 0.1 0.9
    alter vdn $vd
    dc vg 0 1.8 0.002
    let tc = 0*v(g) + $t
    let vds = 0*v(g) + $vd
    foreach device $devices
      foreach tag $lengths
        wrdata {$device}_{$tag}.dat tc vds @m.x{$device}_{$tag}.msky130_fd_pr__{$device}[id]
      end
    end
  end
end
.endc

.end
