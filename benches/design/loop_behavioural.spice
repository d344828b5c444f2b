comring behavioural loop
* event-driven stand-ins for the oscillator, divider, pfd and pump around the real filter values

.param vdd=1.8 fref=100e6 n=8 icp=12.5e-6 kring=2.0 vlock=1.242 flock={n*fref}
* the divider's first edge falls at 9.39 ns, so this start gives ref a 1 ns lead
.param tstart=8.386n

vref refa 0 pulse(0 {vdd} {tstart} 20p 20p {0.5/fref} {1/fref})
aref [refa] [refd] adc
.model adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)

* oscillator, f = flock (1 + kring (vctrl - vlock))
aosc vctrl ring osc
.model osc d_osc(cntl_array=[1.0 1.5] freq_array=[{flock*(1+kring*(1.0-vlock))} {flock*(1+kring*(1.5-vlock))}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
adiv ring div divider
.model divider d_fdiv(div_factor={n} high_cycles={n/2} i_count=1 rise_delay=1p fall_delay=1p)

* pfd with a 200 ps reset delay
aone one pull
.model pull d_pullup(load=0)
azero zero low
.model low d_pulldown(load=0)
aup one refd zero reset up upn dff
adn one div zero reset dn dnn dff
.model dff d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
areset [up dn] reset andgate
.model andgate d_and(rise_delay=200p fall_delay=1p)
aout [up dn refd div] [upa dna refv divv] dac
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

* pump and filter
bpump 0 vctrl i={icp*(v(upa)-v(dna))/vdd}
rfilter vctrl c1 7.5k
c1 c1 0 42p
c2 vctrl 0 0.76p
.ic v(vctrl)={vlock} v(c1)={vlock}

.tran 10p 1.5u uic
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata loop.txt v(refv) v(divv) v(vctrl)
.endc
.end
