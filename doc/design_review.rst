Design review
=============

The plan was reviewed before design against the specification alone. Each finding below is a failing case worked by hand through the plan, with the fix that the plan took and the test or run that covers it now or will cover it. A second review of the plan added cases 11 to 13. Figures come from the runs named beside them, on the schematic at the typical corner unless stated.

The figures for the servo's circuits come from these runs. The model bench was run with ``signoff sim signoff/comring.toml model --corner CORNER`` on the final PFD, and the logic bench ran with parameter sets made from the typical fit of that run. The pfd_pump bench was run with ``signoff sim signoff/comring.toml pfd_pump --corner CORNER -j 2`` on the first stretched PFD, in which a MIM capacitor on the reset node gave a 355 ps reset pulse at tt. That capacitor slowed the release from sync, so it was replaced by a weak pull-up in the reset NOR (347, 428 and 281 ps at tt, ss and ff in the design run pfd_reset). The pfd_pump bench is run again on the final PFD in the signoff run of ``make check``, and its figures below are marked as taken with the first stretched PFD. The pump and idle benches were run with ``signoff sim signoff/comring.toml BENCH --corner CORNER`` on the servo's pump. The planted faults are those of the faults check in the signoff run of ``make check``, and their figures come from the same benches run on a patched copy. The loop bench has not yet been run with the final PFD.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Steering at the mirror inputs leaves the twice-mirrored half idle between pulses. At ff, −40 °C and the lowest trim its mirror idles near 60 nA, the pole falls to 3 to 11 MHz and phase margin drops to 45 to 56°.
     - serious
     - Every pump mirror carries a standing current, so the pulse response has no pole under 40 MHz.
     - Design run pump_pulse (``sh benches/run_design.sh benches/design/pump_pulse.spice CORNER``) on the servo's pump, lower of the up and down paths at trim 0: 78.5, 57.3 and 120 MHz at tt, ss and ff. The pfd_pump bench gives lowest poles of 124.1, 93.2 and 161.4 MHz over eight samples (first stretched PFD).
   * - 2
     - The trim measured only the ring gain k, while the crossover follows Icp·R·k. res_high_po moves by ±15% and its temperature drift, one count was 16% of k, and the first trim steps were 25%, so bandwidth reached 4.19 MHz at ss and fell to 1.94 MHz at ff.
     - serious
     - The unit current is a voltage over a res_high_po replica of R, the ring is counted by a 9-bit gated counter, and the trim has 5 bits with steps under 12.5%.
     - Pump bench on the servo's pump: the up current is 8.43, 23.73 and 39.55 µA at trim 0, 15 and 31 at tt, with Icp·R = vdd·(8 + trim)/368 by construction, and trim 31 delivers 3.8, 5.0 and 3.1% less than 39 times the trim-0 current at tt, ss and ff. Model bench over N = 5 to 8 with the counts one off either way: crossover 2.80 to 3.44 MHz at tt, 3.24 to 3.80 MHz at ss and 2.64 to 3.12 MHz at ff. Logic bench cases trim_counts_vmid_high and trim_counts_vmid_low pass. The planted fault replica_units (16 units in the pump's replica of R instead of 23) raises the highest crossover to 4.74, 5.05 and 4.45 MHz and fails the bandwidth_high row.
   * - 3
     - Coverage was set at the window's edges while the band search runs at vmid. At ss, N = 8, the fastest band gave 429 to 637 MHz at vmid, so calibration failed or locked at the top of the window.
     - serious
     - Coverage is set at vmid at every corner, and the divider and counter count right with vctrl at the pump's compliance limit.
     - Oscillator bench (exists), rows coverage_fast_vmid and coverage_slow_vmid: fastest band at vmid 1220, 941 and 1640 MHz and slowest 286, 205 and 424 MHz at tt, ss and ff. Divider bench (exists) at the ring's highest frequency at every corner.
   * - 4
     - The lock rows measure the raw ref-to-div time. At ss, 125 °C, leakage, skew and mismatch gave 57.5 ps, and a net charge of 2 fC a cycle gave 250 ps at 8 µA.
     - serious
     - The static error is designed to 25 ps at every code: net charge 0.2 fC a cycle, leakage into vctrl 10 nA at 125 °C with the preset switches, skew 5 ps.
     - Without the servo the static error row missed under mismatch (up to 1439 ps over eight samples at ff), see finding 11 below. With the servo the pfd_pump bench gives 7.1 to 24.9, 12.2 to 39.3 and 9.9 to 33.6 ps over eight samples at tt, ss and ff in the signoff run of ``make check``. Idle bench at −40 and 125 °C: at most 7.74 nA. The model bench's largest nominal static error was 2.2, 3.2 and 2.0 ps with the 195 ps PFD. The lock error at ss with the lowest trim is not yet run, because it needs the loop bench with the final PFD.
   * - 5
     - The preset stayed at vhi after TRIM, so the loop was released far from lock and locked 4.9 to 5.65 µs after reset at ff.
     - serious
     - The preset returns to vmid before CLOSE, and the sequence totals 4.0 µs.
     - Model bench, lock time at the worst N from 5 to 8: 4.40, 4.67 and 3.85 µs at tt, ss and ff. Logic bench cases calibration_n5 to calibration_n8 and second_tap pass.
   * - 6
     - With the target 2% above the fastest band the loop slips 0.64 cycle a window, yet every window reads 31 or 32, so LOCKED asserts and LOST never does.
     - serious
     - The lock detector keeps a running sum of count less window length from CLOSE.
     - Logic bench cases pinned_fast (+1.5%), pinned_slow (−2%) and locked_windows (1000 windows) pass. The planted fault lock_threshold (a window counted bad only at a sum of ±3 instead of ±2) lets pinned_fast reach LOCKED on a ring 1.5% fast and raises the logic bench from 0 to 1 failure.
   * - 7
     - The pfet_01v8 threshold is about 0.80 V at tt, −40 °C, so at the old vmid of 0.94 V the pull-ups had almost no overdrive and 800 MHz could be out of reach.
     - serious
     - The window moves to 0.58·vdd to 0.80·vdd, vmid to 0.69·vdd and vhi to 0.75·vdd, with k budgeted at 1.0 to 3.0 per volt.
     - Oscillator bench (exists), rows ring_gain_low and ring_gain_high: k at vmid 2.02 to 2.23 per volt at tt, 1.92 to 2.15 at ss and 1.96 to 2.17 at ff.
   * - 8
     - With C1/C2 = 32 the margin at 4 MHz was 51 to 54.9° once the regulator, the wiring on vctrl, the loop latency and the ss R·C were counted.
     - serious
     - R = 7.5 kΩ, C1 = 42 pF, C2 = 0.6 pF drawn.
     - The filter is now R = 4.7 kΩ and C1 = 67 pF (case 4 of the changed plan). In the design run pump_preset an empty C1 settles to within 2 mV of vmid in 81 ns at tt and 163 ns at ss, −40 °C. Model bench, lowest margin over N and trim: 64.1, 60.5 and 64.5° at tt, ss and ff.
   * - 9
     - At a 2.9 MHz crossover the closed-loop −3 dB bandwidth is 5.1 MHz, so the bandwidth row passes or fails by definition.
     - serious
     - Bandwidth means the open-loop unity-gain crossover, and every report says so.
     - The model bench prints both, and its bandwidth rows read the crossover (2.64 to 3.80 MHz over the corners).
   * - 10
     - Edges force 5 to 10 ps steps and the four clkbuf_16 loads add 160 transistors, so the transistor loop had no margin in CPU time.
     - minor
     - The loop deck saves only what it measures, and a 100 ns slice is timed before the first full run.
     - Loop bench log (loop_minutes). A 10 ns slice was timed first at about 1 s of CPU a nanosecond, which set the closed run to 1.0 µs.
   * - 11
     - Sixteen bands at most 5% apart span at most 2.08, and each corner needs 1.77 at vmid while vmid alone moves the ring by 13 to 28% between supplies.
     - serious
     - The band capacitors are weighted 1 : 2.15 : 4.6 : 10, so the largest step at vmid is 17.7% at tt, 19.5% at ss and 15.3% at ff, and the bands span 4.3 times at every corner. The search residual and CALFAIL threshold follow with the controller.
     - Oscillator bench (exists), rows coverage_fast_vmid, coverage_slow_vmid and the printed band_step_max_pct.
   * - 12
     - No bench ran the transistor counter or the divider at N = 5 to 7. A counter that accumulates across gates reads 64, 128, 192 and 256 in a band search.
     - serious
     - A rising gate clears the counter, and a divider bench covers N = 5 to 8 and two consecutive gated counts at the ring's highest frequency at every corner.
     - Divider bench (exists), rows divider_ratio and divider_count at tt, ss and ff.
   * - 13
     - With en low the ring's nodes discharge, so every start is in pure common mode, and four inverting stages hold 11, 00, 11, 00 unless the latches overpower the inverters.
     - serious
     - The latches carry 0.55 of the main inverters' drive, which makes the common-mode state unstable, and one latch device is 0.05 µm wider than its twin, so an exactly symmetric simulation also leaves that state.
     - Startup bench (exists), rows start_forced and start_ramp at tt, ss and ff, both end bands.

