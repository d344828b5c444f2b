comring ring tuning
.include header.spice
.include cells.spice

* supplies
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
vload vload 0 {vdd}
vref vref 0 {vdd}

* bias from the chip reference
iref vref nbias 10u
rref vref nbias 5meg
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* enable, then five control levels across the window
venable enablesource 0 pwl(0 0 1n 0 1.05n {vdd})
renable enablesource en 1k
vcontrol controlsource 0 pwl(0 {0.58*vdd} 260.5n {0.58*vdd} 261.5n {0.635*vdd}
+ 413.5n {0.635*vdd} 414.5n {0.69*vdd} 542.5n {0.69*vdd} 543.5n {0.745*vdd}
+ 659.5n {0.745*vdd} 660.5n {0.8*vdd})
rcontrol controlsource vctrl 1k

* band codes 0 to 15 at each control level, in windows of 1.8 periods of the slowest corner plus 1 ns
vband3 bandsource3 0 pwl(0 0 154.45n 0 154.5n {vdd} 260.45n {vdd} 260.5n 0 329.45n 0 329.5n {vdd}
+ 413.45n {vdd} 413.5n 0 474.95n 0 475n {vdd} 542.45n {vdd} 542.5n 0 600.45n 0 600.5n {vdd}
+ 659.45n {vdd} 659.5n 0 713.45n 0 713.5n {vdd} 764.95n {vdd} 765n 0)
vband2 bandsource2 0 pwl(0 0 121.45n 0 121.5n {vdd} 154.45n {vdd} 154.5n 0 201.45n 0 201.5n {vdd}
+ 260.45n {vdd} 260.5n 0 302.45n 0 302.5n {vdd} 329.45n {vdd} 329.5n 0 366.45n 0 366.5n {vdd}
+ 413.45n {vdd} 413.5n 0 453.45n 0 453.5n {vdd} 474.95n {vdd} 475n 0 505.45n 0 505.5n {vdd}
+ 542.45n {vdd} 542.5n 0 580.95n 0 581n {vdd} 600.45n {vdd} 600.5n 0 626.95n 0 627n {vdd}
+ 659.45n {vdd} 659.5n 0 696.45n 0 696.5n {vdd} 713.45n {vdd} 713.5n 0 736.45n 0 736.5n {vdd}
+ 764.95n {vdd} 765n 0)
vband1 bandsource1 0 pwl(0 0 109.45n 0 109.5n {vdd} 121.45n {vdd} 121.5n 0 136.45n 0 136.5n {vdd}
+ 154.45n {vdd} 154.5n 0 176.45n 0 176.5n {vdd} 201.45n {vdd} 201.5n 0 229.45n 0 229.5n {vdd}
+ 260.45n {vdd} 260.5n 0 292.95n 0 293n {vdd} 302.45n {vdd} 302.5n 0 314.95n 0 315n {vdd}
+ 329.45n {vdd} 329.5n 0 346.95n 0 347n {vdd} 366.45n {vdd} 366.5n 0 388.95n 0 389n {vdd}
+ 413.45n {vdd} 413.5n 0 444.95n 0 445n {vdd} 453.45n {vdd} 453.5n 0 463.45n 0 463.5n {vdd}
+ 474.95n {vdd} 475n 0 489.45n 0 489.5n {vdd} 505.45n {vdd} 505.5n 0 522.95n 0 523n {vdd}
+ 542.45n {vdd} 542.5n 0 573.45n 0 573.5n {vdd} 580.95n {vdd} 581n 0 589.95n 0 590n {vdd}
+ 600.45n {vdd} 600.5n 0 612.95n 0 613n {vdd} 626.95n {vdd} 627n 0 642.45n 0 642.5n {vdd}
+ 659.45n {vdd} 659.5n 0 689.95n 0 690n {vdd} 696.45n {vdd} 696.5n 0 704.45n 0 704.5n {vdd}
+ 713.45n {vdd} 713.5n 0 723.95n 0 724n {vdd} 736.45n {vdd} 736.5n 0 749.95n 0 750n {vdd}
+ 764.95n {vdd} 765n 0)
vband0 bandsource0 0 pwl(0 0 104.45n 0 104.5n {vdd} 109.45n {vdd} 109.5n 0 114.95n 0 115n {vdd}
+ 121.45n {vdd} 121.5n 0 128.45n 0 128.5n {vdd} 136.45n {vdd} 136.5n 0 144.95n 0 145n {vdd}
+ 154.45n {vdd} 154.5n 0 164.95n 0 165n {vdd} 176.45n {vdd} 176.5n 0 188.45n 0 188.5n {vdd}
+ 201.45n {vdd} 201.5n 0 214.95n 0 215n {vdd} 229.45n {vdd} 229.5n 0 244.45n 0 244.5n {vdd}
+ 260.45n {vdd} 260.5n 0 288.95n 0 289n {vdd} 292.95n {vdd} 293n 0 297.45n 0 297.5n {vdd}
+ 302.45n {vdd} 302.5n 0 308.45n 0 308.5n {vdd} 314.95n {vdd} 315n 0 321.95n 0 322n {vdd}
+ 329.45n {vdd} 329.5n 0 337.95n 0 338n {vdd} 346.95n {vdd} 347n 0 356.45n 0 356.5n {vdd}
+ 366.45n {vdd} 366.5n 0 377.45n 0 377.5n {vdd} 388.95n {vdd} 389n 0 400.95n 0 401n {vdd}
+ 413.45n {vdd} 413.5n 0 441.45n 0 441.5n {vdd} 444.95n {vdd} 445n 0 448.95n 0 449n {vdd}
+ 453.45n {vdd} 453.5n 0 458.45n 0 458.5n {vdd} 463.45n {vdd} 463.5n 0 468.95n 0 469n {vdd}
+ 474.95n {vdd} 475n 0 481.95n 0 482n {vdd} 489.45n {vdd} 489.5n 0 497.45n 0 497.5n {vdd}
+ 505.45n {vdd} 505.5n 0 513.95n 0 514n {vdd} 522.95n {vdd} 523n 0 532.45n 0 532.5n {vdd}
+ 542.45n {vdd} 542.5n 0 570.45n 0 570.5n {vdd} 573.45n {vdd} 573.5n 0 576.95n 0 577n {vdd}
+ 580.95n {vdd} 581n 0 585.45n 0 585.5n {vdd} 589.95n {vdd} 590n 0 594.95n 0 595n {vdd}
+ 600.45n {vdd} 600.5n 0 606.45n 0 606.5n {vdd} 612.95n {vdd} 613n 0 619.95n 0 620n {vdd}
+ 626.95n {vdd} 627n 0 634.45n 0 634.5n {vdd} 642.45n {vdd} 642.5n 0 650.95n 0 651n {vdd}
+ 659.45n {vdd} 659.5n 0 686.95n 0 687n {vdd} 689.95n {vdd} 690n 0 692.95n 0 693n {vdd}
+ 696.45n {vdd} 696.5n 0 700.45n 0 700.5n {vdd} 704.45n {vdd} 704.5n 0 708.95n 0 709n {vdd}
+ 713.45n {vdd} 713.5n 0 718.45n 0 718.5n {vdd} 723.95n {vdd} 724n 0 729.95n 0 730n {vdd}
+ 736.45n {vdd} 736.5n 0 742.95n 0 743n {vdd} 749.95n {vdd} 750n 0 757.45n 0 757.5n {vdd}
+ 764.95n {vdd} 765n 0)
rband3 bandsource3 band3 1k
rband2 bandsource2 band2 1k
rband1 bandsource1 band1 1k
rband0 bandsource0 band0 1k

