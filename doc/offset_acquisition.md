# Offset acquisition

The pump's standing currents leave a net idle current into vctrl that differs from die to die. In lock the pump cancels it with a static phase error of I·T/G, where T is the reference period and G the pump's charge gain, so a one-sigma die at the lowest trim code sits about 150 ps from zero. The 7-bit offset DAC in comring_pump cancels the current, and comring_ctrl finds its code from the PFD's phase sampler. The seek and hold servo of LOCKED moves one code per 384 cycles (128 blanked and a 256-cycle window), which is right for drift but needs tens of microseconds from code 0. A fast acquisition therefore runs first, from the release of the loop.

## Operation

The acquisition starts when CLOSE releases the loop with the servo bit set and no code known yet. It runs in LOCKWAIT, LOCKED and LOST and ends on its own. Each decision takes ten reference cycles: six cycles are left out, which covers the sampler's two synchroniser flops and lets the loop answer the last code change, and the next four sum refleads less divleads. A positive sum steps the signed code up by the current step (more current sourced into vctrl), a negative sum steps it down, and a zero sum leaves it. A zero sum, or a sum of the other sign than the decision before, is a reversal and halves the step, from 24 through 12, 6 and 3 to 1. A reversal at a step of one is judged once more, and the second such reversal ends the acquisition with the code where it stands. The code is held within ±63.

During the release transient the sampler reads the frequency error at release rather than the offset, and the code follows it, often to the limit. The step does not shrink while the decisions agree, so once the transient has decayed the code comes back in large steps, and the DAC's current meanwhile takes part in the pull-in. The model bench's log gives, for each N, the slowest case with the farthest code it reached. At tt the slowest case of N = 5 (−2.5σ) reaches −63 and ends at +13, and over the corners the farthest codes of the slowest cases lie between 24 and 63 in size. That walk back sets the slowest case.

A die beyond the DAC's range ends the acquisition after sixteen outward decisions in a row at ±63, which outlasts the release transient. Once the acquisition has ended, the seek and hold servo takes over in LOCKED, with its blanking. A code is known after an acquisition has ended or OFFSET has been written, and it is then kept through every later release, LOST and recalibration, since a search from a known code at the finest step follows the release transient away from it. Only rst_n forgets it. An acquisition also starts when the servo bit is set while the loop runs and no code is known. Writing OFFSET during an acquisition ends it. STATUS bit 5 is set while the acquisition runs.

| Parameter | Value | Reason |
|---|---|---|
| blanking after a decision | 6 cycles | two synchroniser flops and four cycles of loop response |
| window | 4 cycles | shortest window that the loop model showed to converge at tt, ss and ff |
| first step | 24 codes | three sigma of the measured mismatch is 21 to 29 codes, which one or two steps reach, and two steps reach 48 codes |
| end | second reversal at step 1 | one redundant decision at the finest step |

## Figures

The loop model runs the calibration from reset at N = 5 to 8, with the pump's standing offset at 25 points from −3σ to +3σ, where σ is the sample deviation of sixteen pumps with their own mismatch in four DC runs at the corner (`benches/standing.sh` inside the model bench). The row lock_time_mismatch is the slowest time from reset to a phase error that stays under 100 ps. The figures below come from the model bench in the `signoff run` of `make check` (`.ci/run` on a clean clone of 4c20a0d), on the schematic with the extracted pump.

| Corner | σ | lock_time_mismatch | lock_time, matched pump |
|---|---|---|---|
| tt | 141 nA, 7.1 steps | 4.12 µs | 4.25 µs |
| ss | 118 nA, 7.4 steps | 4.24 µs | 4.13 µs |
| ff | 168 nA, 6.8 steps | 4.13 µs | 4.24 µs |
| tt, −40 °C, 1.71 V | 164 nA, 8.6 steps | 4.33 µs | 4.09 µs |
| ss, −40 °C, 1.71 V | 164 nA, 9.6 steps | 4.76 µs | 4.64 µs |
| ff, −40 °C, 1.71 V | 164 nA, 7.5 steps | 4.26 µs | 4.18 µs |

## Limits

Most of the time after release goes into the loop's own transient. The band search leaves the ring up to about 7% off its target at the search tap (half the widest band step), so at N = 5 the phase error swings to about 3.3 ns after release and decays with the filter zero's time constant, about 0.3 µs. With the code known from the start the phase error still needs about 1.1 µs after release to stay under 100 ps. A larger pump current during acquisition does not shorten it, because the tail follows R·C1. A faster lock would need a preset nearer the lock voltage or a lower R during acquisition, which are changes to the filter.
