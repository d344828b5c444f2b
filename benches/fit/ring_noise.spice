comring fit ring noise at the bias points of one period
.include corner.spice
.include circuit.spice
.include parameters.spice
.include spectra.spice
.include bias_points.spice

* every ring node is held at its voltage at one instant of the period through a
* noiseless 1 ohm, so the noise at p0 is the noise current of its own devices;
* the restorers are left out, since their gates inject no noise into the node
vdd vdd 0 {vdd}
vsupply vddr 0 dc {vlock} ac 0
vband3 bandsource3 0 {band3*vdd}
vband2 bandsource2 0 {band2*vdd}
vband1 bandsource1 0 {band1*vdd}
vband0 bandsource0 0 {band0*vdd}
rband3 bandsource3 band3 1k
rband2 bandsource2 band2 1k
rband1 bandsource1 band1 1k
rband0 bandsource0 band0 1k

xring vddr band3 band2 band1 band0 p0 n0 p1 n1 p2 n2 p3 n3 0 comring_ring

vholdp0 holdp0 0 0
vholdn0 holdn0 0 0
vholdp1 holdp1 0 0
vholdn1 holdn1 0 0
vholdp2 holdp2 0 0
vholdn2 holdn2 0 0
vholdp3 holdp3 0 0
vholdn3 holdn3 0 0
rholdp0 holdp0 p0 1 noisy=0
rholdn0 holdn0 n0 1 noisy=0
rholdp1 holdp1 p1 1 noisy=0
rholdn1 holdn1 n1 1 noisy=0
rholdp2 holdp2 p2 1 noisy=0
rholdn2 holdn2 n2 1 noisy=0
rholdp3 holdp3 p3 1 noisy=0
rholdn3 holdn3 n3 1 noisy=0
iinject 0 p0 dc 0 ac 1

* the default solver, because KLU breaks .noise
.options sparse
.control
set filetype=ascii
setplot const
let points = length(bias_p0)
let j = 0
while j < points
  let level = bias_p0[j]
  alter vholdp0 dc = $&level
  let level = bias_n0[j]
  alter vholdn0 dc = $&level
  let level = bias_p1[j]
  alter vholdp1 dc = $&level
  let level = bias_n1[j]
  alter vholdn1 dc = $&level
  let level = bias_p2[j]
  alter vholdp2 dc = $&level
  let level = bias_n2[j]
  alter vholdn2 dc = $&level
  let level = bias_p3[j]
  alter vholdp3 dc = $&level
  let level = bias_n3[j]
  alter vholdn3 dc = $&level

  * each run leaves its spectra in the plot before the integrated one
  if spectra
    noise v(p0) iinject dec 1 1k 1g 1
    let spectrum = const.j*2 + 1
    setplot noise$&spectrum
    set file = noise_{$&const.j}.raw
    write $file
  end

  * small-signal capacitance of the ring at vddr, for the regulator's load
  alter iinject ac = 0
  alter vsupply ac = 1
  ac lin 1 100meg 100meg
  let capacitance = -imag(i(vsupply))/(2*pi*100e6)
  echo "ring_capacitance $&const.j $&capacitance"
  alter iinject ac = 1
  alter vsupply ac = 0
  setplot const
  let j = j + 1
end
.endc
.end
