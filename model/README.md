# Loop model

The loop model runs comring_ctrl, Verilated, inside an event-driven model of the analog loop. Between events the loop is a linear system (filter, pump pole, regulator, ring phase and a supply tone), which is advanced exactly by its matrix exponential. The events are the reference edges, the up and dn edges of the PFD, the end of its reset pulse and the divider's output edges. Every block is described by parameters that the model bench fits to transistor runs of the blocks at the corner, and the model reads them from the fit file below.

Each cycle of the PFD delivers the net charge that the pump's transistors deliver for that cycle's offset between ref and div. The DC current flows while one output alone is high, and the reset pulse carries the remainder of the fitted charge. The loop gain of the bandwidth and phase-margin rows uses the slope of that charge curve across the measured offsets next to zero, which is the pump's small-signal gain.

A supply tone reaches the ring's frequency through the regulator's fitted rejection and through the band switches, whose gates the band bits drive (supply_band_sensitivity), and the ph0 and div edges through the restorer and divider delays. `rows` gives this model's figure as supply_jitter_ps, and closes the supply bench's transistor run through the loop gain G at 1 MHz as supply_jitter_transistor_ps: twice the magnitude of ph0 / (1 + G) less (div − ph0) G / (1 + G).

Random jitter is an estimate. The ring's phase noise comes from its impulse sensitivity and the device noise at the bias points of its cycle, because ngspice has no periodic noise analysis. The pump's noise comes from noise runs with both switches on and between pulses, weighted by the PFD's duty, and the servo DAC is set to 16 steps for the latter because it conducts all the time. The divider and the PFD are given an assumed white floor of −150 dBc/Hz at the PFD, and the reference is taken as noiseless.

## Commands

| Command | Output |
|---|---|
| `comring_model rows FIT` | the model's rows, their parts, the static error, the pump's small-signal gain, and the lock from reset with the pump's standing offset swept over 25 points from −3σ to +3σ (lock_time_mismatch_us, under 100 ps) |
| `comring_model lowest FIT` | N, band, trim and vctrl of the calibration with the lowest crossover, where the supply bench runs the transistors |
| `comring_model noise FIT` | phase noise of each source at N = 8 after calibration, in dBc/Hz |
| `comring_model step FIT --n N --band B --trim T --vctrl V --hold S --lead S --cycles C [--held HZ] [--first-interval K]` | the phase error of each reference cycle from a preset, the controller overridden |

In `step`, the divider is held for `--hold` seconds from the preset, the lead is div minus ref at the PFD for the first divider edge, `--held` moves the preset so that the ring starts at that frequency, and `--first-interval` gives the ring cycles between the first two divider edges (N or N + 1, N + 1 if it is left out).

## Fit file

The fit file holds one parameter a line, a name followed by one or more numbers in SI units, and `#` starts a comment. Every name below must be present exactly once, except the supply run's four (supply_point to supply_div), which `lowest` does without and `rows` needs. A missing or unknown name, a word that is not a number or a list of the wrong length is an error.

A fit with the line `scope loop` is a loop fit, which the loop bench takes for its model comparison. It leaves out the phase sampler (sampler_offset, sampler_window), the mismatch run (pump_standing) and the noise (pump_noise_frequency, pump_noise, pump_noise_idle, regulator_noise_frequency, regulator_noise, ring_noise_frequency, ring_noise), and must not hold them. Only `step` accepts it, and the loop refuses to run the controller on it. `scope whole`, or no scope line, marks a fit that holds every name.

| Name | Unit | Meaning |
|---|---|---|
| scope | | whole or loop, and whole when it is left out |
| corner | | corner name, the one word that is not a number |
| vdd, temp, fref | V, °C, Hz | supply, temperature and reference frequency |
| window_low, tap_vmid, tap_vhi, window_high | V | pump compliance and preset taps, 0.58, 0.69, 0.75 and 0.80 of vdd |
| ring_vddr | V | ascending grid of vddr at which the ring was measured |
| ring_frequency_B | Hz | frequency of ph0 in band B (0 to 15) at each grid point, 0 where it stops |
| ring_current_B | A | current that the ring and its band switches draw from vddr |
| pump_up, pump_down | A | DC up and down currents at each trim code, vctrl at tap_vmid |
| pump_net_charge | C | net charge a cycle with coincident ref and div at each trim code |
| pump_charge_offset | s | ascending offsets (div minus ref at the PFD) of the charge curves, both signs |
| pump_charge_trim | | trim codes at which the charge curve was measured |
| pump_charge_T | C | net charge a cycle at each offset for trim code T, idle current removed |
| pump_idle_vctrl, pump_idle | V, A | net idle current into vctrl against vctrl, servo code 0 |
| pump_offset_step | A | DAC current a servo step |
| pump_pole | Hz | slowest pole of the pump's pulse response that the charge moments at ±50 ps resolve |
| pump_noise_frequency | Hz | frequencies of the pump noise lists |
| pump_noise | A²/Hz | output noise current density with up and dn on, trim 0 |
| pump_noise_idle | A²/Hz | output noise current density between pulses, the larger of the servo DAC at 16 steps sourcing and sinking |
| pump_standing | A | net idle current into vctrl of each of eight or more pumps with their own mismatch, vctrl at tap_vmid, trim 0, servo code 0, in one DC run; σ of the standing offset is their sample deviation |
| pfd_reset, pfd_delay | s | reset pulse width, and ref edge to up edge |
| sampler_offset | s | div minus ref at which the phase sampler's two outputs are equally likely |
| sampler_window | s | width of the band about sampler_offset in which neither output is set (negative where both are) |
| filter_r, filter_c1, filter_c2 | Ω, F | loop filter, C2 with everything else on vctrl |
| preset_ladder | Ω | source resistance of the ladder at the tap, at vmid and at vhi |
| preset_switch_vctrl, preset_switch_c1 | Ω | tap switch to vctrl and to C1, at vmid and at vhi |
| regulator_gain, regulator_offset | | dc vddr against vctrl with the ring as load, and vddr − vctrl at tap_vmid (V) |
| regulator_bandwidth, regulator_damping | Hz | closed-loop −3 dB frequency, and the damping of the second-order fit |
| regulator_psrr_frequency, _magnitude, _phase | Hz, vddr/vdd, rad | supply rejection at vddr |
| regulator_noise_frequency, regulator_noise | Hz, V/√Hz | output noise at vddr |
| ring_noise_frequency, ring_noise | Hz, rad²/Hz | free-running phase noise of the ring at the lock point, one-sided |
| divider_delay | s | ring edge at the divider input to div at the PFD |
| delay_supply_sensitivity_ph0 | s/V | change of the ph0 edge time with vdd (restorer and buffers) |
| delay_supply_sensitivity_div | s/V | change of the div edge time with vdd (restorer and divider) |
| supply_point | | N, band, trim and vctrl (V) of the supply run, which must be the lowest crossover's lock point |
| supply_tone | V, Hz | amplitude and frequency of the tone on vdd in the supply run |
| supply_band_sensitivity | 1/V | relative ring frequency a volt on the supply of the band and control bits, vddr held by the regulator on a clean vdd |
| supply_ph0, supply_div | s | open-loop phasors (sine part, cosine part) of the ph0 and div edge times against the tone's sine |

Between the measured trim codes the charge curve is interpolated against log(8 + trim) as the time beyond the offset for which the code's DC current would give the measured charge. Beyond the measured offsets the pump runs at its DC current. The model adds the thermal noise of the loop filter's resistor from filter_r and temp.
