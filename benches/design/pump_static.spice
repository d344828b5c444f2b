comring pump static currents
.include header.spice
.include cells.spice
.option noopiter

vsupply vdd 0 {vdd}
ibias vdd ibias 10u
vup upsource 0 0
vupb upbsource 0 {vdd}
vdn dnsource 0 0
vdnb dnbsource 0 {vdd}
rup upsource up 1k
rupb upbsource upb 1k
rdn dnsource dn 1k
rdnb dnbsource dnb 1k
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
ven en 0 {vdd}
vout out 0 {0.69*vdd}
xdut ibias nbias up upb dn dnb trim4 trim3 trim2 trim1 trim0 0 0 0 0 0 0 0 en out vdd 0 comring_pump

.control
set num_threads=1
let supply = 0
let level = 0
let high = 0
let idle = 0
let upcurrent = 0
let downcurrent = 0
let margin = 0
let tightest = 1
op
let supply = v(vdd)

* currents into out, and the smallest vds - vdsat over the cascodes and mirrors in the
* idle (0), up (1) and dn (2) states
foreach code 0 31
  let high = 0
  if $code = 31
    let high = supply
  end
  alter vtrim0 dc = $&high
  alter vtrim1 dc = $&high
  alter vtrim2 dc = $&high
  alter vtrim3 dc = $&high
  alter vtrim4 dc = $&high
  foreach fraction 0.58 0.69 0.80
    let level = $fraction*supply
    alter vout dc = $&level
    foreach state 0 1 2
      alter vup dc = 0
      alter vupb dc = $&supply
      alter vdn dc = 0
      alter vdnb dc = $&supply
      if $state = 1
        alter vup dc = $&supply
        alter vupb dc = 0
      end
      if $state = 2
        alter vdn dc = $&supply
        alter vdnb dc = 0
      end
      op
      if $state = 0
        let idle = i(vout)
      end
      if $state = 1
        let upcurrent = i(vout) - idle
      end
      if $state = 2
        let downcurrent = idle - i(vout)
      end
      let tightest = 1
      foreach device xmirrorup_in xmirrorup_out xcascodeup_in xcascodeup_out xfirstdown_in xfirstdown_out xfirstcascodedown_in xfirstcascodedown_out
        let margin = abs(@m.xdut.{$device}.msky130_fd_pr__pfet_01v8[vds]) - @m.xdut.{$device}.msky130_fd_pr__pfet_01v8[vdsat]
        if margin < tightest
          let tightest = margin
          set tightdevice = $device
        end
      end
      foreach device xmirrordown_in xmirrordown_out xcascodedown_in xcascodedown_out xfirstup_in xfirstup_out xfirstcascodeup_in xfirstcascodeup_out
        let margin = @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
        if margin < tightest
          let tightest = margin
          set tightdevice = $device
        end
      end
      echo code $code out $fraction state $state vds over vdsat $&tightest V at $tightdevice
    end
    echo code $code out $fraction idle $&idle A up $&upcurrent A down $&downcurrent A
  end
end
.endc
.end
