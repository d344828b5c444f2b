# comring

comring is an integer-N charge-pump PLL for the PHY of a wide stacked-memory interface chip, built in SKY130 at 1.8 V ±5% for −40 to 125 °C. It multiplies a 100 MHz reference by N = 5 to 8 and delivers four quadrature phases at 500 to 800 MHz to the DQ and strobe serialisers. The ring oscillator runs from its own supply, which a regulator copies from the loop filter voltage, so the loop tunes the ring through its supply. The charge pump is of the complementary type (Huang and Wu, "The Design of a K-Band 0.8-V 9.2-mW Phase-Locked Loop", Section 2.3): NMOS and PMOS current-steering pairs switched by up, dn and their complements, so that the up and down currents are each the sum of a once-mirrored and a twice-mirrored current.

```
 ref ──► PFD ──up,upb,dn,dnb──► pump ──► filter ──vctrl──► regulator ──vddr──► ring (band[3:0])
          ▲    │                 ▲ trim[4:0]  ▲ preset      (OTA + PMOS pass)   │ 8 nodes
          │    │ refleads        │ offset[6:0]│ presethi                        ▼
          │    │ divleads        │ ibias                                    restorers ──► ph0 ph90 ph180 ph270
          │    ▼                                                                │
          ├──► comring_ctrl ◄── count[8:0] ◄──┐                                 │
          │                                   │                                 │
          └──── div ◄── divider (N = 5..8), gated ring-cycle counter ◄──────────┘
```

comring_ctrl runs on the reference clock. It drives en, preset, presethi, sync, gate, band, trim, nsel and offset, and holds the registers behind its register port.

## Status

The whole loop is built from transistors and locks at the typical, slow and fast corners from preset codes and a phase error of 0.3 to 0.4 ns. The pump comring_pump is drawn (doc/pump_layout.md), clean in the sign-off DRC decks and in LVS, and every bench simulates its extracted netlist; the kit's second KLayout deck still finds items that the pump layout note lists. The other analog blocks are schematics. The controller comring_ctrl and the event-driven loop model around it are built, and so is the offset servo, with its phase sampler in comring_pfd, its 7-bit current DAC in comring_pump and its states in comring_ctrl. An offset acquisition from the loop's release finds the DAC code of a die with mismatch inside the lock time (doc/offset_acquisition.md). The model's fit runs at −40 °C and 1.71 V as well, and its reductions are tested C++ (doc/model_fit.md). A transistor run of the regulator, ring, restorers and divider with the tone on the supply that also carries the band bits gives the model's band path and a supply-jitter row of its own, at the lock point of the lowest crossover. The flow for comring_ctrl, the driver and the datasheet are not built yet. Every open item is listed in `signoff/pending`, which CI prints.

## Results

Every figure below comes from the loop model, from the schematics of the other blocks with the extracted pump (schematic, extracted pump), or from the schematics alone, as its Origin column says, with the kit's models at the specification's corners: tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high resistance and capacitance) and ff (1.89 V, −40 °C, low resistance and capacitance). The Run column names the bench, and for the loop bench the run of its two-run form (see Transistor loop). Every figure was taken in the `signoff run` of `make check` (`.ci/run` on a clean clone of 4c20a0d, with an empty HOME), which ended SIGNOFF PASS on comring_pump and SIGNOFF OPEN on comring, with the four planted faults caught. Rows marked −40 °C, 1.71 V are the locked rows held there at each process corner. The whole `make check` took 47.9 minutes on eight cores, which it shared with a run of the crossings, and used 156.9 CPU minutes, under the 200 that a two-core machine allows in two hours. Of these the model bench's supply part took about 50 (nine runs of 4 to 7 minutes). The clean-clone run at ce7c92e, before the supply part, used 232.1 CPU minutes, and in the run at a38fd1c the loop bench took 22.4 CPU minutes at tt against 10.8 here with no change to it, so the figure depends on the machine that runs it. A second `.ci/run` on a clean clone of 233f19e gave the same figures in 38.0 minutes and 147.1 CPU minutes. A `.ci/run` on a clean clone of 15709f4, which moved the resistor contacts of the pump and added the layout rules test, ended SIGNOFF PASS on the pump and open only on the flow rows in 40.1 minutes and 156.6 CPU minutes.

