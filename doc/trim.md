# Trim DAC, bias and tile

The tile adds a 5-bit trim DAC (crivo_dac) and its bias cell (crivo_bias) to crivo_core. The DAC sinks a small current from one preamp drain during evaluation, which moves the comparator's offset by a code-controlled amount. The ADC's calibration logic finds the code with the inputs shorted, at the temperature where the converter runs, and must search again once the temperature has moved, since the LSB follows temperature (Special cases). In this issue the three cells exist as schematics only. Their layout comes with the tile's in a later issue.

## Design

crivo_dac is two mirrored half-DACs. One hangs on pre_minus (M1's drain) and one on pre_plus (M2's drain) at every code, so the code changes currents and never the capacitance on a drain (finding 1 of the plan review). Each half has four branches of 1, 2, 4 and 8 units. A branch is, from VSS up:

| Device | Role | Gate | Size per unit of weight |
|---|---|---|---|
| Mh | half select, at the sinks' sources | TRIM4 or its inverse | 0.42 um x 0.5 um |
| Ms | unit sink, one instance per unit | IREF | 0.42 um x 8 um |
| Mb | magnitude switch | TRIM0 to TRIM3 | 0.42 um x 0.5 um |
| Mc | cascode, the only device on the drain | IREF | 0.84 um x 0.5 um |

Mh, Mb and Mc of a branch are single devices whose width is the unit's times the branch's weight. Mhs, a small inverter on TRIM4, gives the select of the plus half.

crivo_bias holds a replica of the units. It is 33 unit sinks in parallel under one cascode of the same current density, with both gates on the IREF node. This is a self-cascode. The cascode, wider than the sink, holds the sink's drain about 0.24 V up, so a unit keeps its current while the preamp drain falls far below the precharge level (finding 8). A 10 um x 10 um gate capacitor holds the IREF node still. The cell has no VDD pin, so IREF is its only current. The unit current is IREF over 33, about 0.15 uA.

crivo_tile places the devices of crivo_core directly and the DAC and bias cell as subcircuits. The DAC reaches pre_minus, pre_plus and IREF, which are not ports of crivo_core. The core's devices come from the same template as crivo_core, so a planted core fault lands in both.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 3.3 V, comparator, clock buffers, DAC select |
| VSS | ground | the only substrate tie |
| INP, INN | input | Vcm 1.4 to 3.0 V |
| CLK | input | 50 MHz, high evaluates |
| OUTP, OUTN | output | low in reset, OUTP high when INP > INN |
| TRIM4 | input | 1 sinks from pre_minus and moves the offset negative, 0 sinks from pre_plus and moves it positive |
| TRIM3 to TRIM0 | input | magnitude, 8, 4, 2 and 1 units, 3.3 V levels, static during a comparison |
| IREF | input | 5 uA sunk into the tile, and the gate level of the units |

TRIM[4:0] is spelled TRIM4, TRIM3, TRIM2, TRIM1 and TRIM0 in SPICE and in the layout labels.

## Normal operation

- The code is static. Mh and Mb are set by TRIM levels alone, not by the clock, so the selected units run through the reset phase as well. Their inner nodes are settled when clk1 rises, and the unit delivers its current from the first moment of evaluation.
- During reset the selected units draw their current from VDD through the reset devices, the switches and the drain. At full scale that is 15 units for half a period, about 0.08 pJ.
- During evaluation the units take their current from the drain, which the pair would have emptied anyway.
- After a decision both drains are empty and the units starve. No path from VDD through the DAC is left, because the switch of the rising side is cut by its falling latch node.

## Sizing

The sizer (doc/sizer.md) sizes the trim cells from design/crivo_sizer.toml and writes build/sizer/crivo_trim.toml, whose committed copy is design/crivo_trim.toml.

- It takes the LSB's input-referred value per microampere of unit current from the transfer curve at tt_27, 7.05 mV/uA (calibration dac_mv_per_ua), and picks the number of replica sinks that gives an LSB of 1.08 mV. That is 33.
- It predicts the replica's gate level and sink drain level, and the unit current against drain voltage, from the gm/ID tables. The headroom is the lowest drain level where a unit keeps 95 % of its current at 2.2 V.
- It tries cascode widths of 0.42 to 1.68 um per unit, narrowest first, and keeps the first whose headroom stays under 0.8 V at every corner. The cascodes of a half sit on its drain at every code, so a narrow one saves energy.
- It scales the LSB from tt_27 to the other corners by the pair's gm.
- It adds the DAC's energy to the energy it reserves for the tile. That is the units' current through the reset phase at full scale, and the cascodes' drain capacitance charged to the precharge level on both drains.
- It refuses a design whose 15 LSBs at tt_27 do not cover the systematic offset (0.5 mV) plus three predicted sigma.

