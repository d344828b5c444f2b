# Pump layout

comring_pump is drawn in gdstk by layout/comring_pump.py, which places six block cells from layout/parts/ and wires them in its own top cell. `make layout` writes build/layout/comring_pump.gds and the netlist that every bench simulates. The layout is checked by `signoff run signoff/comring_pump.toml` (the kit's KLayout deck sky130A_mr.drc and Magic's full rules, LVS by Magic and netgen with sizes within 1%, and extraction), and signoff/comring.toml simulates the same extracted pump in its benches. The layout rules test in `make test` (tests/layout_rules/run.py) runs the kit's second KLayout deck, sky130A.lydrc, with its front-end rules on, and fails on any licon.15 item: that rule asks npc to enclose a poly contact by 0.1 µm everywhere, while the sign-off deck asks 0.045 µm only inside areaid:core. Its reading of the deck's report has known-answer cases in tests/cases/layout_rules: a count, a missing rule, an unknown rule and garbled reports.

![pump layout](plots/layout.png)

## Floorplan

The blocks sit in two rows that face a routing channel. The lower row holds the passives, the unit array and the bias block, and the upper row is mirrored so that the output, standing and dac blocks also have their pads on the channel side. Every block brings its ports to 1 µm met3 pads (2 µm for vdd and vss) along that edge and uses nothing above met2 inside, except the passives' MIM plates. The channel has one met4 track for each net in each half, the supplies nearest the blocks, and met3 stubs from the pads. A net used by both rows is joined across the channel by a met3 link beyond the right end of the rows. The ports are labelled on their met4 tracks at the channel's left end.

| Block | Contents | Arrangement |
|---|---|---|
| passives | reference divider (16 × res_high_po_0p35, l = 50), unit-current replica of the filter resistor (23 × res_high_po_0p69), cascode drop (15 × res_high_po_0p69), three MIM capacitors | each resistor array in its own p-tap ring with a dummy strip at both ends, the divider tap in the middle of its row; each body's two contacts 0.08 µm inside its poly's ends |
| unit_array | the 50 PMOS units (w = 2, l = 2) gated by `unit`: the unit diode, the trim legs, the cascode feed and the dac feed, with the six trim switches | common centroid over a 5 × 10 field, a ring of dummies, an n-tap strip under every row |
| dac | the 76 NMOS units (w = 0.5, l = 20) of the offset dac, its switches and the sink mirror's input | two rows turned about the array centre, dummies at the row ends |
| output | steering pairs, dump loads, the 2 : 1 output mirrors with their cascodes, the first mirrors, the standing-current cascodes and the dac's output devices | each mirror interdigitated with dummies, each cascode in series beside its mirror finger, the up and down halves mirror images |
| standing | cascode gate bias and the standing-current mirrors | the bias, sink and down triple as a three-row common centroid, the diode and up pair interdigitated |
| bias | thirteen inverters, the bias input, the unit amplifier and follower, the tail mirrors | input pair and load pair as common-centroid pairs |

Wide devices are drawn as fingers, and the schematic is written with the same fingers (the finger width as w, the count as m and mult), because the kit's models are not linear in finger width. Every mirror is drawn with one finger width on both sides. The mirror gates upgate, downgate, firstup and firstdown stay inside the output block, because their wiring sets the pulse response's pole. Each switch line (up, upb, dn and dnb) runs between static nets in the output block and in the channel, because coupling to its complement would count twice, and the PFD's output stage is sized for the 23 to 32 fF of wiring that the switch lines carry.

## Extraction

Magic's flat netlist holds every finger as its own device. layout/merge_fingers.py merges fingers with the same nets, width and length into one instance with m and mult, keeps every capacitor and leaves out dummies, whose terminals are all on one net. signoff/comring_pump.toml names that netlist as the pump's extraction, and signoff compares it with the schematic and with Magic's capacitance on every run. On an earlier state of the layout the pump bench at tt gave the same figures to five digits on both netlists (a mismatch of 2.6425% and an offset step of 19.853 nA on each), in 2 minutes against 6.

## Results

`signoff run signoff/comring_pump.toml` in `make check` (`.ci/run` on a clean clone of edfbbed) ended SIGNOFF PASS: DRC clean in the KLayout deck and in Magic's full rules, LVS matched (194 devices and 22 ports), the extracted pump met its rows at every corner, and the layout fault was caught by LVS.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Up against down current over the window, every trim code (pump_current_match) | at most 3% | 1.70% | 1.59% | 2.66% |
| Offset DAC nonlinearity (offset_dnl) | at most 0.5 LSB | 0.025 LSB | 0.025 LSB | 0.021 LSB |
| Mean offset DAC step (offset_step) | 15 to 26 nA | 19.85 nA | 16.01 nA | 24.63 nA |

The table below sets the pump as it stood before it was drawn (the schematic of the `make check` run at bf63ac0, with single wide devices and estimated wire loads) beside the extracted pump of the run at edfbbed. Between the two runs the PFD's output stage became three times wider, and the benches were made cheaper (a loop fit, 40 ns held passes and the KLU solver), which moved their figures on the old circuits by noise only. The pole and the net charge come from the model bench's fit, the match from the pump bench, the static error from the pfd_pump bench over eight mismatch samples, the spur from the loop bench's transistor run and the margin from the loop model. The table is generated by doc/pump_compare.py from the two runs' signoff folders.

| quantity | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted |
|---|---|---|---|---|---|---|
| pulse-response pole (MHz) | 144.6 | 86.8 | 92.2 | 53.9 | 220.1 | 122.0 |
| up/down match, worst (%) | 2.54 | 1.70 | 2.60 | 1.59 | 2.97 | 2.66 |
| net charge a cycle, trim 0 (aC) | 197 | 119 | -19 | -4 | 209 | 353 |
| net charge a cycle, trim 31 (aC) | 587 | 703 | 194 | 244 | 486 | 725 |
| static phase error, worst sample (ps) | 24.9 | 23.0 | 39.3 | 39.8 | 33.6 | 28.2 |
| reference spur (dBc) | -43.2 | -41.2 | -46.3 | -45.2 | -43.9 | -40.1 |
| phase margin, model (deg) | 64.1 | 62.5 | 60.5 | 57.9 | 64.5 | 63.7 |

Extracted wiring capacitance (comring_pump.wiring_fF): 3601 fF. Drawn area (comring_pump.area_um2): 49910 µm².

The extracted pump's pulse-response pole is lower, because the wiring adds 24 to 41 fF to the mirror gates that the schematic did not carry. The phase margin follows the fitted pole, and it stays above 55° at every corner. The spur is 1 to 4 dB higher and still 8 dB inside the −32 dBc limit and 5 dB inside the −35 dBc stretch.

## Fault

tests/faults/layout_trim_gate.patch exchanges the gates of the trim switches of legs 3 and 4 in the unit array, as a wiring slip would. The faults check of signoff/comring_pump.toml builds the GDS from the patched copy, and LVS must report that leg 3 and leg 4 differ from the schematic. tests/faults/resistor_contact.patch moves the upper contact of every resistor body to the end of its poly, and the layout rules test must fail on licon.15 in the patched copy.

## Not checked

Density and antenna rules are not run, and the block has no LEF. The layout rules test gates licon.15 alone. On the GDS drawn from the sources that hold the test (`make test-layout-rules`), the kit's second deck also finds items of licon.7 (120), rpm.3 (6), m2.3ab (4), m4.5ab (3) and licon.12 (1), which the sign-off decks do not report. The test prints them; they are not gated and were not examined. The filter resistor is not drawn, so the replica's match to it rests on the same body width and orientation, not on a common layout.
