# Kit tables

These tables hold the device and gate data that the comring circuits are sized from. They are produced by `sh tables/generate.sh`, run from the repository root (or `make tables`), which simulates the decks in this folder with ngspice and writes the text tables with `tabulate.py`. Each run loads the continuous SKY130 models of its corner in the same way as `benches/run_design.sh`, and the run folders are kept under `build/tables/`. The whole generator takes about 100 s on one core.

The sweep devices are listed below. Every device is one finger of W = 2 µm with junction areas, with source and bulk tied together. For the pfet_01v8 and pfet_01v8_lvt all voltages are given as magnitudes. A dash in a table means that the quantity was not reached within the sweep.

| Device | L (µm) | Devices file |
|---|---|---|
| nfet_01v8 | 0.15, 0.3, 0.5, 1.0 | `devices.spice` |
| nfet_01v8_lvt | 0.15, 0.3, 0.5, 1.0 | `devices.spice` |
| pfet_01v8 | 0.15, 0.3, 0.5, 1.0 | `devices.spice` |
| pfet_01v8_lvt | 0.35, 0.5, 1.0 | `devices_pfet_01v8_lvt.spice` |

The kit bins the pfet_01v8_lvt only from L = 0.35 µm. Each devices file holds its instances, its bias sources and the device and length lists that the decks loop over, and it is simulated as a circuit of its own. ngspice iterates a circuit until all of its devices converge, so a device added to an existing circuit would change the last digit of rows already in use. A new device is therefore given a devices file of its own, which is added to `groups` in `generate.sh`, and its lengths are added to `LENGTHS` in `tabulate.py`.

| File | Deck | Corners | Contents |
|---|---|---|---|
| `gmid.txt` | `gmid.spice` | tt at −40, 27 and 125 °C | operating point at fixed gm/id |
| `gmid_sweep.txt` | `gmid.spice` | tt at −40, 27 and 125 °C | the same sweep every 20 mV of vgs |
| `threshold.txt` | `threshold.spice` | tt, ss and ff at −40, 27 and 125 °C | constant-current threshold |
| `gate_cap.txt` | `gate_cap.spice` | tt 27 °C, ss 125 °C, ff −40 °C | gate capacitance per µm of width |
| `inverter.txt` | `inverter.spice` | tt 27 °C, ss 125 °C, ff −40 °C | fan-out-of-four inverter delay and energy |

## gm/id

`gmid.txt` lists every device and length at gm/id = 5, 8, 10, 12, 15, 18, 20 and 22 per volt. Each row gives vgs, the drain current per µm of width, the intrinsic gain gm/gds and fT = gm/(2π·Cgg), with Cgg the total gate capacitance of the model at that point, overlap included. Rows are given at vds = 0.9 V (vdd/2) and at vds = 0.2 V. The values are interpolated in gm/id from a 5 mV sweep, walking down from strong inversion, and a dash marks a gm/id above the peak that the device reaches at that length and temperature.

`gmid_sweep.txt` holds the underlying sweep at every fourth point (20 mV of vgs), with gm/id as a column, for reading the curve between the fixed rows.

## Constant-current threshold

`threshold.txt` gives the vgs at which the drain current equals 100 nA·W/L, at vds = 0.1 V and also at vds = 0.9 V, for every device and length. It covers the tt, ss and ff process corners, each at −40, 27 and 125 °C, so the slow-cold and fast-hot crossings can be read as well as the sign-off corners (ss at 125 °C and ff at −40 °C). The threshold is found by logarithmic interpolation of a 2 mV sweep. The pfet_01v8_lvt at L = 0.35 µm carries more than the threshold current at vgs = 0 in the ff corner at 125 °C and vds = 0.9 V, so that entry is a dash.

## Gate capacitance

`gate_cap.txt` gives the gate capacitance per µm of width with drain, source and bulk at ground, at each sign-off corner and its temperature. `cgg_off` is Cgg at vgs = 0. The `cg_` columns are the average capacitance from 0 to the stated gate voltage (the gate charge divided by that voltage), which is the value to use when a node swings from rail to rail at that supply.

## Inverter delay

`inverter.txt` is measured on the ring inverter, an nfet_01v8_lvt of W = 1 µm and a pfet_01v8 of W = 2 µm at L = 0.15 and 0.3 µm, in a chain where every stage drives four copies of itself. The third stage is measured at supplies of 1.0 to 1.5 V at tt 27 °C, ss 125 °C and ff −40 °C, with the res and cap models of each corner. Delay is the mean of the falling and rising 50% delays. Energy is the supply energy of the measured stage per output transition, and `cin` is the charge drawn by its input over a rising input edge divided by the supply, which includes the Miller charge. Leakage over the 20 ns cycle is included in the energy and adds about 1% at 125 °C. The input toggles every 10 ns, so energy and `cin` are left blank where a stage delay exceeds 2 ns, and all columns are blank where the chain no longer switches.