## Special cases

- **Vcm.** A unit is a fixed current while the pair's gm follows Vcm, so a code found at 1.65 V corrects a different offset at other Vcm values (the second review's case 2).
- **Temperature.** At a fixed IREF the unit current is the same at every corner. crivo_ref's IREF rises with temperature (Reference, Results), and the unit current follows it, so the LSB in millivolts grows with temperature through both the unit and the pair's gm. A code found at one temperature corrects a different offset at another.

## What was tried before this design

We reached the design above in five steps, on the tile's schematic in this issue's work. The first was a prototype outside any commit. Commits 4b7f60b and 8536206 hold the forms of steps 2 to 4, and c717af3 that of step 5, and some figures below came from prototypes between them. The offsets of the first two steps came from the transfer bench's bisection at codes -15, -10, -5, 0, 5, 10 and 15 at tt_27.

- **Foot switches gated by clk1**, as the plan had it, through a three-input NAND and an inverter per branch, with units of 0.42 um x 4 um and a cascode bias from a long nfet held on by VDD. The cascode gate, the IREF node, had no decoupling and fell from 2.0 V to 1.0 V in each evaluation as thirty cascode drains swung with the preamp drains. With units of about 0.36 uA the LSB was 0.14 mV. With larger units the curve jumped, to more than 25 mV at code 1 for 2.9 uA units. A clock-gated unit starts each evaluation with its inner nodes pumped up by the drains, so its cascode stays off for nanoseconds, while the pair decides in well under one.
- **Static foot switches** with a 25 um2 gate capacitor on each bias line. The curve became straight, and units of 0.12 uA gave an LSB of 1.04 mV. The price is the units' current through the reset phase, under 0.1 pJ at full scale.
- **The half select above the sinks.** The tile's supply current 5 ns after clk2 reached 220 nA at ss_125 with Vcm 1.4 V and full scale. After a decision the units' inner nodes empty slowly, and the select gates, driven from VDD by the TRIM4 inverter, followed them. With the select below the sinks, where no node moves, the worst reading of that prototype fell to 18 nA.
- **A long nfet held on by VDD** set the cascode gate one overdrive above the sinks' gate. With the bias cell on a supply of its own, about 2 nA flowed back into that supply through the nfet's gate while the bias lines rippled, and the tile read negative supply currents of up to 2 nA. That is more than the gate's capacitance explains, and we did not find why. The self-cascode replaced the nfet and took VDD out of the bias cell.
- **Cascodes of 1.68 um a unit**, the width that gave the lowest headroom. The tile at code zero then drew 0.52 to 0.56 pJ more than crivo_core's schematic, of which only 0.33 pJ is the IREF share. The rest is mostly the 25 um of cascode on each drain. The sizer now takes the narrowest cascode that holds the headroom, and counts the cascodes' capacitance in the DAC's energy.

## Over Vcm

A unit is a fixed current while the pair's gm follows Vcm, and the core's own offset grows at Vcm 3.0 V, where the pair leaves saturation (finding 9 of the plan review). The stretch row vcm_offset_shift holds a sample's offset to 3 mV over Vcm 1.4 to 3.0 V at the code that the trim search finds at 1.65 V (the second review's case 2). benches/cm_sweep.sp measures it on the tile.

The figures of this section are those of the pair of 2 um x 2 um fingers and the earlier tail. doc/comparator.md (Offset over Vcm) gives cm_sweep before and after the change to the tail, the pair and the delay line. The trim transfer curve of Results, below, was run again on the design of commit 6ffb46b, with the pair of 3 um x 1.25 um fingers. The other figures of this note are those of the earlier pair.

### The cm_sweep bench