| Row | Limit | Corner | Result | Run | Origin | Status |
|---|---|---|---|---|---|---|
| Output range, lowest | at most 500 MHz | tt | 167.1 MHz | oscillator bench | schematic | met |
| | | ss | 134.9 MHz | oscillator bench | schematic | met |
| | | ff | 230.4 MHz | oscillator bench | schematic | met |
| Output range, highest | at least 800 MHz | tt | 1594.2 MHz | oscillator bench | schematic | met |
| | | ss | 1220.1 MHz | oscillator bench | schematic | met |
| | | ff | 2113.9 MHz | oscillator bench | schematic | met |
| Band overlap | at least 10% | tt | 89.4% | oscillator bench | schematic | met |
| | | ss | 86.4% | oscillator bench | schematic | met |
| | | ff | 89.7% | oscillator bench | schematic | met |
| Reference spur | at most −32 dBc (−35 stretch) | tt | −41.0 dBc | loop bench, transistor run | schematic, extracted pump | met |
| | | ss | −45.0 dBc | loop bench, transistor run | schematic, extracted pump | met |
| | | ff | −40.0 dBc | loop bench, transistor run | schematic, extracted pump | met |
| Static phase error with mismatch | at most 100 ps | tt | 7.4 to 23.0 ps over eight samples | pfd_pump bench with the offset servo | schematic, extracted pump | met |
| | | ss | 9.7 to 39.8 ps over eight samples | pfd_pump bench with the offset servo | schematic, extracted pump | met |
| | | ff | 14.9 to 28.2 ps over eight samples | pfd_pump bench with the offset servo | schematic, extracted pump | met |
| Supply-induced jitter | at most 25 ps peak to peak | tt | 4.22 ps | model bench | model | met |
| | | ss | 6.51 ps | model bench | model | met |
| | | ff | 4.21 ps | model bench | model | met |
| | | tt, ss, ff at −40 °C, 1.71 V | 7.79, 8.71 and 7.47 ps | model bench | model | met |
| Random jitter, estimated | at most 10 ps rms | tt | 5.60 ps, an estimate | model bench | model | met |
| | | ss | 5.97 ps, an estimate | model bench | model | met |
| | | ff | 4.94 ps, an estimate | model bench | model | met |
| | | tt, ss, ff at −40 °C, 1.71 V | 9.52, 8.73 and 7.16 ps, estimates | model bench | model | met |
| Bandwidth (open-loop crossover), every N | 2 to 4 MHz | tt | 2.81 to 3.45 MHz | model bench | model | met |
| | | ss | 3.17 to 3.72 MHz | model bench | model | met |
| | | ff | 2.40 to 2.91 MHz | model bench | model | met |
| | | tt, ss, ff at −40 °C, 1.71 V | 2.46 to 2.98, 2.30 to 2.78 and 2.34 to 2.67 MHz | model bench | model | met |
| Phase margin, every N | at least 55° | tt | 63.1° | model bench | model | met |
| | | ss | 59.2° | model bench | model | met |
| | | ff | 63.6° | model bench | model | met |
| | | tt, ss, ff at −40 °C, 1.71 V | 64.5, 64.9 and 63.1° | model bench | model | met |
| Lock time, worst N | at most 5 µs | tt | 4.25 µs | model bench | model | met |
| | | ss | 4.13 µs | model bench | model | met |
| | | ff | 4.24 µs | model bench | model | met |
| | | tt, ss, ff at −40 °C, 1.71 V | 4.09, 4.64 and 4.18 µs | model bench | model | met |
| Lock time with the pump's standing offset from −3σ to +3σ, worst N, under 100 ps | at most 5 µs | tt | 4.12 µs | model bench | model | met |
| | | ss | 4.24 µs | model bench | model | met |
| | | ff | 4.13 µs | model bench | model | met |
| Power at 800 MHz | at most 9 mW | tt | 5.39 mW | loop bench, transistor run | schematic, extracted pump | met |
| Lock at the typical corner | at most 50 ps | tt | 16.5 ps | loop bench, settling run | schematic, extracted pump, regulator, ring and divider behavioural | met |
| Lock at every corner | at most 50 ps | tt | 16.5 ps | loop bench, settling run | schematic, extracted pump, regulator, ring and divider behavioural | met |
| | | ss | 2.3 ps | loop bench, settling run | schematic, extracted pump, regulator, ring and divider behavioural | met |
| | | ff | 21.6 ps | loop bench, settling run | schematic, extracted pump, regulator, ring and divider behavioural | met |
| Ring cycles against 10·N | 0 | tt | 0 | loop bench, transistor run | schematic, extracted pump | met |
| | | ss | 0 | loop bench, transistor run | schematic, extracted pump | met |
| | | ff | 0 | loop bench, transistor run | schematic, extracted pump | met |
| Model agreement | at most 20% | tt, ss, ff | 5.5, 7.9 and 3.8% | loop bench, model against the transistor run | model and schematic, extracted pump | met |
| Quadrature spacing (stretch) | at most 3° | tt | 4.22 to 10.78° over eight samples | quadrature bench | schematic | missed |
| | | ss, ff | not yet run | quadrature bench | schematic | not yet run |
| Logic bench | no failure | none | 0 failures | logic bench | model | met |
| Reset test | no unknown output | none | 0 unknown outputs | logic bench (Icarus) | RTL | met |
| Flow | no violation, no negative slack | slow and fast Liberty corners | not yet run | flow | routed logic | pending |

