# Model fit

The model bench fits the loop model to transistor runs of the blocks at the corner. benches/fit.sh runs the decks in benches/fit/ and hands every record to one program, build/measure/comring_fit, which has one subcommand for each reduction. Each subcommand reads the records that the deck writes and prints the lines of the fit file, or the figures of the part's report, as they were printed before. The fit file keeps every name, order and meaning given in the Fit file section of Loop model. comring_fit is built by `make measure` from measure/fit.cpp, measure/records.cpp and measure/waveform.cpp, and fit.sh fails at once when it is missing.

## Reductions

| Subcommand | Replaces | Reads | Writes |
|---|---|---|---|
| ring-probe | (new) | levels, holds | supply and band sources of a probe run, its schedule |
| ring-slow-hold | (new) | first probe run | hold of the slowest band at the window's low edge |
| ring-periods | (new) | both probe runs | period of every code at the two probe levels |
| ring-stimulus | ring_stimulus.awk | periods | ramps of vddr and band sources, schedule |
| ring-table | ring_table.awk | schedule, ring.txt | ring_vddr, ring_frequency_B, ring_current_B |
| lock-point | lock point in fit.sh | ring table | band, vddr, current and k at the target |
| kicks | kick stimulus in fit.sh | target period | kick sources and times |
| isf | isf.awk | kick times, isf.txt | phase and sensitivity of each kick |
| bias-points | bias_points.awk | sensitivity, isf.txt | bias and sensitivity vectors for the noise deck |
| ring-noise | ring_noise.awk | bias points, noise_N.raw | ring_noise_frequency, ring_noise |
| capacitance | ring capacitance in fit.sh | run.log | mean ring capacitance at vddr |
| delay | delay.awk | delay.txt | divider_delay, delay_supply_sensitivity_ph0 and _div |
| supply | (new) | supply.txt of benches/supply.sh | supply_tone, supply_band_sensitivity, supply_ph0, supply_div |
| pump-table | pump table and compression fit in fit.sh | pump_idle.txt, pump_idle_vctrl.txt, run.log | pump_up, pump_down, pump_idle_vctrl, pump_idle, pump_offset_step, regulator_offset |
| pump-noise | pump_noise.awk and the noise summary in fit.sh | noise_on, _idle, _source and _sink raw files | pump_noise_frequency, pump_noise, pump_noise_idle |
| spectrum | spectrum.awk | regulator_noise.raw | regulator_noise_frequency, regulator_noise |
| regulator | regulator.awk | regulator_ac.txt, regulator_psrr.txt | filter_r, _c1, _c2, regulator_gain, _bandwidth, _damping, supply rejection |
| preset | preset network in fit.sh | filter_r, run.log | preset_ladder, preset_switch_vctrl, preset_switch_c1 |
| divider-stimulus | divider stimulus in fit.sh | offsets | divider source, schedule, stop time |
| charge | charge.awk | charge_T.txt, schedule | idle, edges, charge, pole and tail lines of one trim code |
| pulse-summary | charge and pulse summary in fit.sh | charge.txt, run.log | pump_charge_*, pump_net_charge, pump_pole, pfd_reset, pfd_delay, sampler_offset, sampler_window |
| cpu, cpu-total | CPU sums in fit.sh | times.txt, cpu.txt | CPU seconds of a part, and of the fit |

The ten awk files in benches/fit/ are deleted. Two short awk calls stay in fit.sh, because they compute no figure: calc, which scales vdd for the taps, and the extraction of the two clock buffer cells from the kit's library.

Every reader is strict. A file that cannot be opened, a row with too few columns, a word that is not a number, a missing name, vector or log line, or a raw file cut short ends the subcommand with a message naming the file and line, and exit status 1. A wrong option gives status 2 and the usage.

## Tests

The cases run in `make test-measure`, within `make test`, after the cases of comring_measure, and the run closes with `N passed, N failed`. Each writes a synthetic record whose answer is known, runs the subcommand and compares its output.

