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
A pulse pole of 40 MHz at ss needs about 2 µA idling in each output mirror, and the mismatch of that idle current (σ about 200 nA into vctrl) gives up to 880 ps of static phase error over eight samples at tt and up to 1439 ps at ff (pfd_pump bench in the signoff run of make check). Lowering the idle current trades the pole for the error, and follower-driven mirrors rang. Not fixed; the row is pending and the attempt is recorded in doc/attempts.

## Pump leakage at the window's edges
The output cascodes lose headroom at the window's edges, so the idle current into vctrl reaches 18 nA at tt and 43 nA at ss and ff against 10 nA. Not fixed.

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
A plain resistor understates the ring's incremental conductance by 2 to 4 times. The design load is now (1 + k·V)·I/V, with the resistor kept as a stress case.

## Regulator PSRR at the window's top
A larger pass device or more tail current pushes the input pair nearer triode at the window's top and lowered PSRR to 36 dB at ff. The mirror is held near the pass device's gate voltage at heavy load, which leaves 42.9 dB at the window's top with the fastest band. Not fixed against the 46 dB budget.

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