* regulator, ring and restorers
xreg vctrl vddr nbias en vdd 0 comring_reg
xring vddr band3 band2 band1 band0 p0 n0 p1 n1 p2 n2 p3 n3 0 comring_ring
xout0 p0 n0 ph0 ph180 vbuf 0 comring_outbuf
xout2 p2 n2 ph90 ph270 vbuf 0 comring_outbuf
xout1 p1 n1 clock clockb vbuf 0 comring_outbuf
xout3 p3 n3 spare spareb vbuf 0 comring_outbuf

* loads
cvddr vddr 0 100f
cph0 ph0 0 50f
cph90 ph90 0 50f
cph180 ph180 0 50f
cph270 ph270 0 50f
xload0 ph0 0 0 vload vload load0 sky130_fd_sc_hd__clkbuf_16
xload90 ph90 0 0 vload vload load90 sky130_fd_sc_hd__clkbuf_16
xload180 ph180 0 0 vload vload load180 sky130_fd_sc_hd__clkbuf_16
xload270 ph270 0 0 vload vload load270 sky130_fd_sc_hd__clkbuf_16
cclock clock 0 20f
cclockb clockb 0 10f
cspare spare 0 10f
cspareb spareb 0 10f

.option method=trap

.control
set num_threads=1
tran 10p 765n 0 20p
compose start values 100n 104.5n 109.5n 115n 121.5n 128.5n 136.5n 145n 154.5n 165n 176.5n 188.5n
+ 201.5n 215n 229.5n 244.5n 285.5n 289n 293n 297.5n 302.5n 308.5n 315n 322n 329.5n 338n 347n 356.5n
+ 366.5n 377.5n 389n 401n 438.5n 441.5n 445n 449n 453.5n 458.5n 463.5n 469n 475n 482n 489.5n 497.5n
+ 505.5n 514n 523n 532.5n 567.5n 570.5n 573.5n 577n 581n 585.5n 590n 595n 600.5n 606.5n 613n 620n
+ 627n 634.5n 642.5n 651n 684.5n 687n 690n 693n 696.5n 700.5n 704.5n 709n 713.5n 718.5n 724n 730n
+ 736.5n 743n 750n 757.5n
compose stop values 104.5n 109.5n 115n 121.5n 128.5n 136.5n 145n 154.5n 165n 176.5n 188.5n 201.5n
+ 215n 229.5n 244.5n 260.5n 289n 293n 297.5n 302.5n 308.5n 315n 322n 329.5n 338n 347n 356.5n 366.5n
+ 377.5n 389n 401n 413.5n 441.5n 445n 449n 453.5n 458.5n 463.5n 469n 475n 482n 489.5n 497.5n 505.5n
+ 514n 523n 532.5n 542.5n 570.5n 573.5n 577n 581n 585.5n 590n 595n 600.5n 606.5n 613n 620n 627n
+ 634.5n 642.5n 651n 659.5n 687n 690n 693n 696.5n 700.5n 704.5n 709n 713.5n 718.5n 724n 730n 736.5n
+ 743n 750n 757.5n 765n
let frequency = vector(80)*0
let supply = vector(80)*0
let current = vector(80)*0
let half = v(vdd)[0]/2
let valid = 1

