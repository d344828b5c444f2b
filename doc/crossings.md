# Crossings

The signoff corners move process, supply and temperature together. The crossings are the other combinations that the specification's ranges allow: slow and cold, fast and hot at low supply, and the passives against the transistors. Each block's shortest bench runs once at every crossing, outside `make check`.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.71 V | −40 °C | high |
| fast_hot | ff | 1.71 V | 125 °C | low |
| ss_lowrc | ss | 1.71 V | 125 °C | low |
| ff_highrc | ff | 1.89 V | −40 °C | high |

`make crossings` runs benches/crossings.sh, which calls `signoff sim` on signoff/crossings.toml (signoff/crossings_pump.toml for the pump bench) for each bench and crossing, writes under build/crossings/ and prints every summary with its CPU seconds. slow_cold and fast_hot are the ss and ff corners moved in supply and temperature, and ss_lowrc and ff_highrc are corners of their own. Benches with mismatch samples (quadrature and pfd_pump) run nominal only. The coldtap rows carry their own −40 °C and 1.71 V, so at ss_lowrc and ff_highrc that bench runs cold with the crossing's passives, and at fast_hot the crossing's 125 °C takes their place.

## Results

Every figure below is from the schematic, in runs of `sh benches/crossings.sh` given the oscillator, startup, quadrature, coldtap and divider benches. That run was made before the keepers were added to the ring's band capacitors, which lowered the ring's frequencies by up to about 4% at the signoff corners, so these benches are to be run again at every crossing. The quadrature bench holds a fixed band and vctrl, so its frequency follows the crossing. The largest band step is printed without a row. It is given because the CALFAIL threshold of 13% allows for steps up to 19.5%.

### slow_cold (ss, 1.71 V, −40 °C)

| Block | Bench | Figure | Limit | Result | Status |
|---|---|---|---|---|---|
| ring | oscillator | lowest frequency, slowest band | at most 500 MHz | 19.5 MHz | met |
| ring | oscillator | highest frequency, fastest band | at least 800 MHz | 1180.1 MHz | met |
| ring | oscillator | band overlap | at least 10% | 97.9% | met |
| ring | oscillator | fastest band at vmid | at least 840 MHz | 611.4 MHz | missed |
| ring | oscillator | slowest band at vmid | at most 475 MHz | 125.7 MHz | met |
| ring | oscillator | k at vmid, lowest | at least 1.0 per volt | 4.70 per volt | met |
| ring | oscillator | k at vmid, highest | at most 3.0 per volt | 5.25 per volt | missed |
| ring | oscillator | largest band step at vmid | none | 22.5% | above 19.5% |
| ring | startup | start from 11, 00, 11, 00 and from a discharged start, both end bands | both start | both start | met |
| ring and restorers | quadrature | spacing error, nominal, at 331.3 MHz | at most 3° (stretch) | 0.139° | under the limit, nominal only |
| ring | coldtap | fastest band at vhi | at least 840 MHz | 932.9 MHz | met |
| ring | coldtap | k at vhi | at most 5.0 per volt | 3.33 per volt | met |
| divider | divider | wrong ratios and gated counts, clock at 1239.6 MHz (ring up to 1180.6 MHz) | 0 | 0 | met |

The two vmid rows are missed here by design. The fastest band at vmid is short of 800 MHz at this crossing, so the band search moves to vhi, where the coldtap rows hold. The largest step at vmid (22.5%) is above the 19.5% that the CALFAIL threshold allows for, which is an open finding of the design review. CPU seconds: oscillator 174, startup 98, quadrature 79, coldtap 26, divider 208.

### fast_hot (ff, 1.71 V, 125 °C)

| Block | Bench | Figure | Limit | Result | Status |
|---|---|---|---|---|---|
| ring | oscillator | lowest frequency, slowest band | at most 500 MHz | 303.2 MHz | met |
| ring | oscillator | highest frequency, fastest band | at least 800 MHz | 1786.5 MHz | met |
| ring | oscillator | band overlap | at least 10% | 83.8% | met |
| ring | oscillator | fastest band at vmid | at least 840 MHz | 1431.7 MHz | met |
| ring | oscillator | slowest band at vmid | at most 475 MHz | 444.3 MHz | met |
| ring | oscillator | k at vmid, lowest | at least 1.0 per volt | 1.41 per volt | met |
| ring | oscillator | k at vmid, highest | at most 3.0 per volt | 1.73 per volt | met |
| ring | oscillator | largest band step at vmid | none | 15.6% | under 19.5% |
| ring | startup | start from 11, 00, 11, 00 and from a discharged start, both end bands | both start | both start | met |
| ring and restorers | quadrature | spacing error, nominal, at 1058.1 MHz | at most 3° (stretch) | 0.156° | under the limit, nominal only |
| ring | coldtap (at 125 °C) | fastest band at vhi | at least 840 MHz | 1631.3 MHz | met |
| ring | coldtap (at 125 °C) | k at vhi | at most 5.0 per volt | 1.18 per volt | met |
| divider | divider | wrong ratios and gated counts, clock at 1876.6 MHz (ring up to 1787.3 MHz) | 0 | 0 | met |