| Case | Checks |
|---|---|
| ring_linear | table of a ring linear in vddr that lags its supply by 0.5 ns, within 0.5% at three bands and three grid points; held check within 0.3% |
| ring_stopped_below_window | band 5 stops below 0.56·vdd: frequency 0 and current 1 µA/V·vddr at the grid's first point, the other points and bands unchanged |
| ring_stopped_in_window, ring_band_missing, ring_garbled, ring_short_row, ring_record_absent | a stop at 0.58·vdd, a band left out, a word that is not a number, a short row and an absent record fail |
| ring_stimulus_schedule | ramp times of two codes, the step below the window first on the way up, and the held check |
| ring_stimulus_levels_reversed, ring_stimulus_short_line | a periods file with its levels reversed, or a column short, fails |
| probe_fast_first, probe_slow_first | periods of codes 0, 8 and 15 at both levels, whichever code is probed first |
| probe_too_slow, probe_one_level | a band without two periods in its hold, and a probe at one level, fail |
| probe_slow_hold, probe_slow_hold_missing | hold of the slow band from the fast one, and its failure without the fast band at both levels |
| lock_nearest_above, lock_nearest_below | the nearest band lies above the target in one case and below in the other; band, vddr, current and k |
| lock_current_missing, lock_out_of_reach | a missing current line, and a target that no grid span holds, fail |
| kick_schedule, kick_count_negative | kick sources and times, and a negative count |
| isf_cosine | the sensitivity of 16 kicks against the cosine that made the record, within 2% of its amplitude |
| isf_silent | no phase step gives no sensitivity |
| isf_too_few_crossings, isf_garbled_kicks | a kick after the record ends, and a garbled kick time, fail |
| bias_levels | node voltages at four instants from the tenth rising crossing |
| bias_sensitivity_wraps | sensitivity interpolated round the circle, negative values bracketed, in both orders of the input |
| bias_no_period, bias_missing_column | a record without an eleventh crossing, and one with 3 columns, fail |
| ring_noise_density | white and flicker parts of two bias points, the part lists ignored, the point above 200 MHz dropped, ISF rms and mean |
| ring_noise_file_count, ring_noise_cut_short, ring_noise_no_input | too few files, a raw file cut short and a missing vector fail |
| capacitance_mean, capacitance_count, capacitance_garbled | mean of three points, a missing point, a garbled value |
| delay_known | divider delay and both supply sensitivities, with their signs, and the ring check |
| delay_edge_missing, delay_short_row | no divider edge at high vdd, and a row of 6 columns, fail |
| supply_known | static sensitivity of −5% a volt, and the phasors of the rising ph0 and div edges that a 10 MHz tone moves by 20 ps at 0.5 rad and 25 ps at −0.3 rad, within 0.3 ps, with the falling edges left on the grid |
| supply_cut_short, supply_garbled, supply_steps_out_of_order | a record that ends inside the tone's period, a word that is not a number, and steps out of order, fail |
| pump_compression | up and down tables of a leg model with compression, offset step, idle lists |
| pump_leg_missing, pump_garbled, pump_no_regulator | a missing leg, a garbled current and a missing regulator offset fail |
| pump_noise_larger | the larger of sourcing and sinking, the source larger at one frequency and the sink at the other, then reversed |
| pump_noise_frequencies | runs on different frequencies fail |
| spectrum_lists, spectrum_missing_vector | lists of a raw file, and a missing vector |
| regulator_known | R, C1 and C2 of a known filter, gain, bandwidth and damping of a second-order regulator, supply rejection whose phase passes −π |
| regulator_off_grid, regulator_never_falls | a rejection frequency off the grid and a flat transfer fail |
| preset_network | ladder and switch resistances of both taps, each tap read from its own column |
| preset_point_missing, preset_no_resistance | a missing preset point, and a fit without filter_r, fail |
| divider_schedule | schedule, stop time and the edge of an early offset |
| charge_offsets | net charge 20 µA times the offset, edges, and the pole of a 40 ps lag |
| charge_up_high, charge_edge_missing | up high at the start, and a missing div edge, fail |
| pulse_slowest_pole, pulse_larger_stray_first | slowest positive pole and largest stray in both orders, net charge against log(8 + trim), sampler figures |
| pulse_stray_too_large, pulse_no_sampler, pulse_sampler_missing, pulse_points_missing, pulse_unknown_line | a stray over 5 ps, a loop fit, missing thresholds, missing points and a short line |
| cpu_seconds, cpu_garbled, cpu_total, cpu_total_empty | CPU seconds from times, and the total |
| unknown_command, unknown_option | usage errors |

