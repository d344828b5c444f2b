# Design failures

Each entry gives what broke, its cause and its fix.

## Behavioural loop locked at the wrong control voltage
The event-driven loop (benches/design/loop_behavioural.spice) settled at 1.096 V instead of the 1.242 V lock point. Its oscillator's frequency table ran from 0.5 V to 2.0 V, and the linear law gave a negative frequency at 0.5 V, so the interpolated gain was wrong everywhere. The table now spans 1.0 V to 1.5 V, inside the control window.

## Divider edges before the first reference edge
In the same deck the first divider edges came before the reference had started, so the PFD held dn high and pulled vctrl down by 90 mV in 20 ns before the loop ever saw a reference edge. The reference now starts 1 ns before the first divider edge. The transistor loop bench does the same in two passes: it finds the first divider edge with the reference held low, then starts the reference 1 ns ahead of it.

## Ring far too slow
The first ring ran at 210 to 300 MHz at vmid at tt, because pfet_01v8 at L = 0.3 gives about 12 µA/µm at 1.2 V against 50 µA/µm at L = 0.15 (gm/ID tables). The pull-ups moved to L = 0.15.

## Ring rising edges slow
The latches were first sized by width ratio, so the lvt latch pull-down nearly matched the weaker main pull-up. They are now sized by drive.

## Ring held in common mode
With latches at about 0.3 of the main drive, the state 11, 00, 11, 00 held at tt and ss, and a PMOS-heavy latch did not help. The latches now carry about 0.55 of the main drive, and one latch device is 0.05 µm wider than its twin so that an exactly symmetric simulation also leaves the state. The startup bench checks both end bands at every corner.

## Ring too slow at ss after the latch fix
The stronger latches dropped the fastest band at ss vmid to 766 MHz. The nfets moved to L = 0.15 and the stage was scaled to 13 µm, which gives 943 MHz.

## Band range short at ff
The slowest band at ff vmid was 469 MHz, 1% under 475 MHz, and an undersized bit-1 switch made the steps uneven. The capacitors are now weighted 1 : 2.15 : 4.6 : 10 with switch widths in proportion, which gives 424 MHz.

## Pump steering pair dumped to vdd
The NMOS steering pair's dump side went to vdd, so its common source moved 0.1 V on each edge and a 200 ps pulse delivered only 70% of its charge. The dump now goes into a dummy PMOS diode at the same level as the working side.

## Pump mirror ratio errors
Uncascoded L = 0.5 mirrors gave ratio errors of 4 to 8% from drain voltage differences, and 75 nA of idle drift across the window. Each mirror input is now cascoded like its output.

## Pump standing currents drifting between corners
Standing currents scaled by length ratio from nbias and pbias drifted by ±275 nA between ss and ff. They now come from one reference branch copied 1:1 into both sides, which leaves −7 to −22 nA at vmid.

## Pump idle mismatch against the pulse pole
A pulse pole of 40 MHz at ss needs about 2 µA idling in each output mirror, and the mismatch of that idle current (σ about 200 nA into vctrl) gives up to 880 ps of static phase error over eight samples at tt and up to 1439 ps at ff (pfd_pump bench in the signoff run of make check). Lowering the idle current trades the pole for the error, and follower-driven mirrors rang. The attempts are recorded in Static phase error with mismatch. The replica-biased pump still gives σ of 221 to 357 nA at vmid and 105 to 813 ps over eight samples at each corner, so the fix is an offset servo that cancels the standing current in LOCKED.

## Pump leakage at the window's edges
The output cascodes lose headroom at the window's edges, so the idle current into vctrl reached 18 nA at tt and 43 nA at ss and ff against 10 nA. The cascodes are now at L = 0.5 or longer with replica bias, and the idle bench gives at most 5.77 nA at −40 and 125 °C.