- The bench runs the trim bench's search at Vcm 1.65 V, each comparison from the operating point at the trim bench's 100 ps print step, so it ends on the codes of the trimmed_offset row.
- At that code it bisects the offset at 1.65 V, at vcm_min and at vcm_max, each in one transient as the offset bench does. Ten steps leave an interval of 0.2 mV.
- The window at 1.65 V is the offset bench's, plus and minus 102.4 mV. At vcm_min and vcm_max the window spans 102.4 mV on either side of the 1.65 V value. An offset outside it is printed as the window's edge, so its shift reads at least 102.4 mV and fails the row.
- shift_mv, the row's figure, is the largest minus the smallest of the three offsets. shift_from_trim_level_mv, the largest distance from the 1.65 V value, is printed for the record. The bench also prints trim_code and the three offsets.
- A comparison without a decision prints no figure. So does an offset at the edge of the 1.65 V window, where the search has failed and the other windows have no true centre. Either fails the row.

The plan asked for a few steps around the 1.65 V value. The eight samples of an earlier run reached -17 mV at 3.0 V, so a window of a few millivolts would have printed its edge on most samples. We kept the offset bench's ten steps. On the 40 samples below, no offset came within 85 mV of a window's edge.

The bisections run at a 20 ps print step. `python3 char/print_step.py cm_sweep --steps 1e-11,2e-11,5e-11,1e-10 --schematic --samples 8 -j 2`, with the deck of commit 457f05b and the search held at 100 ps, compared the first eight samples with a 10 ps run. The table gives the largest difference from it.

| Print step | Offset at 1.65 V | Offset at 1.4 V | Offset at 3.0 V | Shift |
|---|---|---|---|---|
| 20 ps | none moved | none moved | 0.2 mV on 1 sample | 0.2 mV on 1 sample |
| 50 ps | up to 0.4 mV | up to 0.4 mV | up to 4.0 mV, 7 outside one interval | up to 3.8 mV |
| 100 ps | up to 0.6 mV | up to 1.0 mV | up to 5.0 mV, 6 outside one interval | up to 4.6 mV |

At Vcm 3.0 V a decision is slow, and the offset there needs the finer step. The offset row runs on crivo_core at 1.65 V, where its own study held at 100 ps. A run of the bench at 100 ps throughout, on the tree of commit 98bd20b, gave a worst shift of 23.2 mV on the same 40 samples.

### Results on 40 samples

We ran `signoff sim signoff/comparator.toml cm_sweep --schematic --samples 40 -j 2 --out build/signoff/cm_sweep` on the tree of commit 457f05b, at tt_27. All 40 codes equal those of the trim bench in `signoff sim signoff/comparator.toml trim --schematic --samples 40` on the tree of commit 1141c3d, whose trim bench is the same. Offsets are in mV.

| Vcm | Least offset | Greatest offset | Sigma |
|---|---|---|---|
| 1.4 V | -1.4 | 2.4 | 0.89 |
| 1.65 V | -2.3 | 2.1 | 1.35 |
| 3.0 V | -17.0 | 18.4 | 7.99 |

| Shift | Samples |
|---|---|
| at most 3 mV | 9 |
| over 3 to 6 mV | 12 |
| over 6 to 10 mV | 12 |
| over 10 to 15 mV | 3 |
| over 15 mV | 4 |

The median shift is 5.8 mV and the worst 18.2 mV, on sample 38. Of the nine samples within the limit, three read 2.8 to 3.0 mV, within one interval of it. The 3.0 V value is the largest or the smallest of the three in 36 samples, and the 1.4 V value lies within 2.7 mV of the 1.65 V value in all 40. The row misses. It is a stretch row and gates nothing, and it stands in signoff/pending with its figure as crivo:stretch:vcm_offset_shift.

signoff judges the stretch row on the tile's schematic. A run of this configuration's row alone, from a test configuration in build/, printed it as a note in the spec check, "stretch row vcm_offset_shift, missed on the schematic", with the figure spec.vcm_offset_shift.schematic and no item, so it is not marked as waiting for a layout.

### The core's own offset at Vcm 3.0 V

We ran the offset bench on crivo_core's schematic at Vcm 1.65 and 3.0 V, at the same 20 ps step, on the same 40 seeds, with `signoff sim signoff/comparator.toml offset --schematic --samples 40 --at vcm=1.65,3.0 --at print_step=2e-11 -j 2` on the same tree.

