# Junctions of the core's devices

Every device of crivo_core carries the drain and source areas and perimeters of the strips that our layout generator draws for it. The schematic, and the sizer when it reads them, then see the junction capacitance that the layout will have. This note describes how the junctions are counted, how they reach the netlists, the measured junction capacitance of both devices, and what the junctions change in the schematic's energy and delay.

## Design

The generator places each finger between two strips of diffusion, and neighbouring fingers on one diffusion share the strip between them. crivo.layout.core.junctions(netlist) places the core's groups as build does and reads every strip that mos() drew. A strip's width is the one it was drawn at, so it follows strip_width, the doubled strips of the pair and the strips that a stacked row widens to stand over the row below. The routing is left out, since it moves no strip, and a call takes about 10 ms against about 22 ms for build.

| Strip | Area | Perimeter |
|---|---|---|
| at the end of a diffusion | s W | 2 (s + W) |
| between two fingers, to each | s W / 2 | s + W |

Here s is the strip's width and W the finger's. The perimeter runs round the whole strip, gate edges included, which is how the kit's models read pd and ps (perMod = 1 in nhv_model and phv_model). A shared strip is split evenly between its two fingers, so that the strip is counted once over the core. The shared-strip test holds the sum of every instance's areas and perimeters to the diffusion outside the gates in the drawn GDS.

## Netlists

`python3 -m crivo.netlist crivo_core` and `crivo_tile` render the core once without junctions, read it as the layout generator does, and render again with ad, as, pd and ps on every core instance. The Makefile commands are unchanged, and the netlist rules now also depend on crivo/layout. The layout does not read the junctions, and build_core draws the same rectangles from both renderings.

- The DAC, the bias and the reference are not laid out yet, so their devices carry no junctions.
- The render fails if any core instance lacks its junction or any other device has one.
- crivo.netlist.render() without junctions, as the sizer, the forms of char/vcm_forms.py and the tests call it, renders as before.

The kit's netgen setup deletes as, ad, ps and pd of both g5v0d10v5 devices before it compares. LVS of the netlist with junctions against the unchanged GDS passed, in `signoff run build/junctions/config_lvs/comparator.toml --only lvs -j 2 --out build/junctions/lvs`, whose configuration is ours with only the core's schematic changed.

## Comparison with the extraction

We compared our junctions with Magic's extraction of the current layout in the last sign-off run, build/signoff/comparator, whose recorded inputs are design/crivo_core.toml and the GDS of commit f1a83e0. `python3 char/junction_extraction.py build/junctions/render_after/crivo_core.spice` matches each extracted device to our instance by the corner of its gate in flat.ext, and each terminal to a drain or source by its net. All 66 terminals of the 33 devices agree to Magic's 5 nm unit. The pair and one output inverter follow, in um2 and um.

| Instance | Terminal | Net | Our area | Magic's | Our perimeter | Magic's |
|---|---|---|---|---|---|---|
| XM1_0 | drain | pre_minus | 1.02 | 1.02 | 3.68 | 3.68 |
| XM1_0 | source | tail | 0.42 | 0.42 | 3.28 | 3.28 |
| XM1_1 | drain | pre_minus | 1.02 | 1.02 | 3.68 | 3.68 |
| XM1_1 | source | tail | 1.02 | 1.02 | 3.68 | 3.68 |
| XM1_2 | drain | pre_minus | 1.02 | 1.02 | 3.68 | 3.68 |
| XM1_2 | source | tail | 1.02 | 1.02 | 3.68 | 3.68 |
| XM1_3 | drain | pre_minus | 1.02 | 1.02 | 3.68 | 3.68 |
| XM1_3 | source | tail | 0.42 | 0.42 | 3.28 | 3.28 |
| XM2_0 to XM2_3 | drain | pre_plus | 1.02 | 1.02 | 3.68 | 3.68 |
| XM2_0 to XM2_3 | source | tail | 1.02 | 1.02 | 3.68 | 3.68 |
| XMopn | drain | OUTP | 0.60 | 0.60 | 4.60 | 4.60 |
| XMopn | source | VSS | 0.60 | 0.60 | 4.60 | 4.60 |
| XMopp | drain | OUTP | 0.30 | 0.30 | 2.60 | 2.60 |
| XMopp | source | VDD | 0.30 | 0.30 | 2.60 | 2.60 |

The pair's working strips are doubled, 0.68 um on 3 um fingers. The outer sources of M1 are the single-column strips of 0.28 um that they share with the dummies. The current layout has no strip widened by a stacked row, so that case rests on the tests and on the GDS check above.

## Junction capacitance

The sizer needs the capacitance of a junction at each corner and reverse bias. `make tables` now also builds build/tables/junctions.json. For each corner of the specification, `python3 -m crivo.junctions build --corner CORNER` runs one ngspice process on one thread with the kit's library section of the corner. The fingers are off, with drain and source tied and swept from 0 to VDD in 20 steps of reverse bias against the bulk. Three fingers of each kind differ from a base finger in area, perimeter or width alone, and the differences of their capbd give three coefficients at each bias.