## Preset too slow
The first preset left C1 60 mV short after 190 ns because pfet_01v8 switches are weak, and a ladder of a few µA has a 5 µs time constant on 42 pF. The switches are wider and a second, 2 kΩ ladder runs only during preset.

## Regulator PSRR with Miller compensation
Miller compensation to vddr held the pass gate to vddr, so the vdd ripple appeared across the pass device's gate and source and PSRR was 35 dB. The dominant pole is now a 7.2 pF capacitor from the pass gate to vdd, so the gate follows the supply.

## Regulator pass device at minimum length
At L = 0.15 the pass device's Early voltage was 0.75 V (0.34 V at ff) with 0.36 V across it, so it rejected almost no supply. It is now L = 0.2, W = 1600.

## Pass device failed to bin
A single `w=1600 nf=80` device gave ngspice's "could not find a valid modelname". It is written as `w=200 nf=10 m=8`.

## Regulator margin at light load
With gate compensation the margin was 47° at light load, because the output pole falls with the load current. A 75 Ω triode PMOS in series with the compensation capacitor adds a zero worth 10 to 15°.

## Regulator stand-in load too light
A plain resistor understates the ring's incremental conductance by 2 to 4 times. The design load is now (1 + k·V)·I/V, with the resistor kept as a stress case. Even that load differed from the ring, so the regulator's design decks now take the ring's own current and incremental conductance at each corner.

## Regulator PSRR at the window's top
A larger pass device or more tail current pushes the input pair nearer triode at the window's top and lowered PSRR to 36 dB at ff. The mirror is held near the pass device's gate voltage at heavy load, which leaves 42.9 dB at the window's top with the fastest band. In the rebuilt regulator a mirror matched to the pass gate gave only 24.8 dB at tt, a pair at L = 4 gained nothing, a pass device at L = 0.15 has a worse gm/gds, and a 6400 µm pass device left only 43 to 46° of margin, so the 3200 µm device is kept. With the ring as load the window's top gives 43.2 dB at ff. Not fixed against the 46 dB budget.

## Loop bench overwrote its own netlist
The loop script first copied the corner header and netlist into the run folder under the names signoff already uses there, so cp refused and the run stopped. The script now writes corner.spice and circuit.spice.

## Loop transient too slow at 5 ps steps
The first loop deck forced 5 ps steps and ran about 16 ns a minute, so 1.5 µs would have taken 95 minutes. The step limit is now 25 ps (50 steps a cycle at 800 MHz), which moved the open-loop frequency by 0.08%, the clock buffer loads come from the kit's netlist as only the two cells used, and the closed run is 1.0 µs.

## Regulator slewing at the start of the loop run
At ss the closed loop started with vddr preset by an initial condition, and vddr fell from 1.19 V to 0.61 V before recovering after about 50 ns, because the regulator's OTA slews its 7.2 pF gate capacitor at about 12 V/µs once the ring starts drawing current. The divider edges that followed were 27 ns apart and the trajectory lost its pairing. The loop bench now holds the divider and the reference for 100 ns after the start, as the CLOSE state will, and only then releases them.

## Lock point estimated before the regulator settled
The loop bench estimated the lock voltage from two 30 ns open-loop runs, but at ss the regulator needs about 50 ns to bring vddr up, so both points were taken during its slew. The preset vctrl was then 11 mV below the real lock point, the phase error grew to 1240 ps before it turned, and after 1.1 µs it was still 167 ps. The open-loop run now lasts 130 ns, holds vmid for 80 ns and then steps 40 mV down, and the frequency and vddr are averaged over the last 30 ns of each level.

## Lock point still off at ss after the longer open-loop run
With 30 ns levels the open-loop estimate at ss still put the preset 5 mV above the lock point, because the regulator needs about 80 ns there, and the phase error swung to −412 ps and was 101 ps after 1.1 µs. The open-loop levels now last 120 and 60 ns, and the first pass of the closed deck, which holds the divider for 100 ns anyway, measures the ring over its last 20 ns and moves the preset by the remaining frequency error before the closed run.