| Netlist | Sigma at 1.65 V | Sigma at 3.0 V | Offset at 3.0 V | Shift from 1.65 to 3.0 V, median | Worst |
|---|---|---|---|---|---|
| crivo_core, untrimmed | 3.97 | 13.06 | -29.3 to 29.7 | 7.3 | 24.4 |
| crivo_tile, trimmed at 1.65 V | 1.35 | 7.99 | -17.0 to 18.4 | 4.8 | 17.1 |

The seeds draw the same samples. The tile's code follows the core's offset at 1.65 V with a correlation of 0.98, and the tile's shift from 1.65 to 3.0 V follows the core's with a correlation of 0.99. The shift is therefore the core's own offset at 3.0 V, which the trim at 1.65 V leaves in place. The tile's shift is 0.70 of the core's by a least-squares fit. Of the nine samples that kept code zero, the seven with more than 4 mV at 3.0 V read 0.73 to 0.86 of the core's offset there. We did not look into why the tile's offset is the smaller.

### A second simulation

char/trim_vcm.sp makes the same measurement in the operating-point form, on eight samples. We compared it with the first eight samples of the 40-sample run. Its search runs at the print step of its bisections, so we ran it at 20 ps as well, with `signoff sim build/trim_vcm/comparator.toml trim_vcm --schematic --corner tt_27 --samples 8 --at print_step=2e-11 -j 2` after `python3 char/trim_vcm.py -j 2` had written that configuration, on the tree of commit 70cec61. The first figure of each pair is the operating-point form's, the second the bench's, in mV.

| Sample | Code, operating point | Code, cm_sweep | 1.4 V | 1.65 V | 3.0 V | Shift |
|---|---|---|---|---|---|---|
| 1 | 6 | 6 | 1.85 / 0.2 | -0.25 / -1.7 | -13.05 / -15.0 | 14.90 / 15.2 |
| 2 | 19 | 19 | -0.55 / 0.6 | 0.75 / 1.7 | 0.05 / 1.2 | 1.30 / 1.1 |
| 3 | 1 | 1 | 0.55 / 0.2 | -0.55 / -0.9 | 2.35 / 2.0 | 2.90 / 2.9 |
| 4 | 18 | 18 | 1.55 / 2.4 | 0.95 / 1.5 | -3.25 / -2.6 | 4.80 / 5.0 |
| 5 | 17 | 17 | 0.75 / 1.0 | 0.85 / 1.1 | 6.55 / 7.0 | 5.80 / 6.0 |
| 6 | 5 | 4 | 2.15 / -0.6 | -0.15 / -2.3 | 1.15 / -1.8 | 2.30 / 1.7 |
| 7 | 22 | 22 | -2.45 / -0.8 | 0.45 / 1.9 | 5.55 / 7.4 | 8.00 / 8.2 |
| 8 | 17 | 16 | -0.95 / 0.4 | 0.45 / 1.5 | 4.05 / 5.4 | 5.00 / 5.0 |

A unit is worth less in one transient than from the operating point (the search as the converter runs it, below). On the six samples with the same code, every one-transient offset lies nearer the untrimmed value, by 0.24 to 0.42 mV for each unit of the code at all three Vcm values. On samples 6 and 8 the search at 20 ps keeps one unit more than the bench's search at 100 ps, a move of one code like those that the trim bench's print-step study found on 9 of 40 samples. With a unit worth about 1.1 mV from the operating point and 0.85 mV in one transient, those two differ by the expected 2.1 and 1.1 mV at 1.65 V. The shifts agree within 0.6 mV on all eight samples. A factor of 2 or a swapped sign in the bench would have moved the shift of sample 1 by about 15 mV.

At `make trim-vcm`'s 50 ps step, `python3 char/trim_vcm.py -j 2` on the tree of commit 8c15656 gave the same figures as the eight-sample table that this section held before, from commit 2e83b0b. Its 3.0 V offsets differ from the 20 ps run by up to 4.1 mV, so that table's worst shift of 18.7 mV carried that error.

### The DAC's part

The difference between a sample's trimmed and untrimmed offset is what its code corrects. In `make trim-vcm` on the tree of commit 2e83b0b it was 1.00 to 1.20 mV per unit at 1.65 V, 1.30 to 1.50 mV at 1.4 V and 1.20 to 1.50 mV at 3.0 V, in the operating-point form at 50 ps. A unit is therefore worth a quarter to a third more at the ends of the range than in the middle. The 3.0 V figure carries the print-step error above and is the least sure. The codes of this draw reach only 6 units, so the DAC adds at most about 0.9 mV to a shift here. At full scale it would add about 4.5 mV between 1.4 V and 1.65 V.

