# comring

comring is an integer-N charge-pump PLL for the PHY of a wide stacked-memory interface chip, built in SKY130 at 1.8 V ±5% for −40 to 125 °C. It multiplies a 100 MHz reference by N = 5 to 8 and delivers four quadrature phases at 500 to 800 MHz to the DQ and strobe serialisers. The ring oscillator runs from its own supply, which a regulator copies from the loop filter voltage, so the loop tunes the ring through its supply. The charge pump is of the complementary type (Huang and Wu, "The Design of a K-Band 0.8-V 9.2-mW Phase-Locked Loop", Section 2.3): NMOS and PMOS current-steering pairs switched by up, dn and their complements, so that the up and down currents are each the sum of a once-mirrored and a twice-mirrored current.

```
 ref ──► PFD ──up,upb,dn,dnb──► pump ──► filter ──vctrl──► regulator ──vddr──► ring (band[3:0])
          ▲                      ▲ trim[4:0] ▲ preset        (OTA + PMOS pass)    │ 8 nodes
          │                      │ ibias                                         ▼
          └──── div ◄── divider (N = 5..8) ◄── restorers ──► ph0 ph90 ph180 ph270
                    └── gated ring-cycle counter, count[8:0]
```

## Status

The whole loop is built from transistors at the schematic level and locks at the typical, slow and fast corners from preset codes and a phase error of about 1 ns. The controller, the loop model, the pump layout and the driver are not built yet. Every open item is listed in `signoff/pending`, which CI prints.

## Results

Every figure below comes from the schematic (no block is drawn yet), with the kit's models at the specification's corners: tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high resistance and capacitance) and ff (1.89 V, −40 °C, low resistance and capacitance). Each names the signoff bench that made it, in the `signoff run` of `make check` unless stated. The transistor loop runs comring_core at N = 8 from a preset band and trim, with vctrl preset near the lock point and the reference leading by 0.80 to 0.86 ns at the PFD. It settles within 1 µs and holds for the last 32 reference cycles, over which its figures are taken. One corner takes 22 to 28 minutes of CPU.

| Row | Limit | Result | Run | Status |
|---|---|---|---|---|
| Output range, lowest | at most 500 MHz | 156, 123, 219 MHz at tt, ss, ff | oscillator bench | met |
| Output range, highest | at least 800 MHz | 1673, 1268, 2230 MHz | oscillator bench | met |
| Band overlap | at least 10% | 87.0, 82.5, 89.5% | oscillator bench | met |
| Reference spur | at most −32 dBc | −57.2, −64.0, −60.6 dBc at tt, ss, ff | loop bench | met with the schematic pump; the extracted pump is pending |
| Static phase error with mismatch | at most 100 ps | 9.6, 3.2, 23.9 ps nominal (pfd_pump deck in scratch runs with the same models); 18.6 to 880, 15.7 to 531 and 44 to 1439 ps over eight samples at tt, ss, ff | pfd_pump bench | missed |
| Power at 800 MHz | at most 9 mW | 4.38 mW at tt | loop bench | met |
| Lock at the typical corner | at most 50 ps | 13.8 ps | loop bench, tt | met |
| Lock at every corner | at most 50 ps | 13.8, 32.5, 24.3 ps at tt, ss, ff | loop bench | met |
| Ring cycles against 32·N | 0 | 0 at tt, ss and ff | loop bench | met |
| Quadrature spacing (stretch) | at most 3° | 0.15° nominal at 743 MHz (a scratch run of an earlier version of the quadrature deck); 0.71 to 12.41° over eight samples at tt | quadrature bench | missed |
| Supply-induced jitter, random jitter, bandwidth, phase margin, lock time | see the specification | not measured | loop model, not built | pending |
| Model agreement | at most 20% | not measured | loop model, not built | pending |

The project adds rows of its own: the fastest band at vmid is at least 840 MHz and the slowest at most 475 MHz at every corner (1220, 941, 1640 MHz and 286, 205, 424 MHz), k at vmid lies within 1.0 to 3.0 per volt (1.92 to 2.23), the ring starts from the common-mode state 11, 00, 11, 00 and from a discharged start in both end bands (startup bench), and the divider divides by 5 to 8 and counts two consecutive gates right at the ring's highest frequency (divider bench at 1750, 1300 and 2300 MHz).

Random jitter will be an estimate from the ISF, .noise and the pump's noise, because ngspice has no periodic noise analysis and its devices are silent in transient.

![ring tuning at tt](doc/plots/tuning_tt.png) ![lock at tt](doc/plots/lock_tt.png)

The plots are generated files, drawn by doc/plots/plot.py from the oscillator and loop benches at tt of the `signoff run` in `make check`.

## Blocks

| Cell | Function | Ports |
|---|---|---|
| comring_pfd | static CMOS phase-frequency detector with a reset delay | ref div up upb dn dnb vdd vss |
| comring_pump | complementary current-steering pump, its bias, the V/R unit current and the 5-bit trim | ibias nbias up upb dn dnb trim4..trim0 en out vdd vss |
| comring_filter | R = 7.5 kΩ, C1 = 42 pF, C2 = 0.6 pF, the preset ladder and switches | vctrl preset presethi en vdd vss |
| comring_reg | five-transistor OTA and PMOS pass device | vctrl vddr nbias en vdd vss |
| comring_ring | four pseudo-differential stages with latches and a 4-bit capacitor band | vddr band3..band0 p0 n0 p1 n1 p2 n2 p3 n3 vss |
| comring_outbuf | level restorer from vddr swing to vdd swing and output driver | in inb out outb vdd vss |
| comring_divider | TSPC programmable counter with retiming, and a 9-bit gated ring-cycle counter | clk nsel1 nsel0 sync gate div count8..count0 vdd vss |
| comring_core | the analog top that connects the cells above | see circuits/comring_core.spice |

The IP sinks ibias = 10 µA from the chip's reference. The ring and its band switches run from vddr. Every other block runs from vdd and vss. Stage 0 gives ph0 and ph180, stage 2 gives ph90 and ph270, stage 1 clocks the divider, and stage 3 carries a dummy restorer, so the eight ring nodes are loaded equally.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit for each block |
| benches/ | signoff benches (oscillator, startup, quadrature, pfd_pump, divider, loop) and design runs in benches/design/ |
| tables/ | gm/ID, threshold, gate capacitance and inverter delay tables from kit sweeps, with their generator |
| measure/ | C++ measurement code of the transistor loop |
| tests/ | tests of the measurement code |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| doc/ | design review table, design failures and attempt records |

## Use

Two commands do all the set-up on a fresh machine, from the repository root:

| Command | What it does |
|---|---|
| `make` | builds the measurement code and runs the transistor loop at the typical corner (about 25 minutes on one core) |
| `make check` | builds and runs the unit tests, runs `signoff run signoff/comring.toml` whole, and prints `signoff/pending` |
| `make tables` | regenerates the kit tables |
| `make design` | runs every design deck in benches/design/ at the typical corner |

The project needs the `signoff` command, ngspice 45, g++ and the sky130A kit under `$PDK_ROOT`. `signoff` is the project's sign-off. The last line of its output gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. `.ci/run` installs the system packages it uses and then runs `make check`.