## Preset correction moved the reference lead
Moving the preset after the held pass shifted the ring's phase at the divider's release, because the ring runs 100 ns before it, so the reference led by 213 ps at ss and lagged by 259 ps at ff instead of leading by 1 ns. The loop bench now finds the first divider edge in a second held pass from the corrected preset.

## Ring frequency lost to bottom-plate loads
Estimated wire loads on the 32 band-capacitor bottom plates (1.11 to 2.44 fF) took the fastest band at ss vmid from 933 to 827 MHz. Square capacitors, two-finger switches on bits 2 and 3, folded pull-ups, narrower switches and re-centred weights brought it back to 955 MHz.

## Ring frequency crept after a band change
The bottom plate of a switched-off band capacitor floated and swung about 0.5 V below vss with the ring, and the switch's drain junction pumped it up. The frequency rose by 0.135% over 2 µs at tt and 0.195% at ss, which the loop bench saw as a lock point that moved during the run. A minimum pfet_01v8 keeper on each plate, gated by its band bit, now holds a switched-off plate to its ring node, and the frequency settles within 0.005% in 20 ns.

## Ring stalled after a large band switched in when cold
At ss, 1.71 V, −40 °C, switching a large capacitor in at the window's bottom stalled the ring for about 40 ns and lifted vddr by 126 mV. The oscillator bench now steps the bands from 15 down to 0.

## Oscillator windows too short at the slow-cold crossing
The oscillator bench's fixed windows held too few cycles at the slow-cold crossing, where the slowest band runs near 20 MHz. A short timing run now sets the windows, which are then stretched to fit.

## Band figures taken at different vddr
vddr differed by up to 12 mV between the bands' windows, so the bands were compared at different supplies. Each band is now fitted with a parabola against vddr and read at the level's mean vddr.

## Ring benches started from an initial condition
Started from an initial condition, the regulator drove vddr toward vdd before it settled. Each ring bench now lets the regulator settle for 40 ns before it measures.

## Kit tables moved when a device was added
Adding pfet_01v8_lvt to the shared sweep circuit moved 11 published rows in their last digit, because ngspice converges every device in a circuit together. Each devices file is now swept as a circuit of its own.

## Pump output cascode collapsed at the window's top
With a triode-drop bias the output cascode kept only 10 mV of margin at the window's top, and the idle current reached −42 nA. The bias is now a vdd-tracking resistor drop with a replica.

## Pump standing copies at the triode edge
The standing-current copies ran 2 mV from triode and lost 7 to 8 nA. Their cascodes are now longer and wider (w = 8, l = 1).

## Pump off switches leaking when hot
Off switches at L = 0.15 leaked 5 to 7 nA at ff, 125 °C. They are now at L = 0.5.

## Pump standing currents slow to settle
A w = 12, l = 4 standing pair on a 130 kΩ bias line gave the standing currents a 28 ns pole. The pair is now w = 6, l = 2 with 2 pF holding the bias.

## Pump cascodes ringing
PMOS cascodes of w = 40 undershot by 24% at ss, code 31. At w = 20 the undershoot is 14%.

## Static error understated at large offsets
The earlier pfd_pump bench turned net charge into offset with the slope of its first 50 ps, where the pump delivers 1.6 to 1.8 times its DC current, so large offsets came out near half their size and the earlier mismatch figures were too low. Beyond 50 ps the bench now uses the slope measured from 50 to 500 ps.

## pfd_pump integrators stopped the transient
The bench's charge integrators, small capacitors with a steep coefficient, stopped the transient on a time step too small. They now integrate onto 1 fF with the idle current subtracted in the integrand.

## Loop gain from the pump's DC current
Near zero offset the pump delivers 1.3 to 2.0 times more charge per picosecond than its DC current gives (8.0, 17.3 and 34.0 µA against 5.3, 11.8 and 24.9 µA at trim 0, 10 and 31 at tt), because the reset pulse adds charge. The loop model now takes the measured charge curve of each trim code, and its bandwidth and margin use the slope of that curve next to zero.

