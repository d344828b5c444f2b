# Static phase error with mismatch

The row holds the static phase error to 100 ps with mismatch, at every pump-trim code, over eight fixed-seed samples at each corner.

## Attempt 1: standing currents sized for the pole

The pump mirrors idle at about 2.2 µA each, which puts the lowest pulse-response pole at 52.5 MHz at tt and 42.1 MHz at ss (pfd_pump deck, nominal, in scratch runs with the sign-off models). The idle currents of the up and down output mirrors come from one reference branch and are cascoded on both sides. Nominal static error was 9.6, 3.2 and 23.9 ps at tt, ss and ff in the same runs. With the row's eight mismatch samples at each corner (signoff run of the CI, pfd_pump bench) the error was 18.6 to 880.2 ps at tt, 15.7 to 530.8 ps at ss and 44.0 to 1438.6 ps at ff, with 21 of the 24 samples over 100 ps.

Analysis: the idle current of each output mirror carries σ of 3 to 9% across about six mirror pairs and sources, which gives σ of about 200 nA into vctrl, and 200 nA over 8 µA at trim 0 is 250 ps of static error. For a fixed pole, σ of the idle current grows with the square root of the idle current times the pole, so a 0.45 µA idle gives about 70 nA but a 19 MHz pole. Follower-driven PMOS mirror gates, tried as a way round, rang. Best figure: 1438.6 ps, the worst sample at ff.

## Attempt 2: lower unit current and replica-biased cascodes

The unit current became vdd/(368 R), 0.65 µA with R = 7.5 kΩ, so Icp was 5.2 µA at trim 0. Every cascode moved to L = 0.5 or longer with a replica bias that tracks Vgs + Vdsat, every mirror kept a standing current of about 2.3 µA, and the off switches went to L = 0.5 after L = 0.15 leaked 5 to 7 nA at ff, 125 °C. The pfd_pump bench held vctrl at 0.58, 0.69 and 0.80 of vdd and converted net charge into offset with the slope measured from 50 to 500 ps. Run: `signoff sim signoff/comring.toml pfd_pump --corner tt` (and ss, ff) on the pump of that version. Nominal static error was 31.1, 16.7 and 22.3 ps at tt, ss and ff. Over the eight samples it was 148 to 813 ps at tt, 105 to 659 ps at ss and 144 to 811 ps at ff, so all 24 samples were over 100 ps. The pole stayed at 51 to 90 MHz.

Analysis: the cascodes removed the window dependence, since each sample's idle current moved by less than 6 nA across the window. What remained was the mismatch of the standing currents, σ of 285, 221 and 357 nA at vmid at tt, ss and ff (509 nA in the worst sample, at ff). The error is the idle current over Icp times the 10 ns cycle, so 415 nA at 5.3 µA gives about 800 ps, and the lower unit current made every nA cost more. The standing current cannot be cut without losing the pole, so the part needs a correction of its own. Best figure: 813 ps, the worst sample at tt.

## Attempt 3: offset servo

The standing mismatch is cancelled in each part by a background servo. The pump returns to R = 4.7 kΩ, so Icp runs from 8.4 to 39.6 µA at tt, and it gains a 7-bit sign-magnitude DAC of unit elements that feeds the input of the up or the down output mirror. The DAC follows vdd/R, so its step is about 20 nA at tt, 16 nA at ss and 25 nA at ff. The PFD gains a phase sampler, a cross-coupled NAND arbiter with a metastability filter whose grant is captured after the reset pulse and held as refleads or divleads, and a weak pull-up in its reset NOR stretches the reset pulse to 347, 428 and 281 ps at tt, ss and ff (design run pfd_reset, `sh benches/run_design.sh benches/design/pfd_reset.spice CORNER`), so the pulse charge near zero lead grows at about Icp. In LOCKED, comring_ctrl steps the signed code toward the side that the sampler reports and stops on the last code before a reversal, or holds where the sampler reports neither side. The residual is then at most one DAC step (20 nA for 10 ns over Icp, 24 ps at trim 0 and 5 ps at trim 31) plus the band of the sampler.

The pfd_pump bench follows the servo on the transistors for each sample. Operating points give the idle current into vctrl at offset 0 at each hold (0.58, 0.69 and 0.80 of vdd) and the DAC step for each sign at vmid. Ten edge pairs with leads from −40 to +40 ps, after one pair that is not read, give the band between the largest lead read as divleads and the smallest read as refleads. At trims 0, 15 and 31 and each hold, a transient with two edge pairs (div 30 ps late and 30 ps early) runs at the code that comring_ctrl's rule reaches from code 0, and runs again when its own pulse charges move that code by more than one step. The net charge a cycle is the pulse charge plus the idle current times 10 ns, and the static error is the lead at which the line through the two pairs crosses zero. The other trims take their pulse charges and idle excess from the measured trims, interpolated along the trim. The row's figure is the largest error over holds, trims and samples. `make pfd-pump-sweep` runs the same bench with a transient at every trim code instead (benches/pfd_pump.mk).

Run: `signoff sim signoff/comring.toml pfd_pump --corner tt -j 1` (and ss, ff), on the final PFD, schematic.

| Corner | Static error, 8 samples (ps) | Final codes | Capture offset, ref minus div (ps) | Lowest pole (MHz) | DAC step (nA) |
|---|---|---|---|---|---|
| tt | 7.1 to 24.9 | −28 to 34 | −5.5 to 11.5 | 127.7 | 17.5 to 22.9 |
| ss | 12.2 to 39.3 | −25 to 34 | −20 to 20 | 86.0 | 14.4 to 18.2 |
| ff | 9.9 to 33.6 | −24 to 37 | −11.5 to 20 | 196.4 | 21.3 to 28.9 |

The first stretched PFD, in which a MIM capacitor on the reset node gave 355 ps at tt, gave 7.9 to 24.2, 14.9 to 24.9 and 7.9 to 24.1 ps at 12.6 to 14.1 CPU minutes a corner with `-j 2`. That capacitor also slowed the release of reset from sync and broke the transistor loop's first cycle, so it was replaced by the weak pull-up.

The sweep over every trim code at tt, nominal, with the unstretched 195 ps reset pulse (`make pfd-pump-sweep PFD_PUMP_FLAGS="--samples 0"`) gave at most 7.8 ps, and the pulse charges interpolated from trims 0, 15 and 31 moved the error at the other trims by at most 0.8 ps.

Analysis: the figure is set by the sampler's band and the DAC step at trim 0, because the servo stops anywhere inside the band and up to one step beyond its edge. The ladder's spacing of 5 to 15 ps makes the band look wider than it is, so the figure is an upper bound. Mismatch of the arbiter and of the two paths from ref and div to it moves the middle of the band by up to 20 ps at ss and ff. The largest idle current, 637 nA in one sample at ff, needed 37 of the 63 steps, so the DAC's range (±1.01 µA at ss, ±1.55 µA at ff) is not the limit, although that sample uses 59% of it. Best figure: 39.3 ps, the worst sample at ss, so the row is met at every corner.
