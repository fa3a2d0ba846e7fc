# Trim DAC, bias and tile

The tile adds a 5-bit trim DAC (crivo_dac) and its bias cell (crivo_bias) to crivo_core. The DAC sinks a small current from one preamp drain during evaluation, which moves the comparator's offset by a code-controlled amount. The ADC's calibration logic finds the code once with the inputs shorted and keeps it. In this issue the three cells exist as schematics only. Their layout comes with the tile's in a later issue.

## Design

crivo_dac is two mirrored half-DACs. One hangs on pre_minus (M1's drain) and one on pre_plus (M2's drain) at every code, so the code changes currents and never the capacitance on a drain (finding 1 of the plan review). Each half has four branches of 1, 2, 4 and 8 units. A branch is, from VSS up:

| Device | Role | Gate | Size per unit of weight |
|---|---|---|---|
| Mh | half select, at the sinks' sources | TRIM4 or its inverse | 0.42 um x 0.5 um |
| Ms | unit sink, one instance per unit | IREF | 0.42 um x 8 um |
| Mb | magnitude switch | TRIM0 to TRIM3 | 0.42 um x 0.5 um |
| Mc | cascode, the only device on the drain | IREF | 0.84 um x 0.5 um |

Mh, Mb and Mc of a branch are single devices whose width is the unit's times the branch's weight. Mhs, a small inverter on TRIM4, gives the select of the plus half.

crivo_bias holds a replica of the units. It is 36 unit sinks in parallel under one cascode of the same current density, with both gates on the IREF node. This is a self-cascode. The wide cascode holds the sink's drain about 0.26 V up, so a unit keeps its current while the preamp drain falls far below the precharge level (finding 8). A 10 um x 10 um gate capacitor holds the IREF node still. The cell has no VDD pin, so IREF is its only current. The unit current is IREF over 36, about 0.14 uA.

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
- During reset the selected units draw their current from VDD through the reset devices, the switches and the drain. At full scale that is 15 units for half a period, about 0.07 pJ.
- During evaluation the units take their current from the drain, which the pair would have emptied anyway.
- After a decision both drains are empty and the units starve. No path from VDD through the DAC is left, because the switch of the rising side is cut by its falling latch node.

## Sizing

The sizer (doc/sizer.md) sizes the trim cells from design/crivo_sizer.toml and writes build/sizer/crivo_trim.toml, whose committed copy is design/crivo_trim.toml.

- It takes the LSB's input-referred value per microampere of unit current from the transfer curve at tt_27, 7.59 mV/uA (calibration dac_mv_per_ua), and picks the number of replica sinks that gives an LSB of 1.05 mV. That is 36.
- It predicts the replica's gate level and sink drain level, and the unit current against drain voltage, from the gm/ID tables. The headroom is the lowest drain level where a unit keeps 95 % of its current at 2.2 V.
- It tries cascode widths of 0.42 to 1.68 um per unit, narrowest first, and keeps the first whose headroom stays under 0.8 V at every corner. The cascodes of a half sit on its drain at every code, so a narrow one saves energy.
- It scales the LSB from tt_27 to the other corners by the pair's gm.
- It adds the DAC's energy to the energy it reserves for the tile. That is the units' current through the reset phase at full scale, and the cascodes' drain capacitance charged to the precharge level on both drains.
- It refuses a design whose 15 LSBs at tt_27 do not cover the systematic offset (0.5 mV) plus three predicted sigma.

## Special cases

- **Vcm.** A unit is a fixed current while the pair's gm follows Vcm, so a code found at 1.65 V corrects a different offset at other Vcm values (the second review's case 2).
- **Temperature.** The unit current is the same at every corner, but the pair's gm is not, so the LSB in millivolts grows with temperature.

## What was tried before this design

We reached the design above in five steps, on the tile's schematic in this issue's work. Only the last form is in a commit, c717af3. The offsets of the first two came from the transfer bench's bisection at codes -15, -10, -5, 0, 5, 10 and 15 at tt_27.

- **Foot switches gated by clk1**, as the plan had it, through a three-input NAND and an inverter per branch, with units of 0.42 um x 4 um and a cascode bias from a long nfet held on by VDD. The cascode gate, the IREF node, had no decoupling and fell from 2.0 V to 1.0 V in each evaluation as thirty cascode drains swung with the preamp drains. With units of about 0.36 uA the LSB was 0.14 mV. With larger units the curve jumped, to more than 25 mV at code 1 for 2.9 uA units. A clock-gated unit starts each evaluation with its inner nodes pumped up by the drains, so its cascode stays off for nanoseconds, while the pair decides in well under one.
- **Static foot switches** with a 25 um2 gate capacitor on each bias line. The curve became straight, and units of 0.12 uA gave an LSB of 1.04 mV. The price is the units' current through the reset phase, about 0.07 pJ at full scale.
- **The half select above the sinks.** The tile's supply current 5 ns after clk2 reached 220 nA at ss_125 with Vcm 1.4 V and full scale. After a decision the units' inner nodes empty slowly, and the select gates, driven from VDD by the TRIM4 inverter, followed them. With the select below the sinks, where no node moves, the worst reading of that prototype fell to 18 nA.
- **A long nfet held on by VDD** set the cascode gate one overdrive above the sinks' gate. With the bias cell on a supply of its own, about 2 nA flowed back into that supply through the nfet's gate while the bias lines rippled, and the tile read negative supply currents of up to 2 nA. That is more than the gate's capacitance explains, and we did not find why. The self-cascode replaced the nfet and took VDD out of the bias cell.
- **Cascodes of 1.68 um a unit**, the width that gave the lowest headroom. The tile at code zero then drew 0.52 to 0.56 pJ more than crivo_core's schematic, of which only 0.33 pJ is the IREF share. The rest is mostly the 25 um of cascode on each drain. The sizer now takes the narrowest cascode that holds the headroom, and counts the cascodes' capacitance in the DAC's energy.