Block runs
----------

Each block was run once at the typical corner for the findings above, on the schematic, and the other corners are given where they were run too.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Run
     - Finding
     - Result
   * - benches/design/ring_tuning.spice and the oscillator bench
     - 3, 7 and case 11
     - Fastest band at vmid 1218 MHz at tt, slowest 286 MHz. k at vmid 2.02 to 2.23 per volt at tt. Over the whole window the bands reach 156 MHz to 1673 MHz at tt, 123 to 1268 MHz at ss and 219 to 2230 MHz at ff, with at least 82.5% overlap.
   * - benches/design/pump_pulse.spice and the pfd_pump bench
     - 1 and 4
     - Pulse-response pole 48 MHz on the up path and 66 MHz on the down path at trim 0. Net charge 0.18 fC a cycle at trim 0, leakage into vctrl 18 nA at 0.80·vdd at tt (43 nA at ss and ff), so the leakage budget of 10 nA is missed at the window's edges.
   * - benches/design/reg_loop.spice, reg_psrr.spice, reg_noise.spice and reg_step.spice
     - 8 (the regulator's pole in the loop)
     - With the real ring as load the regulator's own phase margin is 84 to 87° at tt, 84 to 89° at ss and 83 to 86° at ff. Its closed-loop bandwidth is 36 to 68 MHz at tt and falls to 26 MHz at ss at light load, against the 60 MHz budget. PSRR at 1 MHz is 49.5 dB at vmid and 42.9 dB at the window's top with the fastest band, against 46 dB. Input noise is 14.6 nV/√Hz at 1 MHz against 8 nV/√Hz. These budgets move to the loop model, which takes the measured figures.
   * - Divider bench
     - 3 and case 12
     - At 1750, 1300 and 2300 MHz at tt, ss and ff, above the fastest band at the window's top (1673, 1268 and 2230 MHz), every ratio from N = 5 to 8 was right and two consecutive gated counts both read 64. The design run divider_fmax at tt found N = 8 and the counter still right up to 1900 MHz.
   * - benches/design/pfd_reset.spice
     - 4
     - Reset pulse 195 ps at tt, 249 ps at ss and 152 ps at ff, inside 150 to 250 ps. Skew between up and upb 2.1 ps at tt and 3.8 ps at ff, and 12.1 ps at ss against the 5 ps budget. The final PFD's weak NOR pull-up stretches the pulse to 347, 428 and 281 ps in the same run (see Static phase error with mismatch, Attempt 3).
   * - Transistor loop (loop bench)
     - 10
     - From a reference lead of 0.80 to 0.86 ns the loop settles to 13.8, 32.5 and 24.3 ps over its last 32 reference cycles at tt, ss and ff, with the ring count exact, 4.38 mW at tt and a reference spur of −57.2 dBc at worst. One corner takes 22 to 28 minutes of CPU (loop_cpu_minutes in the log).

Review of the first loop
------------------------

The first transistor loop was reviewed after it was built. Its netlists were read device by device, the signoff run of a clean clone was read at every corner, and short operating-point, AC and DC Monte Carlo runs of the pump, filter, regulator, ring and restorer were made at ss, ff and the crossings. Four planted errors were applied to a copy of the measurement code. The findings keep the review's own numbers, 11 to 25, which are not those of the plan review's cases above. Each fix is given with the run that shows it, on the schematic. Where that run has not been made yet, the run that will cover the finding is named and marked as not yet run.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 30 31

   * - #
     - Failing case
     - Severity
     - Fix
     - Run that shows it fixed
   * - 11
     - Mismatch of the pump's standing currents gave a static error of up to 1439 ps, with 21 of 24 samples over 100 ps. The 2.2 µA standing currents cross six mirror pairs into vctrl, and σ of the idle current grows as √(idle × pole), so area alone cannot fix it.
     - serious
     - An offset servo. A phase sampler in the PFD reports whether up or dn rose first, comring_ctrl steps a signed code in LOCKED, and a 7-bit sign-magnitude DAC in the pump sources or sinks 20 nA a step into vctrl. The pump alone still gives σ of 221 to 357 nA at vmid.
     - Without the servo the pfd_pump bench gives 148 to 813 ps at tt, 105 to 659 ps at ss and 144 to 811 ps at ff over eight samples, so the row rests on the servo. With the servo the bench gives 7.9 to 24.2 ps at tt, 14.9 to 24.9 ps at ss and 7.9 to 24.1 ps at ff over eight samples, at final codes of −21 to 18 (first stretched PFD).
   * - 12
     - The idle current moved 20 to 44 nA across the window and the up and down currents differed by 5 to 8% at trim 31, because the L = 0.15 PMOS cascodes had gm/gds of 3 to 10 and several cascodes were in triode at ss.
     - serious
     - Cascodes at L = 0.5 or longer, biased by replicas that track Vgs + Vdsat. The PMOS cascode bias sits a vdd-tracking resistor drop below the supply.
     - Pump bench (up against down over the window at every code, at most 3%): 2.54, 2.60 and 2.97% at tt, ss and ff on the servo's pump. Idle bench at −40 and 125 °C: at most 7.74 nA. Each pfd_pump sample's idle current moves by less than 6 nA across the window. The pump is not drawn yet, so the row meant for the extracted pump runs on the schematic.
   * - 13
     - Regulator PSRR at 1 MHz was 42.8 to 43.3 dB at the window's top at ss and ff against 46 dB, noise 14.6 nV/√Hz against 8, and bandwidth 26 MHz at ss at light load, so supply and random jitter had no margin.
     - serious
     - Wider input pair (120/1.7), pfet_01v8_lvt loads at L = 1, a 3200 µm pass device at L = 0.2 and a 400 µA tail. The model takes the measured figures.
     - Design runs reg_psrr, reg_noise and reg_loop (``sh benches/run_design.sh DECK CORNER``) with the ring as load: PSRR at the window's top 50.3, 48.7 and 43.2 dB at tt, ss and ff, noise at vmid 7.83, 9.42 and 6.79 nV/√Hz at 1 MHz, closed-loop bandwidth at least 86.2, 63.8 and 131.2 MHz. PSRR at ff and noise at ss still miss their budgets. Model bench: supply-induced jitter 4.31, 5.55 and 3.59 ps peak to peak and random jitter 6.28, 6.34 and 5.63 ps rms (an estimate) at tt, ss and ff.
   * - 14
     - The lock rows were read while the error still drifted (14 ps over the last 0.3 µs at ss), and the ff corner took 30.8 CPU minutes.
     - serious
     - The specification's two-run form, with a drift figure. The settling run is repeated at twice the length when it drifts by 2 ps or more, and fails if it still drifts.
     - Loop bench at tt, ss and ff: drift 0.52, 0.58 and 0.03 ps, and 17.2, 18.0 and 20.5 CPU minutes a corner.
   * - 15
     - Several README figures came from runs that cannot be repeated.
     - serious
     - Each figure names the bench or design run that made it, and scratch-run figures are removed.
     - Reading the README.
   * - 16
     - The measurement tests let three of four planted window errors pass.
     - serious
     - Test signals that differ inside and outside each window, with the worst value on the window's edges.
     - The measurement tests in ``make test``: 48 pass. Each planted error (power, ripple and ring count over the whole record, windows shifted or shortened, drift halves swapped, sign errors) failed a test. The errors were applied to a scratch copy and are not kept.
   * - 17
     - The crossings were neither run nor listed.
     - serious
     - ``make crossings`` runs each block's shortest bench at four crossings. The results are listed in Crossings.
     - Oscillator, startup, quadrature, coldtap and divider benches at all four crossings, before the ring's band keepers were added. Not yet run: pfd_pump, idle, pump, the regulator's design decks and the model bench. No pending key lists the crossings yet.
   * - 18
     - CI spent about four hours of one core.
     - serious
     - CPU minutes printed by the loop bench, the crossings script and ``make check``, and costs cut without weakening what a run shows.
     - Loop bench 17.2 to 20.5 minutes a corner before the servo and 28.5 to 33.1 minutes with it, in the signoff run of ``make check``. The whole ``make check`` prints its CPU minutes and used 224.8, over the 200 allowed, so the item stands in signoff/pending (ci_cpu) with its causes.
   * - 19
     - Pump and divider names were abbreviations, and one reason was repeated on rows of devices.
     - minor
     - Whole-word names, with a reason given once where it is first needed.
     - Reading the pump, divider, filter and PFD netlists and the pfd_reset and pump_pulse design decks.
   * - 20
     - The fast preset ladder was switched only at its bottom, so between presets its taps sat near vdd and the off preset switches leaked 238 nA at tt, 125 °C and up to 1.3 µA at ff, 125 °C into vctrl (142 and 790 ps of static error, nominal). No corner was hot with a typical or fast process.
     - critical
     - The fast ladder is cut at both ends between presets. A 5 µA slow ladder, on whenever en is high, holds both taps at 0.69·vdd inside the window, so every off switch keeps a negative gate drive. The switches are fingered with their drains on vctrl or C1. A project row holds the idle current at −40 and 125 °C.
     - Idle bench, pump and filter together: 4.51 and 5.99 nA at tt, 3.31 and 4.78 nA at ss, 7.12 and 7.74 nA at ff, at −40 and 125 °C. Design run pump_preset: an empty C1 settles to within 2 mV of vmid in 81 ns at tt and 163 ns at ss, −40 °C. The planted fault ladder_top_gate (the fast ladder's top switch gated by preset instead of fastoff) gives 1361, 196 and 7383 nA at 125 °C at tt, ss and ff and fails the idle_current row. Not yet run: the idle bench at the crossings.
   * - 21
     - At ss, 1.71 V, −40 °C the fastest band reached only 618 MHz at vmid (k 4.7 to 5.4 per volt), so a band search at vmid failed for N = 8.
     - serious
     - A second search tap. When band 0 is short of the target at vmid, the search runs at vhi and CLOSE releases the preset there. Project rows hold the fastest band at vhi and k at vhi cold and at low supply.
     - Coldtap bench at −40 °C and 1.71 V: fastest band at vhi 1147.0, 892.3 and 1488.9 MHz and k 2.77, 3.33 and 2.24 per volt at tt, ss and ff. Logic bench cases second_tap and slow_ring pass.
   * - 22
     - The band capacitors' bottom-plate nodes carried no load. Loads of 1.1 to 3.6 fF took the fastest band at vmid at ss from 954 to 845 MHz.
     - serious
     - Estimated loads on all 32 plates, square capacitors, fingered switches, folded pull-ups and re-centred bands. Keepers hold the plates of switched-off capacitors to their nodes.
     - Oscillator bench: fastest band at vmid 1177.2, 919.9 and 1567.2 MHz at tt, ss and ff.
   * - 23
     - The divider bench's clock followed vdd alone, so at ff, 1.71 V, 125 °C it tested 1.3 GHz with the ring reaching 1774 MHz.
     - serious
     - The bench clocks the divider 5% above the ring's fastest band at the window's top, found from the ring in a first pass at the same corner.
     - Divider bench before the keepers: clocks of 1763.5, 1352.2 and 2329 MHz at tt, ss and ff and 1876.6 MHz at the fast-hot crossing, with no wrong ratio or count.
   * - 24
     - The kit takes mismatch from mult, not m, so m=N devices got one unit's σ, fully correlated.
     - minor
     - mult=N beside m=N wherever copies must mismatch independently.
     - Reading the pump netlist, where every m=N carries mult=N. The pfd_pump samples use it, and the pump bench with four samples at tt gives a DAC DNL of 0.19 to 0.31 LSB and a step of 18.8 to 19.9 nA.
   * - 25
     - Phase margin by hand at ss with the 26 MHz regulator and a 42 MHz pump pole was 57° at 3 MHz and 50° at 4 MHz.
     - risk
     - The regulator's bandwidth is raised (finding 13), and the model's margin uses the fitted regulator and pump poles.
     - Regulator bandwidth with the ring at least 63.8 MHz at ss. Lowest pump pole 78.5, 57.3 and 120 MHz at tt, ss and ff (design run pump_pulse). Model bench, lowest margin: 64.1, 60.5 and 64.5° at tt, ss and ff.

Review of the changed plan
--------------------------

After the first loop the plan changed in four places: an offset servo against the pump's standing-current mismatch, a lower pump unit current, a second search tap at vhi, and a preset ladder cut at both ends. The changed plan was reviewed by a reviewer who was given only the specification and the changed plan. Its cases were worked with short scripts (a linear loop model, an event-driven acquisition run, a window-level run of the servo rule and noise integrals) and with DC runs of single devices, and no circuit of the plan was simulated. The fix taken below sometimes differs from the one the review proposed, and the table says so. Rows marked not yet run will be filled from the named run.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 30 31

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - 1
     - A pfd_pump bench that searches for the servo's code with transients cannot fit in the CI budget. Eight samples at three corners already cost 103 minutes, and a search over 2304 points adds 242 to 480 minutes.
     - critical
     - The servo's search runs on DC quantities of the transistors: the idle current into the held vctrl at each trim code and hold voltage, the DAC transfer for each sign, and the up and down currents at each code, with the comring_ctrl rule applied to them. Transients then run only at the final code, at trim 0, 15 and 31 and each hold voltage, and calibrate the pulse terms used at the other codes. The sweep of every code on transients is a make target whose results are recorded.
     - pfd_pump bench with the servo (first stretched PFD), eight samples: 7.9 to 24.2, 14.9 to 24.9 and 7.9 to 24.1 ps in 13.1, 12.6 and 14.1 CPU minutes at tt, ss and ff. The sweep of every trim code at tt, nominal, with the 195 ps PFD (``make pfd-pump-sweep PFD_PUMP_FLAGS="--samples 0"``) gave at most 7.80 ps over 96 transients in about 11 CPU minutes, and the interpolated trims were within 0.82 ps of it.
   * - 2
     - With the pump's mismatch the loop does not lock under 50 ps within 5 µs. The servo starts from code 0 after reset and needs 0.17 to 0.65 ms to converge.
     - serious
     - The code is cleared only by rst_n and is kept through LOST and recalibration. A write to OFFSET sets it, so a driver can restore a stored code before calibrating. The lock_time row is the nominal part, and the model also prints the first lock after power-on with a one-sigma standing offset (0.05 to 0.7 ms from code 0). The datasheet states both.
     - Logic bench case offset_restore passes, and it locked in 3.76 µs with the fit of the 195 ps PFD. Model bench lock time 4.40, 4.67 and 3.85 µs at tt, ss and ff. The first lock after power-on (first_lock_time_us, 16 steps of offset) was 39.2, 35.3 and 46.9 µs in the model bench with the 195 ps PFD.
   * - 3
     - The hold rule did not say what happens to the stored direction when a new seek starts, and every reading of it fails: the code hops at every check, alternates between two codes, or follows drift one way only.
     - serious
     - Explicit SEEK, HOLD and PROBE states, entered in SEEK on every entry to LOCKED. SEEK judges 256-cycle windows against ±128 and HOLD judges 1024-cycle windows against ±512. Every 512th hold window is a probe at the neighbouring code on the held side. The 128 cycles after every change of code are not summed. The 20 nA step was kept, and the review's 5 nA step was not taken.
     - Logic bench cases servo_offset, servo_probe, servo_drift_sinking and servo_drift_sourcing pass. In servo_offset the error was 109 ps before the servo and −1.3 ps after it, with the fit of the 195 ps PFD.
   * - 4
     - Random jitter was budgeted only at k = 3 per volt. At k = 5 per volt, where the trim is sized for ss, 1.71 V, −40 °C, it is 11.4 ps, and supply-induced jitter is 26.6 ps.
     - serious
     - R = 4.7 kΩ, C1 = 67 pF and about 1.2 pF on vctrl in all, with the zero and pole ratio kept. The unit current is vdd/(368·R), about 1.04 µA, so Icp spans 8.3 to 40.6 µA and Icp·R is as before. The regulator's noise (7.83 nV/√Hz at tt) and PSRR (43.2 dB at ff at the window's top) do not reach the review's 5 nV/√Hz and 48 dB.
     - Model bench: random jitter 6.28, 6.34 and 5.63 ps rms (an estimate) and supply-induced jitter 4.31, 5.55 and 3.59 ps peak to peak at tt, ss and ff. The divider and PFD noise in the estimate is an assumed floor of −150 dBc/Hz (0.23 to 0.28 ps), not a fitted figure. Not yet run: the model bench at the slow-cold crossing.
   * - 5
     - A ladder cut at both ends floats toward vdd at ff, 125 °C, and the tap switches then leak 61 to 426 nA into vctrl.
     - serious
     - The review's fix (top end open, ladder tied to vss, PMOS-only switches) was not taken. A 5 µA slow ladder, on whenever en is high, holds both taps at 0.69·vdd between presets, so no tap floats and every off switch keeps a negative gate drive.
     - Idle bench at −40 and 125 °C, pump and filter together: at most 7.74 nA (ff, 125 °C). Not yet run: the idle bench at the crossings.
   * - 6
     - The CALFAIL threshold of 12% was below its own derivation, so a correct calibration at 500 MHz could read 12.9% and fail.
     - serious
     - 13%: half the largest adjacent band step at vmid (19.5%), one count of the 8-cycle search at N = 5 (2.5%) and one of the 32-cycle count (0.6%), rounded up. The oscillator bench prints the largest step.
     - Oscillator bench: largest step 16.15, 15.80 and 16.68% at tt, ss and ff. At the slow-cold crossing it was 22.5% before the keepers, above the 19.5% that the threshold allows for, which is open. Logic bench case calfail_threshold passes: counts 12% off calibrate and counts 14% off give CALFAIL.
   * - 7
     - A single cycle slip raised LOST with no way back to LOCKED, so the servo stopped for good.
     - minor
     - On LOST the lost bit stays set, the sum restarts, and ten good windows give LOCKED again, where the servo re-enters SEEK.
     - Logic bench case lost_returns passes.
   * - 8
     - A binary DAC's worst step, between codes 31 and 32, can exceed one step and leave 60 to 100 ps.
     - minor
     - The DAC is built from unit elements (bit k is 2^k units, each mismatched independently), so DNL stays within ±0.5 step.
     - Pump bench, offset_dnl row: 0.025, 0.025 and 0.021 LSB at tt, ss and ff, and 0.19 to 0.31 LSB over four mismatch samples at tt. The pfd_pump bench measures each sample's step: 16.2 to 22.2 nA at tt, 13.4 to 17.6 nA at ss and 19.4 to 27.9 nA at ff.
   * - 9
     - The margin budget left out the pump's pole, which the plan allowed as low as 40 MHz (54.5° at 4 MHz).
     - minor
     - The pump was not changed to put its pole above 80 MHz. The model carries the fitted pump pole, so the phase_margin row includes it.
     - Lowest pump pole 78.5, 57.3 and 120 MHz at tt, ss and ff (design run pump_pulse). Model bench with the fitted pump pole, lowest margin: 64.1, 60.5 and 64.5° at tt, ss and ff.
   * - 10
     - A flip-flop sampler reads neither output between −Δ and +Δ of its capture offset, so the servo can stop anywhere in that band.
     - risk
     - A symmetric arbiter (cross-coupled NAND gates with a metastability filter) decides whether up or dn rose first. Its grant is captured at the end of the pulse and held as refleads and divleads until the next cycle. Its capture offset is counted in the static error.
     - pfd_pump bench, capture offset (ref minus div) over eight samples: −11.5 to 11.5 ps at tt, −20 to 20 ps at ss and −11.5 to 20 ps at ff (first stretched PFD).
   * - 11
     - Two figures were wrong. The random-jitter terms of 6, 4, 3, 2 and 2 ps add to 8.3 ps, not 8.1 ps, and the first trim step (8 to 9 units) is exactly 12.5%, not under it.
     - minor
     - Both figures are corrected. No bench or row depends on them.
     - Reading.

Review of the drawn pump
------------------------

The drawn pump was reviewed against its schematic before its extraction went into the loop. Its extracted netlist was read net by net for wiring and coupling, single devices were swapped between the schematic and the drawn fingers in DC runs of the pump at the window's edges, and the pump, pfd_pump and model benches were run at tt on copies of the project. The figures in the last column come from the ``signoff run`` of ``make check`` at edfbbed, with the extracted pump, unless a copy is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - 1
     - The PMOS tail diode was drawn in fingers of w = 4 and its tails in fingers of w = 8. The kit's models are not linear in finger width, so the pump current fell by 9.5% against the schematic.
     - serious
     - Every mirror is drawn with one finger width on both sides, and the schematic is written with the drawn fingers, so the two agree device by device.
     - LVS of signoff/comring_pump.toml, which compares each device's total width. Pump bench: up current 8.57 to 40.46 µA from trim 0 to 31 at tt. Unit bench: 0.992 to 1.031, 0.998 to 1.050 and 0.986 to 1.018 of (8 + trim)·vdd/(368·r) at tt, ss and ff.
   * - 2
     - With the drawn fingers the up and down currents parted at the window's top, 3.10, 3.15 and 4.08% at tt, ss and ff.
     - serious
     - The up tails are 2% shorter than the down tails, which centres the difference over the window.
     - Pump bench on the extracted pump: 1.70, 1.59 and 2.66% at tt, ss and ff.
   * - 3
     - The pump's wiring nearly doubled its charge gain near zero phase (29.9 µA at trim 8 against a mean of about 14 µA), so the crossover rose to 5.2 to 6.1 MHz and the margin fell to 51.9° at tt. The mirror gates ran across the routing channel, each switch line ran beside its complement, and the PFD's output stage was sized for 20 fF where the pump's switch lines carry 23 to 32 fF of wire.
     - critical
     - The standing-current cascodes and the dac's output devices moved into the output block, every switch line runs between static nets, and the PFD's output stage is three times wider.
     - Model bench: pump gain 17.5, 19.8 and 19.5 µA against 16.8, 17.1 and 20.8 µA mean, crossover 2.92 to 3.60, 3.36 to 3.95 and 2.66 to 3.16 MHz, margin 62.5, 57.9 and 63.7° at tt, ss and ff.
   * - 4
     - The replica fault patched only the schematic, so with the extracted pump in every bench it could no longer move a row of the model.
     - serious
     - The fault patches the schematic and the layout alike and rebuilds the layout, so the extracted pump carries the slip.
     - Faults check of ``make check``: the replica fault fails bandwidth_high.
   * - 5
     - The loop bench took 28.5 to 33.1 CPU minutes a corner, and ``make check`` 224.8 minutes against the 200 that two cores allow in two hours. Its fit repeated the model bench's noise runs, impulse kicks and sampler search, which the comparison never reads.
     - serious
     - The loop bench fits only what the comparison reads, holds the ring for 40 ns instead of 100 ns before release, and its decks use the KLU solver. The loop's figures on the old circuits moved by noise only (lock error 21.994 ps before and after at tt).
     - Loop bench: 23.0, 22.2 and 26.3 CPU minutes at tt, ss and ff. The whole ``make check`` time is in the README.

Review of the logic, the model and the drawn pump
-------------------------------------------------

The third review read the controller, the loop model and its fit, the offset servo, the drawn pump and its extraction, the faults and CI, and ran a clean clone and the model bench at the slow-cold crossing. The figures in the last column come from ``comring_model rows`` on the fits of ``signoff sim signoff/comring.toml model --corner CORNER`` runs, with the extracted pump, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - 26
     - The lock time held only for a matched pump. With a one-sigma standing offset the first lock took 50 to 62 µs, because the servo's seek moves one code per 384 cycles.
     - serious
     - An offset acquisition in comring_ctrl runs from the loop's release (Offset acquisition). Its sign-sign decisions take ten cycles each and halve the step on every reversal, from 24 codes down to 1. The model bench measures σ of the standing offset from sixteen pumps with their own mismatch in one DC run at the corner, and the model sweeps the offset over 25 points from −3σ to +3σ at N = 5 to 8.
     - Row lock_time_mismatch: 4.16, 4.34 and 4.14 µs at tt, ss and ff, with σ of 141, 118 and 168 nA (6.8 to 7.4 DAC steps), in the signoff run of ``make check`` at a38fd1c. Logic bench cases acquisition_n5_low to acquisition_n8_between, lost_in_acquisition, recalibration_keeps_code, servo_set_during_acquisition, servo_set_after_lock and beyond_range.
   * - 27
     - The model bench could not run at ss, 1.71 V, −40 °C. Its ring fit sized the vddr ramps by process name, gave too few edges near 0.94 to 0.99 V and stopped.
     - serious
     - Two probe runs measure the fastest and slowest bands at the window's low edge and at the grid's top, and every ramp step lasts 0.45 of the ring's period there. A band that gives no edges below the window is recorded as stopped (Model fit). The rows of the model are held at −40 °C and 1.71 V at every process corner.
     - Model bench at −40 °C and 1.71 V at tt, ss and ff in the signoff run at a38fd1c: supply-induced jitter 7.95, 7.58 and 7.54 ps, random jitter 9.57, 8.83 and 7.60 ps (an estimate), crossover 2.53 to 3.02, 2.36 to 2.79 and 2.27 to 2.58 MHz, margin at least 64.4, 64.9 and 63.0°.
   * - 28
     - The crossover spread from 2.66 MHz at ff to 3.95 MHz at ss, and the margin was 57.9° at ss.
     - serious
     - The trim holds Icp·R·k within ±1.5% over the corners, but the loop gain follows the pump's charge slope near zero offset, which is 1.04, 1.16 and 0.94 times its DC current at tt, ss and ff. The counts cannot see it, so the trim constant moves from 4.16 to 3.75, which centres the crossover over the three corners. The rows keep the specification's 2 to 4 MHz, and 2.4 to 3.6 MHz with 58° is the design target.
     - Model rows in the signoff run at a38fd1c: crossover 2.74 to 3.21, 2.98 to 3.58 and 2.35 to 2.99 MHz, lowest margin 63.7, 59.9 and 63.5° at tt, ss and ff, and 2.27 to 3.02 MHz with at least 63.0° at −40 °C and 1.71 V. The spread over corners and crossings (2.27 to 3.74 MHz) is wider than the 2.4 to 3.6 MHz target, which stays in signoff/pending (bandwidth_target). Logic bench cases trim_counts_vmid_high and trim_counts_vmid_low with the new constant.
   * - 29
     - The pump's standing currents set 57% of the random jitter's variance.
     - risk
     - None now. The row is met with margin at every corner.
     - Model rows, rms_jitter_pump_ps.
   * - 30
     - The CPU figure in the pending list did not follow the last clean-clone run.
     - minor
     - The ci_cpu entry gives the last clean-clone run's figure.
     - CI log.
   * - 31
     - The servo and the stretched reset pulse cost 16 dB of spur against the first loop.
     - minor
     - None now. The spur meets −35 dBc by about 5 dB.
     - Loop bench, spur_dbc.
   * - 32
     - The fit's reductions (awk in benches/fit/ and fit.sh) had no tests, and a copy with the ISF halved passed every test and row.
     - serious
     - Every reduction moved into comring_fit in measure/, beside the loop's measurement code, with 71 known-answer cases (Model fit). At tt the new fit file equals the old one byte for byte.
     - ``make test``: 119 measurement cases pass. A copy with the ISF halved fails isf_cosine.
   * - 33
     - At ss, 1.71 V, −40 °C the model missed lock_time (8.47 to 8.84 µs), with the trim at code 0 for N = 5 and 6.
     - serious
     - The calibration is shorter: START 20 cycles instead of 40, 16 cycles of preset settling instead of 20, and no preset settling where the preset already stands (the first trim count after a search at vmid, CLOSE after a search at vhi), 0.36 to 0.44 µs in all. The design run pump_preset settles an empty C1 within 2 mV in 163 ns at ss, −40 °C. The offset acquisition's DAC current also shortens the pull-in. Two adaptive-step variants of the acquisition were tried and dropped (Design failures).
     - Row lock_time_cold: 4.44, 4.64 and 4.18 µs at tt, ss and ff at −40 °C and 1.71 V, in the signoff run at a38fd1c.
   * - 34
     - The idle drift counted during TRIM moves one count for 11 to 22 DAC codes, so it cannot find the code.
     - serious
     - The acquisition takes no seed from the idle drift. Three sigma of the measured mismatch is 21 to 29 codes at the corners and at −40 °C, 1.71 V, which its first step of 24 codes and a second reach, so no seed is needed and the sequence keeps its length.
     - Row lock_time_mismatch, and the 25-point sweep in the model bench's log.
   * - 35
     - A binary search after release reads the acquisition tail, and a die at exactly 48 codes passes where one at 56 codes fails.
     - critical
     - The search is sign-sign and halves its step only on a reversal, so during the tail the code follows the frequency error at release and comes back once the tail has decayed, with the DAC's current helping the pull-in. The model sweeps 25 offsets from −3σ to +3σ, so dies between the search's codes are run. No time was taken from BAND and TRIM.
     - Row lock_time_mismatch at tt, ss and ff. Logic bench cases acquisition_n5_between and acquisition_n8_between (1.3σ and −1.7σ).
   * - 36
     - A ring gain of 5 per volt at vhi when cold would break both jitter rows with 43 dB of PSRR.
     - serious
     - The ring is not changed. k at vhi when cold is 2.77, 3.33 and 2.24 per volt at tt, ss and ff, and the project's row ring_gain_vhi_cold is tightened from 5.0 to 4.0 per volt. k at vmid when cold reaches 5.25 per volt at the slow-cold crossing, so the jitter rows held at −40 °C and 1.71 V are measured there directly.
     - Coldtap bench, row ring_gain_vhi_cold. Model bench at −40 °C and 1.71 V, rows supply_jitter_cold and random_jitter_cold.
   * - 37
     - A clean clone's ``make`` and ``make check`` stopped at "No module named 'gdstk'", because only .ci/run installed it.
     - serious
     - The Makefile makes its own virtual environment under build/venv with the pinned gdstk, and .ci/run installs only the system packages before ``make check``.
     - ``.ci/run`` on a clean clone with an empty HOME.
   * - 38
     - Band switches gated by the 1.8 V band bits let supply ripple past the regulator: 48.2 ps at ss.
     - critical
     - Bits buffered on vddr; lvt switches, 1.5 times wider.
     - Rows supply_jitter and supply_jitter_transistor.

Review of the offset acquisition
--------------------------------

The offset acquisition was reviewed by a reviewer who had no part in it and was given the specification, the plan, the locked rows, the design note and the RTL. Cases were worked with the loop model on the fits of tt, ss and ff. The figures in the last column come from the logic bench and from ``comring_model rows`` on the same fits.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - 1
     - The servo bit cleared during an acquisition ended it with no code known, and setting the bit again started nothing. A die at +1.5σ kept code 63 from the release transient and a static error of −962 ps, which the seek removes in about 280 µs.
     - serious
     - An acquisition starts whenever the servo bit is set while the loop runs and no code is known, as well as at release.
     - Logic bench cases servo_set_during_acquisition and servo_set_after_lock: under 100 ps 0.50 and 0.47 µs after the set, code −11 where −11 cancels.
   * - 2
     - A die beyond the DAC's range never ended the acquisition, so the servo never ran.
     - minor
     - Sixteen outward decisions in a row at ±63 end it. A first rule of two decisions ended acquisitions inside the release transient, which holds the code at the limit for up to a microsecond (Design failures).
     - Logic bench case beyond_range: the acquisition ends with code 63 and LOCKED.
   * - 3
     - The design note said the code moves toward the die's code during the release transient, where it follows the frequency error at release.
     - minor
     - The note is corrected.
     - Reading.
   * - 4
     - The note gave the seek rate as one code per 256 cycles, where it is one per 384 with the blanking.
     - minor
     - The note is corrected.
     - Reading.
   * - 5
     - The plan's LOCKWAIT row still describes a seeded search with 0.3 µs taken from BAND and TRIM, and its STATUS map lacks the acquisition bit.
     - minor
     - The project's documents describe the acquisition as built (README, Offset acquisition). The plan is not the project's to edit.
     - Reading.
   * - 6
     - lock_time_cold was not reported, and every first release now drives the code toward the rail.
     - risk
     - The model bench runs at −40 °C and 1.71 V at every process corner.
     - Rows lock_time_cold and, at the nominal corners, lock_time_mismatch.

Checked and not at fault: the decision timer (six blanked and four summed cycles), the widths of the sum, step, target and timer, the sign of a decision, the clamp at ±63, the end rule, an OFFSET write during an acquisition, recalibration from a stale code, the hand-over to the seek with its blanking, the sampler's offset and window, count errors of one, and dies between the search's codes.