## Filter taps shorted between presets
The first slow ladder held vmid and vhi at taps of their own, but the idle fast ladder joins the two taps through a 125 Ω unit and pulled both to about 11/15 of vdd. The slow ladder now taps vmid alone and holds both taps at 0.69·vdd.

## Filter top switch moved the taps
The new switch at the fast ladder's top shifted both taps. The top unit is now 101 Ω, so that with the switches the taps stay at 0.69 and 0.75·vdd.

## Empty C1 short after a cold preset
At ss, −40 °C an empty C1 was 55 mV short at the end of the preset. The C1 switches are now a 160 µm pfet and a 20 µm nfet_01v8_lvt, because an lvt pfet leaked 2.2 nA at ff, 125 °C.

## Switch junctions leaking into the filter
Junction sidewall leakage of the preset switches reached 0.38 nA at 125 °C. The switches are fingered with their drains on vctrl or C1, which keeps it under 0.3 nA.

## Regulator loads out of headroom when cold
pfet_01v8 loads at L ≥ 1 needed 1.18 V of Vsg at −40 °C. The loads are now pfet_01v8_lvt, 72/1.

## Regulator noise against input capacitance
An input pair of 144/2 gave 7.3 nV/√Hz but put 0.45 pF on vctrl and left 58° of margin. The pair is now 120/1.7, and C2 is drawn at 0.36 pF.

## Lock detector relocked a pinned loop
With LOCKED after four good windows, a steady frequency error of 1.25 to 2% locked again after every LOST. LOCKED now needs ten good windows, so any steady error above 1.25% slips twice first.

## Pump pushed into the preset during the counts
The loop model showed up held high through START, BAND and TRIM while sync held the divider, so the pump pushed Icp into the preset and vctrl sat 4 to 17 mV above the tap during every count. The fix holds the PFD in reset while sync is high.

## Servo step read as supply jitter
In the model a servo step that fell inside the supply-jitter record was read as jitter. The model now freezes the code (OFFSET written, servo off) before the tone starts.

## Model and transistor step responses disagreed
The fitted ring ran at 795.5 MHz where the held transistor ring ran at 801.4 MHz, and the model took the divider's first interval as N cycles where the transistor divider can give N + 1, so the two step responses differed by 164% of the step. The model's step now starts from the transistor run's held frequency, initial error and first interval.

## Loop bench in one run too slow
A one-run bench with a 1.5 µs closed run took 38.2 CPU minutes at tt and 34.0 at ss and still drifted by 2.3 and 3.6 ps. A 50 ps step limit moved the ring's frequency by 0.37% and was rejected. The bench now uses the specification's two-run form.

## Divider's first count of N + 1
Moving the release with the ring's predicted edges let sync fall near a clock edge, so the divider's first count held 9 ring edges instead of 8 and the initial phase step grew from 0.34 to 1.56 ns. The first divider edge is now found in a separate held pass at the corrected preset.

## Settling run stopped on a small time step
The settling deck stopped on a time step too small at a reference edge, with trap at tt and gear at ss, both at a 20 ps limit. A failed run is now repeated with limits of 25, 23 and 17 ps before it counts as failed.

## A failed fit voided the loop bench
When the model fit failed inside the loop bench, the whole corner failed and no transistor figure was kept. The fit's output now goes to its own log, the bench presets from an open-loop run instead, and only the model comparison is left unmeasured.

## Crossover too high with a short reset pulse
With the 195 ps reset pulse the loop model gave a crossover of 4.1 to 6.3 MHz and a phase margin of 46 to 52° at tt and ss. A short reset leaves runt pump pulses near zero lead, so the charge slope there is 1.5 to 2.4 times the DC current. The reset pulse is now stretched, which brings the slope near Icp.