| Coefficient | Taken from | Model term |
|---|---|---|
| per area, F/um2 | ad from 1.5 to 3.0 um2 | cjs |
| per field perimeter, F/um | pd from 12 to 17 um | cjsws |
| per gate edge, F/um | W from 5 to 10 um at the same ad and pd | cjswgs |

A junction is then area x per area + (perimeter - width) x per field perimeter + width x per gate edge. A fifth finger, 2 um wide with a 0.3 um strip, must come out of the three within 1 %, and the build also fails on drain and source junctions that differ or on any coefficient that rises with reverse bias. crivo.junctions.junction_cap(corner_name, kind, area_um2, perimeter_um, width_um, reverse_v) gives the capacitance in farads, linear in bias between the stored steps, and fails outside 0 to VDD.

| tt_27, fF | 0 V | 1.65 V | 3.3 V |
|---|---|---|---|
| nfet per um2 | 0.829 | 0.585 | 0.501 |
| nfet per um of field edge | 0.0864 | 0.0804 | 0.0786 |
| nfet per um of gate edge | 0.0548 | 0.0184 | 0.0118 |
| pfet per um2 | 0.739 | 0.483 | 0.403 |
| pfet per um of field edge | 0.1000 | 0.0786 | 0.0698 |
| pfet per um of gate edge | 0.1479 | 0.1037 | 0.0811 |

By hand from the combined library's cards, the nfet's area cap at tt_27 and 0 V is 8.310e-4 F/m2 x (1 - 3 K x 6.7434e-4 /K) = 0.829 fF/um2, and the pfet's 7.408e-4 F/m2 x (1 - 3 K x 9.6e-4 /K) = 0.739 fF/um2. The measured values agree to 0.01 %. The test of the file also holds the sidewalls, the ss and ff scaling of the nfet, and the area cap at 3.3 V to the card's grading within 0.5 %. The per-device model files under libs.ref, which the combined library does not read, give 2 % more area cap for the nfet and 5 % more for the pfet.

The gm/ID tables give each finger a 0.29 um strip of its own, ad = 0.29 W and pd = 2 (W + 0.29). For a 3 um pair finger at tt_27 that strip holds 1.19 fF at 0 V and 0.75 fF at 3.3 V, against 1.07 fF and 0.60 fF for the doubled shared strip that the layout draws, so the table's cdd reads the pair's drain junction high.

## Energy and delay of the schematic

We ran the decision bench on the schematic twice, on the netlist that `python3 -m crivo.netlist` rendered from design/crivo_core.toml before this change and on the one it renders now, in the working tree of f1a83e0 with this change. Each run took a configuration from crivo.spice.schematic_config, for example `signoff sim build/junctions/config_after/comparator.toml decision --schematic -j 2 --out build/junctions/decision_after`. With junctions the two comparisons of a run differ by up to 0.1 %, and the table takes the larger. The extracted figures are those of the sign-off run above.

| Corner | Energy before, pJ | after | change | extracted | Delay before, ns | after | change | extracted |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 1.286 | 1.407 | +9.4 % | 1.951 | 0.444 | 0.466 | +4.9 % | 0.554 |
| tt_m40 | 1.217 | 1.337 | +9.9 % | 1.849 | 0.393 | 0.411 | +4.7 % | 0.505 |
| tt_125 | 1.402 | 1.523 | +8.7 % | 2.119 | 0.525 | 0.547 | +4.2 % | 0.630 |
| ss_m40 | 1.170 | 1.303 | +11.4 % | 1.801 | 0.421 | 0.440 | +4.6 % | 0.526 |
| ss_27 | 1.237 | 1.369 | +10.7 % | 1.897 | 0.472 | 0.497 | +5.4 % | 0.575 |
| ss_125 | 1.345 | 1.478 | +9.9 % | 2.055 | 0.553 | 0.579 | +4.6 % | 0.644 |
| ff_m40 | 1.268 | 1.375 | +8.4 % | 1.903 | 0.368 | 0.383 | +4.3 % | 0.479 |
| ff_27 | 1.341 | 1.449 | +8.0 % | 2.011 | 0.416 | 0.434 | +4.4 % | 0.528 |
| ff_125 | 1.465 | 1.571 | +7.3 % | 2.190 | 0.494 | 0.511 | +3.5 % | 0.606 |

The junctions add 0.11 to 0.13 pJ and 16 to 26 ps, 15 % to 21 % of the gap between the schematic and the extraction in energy and 14 % to 28 % in delay. The rest of the gap is the wiring's resistance and capacitance. Both rows still pass on the schematic, at 1.571 pJ and 0.579 ns at worst.

## Not done, and later use

- The sizer reads the junctions of each design it weighs, as doc/sizer.md describes. The table's cdd still carries its own 0.29 um strip, which the sizer takes off before it adds the drawn strips.
- The noise bench's preamp deck has its own device macro and carries no junctions.
- The offset, losing and recovery benches were not rerun with junctions on the design of commit f1a83e0. The signoff run on the sizer's design of commit 5c2f030 ran them on its extraction, whose netlist holds the same junctions (doc/sizer.md).