The project adds rows of its own. The pump is the extracted one wherever a bench simulates it.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Fastest band at vmid | at least 840 MHz | 1165.3 MHz | 912.4 MHz | 1550.8 MHz | oscillator bench |
| Slowest band at vmid | at most 475 MHz | 308.7 MHz | 227.1 MHz | 450.7 MHz | oscillator bench |
| k at vmid over the bands | 1.0 to 3.0 per volt | 2.01 to 2.25 | 1.90 to 2.19 | 1.97 to 2.20 | oscillator bench |
| Fastest band at vhi, −40 °C, 1.71 V | at least 840 MHz | 1133.3 MHz | 880.9 MHz | 1472.5 MHz | coldtap bench |
| k at vhi between the taps, −40 °C, 1.71 V | at most 4.0 per volt | 2.77 | 3.33 | 2.24 | coldtap bench |
| Start from 11, 00, 11, 00 and from a discharged start, both end bands | both start | both start | both start | both start | startup bench |
| Wrong division ratios (N = 5 to 8) and gated counts, clocked 5% above the ring's fastest band | 0 | 0 at 1664.1 MHz | 0 at 1271.0 MHz | 0 at 2202.8 MHz | divider bench |
| Idle current into vctrl, pump and filter, at −40 and 125 °C | at most 10 nA | 3.94, 5.16 nA | 3.27, 4.44 nA | 6.83, 8.81 nA | idle bench |
| Up against down current over the window, every trim code | at most 3% | 1.70% | 1.59% | 2.66% | pump bench (the drawn pump's configuration, extracted pump) |
| Offset DAC nonlinearity over the codes −63 to 63 (offset_dnl) | at most 0.5 LSB | 0.025 LSB | 0.025 LSB | 0.021 LSB | pump bench |
| Mean offset DAC step (offset_step) | 15 to 26 nA | 19.85 nA | 16.01 nA | 24.63 nA | pump bench |
| Pump current against (8 + trim)·vdd/(368·r), lowest and highest over trims 0, 1, 2, 4, 8, 16 and 31 | 0.9 to 1.1 | 0.992 to 1.031 | 0.998 to 1.050 | 0.986 to 1.018 | unit bench |
| Share of the initial phase error removed | at least 0.5 | 1.008 | 0.975 | 1.029 | loop bench, transistor run |
| Supply-induced jitter from the transistor run of regulator, ring, restorers and divider at the lowest crossover's lock point, closed through the loop | at most 25 ps peak to peak | 5.80 ps | 1.89 ps | 3.73 ps | model bench, supply part |
| The same at −40 °C, 1.71 V | at most 25 ps peak to peak | 8.35 ps | 18.43 ps | 6.49 ps | model bench, supply part |

Random jitter is an estimate from the ISF, .noise and the pump's noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The divider and PFD noise in it is an assumed floor of −150 dBc/Hz, which gives 0.16 to 0.19 ps, and is not fitted.

The supply rows are taken at the lock point of the calibration with the lowest crossover at each corner (N, band and trim 7, 4, 7 at tt, 8, 1, 10 at ss and 7, 8, 7 at ff). There the ring moves by +0.03, −0.34 and +0.01% a volt of the band bits' supply. At ss, −40 °C, 1.71 V the transistor run gives 18.43 ps against the model's 8.71 ps. The model takes the regulator's rejection fitted at vmid (0.69·vdd), and that lock point lies at 0.76·vdd, toward the window's top, where the regulator rejects less when cold (ring_gain_vmid_cold in signoff/pending).

![ring tuning at tt](doc/plots/tuning_tt.png) ![lock at tt](doc/plots/lock_tt.png) ![pump layout](doc/plots/layout.png)

The plots are generated files. doc/plots/plot.py draws the tuning and lock plots from the oscillator and loop benches at tt of the `signoff run` of `make check` at 4c20a0d (schematic, extracted pump), doc/plots/phase_noise.py draws the model's phase noise by source at tt (phase_noise_tt.png, an estimate) from `comring_model noise` on that run's fit, and doc/plots/layout.py draws the pump layout from build/layout/comring_pump.gds (`make layout-plot`). The drawn pump covers 49910 µm² (comring_pump.area_um2) and adds 3601 fF of wiring (comring_pump.wiring_fF).

## Transistor loop

A closed run of the whole loop on transistors would take more than 30 CPU minutes a corner before its error settles. In its one-run form the loop bench took 30.8 CPU minutes at ff in the `signoff run` of `make check`, and its error at ss still moved by 14 ps over the last 0.3 µs. The loop bench therefore uses the specification's two-run form, and every figure it prints belongs to one of the two runs.

| Run | Circuit | Start | Length | Figures |
|---|---|---|---|---|
| settling run | comring_pfd, comring_pump and comring_filter on transistors, with the regulator, ring and divider as one behavioural gain from vctrl to the ring's phase, fitted at the corner | vctrl at the lock point, reference leading by 0.5 ns | 1.5 µs, or 3 µs when it still drifts | lock_error_ps and drift_ps over the last 32 reference cycles |
| transistor run | comring_core with the four clkbuf_16 loads, every analog block on transistors | in lock, divider and reference held for 40 ns as CLOSE holds them, then the reference leading by 0.5 ns | 16 reference cycles after release | count_error, power_mw, spur_dbc and correction_fraction over the last ten reference cycles |

The settling run takes the lock band, vddr at lock, k and the regulator's gain and offset from a loop fit at the same corner. The loop fit runs the model bench's block simulations without the impulse kicks, the noise runs and the phase sampler's search, because the model comparison reads none of them. When the fit fails, a 150 ns open-loop run on transistors gives them instead, and the model comparison is left unmeasured. A settling run whose error drifts by 2 ps or more between the halves of its last 32 cycles is run again for 3 µs, and the bench fails if it still drifts.

The transistor run starts in lock, because its purpose is the right count and a correction of the right sign. A 40 ns held pass measures the ring and moves the preset by its remaining frequency error. A second held pass from the corrected preset finds the first divider edge, because the divider's first count after release can hold N + 1 ring cycles when sync falls near a clock edge. When the reference edge, 0.5 ns before that divider edge, would come less than 0.8 ns after release, the release moves half a ring period later, because the PFD loses a reference edge that arrives before its stretched reset ends. At release vctrl is within about 0.01 mV of the lock point (preset_error_mv). After a calibration, comring_ctrl leaves vctrl up to about 40 mV from the lock point at release, so acquisition and lock time are shown by the loop model and the logic bench, not by this run. When the fit succeeds, the model's step response from the transistor run's start is compared with it for the model agreement row.

The figures below come from the loop bench in the `signoff run` of `make check` at 4c20a0d, with the extracted pump.

| Figure | tt | ss | ff |
|---|---|---|---|
| band and trim code | 3, 9 | 1, 13 | 6, 8 |
| initial phase error, settling run | 368 ps | 321 ps | 391 ps |
| drift over the last 32 cycles, settling run | 0.37 ps | 0.64 ps | 0.06 ps |
| initial phase error, transistor run | 341 ps | 296 ps | 364 ps |
| preset error at release, transistor run | 0.001 mV | −0.003 mV | 0.013 mV |
| release moved half a ring period later | yes | yes | no |
| CPU minutes, fit, settling run and transistor run | 2.4, 3.5, 4.8 | 2.2, 3.7, 4.4 | 2.7, 3.9, 4.4 |
| CPU minutes, whole bench | 10.8 | 10.3 | 11.0 |

## Blocks

| Cell | Function | Ports |
|---|---|---|
| comring_pfd | static CMOS phase-frequency detector with a stretched reset pulse, held in reset while sync is high, and a phase sampler that reports which input led | ref div sync up upb dn dnb refleads divleads vdd vss |
| comring_pump | complementary current-steering pump, its bias, the V/R unit current, the 5-bit trim and the 7-bit sign-magnitude offset DAC (offset6 set sources into vctrl) | ibias nbias up upb dn dnb trim4..trim0 offset6..offset0 en out vdd vss |
| comring_filter | R = 4.7 kΩ, C1 = 67 pF, C2 = 0.67 pF (about 1.2 pF on vctrl with the wiring and the regulator), the preset ladders and switches | vctrl preset presethi en vdd vss |
| comring_reg | five-transistor OTA and PMOS pass device | vctrl vddr nbias en vdd vss |
| comring_ring | four pseudo-differential stages with latches and a 4-bit capacitor band | vddr band3..band0 p0 n0 p1 n1 p2 n2 p3 n3 vss |
| comring_outbuf | level restorer from vddr swing to vdd swing and output driver | in inb out outb vdd vss |
| comring_divider | TSPC programmable counter with retiming, and a 9-bit gated ring-cycle counter | clk nsel1 nsel0 sync gate div count8..count0 vdd vss |
| comring_core | the analog top that connects the cells above | ref ibias trim4..trim0 band3..band0 nsel1 nsel0 en preset presethi sync gate offset6..offset0 ph0 ph90 ph180 ph270 div count8..count0 refleads divleads vctrl vddr vdd vss |
| comring_ctrl | synchronous controller in the reference domain: sequencer, band search, trim, lock detector, offset servo and register port | refclk rst_n div count[8:0] refleads divleads en preset presethi sync gate band[3:0] trim[4:0] nsel[1:0] offset[6:0], and psel penable pwrite paddr[2:0] pwdata[15:0] prdata[15:0] pready pslverr |

The IP sinks ibias = 10 µA from the chip's reference. The ring, its band switches and the inverters that carry the band bits onto their gates run from vddr, so the switches' on-resistance follows the regulated supply and not the ripple on vdd. Every other block runs from vdd and vss. Stage 0 gives ph0 and ph180, stage 2 gives ph90 and ph270, stage 1 clocks the divider, and stage 3 carries a dummy restorer, so the eight ring nodes are loaded equally.

## Controller

comring_ctrl is clocked by the 100 MHz reference. rst_n is asserted asynchronously and released through a two-flop synchroniser. The divider output is counted in its own domain by an 8-bit Gray counter, and that count, refleads and divleads each reach the reference domain through two flip-flops. The analog controls come from flip-flops, band and trim through the multiplexer that auto selects.

| State | Code | What it does | Reference cycles |
|---|---|---|---|
| OFF | 0 | en low, divider held | |
| START | 1 | ring enabled, preset at vmid | 20 |
| BAND | 2 | counts band 0 for 8 cycles at vmid, and at vhi if it is short of 8·N, then a 4-step binary search and a comparison with the next slower band | 20 a count, 16 more for the move to vhi |
| TRIM | 3 | 32-cycle counts on the final band at vmid and at vhi, each after 16 cycles of preset settling, or 9 of band settling for the count at vmid after a search at vmid | 44 or 51 a count |
| CLOSE | 4 | preset back at the search tap, trim computed, then preset and divider released | 20 after a search at vmid, 8 after one at vhi, where the preset already stands |
| LOCKWAIT | 5 | running sum of (div edges − 16) over 16-cycle windows from the release, and the offset acquisition | |
| LOCKED | 6 | ten good windows in a row, the offset servo runs | |
| LOST | 7 | entered on a window with the sum at ±2 or beyond, after which the sum restarts and ten good windows give LOCKED again | |
| CALFAIL | 8 | a count of zero, band 0 short of the target at vhi as well, or the 32-cycle count at the search tap more than 13% from 32·N | |

The trim is clamp(round(3.75·C_tap / (C_hi − C_mid)) − 8, 0, 31), where C_mid and C_hi are the 32-cycle counts at vmid and vhi and C_tap is the one at the search tap. A count at vhi that is not above the count at vmid gives trim 31. The constant 3.75 centres the crossover over the corners, because the pump's charge gain near lock is 1.04, 1.16 and 0.94 times its DC current at tt, ss and ff, which the counts cannot see. With auto cleared, START goes straight to CLOSE and the BAND and TRIM overrides are used.

From the release, with the servo bit set and no offset code known yet, an acquisition finds the code for the pump's standing offset (doc/offset_acquisition.md). Every ten cycles it sums (refleads − divleads) over four cycles after six blanked ones, steps s toward the leading side, and halves the step on a reversal, from 24 codes down to 1. A second reversal at a step of one ends it, and so do sixteen outward decisions in a row at ±63. It also starts when the servo bit is set while the loop runs and no code is known. A code is known once an acquisition has ended or OFFSET has been written, and is then kept through every release. The servo below runs once the acquisition has ended.

In LOCKED, with the servo bit set, the servo sums (refleads − divleads) over windows and steps a signed code s between −63 and +63. In SEEK it judges 256-cycle windows and steps s by one toward the side whose sum is beyond ±128. A sum within ±128 ends SEEK in HOLD with no known side, and a step opposite to the previous one is undone and ends SEEK in HOLD with the side of the step before it. HOLD judges 1024-cycle windows at s against ±512 and returns to SEEK on a sum beyond it away from the known side. Every 512th hold window is a probe at s plus the known side, which is kept if its sum confirms the move. The first 128 cycles after every change of code, and after every entry to LOCKED, are not summed. s is cleared only by rst_n and is kept through LOST and recalibration.

| Register | Index | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|
| CTRL | 0 | [0] en | rw | 0 | enable, and clearing it returns to OFF |
| | | [1] start | w, reads 0 | | writing 1 with en set starts a calibration |
| | | [3:2] nsel | rw | 3 | N − 5, and a new value written with en set starts a calibration |
| | | [4] auto | rw | 1 | 0 skips the band search and trim and uses BAND and TRIM |
| | | [5] servo | rw | 1 | 0 freezes the offset code |
| BAND | 1 | [3:0] override | rw | 0 | band used when auto is 0 |
| | | [11:8] band | ro | | band in use |
| TRIM | 2 | [4:0] override | rw | 0 | trim used when auto is 0 |
| | | [12:8] trim | ro | | trim in use |
| OFFSET | 3 | [6:0] code | rw | 0 | sign and magnitude with bit 6 set to source into vctrl. A write sets s, ends an acquisition, marks the code known and restarts SEEK, and a read returns the value last written |
| | | [14:8] code | ro | | code in use at the DAC, which differs from s during a probe |
| STATUS | 4 | [0] locked | ro | 0 | state is LOCKED |
| | | [1] lost | ro | 0 | LOST was entered, sticky until a calibration starts |
| | | [2] caldone | ro | 0 | the loop was released |
| | | [3] calfail | ro | 0 | CALFAIL was entered |
| | | [4] tap | ro | 0 | search tap, 1 for vhi |
| | | [5] acquiring | ro | 0 | the offset acquisition runs |
| | | [11:8] state | ro | 0 | state code |
| COUNT | 5 | [8:0] | ro | 0 | last 32-cycle count at vmid |
| COUNTHI | 6 | [8:0] | ro | 0 | last 32-cycle count at vhi |
| reserved | 7 | | ro | 0 | reads 0 |

A calibration also starts when en is written from 0 to 1. A write to STATUS, COUNT, COUNTHI or index 7 asserts pslverr and changes nothing. pready is always 1, and prdata is 0 outside a read.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit for each analog block |
| layout/ | the gdstk layout of comring_pump, its blocks in layout/parts/, and the merge of the extracted fingers |
| rtl/ | the controller comring_ctrl in SystemVerilog, with its lint and synthesis check |
| benches/ | signoff benches (oscillator, startup, quadrature, coldtap, divider, pfd_pump, idle, pump, loop, the model bench's block fits, its standing-offset mismatch run and its supply run), design runs in benches/design/ and the crossings script |
| model/ | the event-driven loop model around the Verilated controller |
| tables/ | gm/ID, threshold, gate capacitance and inverter delay tables from kit sweeps, with their generator |
| measure/ | C++ measurement code of the transistor loop (comring_measure) and of the model bench's fit (comring_fit) |
| tests/ | tests of the measurement code, the fit's reductions and the model, the logic bench with its parameter sets, the reset test, and the layout rules test with known-answer cases of its report reading |
| signoff/ | the signoff configurations, the locked limits and the pending list |
| doc/ | design review, design failures, offset acquisition, model fit, pump layout, crossings, attempt records and plots, with the generators of the plots and of the pump and crossings tables |

## Use

Two commands do all the set-up on a fresh machine, from the repository root:

| Command | What it does |
|---|---|
| `make` | makes the virtual environment with gdstk, builds the measurement code and the layout, and runs the loop bench at the typical corner (about 23 CPU minutes) |
| `make check` | builds everything, runs the unit tests, runs `signoff run` whole on signoff/comring_pump.toml and signoff/comring.toml, prints `signoff/pending` and the CPU minutes used |
| `make test` | the measurement and model tests, the controller's lint and synthesis check, and the layout rules test, which runs the kit's second KLayout deck on the pump for licon.15 |
| `make model` | builds the loop model and the logic bench |
| `make cases` | runs the model bench at the typical corner and writes the typical fit that the logic bench's parameter sets start from |
| `make crossings` | runs each block's shortest bench and the model bench once at the four crossings, outside `make check` (`CROSSINGS="slow_cold fast_hot" sh benches/crossings.sh model` runs a part) |
| `make layout` | draws build/layout/comring_pump.gds, extracts it through `signoff extract` and writes the merged netlist that the benches simulate |
| `make layout-plot` | redraws doc/plots/layout.png from the GDS |
| `make tables` | regenerates the kit tables |
| `make design` | runs every design deck in benches/design/ at the typical corner |

The project needs the `signoff` command, ngspice 45, g++, Eigen, Verilator, Icarus Verilog, yosys with read_slang, python3 with venv, the sky130A kit under `$PDK_ROOT`, and gdstk 1.0.2 from the Python package registry, which the Makefile installs in its own virtual environment under build/venv. The layout rules test runs KLayout in batch mode, and the layout plot uses KLayout's Python module (`$PYTHON_EXE`). `signoff` is the project's sign-off. The last line of its output gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. `.ci/run` installs the system packages it uses and then runs `make check`.