## Reset capacitor broke the release from sync
The first stretch was a 4.8 × 4.8 µm MIM capacitor on the PFD's reset node (355, 450 and 260 ps at tt, ss and ff). The capacitor also slowed the fall of reset when sync was released, so a reference edge 0.1 to 0.5 ns after the release was lost and dn stayed on for a whole cycle. In the transistor run at tt vctrl fell by 60 mV, the count was one off, the correction was −0.54 and the model disagreed by 522%. The capacitor is gone and the reset NOR's pull-up pfets are narrowed from 4.4 to 2.2 µm, which slows only the rise of reset. The pulse is 347, 428 and 281 ps at tt, ss and ff (design run pfd_reset) and the release from sync is as fast as before.

## Sampler blind at ss
At ss the sampler read neither side at any lead, because its capture clock closed about 200 ps after the states fell, before the metastability filter and the master latch had settled. The capture delay has four more inverters, nine gates in all.

## Sampler shortened the pump pulse
The sampler's gates on the PFD's state nodes slowed the rise of the state buffers and cut the up and dn pulse from 195 to 174 ps at tt. The sampler now reads inverter copies of the slavebars of its own.

## Arbiter undecided at 20 ps
With minimum-size copies (0.42/0.84) of the slavebars the arbiter was still undecided at leads of 20 ps at every corner, because their edges were too slow. The copies are now w = 1 and 2.

## Loop bench trim rule off by the unit current
The loop bench's trim rule took 7.5 mV a unit where the pump gives vdd/368, so the transistor loop ran with a crossover near 2 MHz. The rule now follows Icp·R = (8 + trim)·vdd/368 with k per volt of vctrl, which gives trim 12 instead of 4 at ss.

## Offset DAC fed from pbias
A DAC fed from pbias, tried to hold ±1.26 µA at every corner, gave 41 nA steps and a DNL of 0.78 LSB. Its narrow feed device doubled the current and bit 5's switch left saturation. The change was reverted, so the DAC follows vdd/R.

## Settling run held in reset
The settling deck holds sync high for the whole run, which keeps the new PFD in reset. The PFD in that deck has a sync of its own tied low.

## pfd_pump operating points slow
Every operating point of the pump falls back to gmin stepping and takes 1.2 to 1.8 s, which traces to the standing-current section. The bench works round it with only five operating points a sample.

## DAC transfer missed in a transient
A DAC sweep with 100 ns dwells missed the operating points by up to 20 nA, because the DAC's sink mirror settles in about 130 ns at 20 to 80 nA. The transfer now comes from operating points.

## Capture ladder read no decisions
In an ngspice control block `let x = a > b` is taken as output redirection, so the capture ladder read no decisions. The comparison is written with `gt`.

## Wrong first capture at ff
At ff one sample read refleads with div 40 ps early on its first edge pair. The sampler's latches can both start set after power-on until the first clear, so the bench sends a first edge pair that is not read.

## Synchroniser flops slowed the operating points
Two dfxtp_1 synchroniser cells made each operating point three times slower. 12 fF stands in for the flop's input and its wire.

## Bench time spent outside the pump
Behavioural bit decoders cost 30% of every time step, so each bit is a DC source. The filter cost 44% although vhold shorts it, and it is left out because its leakage is under 0.4 nA.

## Servo probes thrashed at the window's edges
Probes of one edge pair at 0.58 and 0.80 of vdd thrashed between codes on about ±0.2 fC of noise. Every hold now runs two pairs.

## Loop bench stopped on a negative regulator offset
At tt a negative regulator_offset wrote "--" into the lock-voltage expression and awk stopped with a syntax error. The expression is now vmid − (vmid − vddrlock + offset)/gain.

## Negative pump pole voided the fit
The charge-moment estimate of the fast pole at trim 31 came out at −1.41 GHz and voided the fit. Poles that are not positive are skipped, and trim 0 gives 112 MHz at tt.

