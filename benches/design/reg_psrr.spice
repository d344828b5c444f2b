comring regulator supply rejection
.include header.spice
.include cells.spice
.option method=trap

* ring stand-in as in reg_loop
.param lighti={vdd < 1.75 ? 0.296m : (vdd > 1.85 ? 0.446m : 0.340m)}
.param lightg={vdd < 1.75 ? 1.47m : (vdd > 1.85 ? 2.53m : 1.87m)}
.param midi={vdd < 1.75 ? 0.645m : (vdd > 1.85 ? 1.08m : 0.796m)}
.param midg={vdd < 1.75 ? 2.24m : (vdd > 1.85 ? 3.56m : 2.78m)}
.param heavyi={vdd < 1.75 ? 1.07m : (vdd > 1.85 ? 1.87m : 1.38m)}
.param heavyg={vdd < 1.75 ? 2.70m : (vdd > 1.85 ? 4.21m : 3.38m)}
.param loadcase=1 cring=0.5p
.param frac={loadcase < 0.5 ? 0.58 : (loadcase < 1.5 ? 0.69 : (loadcase < 2.5 ? 0.80 : 0.58))}
.param vset={frac*vdd}
.param iload={loadcase < 0.5 ? lighti : (loadcase < 1.5 ? midi : (loadcase < 2.5 ? heavyi : lighti))}
.param ginc={loadcase < 0.5 ? lightg : (loadcase < 1.5 ? midg : (loadcase < 2.5 ? heavyg : lighti/vset))}
.param band3=0 band2=0 band1=0 band0=0

vdd vdd 0 dc {vdd} ac 1
ven enin 0 {vdd}
ren enin en 1k

* bias diode as in the pump
ibias vdd nbias 10u
rbias vdd nbias 5meg
xbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

vctrl vctrl 0 {vset}
xreg vctrl vddr nbias en vdd 0 comring_reg
rload vddr knee {1/ginc}
vknee knee 0 {vset - iload/ginc}
cload vddr 0 {cring}
cwire vddr 0 100f

* the ring itself on a supply with 10 mV peak to peak at 1 MHz
vddripple vddring 0 dc {vdd} sin({vdd} 5m 1meg)
ibias2 vddring nbias2 10u
rbias2 vddring nbias2 5meg
xbias2 nbias2 nbias2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreg2 vctrl vddr2 nbias2 en vddring 0 comring_reg
cwire2 vddr2 0 100f
vband3 bandin3 0 {band3*vdd}
vband2 bandin2 0 {band2*vdd}
vband1 bandin1 0 {band1*vdd}
vband0 bandin0 0 {band0*vdd}
rband3 bandin3 b3 1k
rband2 bandin2 b2 1k
rband1 bandin1 b1 1k
rband0 bandin0 b0 1k
xring vddr2 b3 b2 b1 b0 p0 n0 p1 n1 p2 n2 p3 n3 0 comring_ring

* restorers on every ring node, as in the core
xout0 p0 n0 ph0 ph180 vddring 0 comring_outbuf
xout2 p2 n2 ph90 ph270 vddring 0 comring_outbuf
xout1 p1 n1 clock clockb vddring 0 comring_outbuf
xout3 p3 n3 spare spareb vddring 0 comring_outbuf
cph0 ph0 0 50f
cph180 ph180 0 50f
cph90 ph90 0 50f
cph270 ph270 0 50f
cclock clock 0 20f
cclockb clockb 0 10f
cspare spare 0 10f
cspareb spareb 0 10f
.ic v(p0)=0 v(n0)=1 v(p1)=0 v(n1)=1 v(p2)=1 v(n2)=0 v(p3)=1 v(n3)=0

.control
set num_threads=1
set casenames = ( light mid heavy resistive )

let worst = 1000
let index = 0
foreach casename $casenames
  alterparam loadcase=$&index
  reset
  ac dec 10 1k 10g
  let rejection = -db(v(vddr))

  * ten points a decade from 1 kHz, so decades fall on every tenth point
  let at10k = rejection[10]
  let at100k = rejection[20]
  let at1m = rejection[30]
  let at10m = rejection[40]
  let at100m = rejection[50]
  let at1g = rejection[60]
  echo "psrr_{$casename}_db_1mhz = $&at1m"
  echo "psrr_{$casename}_db_10mhz = $&at10m"
  echo "case $casename rejection in dB at 10k 100k 1M 10M 100M 1G: $&at10k $&at100k $&at1m $&at10m $&at100m $&at1g"
  if index < 3
    if at1m < worst
      let worst = at1m
    end
  end
  let index = index + 1
end

* ring cases as in reg_loop
setplot const
compose ringcode values 15 5 0
let index = 0
foreach casename light mid heavy
  let code = ringcode[index]
  let bit3 = floor(code/8)
  let bit2 = floor(code/4) - 2*bit3
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  alterparam loadcase=$&index
  alterparam band3=$&bit3
  alterparam band2=$&bit2
  alterparam band1=$&bit1
  alterparam band0=$&bit0
  reset
  tran 20p 1.3u uic
  linearize v(vddr2) v(vddring)

  * one period of the ripple once the start has settled
  let count = length(time)
  let first = mean(time lt 0.3u)*count
  let last = mean(time lt 1.3u)*count - 1
  let window = time[first,last]
  let c = cos(2*pi*1e6*window)
  let s = sin(2*pi*1e6*window)
  let out = v(vddr2)[first,last]
  let in = v(vddring)[first,last]
  let level = mean(out)
  let out = out - level
  let in = in - mean(in)
  let outamp = 2*sqrt(mean(out*c)^2 + mean(out*s)^2)
  let inamp = 2*sqrt(mean(in*c)^2 + mean(in*s)^2)
  let rejection = 20*log10(inamp/outamp)
  let ripple = outamp*1e6
  echo "ring_psrr_{$casename}_db_1mhz = $&rejection"
  echo "case ring $casename band $&code vddr $&level V, 1 MHz ripple $&ripple uV"
  if rejection < worst
    let worst = rejection
  end
  let index = index + 1
end

echo "psrr_db_1mhz = $&worst"
.endc
.end
