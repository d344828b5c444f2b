comring gate capacitance sweep
.include header.spice
.include devices.spice

.control
set wr_singlescale
set wr_vecnames
alter vdn 0

foreach device $devices
  foreach tag $lengths
    save @m.x{$device}_{$tag}.msky130_fd_pr__{$device}[cgg]
  end
end

dc vg 0 1.8 0.005
foreach device $devices
  foreach tag $lengths
    wrdata {$device}_{$tag}.dat @m.x{$device}_{$tag}.msky130_fd_pr__{$device}[cgg]
  end
end
.endc

.end