## False sampler dead band in the fit
The fit's bisection placed edges 3 ns apart and read a dead band of ±100 ps, because the sampler's latches clear only once a reference cycle. The bisection runs at 10 ns cycles and reads ±2.3 ps at tt.

## make cases stopped before the fit was copied
signoff sim exits 1 on a missed row, so `make cases` stopped before it copied the fit. The recipe carries on and then checks that the fit file exists.

## Loop bench timed out at ff on a loaded machine
With eleven ngspice runs sharing eight cores, the loop bench at ff (33 CPU minutes) ran past its 35-minute time-out (`signoff sim signoff/comring.toml loop --corner ff`). The bench's time-out is now 60 minutes. Its CPU time is unchanged.

## make check over its CPU budget
With the offset servo in place, `make check` used 224.8 CPU minutes against 200 (`.ci/run` on a clean clone of bf63ac0). The main cause is the loop bench at 28.5 to 33.1 minutes a corner. Its settling run roughly tripled with the sampler and the offset DAC (about 9 minutes against 3), and its fit repeats the model bench's (6 to 7.5 minutes). The replica_units fault adds the model bench at three corners. The loop bench now fits only what its comparison reads, holds the ring for 40 ns before release and uses the KLU solver (23.0, 22.2 and 26.3 CPU minutes a corner), but the extracted pump came in at the same time, and `make check` at edfbbed used 219.9 CPU minutes. The item stays in signoff/pending as ci_cpu.

## Drawn fingers away from the schematic's widths
The first extraction of the drawn pump gave 9.6% less up current at trim 0 (7.62 against 8.43 µA at tt, pump bench). The layout draws most wide devices as narrower fingers, and the kit's continuous models carry a width dependence of their own, so a finger of w = 4 is not a quarter of a w = 16 device. Swapping one device at a time back into the schematic found the one ratio that did not cancel in a pair: the PMOS tail diode xpmostail was drawn in fingers of w = 4 and its tails xtailup_p and xtaildown_p in fingers of w = 8 (−9.5%). The tails are now drawn in fingers of w = 4, and the schematic is written with the drawn fingers (the finger width as w, the count as m and mult), so schematic and layout agree device by device.

## Up and down currents apart at the window top
With the drawn fingers the up and down currents differed by 3.10, 3.15 and 4.08% at tt, ss and ff (pump bench on the extracted pump), against 3%. The down current rose and the up current fell toward the top of the window at trim 31. The up tails are now 2% shorter (l = 0.98) than the down tails, which centres the difference over the window: 1.70, 1.59 and 2.66%. A 2% wider tail was tried first and moved two rail vias 0.08 µm apart on one trunk, which the KLayout deck refuses (via.1a_b).

## Extracted pump slow to simulate
Magic's flat netlist holds every finger as its own device (473 transistors against 194 lines in the schematic), and the pump bench took 5 min 57 s at tt instead of 2 min. Fingers with the same nets, width and length are now merged into one instance with m and mult (layout/merge_fingers.py), which keeps every capacitor and the kit's mismatch scaling. Both netlists gave the same figures to five digits at tt, and the merged one runs in 2 min 0 s.

## Loop gain doubled by the pump's wiring
On the first extracted pump the model bench found a pump gain near zero phase of 29.9 µA at trim 8 against a mean current of about 14 µA, a crossover of 5.2 to 6.1 MHz at tt and a phase margin of 51.9°. Two things slowed the pump's response to the short pulses near lock. The mirror gates upgate, downgate, firstup and firstdown left the output block for the standing and dac blocks and ran side by side across the routing channel (54 to 73 fF each), and the switch lines up, upb, dn and dnb ran next to their complements (14.7 and 10.6 fF between them, which counts twice because the two swing apart) and loaded the PFD's output stage with 23 to 34 fF of wire it was not sized for. The standing-current cascodes and the dac's output devices moved into the output block, so the four mirror gates never leave it (24 to 41 fF), and every switch line now runs between static nets (4.3 and 4.8 fF to its complement). The PFD output stage was sized for 10 fF of gate and 10 fF of wire, and is now three times wider (n 6 µm, p 12 µm), which drives the drawn pump's switch gates and their 23 to 32 fF of wiring. The model bench at tt on a copy of the project then gave a pump gain of 17.5 µA at trim 8, a crossover of 2.92 to 3.60 MHz and 62.5° of margin.

