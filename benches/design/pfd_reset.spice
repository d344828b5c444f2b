comring pfd reset bench
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
vrefsrc refsrc 0 pulse(0 {vdd} 1n 80p 80p 4.92n 10n)
vdivsrc divsrc 0 pulse(0 {vdd} 1n 80p 80p 4.92n 10n)
xrefbuf refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_2
xdivbuf divsrc 0 0 vdd vdd div sky130_fd_sc_hd__clkbuf_2
cref ref 0 20f
cdiv div 0 20f

vsync sync 0 0
xdut ref div sync up upb dn dnb refleads divleads vdd 0 comring_pfd
crefleads refleads 0 20f
cdivleads divleads 0 20f

* steering-pair gates and wire
xloadup 0 up 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadupb 0 upb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloaddn 0 dn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloaddnb 0 dnb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
cup up 0 10f
cupb upb 0 10f
cdn dn 0 10f
cdnb dnb 0 10f

.option method=trap
.tran 2p 32n

.control
run
let half = v(vdd)[0]/2
meas tran uprise when v(up)=$&half rise=3 > /dev/null
meas tran upfall when v(up)=$&half fall=3 > /dev/null
meas tran dnrise when v(dn)=$&half rise=3 > /dev/null
meas tran dnfall when v(dn)=$&half fall=3 > /dev/null
meas tran upbfall when v(upb)=$&half fall=3 > /dev/null
meas tran upbrise when v(upb)=$&half rise=3 > /dev/null
meas tran dnbfall when v(dnb)=$&half fall=3 > /dev/null
meas tran dnbrise when v(dnb)=$&half rise=3 > /dev/null
let pulse = (min(upfall, dnfall) - max(uprise, dnrise))*1e12
let skew = max(max(abs(uprise - upbfall), abs(upfall - upbrise)), max(abs(dnrise - dnbfall), abs(dnfall - dnbrise)))*1e12
echo "reset_pulse_ps = $&pulse"
echo "skew_ps = $&skew"
.endc
.end
