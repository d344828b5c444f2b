# Pump layout

comring_pump is drawn in gdstk by layout/comring_pump.py, which places six block cells from layout/parts/ and wires them in its own top cell. `make layout` writes build/layout/comring_pump.gds and the netlist that every bench simulates. The layout is checked by `signoff run signoff/comring_pump.toml` (the kit's KLayout deck and Magic's full rules, LVS by Magic and netgen with sizes within 1%, and extraction), and signoff/comring.toml simulates the same extracted pump in its benches.

![pump layout](plots/layout.png)

## Floorplan

The blocks sit in two rows that face a routing channel. The lower row holds the passives, the unit array and the bias block, and the upper row is mirrored so that the output, standing and dac blocks also have their pads on the channel side. Every block brings its ports to 1 µm met3 pads (2 µm for vdd and vss) along that edge and uses nothing above met2 inside, except the passives' MIM plates. The channel has one met4 track for each net in each half, the supplies nearest the blocks, and met3 stubs from the pads. A net used by both rows is joined across the channel by a met3 link beyond the right end of the rows. The ports are labelled on their met4 tracks at the channel's left end.

| Block | Contents | Arrangement |
|---|---|---|
| passives | reference divider (16 × res_high_po_0p35, l = 50), unit-current replica of the filter resistor (23 × res_high_po_0p69), cascode drop (15 × res_high_po_0p69), three MIM capacitors | each resistor array in its own p-tap ring with a dummy strip at both ends, the divider tap in the middle of its row |
| unit_array | the 50 PMOS units (w = 2, l = 2) gated by `unit`: the unit diode, the trim legs, the cascode feed and the dac feed, with the six trim switches | common centroid over a 5 × 10 field, a ring of dummies, an n-tap strip under every row |
| dac | the 76 NMOS units (w = 0.5, l = 20) of the offset dac, its switches and the sink mirror's input | two rows turned about the array centre, dummies at the row ends |
| output | steering pairs, dump loads, the 2 : 1 output mirrors with their cascodes, the first mirrors, the standing-current cascodes and the dac's output devices | each mirror interdigitated with dummies, each cascode in series beside its mirror finger, the up and down halves mirror images |
| standing | cascode gate bias and the standing-current mirrors | the bias, sink and down triple as a three-row common centroid, the diode and up pair interdigitated |
| bias | thirteen inverters, the bias input, the unit amplifier and follower, the tail mirrors | input pair and load pair as common-centroid pairs |

Wide devices are drawn as fingers, and the schematic is written with the same fingers (the finger width as w, the count as m and mult), because the kit's models are binned by finger width. Every mirror is drawn with one finger width on both sides. The mirror gates upgate, downgate, firstup and firstdown stay inside the output block, because their wiring sets the pulse response's pole.

## Extraction

Magic's flat netlist holds every finger as its own device. layout/merge_fingers.py merges fingers with the same nets, width and length into one instance with m and mult, keeps every capacitor and leaves out dummies, whose terminals are all on one net. signoff/comring_pump.toml names that netlist as the pump's extraction, and signoff compares it with the schematic and with Magic's capacitance on every run. At tt the pump bench gives the same figures to five digits on both netlists (mismatch 2.6425%, offset step 19.853 nA), in 2 minutes against 6.

## Results

RESULTS

## Fault

tests/faults/layout_trim_gate.patch exchanges the gates of the trim switches of legs 3 and 4 in the unit array, as a wiring slip would. The faults check of signoff/comring_pump.toml builds the GDS from the patched copy, and LVS must report that leg 3 and leg 4 differ from the schematic.

## Not checked

Density and antenna rules are not run, and the block has no LEF. The filter resistor is not drawn, so the replica's match to it rests on the same body width and orientation, not on a common layout.