## Layout rules met while drawing the pump
Magic reads every GDS cell on its own, so an implant or an nwell drawn only in the parent left a finger cell's diffusion unimplanted or in the substrate. Every device cell now carries its own nwell and implant. Magic's latch-up rules want every diffusion within 15 µm of a tap of the other kind (LU.2, LU.3), which a ring alone did not give in the middle of the unit array, the dac array and the standing block's NMOS ring, so each has tap strips across it. Two via pads of one net less than 0.46 µm apart leave a notch under the metal spacing, and a metal patch over both clears it. A 15 nm diffusion step inside a shared column broke poly.7, so the 0.5% wider standing-up fingers sit on their own island. Resistor bodies drawn as separate cells left psdm gaps under 0.38 µm, so each array is drawn in one call with one psdm, and rings of opposite kind keep 0.5 µm between their taps because the n ring's nwell runs 0.18 µm past its tap.

## Replica fault on a serpentine of even length
When the replica fault came to patch the layout as well as the schematic, 16 strips left the serpentine's far end on the wrong side of the array, and the extraction found an open resistor end. The fault now draws 17 strips in both views, which still raises the unit current by about 35%.

## Larger step limit in the settling run
A larger step limit was tried to cut the settling run's CPU time, and it moved the static error at tt: 17 ps gave 22.30 ps, 25 ps gave 21.99, 50 ps gave 21.32 with a bump mid-trajectory, and 100 ps gave 42.07 ps. The cause is truncation error in the behavioural ring's phase integral. The limit stays at 25 ps, and the CPU time was cut elsewhere (a loop fit without the noise runs, 40 ns held passes and the KLU solver).

## Acquisition from a known code followed the release transient
The first acquisition ran at every release, from the kept code at a step of one once a code was known. In the logic bench's offset_restore case a stored code of 12 ended at 5 and the phase error was not under 50 ps within 5 µs of reset, because the sampler reads the frequency error at release for about a microsecond and a step that cannot shrink below one walked the code away with it. A known code is now kept through a release and refined by the seek and hold servo, and offset_restore locks 3.86 µs after reset.

## Acquisition ended inside the release transient
A rule that ended the acquisition after two outward decisions at ±63 stopped it during the release transient, which drives the code to the limit for up to a microsecond. The code stayed at the limit, and the model's lock_time was unsettled at 12 µs at tt and ss. Sixteen outward decisions in a row at the limit now end it, and lock_time is 4.58, 4.68 and 4.59 µs at tt, ss and ff.

## Servo bit toggled during the acquisition
The review of the acquisition found that clearing the servo bit during an acquisition ended it with no code known, and setting the bit again started nothing, so a die at +1.5σ kept the code of the release transient and a static error near 1 ns for hundreds of microseconds. An acquisition now starts whenever the servo bit is set while the loop runs and no code is known.

## Adaptive acquisition steps
To shorten the walk back after the release transient, two variants doubled the acquisition's step after agreeing decisions. Doubling after two agreeing decisions left every corner unsettled at 12 µs in the model, because the loop answers a code change more slowly than two decisions and the step grew into an oscillation. Doubling after four gave lock times of 4.75 to 5.67 µs against 4.58 to 5.27 µs without it (`comring_model rows` on fits of tt, ss, ff and ss at −40 °C and 1.71 V). The step only halves.

