comring loop with transistor pfd, pump and filter
* the oscillator and divider are still event-driven stand-ins
.include header.spice
.include cells.spice

.param fref=100e6 n=8 kring=2.5 vlock=1.225 flock={n*fref}
.param tstart=8.386n

vip vdd 0 {vdd}
vbench vbench 0 {vdd}
vrefsource refsource 0 pulse(0 {vdd} {tstart} 50p 50p {0.5/fref-50p} {1/fref})
xrefbuffer refsource 0 0 vbench vbench ref sky130_fd_sc_hd__clkbuf_4
ibias vbench ibias 10u
rbias vbench ibias 5meg

* trim 2 for a 3 MHz crossover at k = 2.5 per volt
vtrim1 trim1 0 {vdd}
vlow low 0 0
ven en 0 {vdd}

* oscillator and divider stand-ins
aosc vctrl ring osc
.model osc d_osc(cntl_array=[1.0 1.5] freq_array=[{flock*(1+kring*(1.0-vlock))} {flock*(1+kring*(1.5-vlock))}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
adiv ring divd divider
.model divider d_fdiv(div_factor={n} high_cycles={n/2} i_count=1 rise_delay=1p fall_delay=1p)
aout [divd] [divsource] dac
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
xdivbuffer divsource 0 0 vbench vbench div sky130_fd_sc_hd__clkbuf_4

xpfd ref div low up upb dn dnb refleads divleads vdd 0 comring_pfd
xpump ibias nbias up upb dn dnb low low low trim1 low low low low low low low low en vctrl vdd 0 comring_pump
xfilter vctrl low low en vdd 0 comring_filter
cref ref 0 20f
cdiv div 0 20f
cup up 0 20f
cupb upb 0 20f
cdn dn 0 20f
cdnb dnb 0 20f
crefleads refleads 0 20f
cdivleads divleads 0 20f
* regulator input
cload vctrl 0 0.1p
.ic v(vctrl)={vlock} v(xfilter.c1)={vlock}

.options method=trap
.tran 25p 1.2u
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata loop.txt v(ref) v(div) v(vctrl)
.endc
.end