## Over Vcm

We ran `make trim-vcm` on the tree of commit ddddee5, which runs char/trim_vcm.sp on eight mismatch samples of the tile's schematic at tt_27. Each sample runs the trim search at Vcm 1.65 V and then, at that code, bisects its offset at Vcm 1.4, 1.65 and 3.0 V. A second pass keeps code zero. Offsets are in mV, and the shift is the largest minus the smallest of the three.

| Sample | Code | 1.4 V | 1.65 V | 3.0 V | Shift | Shift at code zero |
|---|---|---|---|---|---|---|
| 1 | 7 | 1.15 | -0.35 | -14.15 | 15.30 | 15.60 |
| 2 | 19 | -1.05 | 0.45 | -0.05 | 1.50 | 0.60 |
| 3 | 0 | -0.05 | -0.95 | 1.35 | 2.30 | 2.30 |
| 4 | 18 | 0.95 | 0.65 | -3.65 | 4.60 | 5.10 |
| 5 | 17 | 1.75 | 0.95 | 6.85 | 5.90 | 6.10 |
| 6 | 4 | 1.15 | -0.75 | -0.75 | 1.90 | 1.30 |
| 7 | 22 | -2.05 | 0.85 | 6.85 | 8.90 | 8.00 |
| 8 | 17 | -0.85 | 0.15 | 4.35 | 5.20 | 5.10 |

The shift passes 3 mV in five of eight samples, trimmed or not. Most of it is the core's own offset, which at Vcm 3.0 V is far larger than at 1.65 V, as finding 9 of the plan review feared. The same eight samples of crivo_core alone read an offset sigma of 5.2 mV at 1.65 V and 14.2 mV at 3.0 V in an earlier run of the offset bench at 8536206.

The difference between the trimmed and the untrimmed offset of a sample is what its code corrects. Per unit it is 1.05 to 1.13 mV at 1.65 V, 1.40 to 1.55 mV at 1.4 V and 1.30 to 1.40 mV at 3.0 V. A unit is therefore worth about a third more at the ends of the range. The codes in this draw reach only 7 units, so the DAC adds at most 0.9 mV to a shift here. At full scale it would add about 6 mV between 1.4 V and 1.65 V.

We did not make the unit current track the pair's gm in this issue. It would take the DAC's part of about 6 mV at full scale away, but not the core's part of up to 15 mV, so the stretch row vcm_offset_shift would still miss. Both stand in signoff/pending under the second review's case 2 and finding 9.

## Results

All figures are from the tile's schematic. The signed rows stay on the extracted crivo_core until the tile is laid out.

### Trim transfer curve

`make trim-transfer` on the tree of commit c717af3 stepped through all 31 codes at each corner without mismatch, and crivo/transfer.py judged the curves. Every curve rose at every step, and each half moved the offset the way the port table says at every nonzero code. The check passed.

| Corner | LSB, measured | LSB, sizer | Least step | Greatest step | Reach, TRIM4 = 1 | Reach, TRIM4 = 0 |
|---|---|---|---|---|---|---|
| tt_27 | 1.074 | 1.067 | 1.00 | 1.15 | 16.00 | 16.05 |
| tt_m40 | 0.936 | 0.824 | 0.90 | 1.00 | 13.95 | 14.00 |
| tt_125 | 1.329 | 1.439 | 1.20 | 1.40 | 19.90 | 20.05 |
| ss_m40 | 0.969 | 0.876 | 0.90 | 1.05 | 14.30 | 14.35 |
| ss_27 | 1.130 | 1.129 | 1.05 | 1.20 | 16.70 | 16.75 |
| ss_125 | 1.410 | 1.514 | 1.25 | 1.60 | 21.00 | 21.15 |
| ff_m40 | 0.889 | 0.778 | 0.85 | 0.90 | 13.30 | 13.35 |
| ff_27 | 1.043 | 1.012 | 1.00 | 1.10 | 15.65 | 15.70 |
| ff_125 | 1.293 | 1.371 | 1.15 | 1.35 | 19.35 | 19.40 |