* one period of ph0 in every window
let level = 0
while level < 5
  let code = 0
  while code < 16
    let slot = 16*level + code
    let from = start[slot] + 1n
    let to = stop[slot]
    let ta = 0
    let tb = 0
    meas tran ta when v(ph0)=half cross=1 from=$&from > /dev/null
    meas tran tb when v(ph0)=half cross=3 from=$&from > /dev/null
    if tb > ta
      if tb < to
        let frequency[slot] = 1/(tb - ta)
        meas tran average avg i(vdd) from=$&ta to=$&tb > /dev/null
        let current[slot] = -average
        meas tran rail avg v(vddr) from=$&ta to=$&tb > /dev/null
        let supply[slot] = rail
      else
        let valid = 0
        echo "window $&code at level $&level is too short"
      end
    else
      let valid = 0
      echo "no oscillation in window $&code at level $&level"
    end
    let code = code + 1
  end
  let level = level + 1
end

* table
echo "band  vddr (V) and frequency (MHz) at 0.58, 0.635, 0.69, 0.745 and 0.80 of vdd"
let code = 0
while code < 16
  let f0 = frequency[code]/1e6
  let f1 = frequency[16 + code]/1e6
  let f2 = frequency[32 + code]/1e6
  let f3 = frequency[48 + code]/1e6
  let f4 = frequency[64 + code]/1e6
  let v0 = supply[code]
  let v1 = supply[16 + code]
  let v2 = supply[32 + code]
  let v3 = supply[48 + code]
  let v4 = supply[64 + code]
  echo "$&code  $&v0 $&f0  $&v1 $&f1  $&v2 $&f2  $&v3 $&f3  $&v4 $&f4"
  let code = code + 1
end
.endc

.end
