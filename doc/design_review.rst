Design review
=============

The plan was reviewed before design against the specification alone. Each finding below is a failing case worked by hand through the plan, with the fix that the plan took and the test or run that covers it now or will cover it. A second review of the plan added cases 11 to 13. Figures come from the runs named beside them, on the schematic at the typical corner unless stated.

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
     - pfd_pump bench (exists). Lowest pole 52.5 MHz at tt, 42.1 MHz at ss and 61.3 MHz at ff on the schematic, nominal; 47 to 60 MHz over eight mismatch samples at tt. Design run pump_pulse at tt, trim 0: up path 48 MHz, down path 66 MHz.
   * - 2
     - The trim measured only the ring gain k, while the crossover follows Icp·R·k. res_high_po moves by ±15% and its temperature drift, one count was 16% of k, and the first trim steps were 25%, so bandwidth reached 4.19 MHz at ss and fell to 1.94 MHz at ff.
     - serious
     - The unit current is a voltage over a res_high_po replica of R, the ring is counted by a 9-bit gated counter, and the trim has 5 bits with steps under 12.5%.
     - Design run pump_static at tt gives Icp of 8.2, 16.2, 24.0 and 37.9 µA at trim 0, 8, 16 and 31, with Icp·R = vdd·(8 + trim)/230 by construction. The model sweep of bandwidth over corners, N, k and count errors comes with the model.
   * - 3
     - Coverage was set at the window's edges while the band search runs at vmid. At ss, N = 8, the fastest band gave 429 to 637 MHz at vmid, so calibration failed or locked at the top of the window.
     - serious
     - Coverage is set at vmid at every corner, and the divider and counter count right with vctrl at the pump's compliance limit.
     - Oscillator bench (exists), rows coverage_fast_vmid and coverage_slow_vmid: fastest band at vmid 1220, 941 and 1640 MHz and slowest 286, 205 and 424 MHz at tt, ss and ff. Divider bench (exists) at the ring's highest frequency at every corner.
   * - 4
     - The lock rows measure the raw ref-to-div time. At ss, 125 °C, leakage, skew and mismatch gave 57.5 ps, and a net charge of 2 fC a cycle gave 250 ps at 8 µA.
     - serious
     - The static error is designed to 25 ps at every code: net charge 0.2 fC a cycle, leakage into vctrl 10 nA at 125 °C with the preset switches, skew 5 ps.
     - pfd_pump bench (exists), nominal: net charge 0.18, 0.06 and 0.38 fC a cycle at trim 0 and leakage 18, 43 and 44 nA at the window's edges, at tt, ss and ff. Both miss the budget at the window's edges, and the static error row misses under mismatch (up to 1439 ps over eight samples at ff); see the pending list. The lock error at ss with the lowest trim forced comes with the corner runs of the loop.
   * - 5
     - The preset stayed at vhi after TRIM, so the loop was released far from lock and locked 4.9 to 5.65 µs after reset at ff.
     - serious
     - The preset returns to vmid before CLOSE, and the sequence totals 4.0 µs.
     - Comes with the controller and the model: lock time at ss and ff, N = 5 and 8, and the logic bench's check of the tap at release.
   * - 6
     - With the target 2% above the fastest band the loop slips 0.64 cycle a window, yet every window reads 31 or 32, so LOCKED asserts and LOST never does.
     - serious
     - The lock detector keeps a running sum of count less window length from CLOSE.
     - Comes with the controller: logic bench cases pinned at +1.5% and −2% and 1000 locked windows.
   * - 7
     - The pfet_01v8 threshold is about 0.80 V at tt, −40 °C, so at the old vmid of 0.94 V the pull-ups had almost no overdrive and 800 MHz could be out of reach.
     - serious
     - The window moves to 0.58·vdd to 0.80·vdd, vmid to 0.69·vdd and vhi to 0.75·vdd, with k budgeted at 1.0 to 3.0 per volt.
     - Oscillator bench (exists), rows ring_gain_low and ring_gain_high: k at vmid 2.02 to 2.23 per volt at tt, 1.92 to 2.15 at ss and 1.96 to 2.17 at ff.
   * - 8
     - With C1/C2 = 32 the margin at 4 MHz was 51 to 54.9° once the regulator, the wiring on vctrl, the loop latency and the ss R·C were counted.
     - serious
     - R = 7.5 kΩ, C1 = 42 pF, C2 = 0.6 pF drawn.
     - Filter as given, preset settling 190 ns in the design run pump_preset. The margin at every corner, N and trim comes with the model.
   * - 9
     - At a 2.9 MHz crossover the closed-loop −3 dB bandwidth is 5.1 MHz, so the bandwidth row passes or fails by definition.
     - serious
     - Bandwidth means the open-loop unity-gain crossover, and every report says so.
     - Comes with the model, which prints both.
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
     - Reset pulse 195 ps at tt, 249 ps at ss and 152 ps at ff, inside 150 to 250 ps. Skew between up and upb 2.1 ps at tt and 3.8 ps at ff, and 12.1 ps at ss against the 5 ps budget.
   * - Transistor loop (loop bench)
     - 10
     - From a reference lead of 0.80 to 0.86 ns the loop settles to 13.8, 32.5 and 24.3 ps over its last 32 reference cycles at tt, ss and ff, with the ring count exact, 4.38 mW at tt and a reference spur of −57.2 dBc at worst. One corner takes 22 to 28 minutes of CPU (loop_cpu_minutes in the log).
