comring inverter delay bench
.include header.spice
.param vsup=1.2

.subckt inverter in out supply ground l=0.15
xn out in ground ground sky130_fd_pr__nfet_01v8_lvt w=1 l={l} ad=0.29 as=0.29 pd=2.58 ps=2.58
xp out in supply supply sky130_fd_pr__pfet_01v8 w=2 l={l} ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

vsupply supply 0 {vsup}
vin in 0 pulse(0 {vsup} 0.5n 50p 50p 9.95n 20n)

* fan-out of four at l 0.15
vduta supplya 0 {vsup}
x1a in a1 supply 0 inverter l=0.15
x2a a1 a2 supply 0 inverter l=0.15
vgatea a2 a2g 0
x3a a2g a3 supplya 0 inverter l=0.15
x4a a3 a4 supply 0 inverter l=0.15
x5a a4 a5 supply 0 inverter l=0.15
xloada11 a1 a1x1 supply 0 inverter l=0.15
xloada12 a1 a1x2 supply 0 inverter l=0.15
xloada13 a1 a1x3 supply 0 inverter l=0.15
xloada21 a2 a2x1 supply 0 inverter l=0.15
xloada22 a2 a2x2 supply 0 inverter l=0.15
xloada23 a2 a2x3 supply 0 inverter l=0.15
xloada31 a3 a3x1 supply 0 inverter l=0.15
xloada32 a3 a3x2 supply 0 inverter l=0.15
xloada33 a3 a3x3 supply 0 inverter l=0.15
xloada41 a4 a4x1 supply 0 inverter l=0.15
xloada42 a4 a4x2 supply 0 inverter l=0.15
xloada43 a4 a4x3 supply 0 inverter l=0.15
xloada51 a5 a5x1 supply 0 inverter l=0.15
xloada52 a5 a5x2 supply 0 inverter l=0.15
xloada53 a5 a5x3 supply 0 inverter l=0.15
xloada54 a5 a5x4 supply 0 inverter l=0.15

* fan-out of four at l 0.3
vdutb supplyb 0 {vsup}
x1b in b1 supply 0 inverter l=0.3
x2b b1 b2 supply 0 inverter l=0.3
vgateb b2 b2g 0
x3b b2g b3 supplyb 0 inverter l=0.3
x4b b3 b4 supply 0 inverter l=0.3
x5b b4 b5 supply 0 inverter l=0.3
xloadb11 b1 b1x1 supply 0 inverter l=0.3
xloadb12 b1 b1x2 supply 0 inverter l=0.3
xloadb13 b1 b1x3 supply 0 inverter l=0.3
xloadb21 b2 b2x1 supply 0 inverter l=0.3
xloadb22 b2 b2x2 supply 0 inverter l=0.3
xloadb23 b2 b2x3 supply 0 inverter l=0.3
xloadb31 b3 b3x1 supply 0 inverter l=0.3
xloadb32 b3 b3x2 supply 0 inverter l=0.3
xloadb33 b3 b3x3 supply 0 inverter l=0.3
xloadb41 b4 b4x1 supply 0 inverter l=0.3
xloadb42 b4 b4x2 supply 0 inverter l=0.3
xloadb43 b4 b4x3 supply 0 inverter l=0.3
xloadb51 b5 b5x1 supply 0 inverter l=0.3
xloadb52 b5 b5x2 supply 0 inverter l=0.3
xloadb53 b5 b5x3 supply 0 inverter l=0.3
xloadb54 b5 b5x4 supply 0 inverter l=0.3

.option method=trap

.control
foreach v 1.0 1.1 1.2 1.3 1.4 1.5
  alterparam vsup=$v
  reset
  tran 2p 41n 0 10p
  let half = $v/2

  let fall_a = 0
  let rise_a = 0
  meas tran fall_a trig v(a2) val=$&half rise=2 targ v(a3) val=$&half fall=2
  meas tran rise_a trig v(a2) val=$&half fall=2 targ v(a3) val=$&half rise=2
  meas tran charge_a integ i(vgatea) from=20.5n to=30.5n
  meas tran supply_high_a integ i(vduta) from=20.5n to=30.5n
  meas tran supply_low_a integ i(vduta) from=30.5n to=40.5n
  echo "row 0.15 $v $&fall_a $&rise_a $&charge_a $&supply_high_a $&supply_low_a"

  let fall_b = 0
  let rise_b = 0
  meas tran fall_b trig v(b2) val=$&half rise=2 targ v(b3) val=$&half fall=2
  meas tran rise_b trig v(b2) val=$&half fall=2 targ v(b3) val=$&half rise=2
  meas tran charge_b integ i(vgateb) from=20.5n to=30.5n
  meas tran supply_high_b integ i(vdutb) from=20.5n to=30.5n
  meas tran supply_low_b integ i(vdutb) from=30.5n to=40.5n
  echo "row 0.3 $v $&fall_b $&rise_b $&charge_b $&supply_high_b $&supply_low_b"
end
.endc

.end