We did not make the unit current track the pair's gm in this issue. It would take away the DAC's part, about 4.5 mV at full scale, but not the core's part of up to 17 mV, so the stretch row vcm_offset_shift would still miss. Both stand in signoff/pending, under the second review's case 2 and as crivo:stretch:vcm_offset_shift.

## Results

All figures are from the tile's schematic, on the tree of commit 2e83b0b. The signed rows stay on the extracted crivo_core until the tile is laid out. `signoff run` on that tree ended SIGNOFF OPEN, with drc, lvs, pex, rebuilt and all six faults passed, and spec open only on the rows listed in signoff/pending.

### Trim transfer curve

`make trim-transfer` stepped through all 31 codes at each corner without mismatch, and crivo/transfer.py judged the curves. Every curve rose at every step, and each half moved the offset the way the port table says at every nonzero code. The check passed.

| Corner | LSB, measured | LSB, sizer | Least step | Greatest step | Reach, TRIM4 = 1 | Reach, TRIM4 = 0 |
|---|---|---|---|---|---|---|
| tt_27 | 1.092 | 1.088 | 1.05 | 1.15 | 16.30 | 16.35 |
| tt_m40 | 0.907 | 0.840 | 0.85 | 1.00 | 13.55 | 13.60 |
| tt_125 | 1.404 | 1.468 | 1.35 | 1.45 | 21.00 | 21.05 |
| ss_m40 | 0.956 | 0.895 | 0.90 | 1.05 | 14.15 | 14.20 |
| ss_27 | 1.175 | 1.153 | 1.05 | 1.30 | 17.35 | 17.40 |
| ss_125 | 1.508 | 1.548 | 1.45 | 1.65 | 22.65 | 22.70 |
| ff_m40 | 0.857 | 0.792 | 0.85 | 0.90 | 12.85 | 12.90 |
| ff_27 | 1.040 | 1.030 | 1.00 | 1.10 | 15.65 | 15.70 |
| ff_125 | 1.340 | 1.397 | 1.25 | 1.40 | 20.10 | 20.15 |

Figures are in mV. The LSB is the least-squares slope over the 31 codes. The reach is each half's distance from code zero to full scale. At tt_27 the check asks for an LSB within 20 % of 1.08 mV, every step within half an LSB of the LSB, and a reach of at least the systematic offset plus three times the extracted sigma, 0.5 + 3 x 4.73 = 14.69 mV. The sizer's LSB, the calibrated tt_27 figure scaled by the pair's gm, lies within 8 % of the measured one at every corner.

On the design of commit 6ffb46b, where the sizer chose every device of the core (doc/sizer.md), we ran `make trim-transfer` again, on the pair of 3 um x 1.25 um fingers that the change of doc/comparator.md (Offset over Vcm) brought. The check passed at every corner. It asked for a reach of 0.5 + 3 x 4.554 = 14.16 mV at tt_27, from the extracted sigma of the signoff run on that design, and the curve reached 15.95 and 16.00 mV.

| Corner | LSB, measured | LSB, sizer | Least step | Greatest step | Reach, negative half | Reach, positive half |
|---|---|---|---|---|---|---|
| tt_27 | 1.077 | 1.088 | 1.00 | 1.15 | 16.00 | 15.95 |
| tt_m40 | 0.878 | 0.858 | 0.80 | 0.95 | 13.00 | 12.95 |
| tt_125 | 1.357 | 1.445 | 1.30 | 1.40 | 20.25 | 20.30 |
| ss_m40 | 0.950 | 0.921 | 0.85 | 1.05 | 14.00 | 13.90 |
| ss_27 | 1.161 | 1.163 | 1.05 | 1.25 | 17.10 | 17.05 |
| ss_125 | 1.483 | 1.536 | 1.35 | 1.65 | 22.00 | 22.05 |
| ff_m40 | 0.815 | 0.804 | 0.75 | 0.85 | 12.20 | 12.10 |
| ff_27 | 1.001 | 1.022 | 0.95 | 1.05 | 15.00 | 14.95 |
| ff_125 | 1.273 | 1.365 | 1.20 | 1.30 | 19.00 | 19.05 |