## Supply run

benches/supply.sh runs after the fit and the standing offsets, at the lock point that `comring_model lowest` gives: the calibration with the lowest crossover. Its deck holds the regulator, the ring, the four restorers, the divider, the core's wiring capacitors and one sky130_fd_sc_hd__clkbuf_16 on ph0, with vctrl from a clean source through 1 kΩ and nbias from 10 µA in a copy of the pump's reference diode. The band, divide and control bits are logic levels on their own supply, which follows vdd. The run takes the corner, the cells and the clock buffer from the fit's run folder. That supply steps 1% down from 25 ns and 1% up from 45 ns while vdd is clean, and the ring's frequency in the two steps gives supply_band_sensitivity. From 70 ns vdd carries 5 mV at 1 MHz, and the ph0 and div edges of one period from 90 ns are fitted by an offset, a period and the tone's sine and cosine. It took 240 to 430 s of CPU (supply_cpu_s) in the model bench's nine runs of the `signoff run` of `make check` at 4c20a0d.

## Ring ramps

The ramps are sized from the ring's own periods, so that every corner gets a like number of periods along them. Two probe runs of the ring deck come first. The first holds band 0 at 0.83·vdd and 0.58·vdd, and band 15 at 0.83·vdd, for 10, 35 and 20 ns. The second holds band 15 at 0.58·vdd for 4 times the period of band 0 there, scaled by the ratio of the two bands at 0.83·vdd, because at a fast corner a hold long enough for a cold ss ring would cost more than the ramps. Each hold is measured over its last two thirds, and must give two whole periods. The period of every code at each level is interpolated linearly in the code.

Each ramp runs from 0.875·vdd to 0.51·vdd and back in 12 equal steps of vddr. A step lasts 0.45 of the ring's period at its middle, taken from a line through the two probed frequencies. Below the window (0.58·vdd) the ring is taken at half its frequency at the window's edge, so that a stop is seen. A code settles for 3 periods at the top (10 for the first), and the held check lasts 2 and then 3 periods at 0.58·vdd.

Below the window, a band is recorded as stopped at a grid point, frequency 0 and the current read where the two ramps pass the point, averaged, when the ring gives no crossing while vddr lies below the point, no whole period near it on either ramp, or a frequency that is not positive when its samples are extrapolated to it. A band that has no samples near a grid point inside the window is an error. ring_stopped_points counts the stopped points.

## Checks

The C++ reductions were compared with the awk scripts they replace by running the model bench at tt (`signoff sim signoff/comring.toml model --corner tt`) once with each, on the same ramps. The two fit files were identical byte for byte. With the probed ramps the ring table moves by at most 0.2% in frequency and 0.9% in current inside the window, and the model's rows by at most 0.9%.

In a copy of measure/ and tests/ with the sensitivity printed by isf halved, `make test-measure` fails isf_cosine and passes every other case (118 passed, 1 failed):

```
FAIL isf_cosine: kick 0 at phase 0.008: 1.997e+12, expected 3.995e+12 ...
```

No synthetic case covers a band recorded as stopped because its samples extrapolate to a frequency that is not positive. That branch was run only on the fit at ss, 1.71 V and −40 °C.

At −40 °C and 1.71 V the ring's frequency falls steeply at the bottom of the window, and the ramps give about one sample per grid step there, so the held check at 0.58·vdd reads 13.6% at ss and 6.3% at tt, against 0.2% at tt, 1.8 V, 27 °C. The loop locks at 0.69·vdd or above, away from that span, and at the lock point the delay part's check of the table (ring_table_check_pct) reads 0.13% at ss, 1.71 V and −40 °C.