## Pump noise reduction stopped on ngspice's nan
The first C++ form of the pump noise reduction read every value of the noise raw file as a number, and the model bench stopped at ff (`signoff sim signoff/comring.toml model --corner ff`) with "'-nan' in the values is not a number". ngspice had written nan for the drain noise of one preset switch of the filter (xfastenable), a part the reduction leaves out because the model adds the filter's noise itself. The raw reader now keeps nan as a value, and a reduction fails only when a value it uses is not a number (test pump_noise_nan, both ways).

## Reference edge lost at the transistor run's release
In the signoff run of `make check` at 5444acb the loop bench's transistor run at tt slipped a cycle (count_error 1), its correction came out at −0.51 and the model agreement at 544%. With the probed ring table the corrected preset put the first divider edge 0.89 ns after sync fell, so the reference edge, placed 0.5 ns before it, came 0.39 ns after sync. The PFD leaves the reset that sync holds only after its stretched reset pulse (about 0.3 ns at tt), so that edge was lost and the first divider edge drove dn for a whole reference period, which pulled the ring down to about 720 MHz. vctrl fell at the same rate in the first-edge pass, where the reference does not run. The bench now releases half a ring period later when the reference edge would come less than 0.8 ns after release, which moves the first divider edge to the next ring edge.

## Band switches took the supply ripple past the regulator
The band capacitors' switches had the band bits at the 1.8 V supply on their gates, so a tone on vdd moved their on-resistance, the load that the ring sees and the ring's frequency, past the regulator. The model's supply path held only the regulator's rejection and the restorer and divider delays, because every fit deck drove the band bits from clean sources, and supply_jitter read 4.57 to 7.95 ps. With the bits on the tone's supply (the model bench's supply part, at the lowest crossover's lock point) the ring moved by −4.8, −8.0 and −10.8% a volt at tt, ss and ss at −40 °C and 1.71 V, and supply-induced jitter was 30.1, 48.2 and 77.1 ps in the model and 27.7, 49.3 and 86.7 ps from the transistor run closed through the loop (`signoff sim signoff/comring.toml model --corner CORNER` at 946c51d). The band bits are now buffered on vddr inside comring_ring, so the switches' gates follow the regulated supply. Gates on vddr with the nfet_01v8 switches unchanged made bands 2 to 7 up to 11.9% faster at vmid and the largest band step 18.0% against 16.1% (oscillator bench at tt), because vddr gives less gate drive than 1.8 V. nfet_01v8_lvt switches at 1.5 times the width keep every band within 1.8% of its old frequency at vmid, with a largest step of 15.6%.

## Divider bench counted past its segment
At the slow_cold crossing, with the fastest band at 1114.7 MHz once the band switches' gates moved to vddr, the divider bench clocked the divider at 1170.4 MHz and counted one wrong division (`CROSSINGS=slow_cold sh benches/crossings.sh`). Every interval of div was right. The bench measured three intervals from the first div edge 6 ns into each 24 ns segment of N, which takes up to four divided periods, and for N = 7 the third interval began 0.83 ns before nsel changed to N = 8 and ended after it. The segments are now 32 ns, which hold 6 ns and four periods of N = 7 for a clock period up to 0.93 ns.

## Resistor contacts at the end of their poly
The upper contact of every high-value poly resistor body reached the end of its poly, while the lower one stopped 0.08 µm short of it. npc enclosed the upper contacts by 0.095 µm, under the 0.1 µm of licon.15, and poly by nothing: the kit's second KLayout deck (sky130A.lydrc with its front-end rules on, run outside the project's checks on the GDS at 7ec4be4) found 60 licon.15 items, one on each body of the divider, replica and drop arrays with their dummies. Neither sign-off deck reported them; the KLayout one asks 0.045 µm of npc only inside areaid:core. The upper contact now mirrors the lower one, 0.08 µm inside the poly's end, and the layout rules test in `make test` runs that deck and fails on a licon.15 item. The extracted netlist did not change.