CPU seconds: oscillator 158, startup 75, quadrature 26, coldtap 22, divider 205.

### ss_lowrc (ss, 1.71 V, 125 °C, low resistors and capacitors)

| Block | Bench | Figure | Limit | Result | Status |
|---|---|---|---|---|---|
| ring | oscillator | lowest frequency, slowest band | at most 500 MHz | 169.5 MHz | met |
| ring | oscillator | highest frequency, fastest band | at least 800 MHz | 1293.5 MHz | met |
| ring | oscillator | band overlap | at least 10% | 88.6% | met |
| ring | oscillator | fastest band at vmid | at least 840 MHz | 964.9 MHz | met |
| ring | oscillator | slowest band at vmid | at most 475 MHz | 286.3 MHz | met |
| ring | oscillator | k at vmid, lowest | at least 1.0 per volt | 1.91 per volt | met |
| ring | oscillator | k at vmid, highest | at most 3.0 per volt | 2.29 per volt | met |
| ring | oscillator | largest band step at vmid | none | 15.0% | under 19.5% |
| ring | startup | start from 11, 00, 11, 00 and from a discharged start, both end bands | both start | both start | met |
| ring and restorers | quadrature | spacing error, nominal, at 689.8 MHz | at most 3° (stretch) | 0.122° | under the limit, nominal only |
| ring | coldtap (at −40 °C, 1.71 V) | fastest band at vhi | at least 840 MHz | 936.4 MHz | met |
| ring | coldtap (at −40 °C, 1.71 V) | k at vhi | at most 5.0 per volt | 3.33 per volt | met |
| divider | divider | wrong ratios and gated counts, clock at 1356.6 MHz (ring up to 1292.0 MHz) | 0 | 0 | met |

CPU seconds: oscillator 159, startup 81, quadrature 55, coldtap 38, divider 193.

### ff_highrc (ff, 1.89 V, −40 °C, high resistors and capacitors)

| Block | Bench | Figure | Limit | Result | Status |
|---|---|---|---|---|---|
| ring | oscillator | lowest frequency, slowest band | at most 500 MHz | 179.6 MHz | met |
| ring | oscillator | highest frequency, fastest band | at least 800 MHz | 2209.7 MHz | met |
| ring | oscillator | band overlap | at least 10% | 87.2% | met |
| ring | oscillator | fastest band at vmid | at least 840 MHz | 1626.2 MHz | met |
| ring | oscillator | slowest band at vmid | at most 475 MHz | 357.1 MHz | met |
| ring | oscillator | k at vmid, lowest | at least 1.0 per volt | 1.97 per volt | met |
| ring | oscillator | k at vmid, highest | at most 3.0 per volt | 2.39 per volt | met |
| ring | oscillator | largest band step at vmid | none | 17.6% | under 19.5% |
| ring | startup | start from 11, 00, 11, 00 and from a discharged start, both end bands | both start | both start | met |
| ring and restorers | quadrature | spacing error, nominal, at 988.5 MHz | at most 3° (stretch) | 0.144° | under the limit, nominal only |
| ring | coldtap (at −40 °C, 1.71 V) | fastest band at vhi | at least 840 MHz | 1551.8 MHz | met |
| ring | coldtap (at −40 °C, 1.71 V) | k at vhi | at most 5.0 per volt | 2.24 per volt | met |
| divider | divider | wrong ratios and gated counts, clock at 2321.8 MHz (ring up to 2211.3 MHz) | 0 | 0 | met |

CPU seconds: oscillator 169, startup 94, quadrature 32, coldtap 25, divider 220.

## Not run

The other benches that `make crossings` holds have not been run at any crossing yet:

| Bench | Block | What it would show |
|---|---|---|
| pfd_pump | PFD and pump | static phase error, nominal, and the pulse-response pole |
| idle | pump and filter | idle current into vctrl, including the preset switches' leakage when hot |
| pump | pump | up against down current over the window at every trim code |
| regulator (design decks reg_loop, reg_psrr, reg_noise, reg_step) | regulator | margin, bandwidth, PSRR and noise with the ring as load |
| model | whole loop, model | bandwidth, phase margin, lock time and jitter, with random jitter an estimate |

The model bench at slow_cold is the run where k is near 5 per volt, which the jitter rows must hold. The static-error figures at the crossings will include the offset servo once its bench is built.