The tt_27 LSB of 1.077 mV over the unit's 0.1543 uA gives 6.98 mV/uA, within 1 % of the design file's 7.05 mV/uA, so the calibration held for this pair. At -40 C the reach is 12.10 to 14.00 mV, still short of 14.16 mV (crivo:trim:cold_reach).

The check takes the list of corners the run should hold, the specification's nine under `make trim-transfer`, and fails on a corner folder that is missing or was not asked for.

The bench holds IREF at 5 uA, so the unit current is fixed, and the LSB grows by more than half from -40 C to 125 C because the pair's gm falls with temperature. The trim range at -40 C, 12.85 to 14.20 mV, is short of the 14.69 mV that three extracted sigma ask at tt_27. The trimmed_offset row is held at tt_27 only, so this stands in signoff/pending as crivo:trim:cold_reach. We did not measure the offset sigma at -40 C.

The LSB also grows faster than the unit current. Units of 0.140 uA gave 0.982 mV and units of 0.154 uA gave 1.088 mV at tt_27, in transfer runs of this issue's work on the tile with 36 and 33 replica sinks. The design file's 7.05 mV/uA comes from the second and holds only near the chosen unit.

### Units and bias

The dac_headroom row sweeps the drain of one unit of the plus half at every corner, with the minus half at full scale on the same bias cell. The figures come from `signoff sim` of that bench on the same tree.

| Corner | Unit current, measured | Sizer | Headroom, measured | Sizer | IREF level, measured | Sizer | Full scale over 15 units |
|---|---|---|---|---|---|---|---|
| tt_27 | 0.1541 | 0.1543 | 0.305 | 0.325 | 1.047 | 1.035 | 0.997 |
| tt_m40 | 0.1541 | 0.1543 | 0.309 | 0.337 | 1.096 | 1.082 | 0.997 |
| tt_125 | 0.1547 | 0.1544 | 0.334 | 0.341 | 0.971 | 0.963 | 0.993 |
| ss_m40 | 0.1531 | 0.1555 | 0.444 | 0.574 | 1.147 | 1.107 | 1.003 |
| ss_27 | 0.1532 | 0.1553 | 0.391 | 0.499 | 1.100 | 1.060 | 1.002 |
| ss_125 | 0.1536 | 0.1553 | 0.373 | 0.436 | 1.026 | 0.990 | 0.999 |
| ff_m40 | 0.1546 | 0.1534 | 0.241 | 0.236 | 1.048 | 1.058 | 0.995 |
| ff_27 | 0.1545 | 0.1535 | 0.267 | 0.267 | 0.998 | 1.010 | 0.995 |
| ff_125 | 0.1558 | 0.1538 | 0.313 | 0.311 | 0.920 | 0.938 | 0.986 |

Currents are in uA and levels in V. The bench holds IREF at 5 uA. The unit current then stays within 1.8 % over the corners, and the sizer's within 1.6 % of it. A unit keeps 95 % of its current down to 0.44 V or less, under the 0.8 V that the preamp drain reaches in an evaluation. The sizer reads the headroom up to 0.13 V high at the slow corners, on the safe side.

### Trimmed offset

The trimmed_offset row ran the trim bench on 40 samples of the tile's schematic at tt_27 in the signoff run. All 40 passed, so no sample is listed as a miss. The codes reached a magnitude of 6 units, and the residual offsets lay between -1.1 and +1.1 mV. The row's run no longer bisects the residual. `make trim-residual` does, and on the benches of commit 1d7e0ba, at the row's 100 ps print step, it gave residuals between -1.1 and +1.1 mV again, with all 40 samples passing. The row is judged on the extracted tile only once the tile is laid out.

As a second simulation of the search, we compared the codes that `make trim-vcm` found with each sample's offset at code zero. In all eight samples the magnitude is the offset over that sample's own unit value at 1.65 V, rounded down, and TRIM4 is 1 exactly for the positive offsets.

The fault trim_sign_inverted swaps the two halves in the DAC's template. In the signoff run all 40 samples failed, and spec:trimmed_offset/schematic caught it with a share of 0.

### Energy and static current

The rows tile_energy and tile_static_current of our configuration hold the tile's schematic to the energy and static limits, with TRIM at zero and at full scale of each sign. Energy includes the IREF share, IREF times VDD over a period, which is 0.33 pJ.