Figures are in mV. The LSB is the least-squares slope over the 31 codes. The reach is each half's distance from code zero to full scale. At tt_27 the check asks for 1.05 mV within 20 %, every step within half an LSB of the LSB, and a reach of at least the systematic offset plus three times the extracted sigma, 0.5 + 3 x 4.73 = 14.69 mV. The sizer's LSB, the calibrated tt_27 figure scaled by the pair's gm, lies within 13 % of the measured one at every corner.

The LSB grows by half from -40 C to 125 C, because the unit current is fixed while the pair's gm falls with temperature. A code found at one temperature therefore corrects a different offset at another. The ADC calibrates at its operating temperature, so we leave it so.

The LSB grows faster than the unit current. Calibrated on units of 0.115 uA the LSB was 0.815 mV, and units of 0.149 uA gave 1.148 mV, both at tt_27 on earlier forms of this tile in this issue's work. The design file's 7.59 mV/uA therefore holds only near the chosen unit.

### Units and bias

The dac_headroom row sweeps the drain of one unit of the plus half at every corner, with the minus half at full scale on the same bias cell.

| Corner | Unit current, measured | Sizer | Headroom, measured | Sizer | IREF level, measured | Sizer | Full scale over 15 units |
|---|---|---|---|---|---|---|---|
| tt_27 | 0.1401 | 0.1406 | 0.258 | 0.253 | 1.032 | 1.021 | 0.998 |
| tt_m40 | 0.1402 | 0.1407 | 0.237 | 0.233 | 1.084 | 1.071 | 0.998 |
| tt_125 | 0.1405 | 0.1406 | 0.299 | 0.294 | 0.953 | 0.945 | 0.994 |
| ss_m40 | 0.1397 | 0.1414 | 0.278 | 0.348 | 1.134 | 1.095 | 1.001 |
| ss_27 | 0.1397 | 0.1412 | 0.278 | 0.301 | 1.083 | 1.045 | 1.000 |
| ss_125 | 0.1399 | 0.1411 | 0.312 | 0.311 | 1.005 | 0.970 | 0.998 |
| ff_m40 | 0.1403 | 0.1401 | 0.217 | 0.210 | 1.037 | 1.048 | 0.996 |
| ff_27 | 0.1402 | 0.1401 | 0.245 | 0.241 | 0.984 | 0.997 | 0.996 |
| ff_125 | 0.1413 | 0.1402 | 0.290 | 0.286 | 0.903 | 0.921 | 0.988 |

Currents are in uA and levels in V. These come from `signoff sim` of dac_headroom on the tree of commit ddddee5. The unit current stays within 1.2 % over the corners. A unit keeps 95 % of its current down to 0.31 V or less, well under the 0.8 V that the preamp drain reaches in an evaluation.

### Trimmed offset

The trimmed_offset row ran the trim bench on 40 samples of the tile's schematic at tt_27 in `signoff run` on the tree of commit c717af3. All 40 passed, so no sample is listed as a miss. The codes reached a magnitude of 7 units, and the residual offsets lay between -0.9 and +1.1 mV. The row is judged on the extracted tile only once the tile is laid out.

As a second simulation of the search, we compared the codes found by `make trim-vcm` with each sample's offset at code zero. In all eight samples the magnitude is the offset over the local LSB rounded down, and TRIM4 is 1 exactly for the positive offsets.

The fault trim_sign_inverted swaps the two halves in the DAC's template. In the same signoff run every one of the 40 samples failed, and spec:trimmed_offset/schematic caught it with a share of 0.

### Energy and static current

The rows tile_energy and tile_static_current of our configuration hold the tile's schematic to the energy and static limits, with TRIM at zero and at full scale of each sign. Energy includes the IREF share, IREF times VDD over a period, which is 0.33 pJ. These are from the signoff run on the tree of commit c717af3 and the later `signoff sim` at ddddee5, which agreed.

| Row | Limit | Worst on the tile's schematic | Where |
|---|---|---|---|
| tile_energy | at most 3 pJ | 2.051 pJ | ff_125, TRIM4 = 1, full scale |
| tile_static_current | at most 100 nA | 25.1 nA | ff_125, TRIM4 = 1, full scale, Vcm 1.4 V |

At full scale the DAC adds 0.05 to 0.08 pJ over code zero, against 0.07 pJ predicted by the sizer. The tile at code zero draws 0.36 to 0.43 pJ more than crivo_core's schematic, which is the IREF share plus the DAC's cascodes on the drains.

The static bench reads the supply current 5 ns after clk2. At cold corners with Vcm 3.0 V the tile reads down to -0.21 nA there. A run with the DAC on its own supply showed this current in the core's own VDD, while its nodes settle after the decision. The bench lists idd_na as printed, so a negative reading counts as it stands.

## Costs

The trim bench on the tile's schematic takes 14 comparisons a sample at a 50 ps print step. Its 40 samples took 49 s on 8 cores, about 6.3 CPU-minutes, in a `signoff sim` on the first form of the tile. On the offset bench's 10 ps step a comparison costs about 2.5 times as much. With 50 ps the transfer curve at tt_27 moved by at most 0.1 mV against a run at 10 ps, on an earlier form of the tile in this issue's work.