| Row | Limit | Worst on the tile's schematic | Where |
|---|---|---|---|
| tile_energy | at most 3 pJ | 1.958 pJ | ff_125, TRIM4 = 1, full scale |
| tile_static_current | at most 100 nA | 16.4 nA | ff_125, TRIM4 = 0, full scale, Vcm 1.4 V |

At full scale the DAC adds 0.07 to 0.10 pJ over code zero, against 0.08 pJ that the sizer predicts for the units' current through the reset phase. At code zero the tile draws 0.43 to 0.45 pJ more than crivo_core's schematic did in the acceptance run of the sizer's issue, on the same core. That is the IREF share and 0.10 to 0.12 pJ more, against 0.10 to 0.12 pJ that the sizer predicts for the cascodes on the drains. The extracted core drew 2.19 pJ at ff_125, so we expect the extracted tile near 2.7 pJ, before the wiring of the DAC.

The static bench reads the supply current 5 ns after clk2. At cold corners with Vcm 3.0 V the tile read down to -0.03 nA there in this run, and down to -0.21 nA on an earlier form of the tile. A run of that form with the DAC on its own supply showed the current in the core's own VDD, while its nodes settle after the decision. The bench lists idd_na as printed, so a negative reading counts as it stands.

### The search as the converter runs it

The trim bench restarts every comparison from the operating point and reads it at the end of its second period. The converter instead runs the search in one stretch of clocking, a comparison a period, with the code changed during reset. benches/trim_sequence.sp runs the search that way, in one transient stopped a quarter period into each reset phase to set the next code or input, and then bisects the residual at the final code. `make trim-sequence` ran it on the row's 40 samples at tt_27 on the tile's schematic at a 10 ps print step, on the tree of commit cd831eb, and we compared the codes with those of the trim bench in the signoff run at 97c99a4.

| Settling periods after a code change | Magnitude as the trim bench's | One unit higher | Two or more higher | Samples that pass the proof |
|---|---|---|---|---|
| none | 0 | 4 | 36 | 16 of 40 |
| one | 12 | 26 | 2 | 40 of 40 |

No sign changed where either code had a magnitude. Two effects are at work.

- A newly set branch takes about a period to settle. The node between a branch's magnitude switch and its cascode rises while the switch is off, and shares its charge with the sinks' drains when the switch closes. On sample 2, the foot of the 8-unit branch stood at 0.35 V when clk1 rose a quarter period after the change, and at 0.29 to 0.30 V in the periods after. Without a settling period the search keeps bits that it should drop, and 24 samples fail the proof. One settling period and two gave the same codes on the first eight samples.
- In steady clocking a unit is worth less than after an operating point. In a probe deck kept outside the project, which bisected the offset of samples 1 and 2 at fixed codes 2 and 6 of the plus half, four units moved the offset by 0.90 mV each in one transient and by 1.10 to 1.15 mV each from the operating point. The core's own offset is the same either way, since the offset bench gives the same 40 offsets in both forms (doc/comparator.md). With one settling period the search therefore lands a unit higher on most samples, and the residuals in one transient lie between -0.9 and +0.9 mV.

The trimmed_offset row keeps the trim bench's form, so that its decisions stay those of the earlier releases. The transfer curve, the LSB of the sizer's calibration and the reach in the table above all come from the operating-point form. If a unit is worth about 0.9 mV in the converter, 15 units reach about 13.5 mV at tt_27, short of the 14.69 mV that three extracted sigma and the systematic offset ask. This stands in signoff/pending as crivo:trim:steady_lsb, with the settling period that the converter's calibration must allow after each code change. We measured the steady value on two samples and two codes only.

## Costs

The row's trim bench takes seven comparisons a sample, the sign, four magnitude bits and the two decisions of the proof, at a 100 ps print step. The residual bisection, seven more comparisons that no row reads, runs in `make trim-residual`. The print step comes from the study in doc/ci_time.md, where 100 ps moved the codes of 9 of the 40 samples by one against 10 ps, and 50 ps, the step of earlier releases, those of 5. Every proof came out the same. doc/ci_time.md gives the cost of the rows in CI.

The cm_sweep bench takes the five comparisons of the search from the operating point, and three transients of eleven periods at 20 ps for the bisections. Its 40 samples took 956 CPU-s, 24 CPU-s a sample, and 480 s of wall time with two runs at a time on this 8-core machine, which other work shared. At 100 ps throughout they took 313 CPU-s and 157 s. The row is a stretch row, so CI runs it for its figure only.
