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
- **Temperature.** The unit current is the same at every corner, but the pair's gm is not, so the LSB in millivolts grows with temperature.

## What was tried before this design

We reached the design above in five steps, on the tile's schematic in this issue's work. The first was a prototype outside any commit. Commits 4b7f60b and 8536206 hold the forms of steps 2 to 4, and c717af3 that of step 5, and some figures below came from prototypes between them. The offsets of the first two steps came from the transfer bench's bisection at codes -15, -10, -5, 0, 5, 10 and 15 at tt_27.

- **Foot switches gated by clk1**, as the plan had it, through a three-input NAND and an inverter per branch, with units of 0.42 um x 4 um and a cascode bias from a long nfet held on by VDD. The cascode gate, the IREF node, had no decoupling and fell from 2.0 V to 1.0 V in each evaluation as thirty cascode drains swung with the preamp drains. With units of about 0.36 uA the LSB was 0.14 mV. With larger units the curve jumped, to more than 25 mV at code 1 for 2.9 uA units. A clock-gated unit starts each evaluation with its inner nodes pumped up by the drains, so its cascode stays off for nanoseconds, while the pair decides in well under one.
- **Static foot switches** with a 25 um2 gate capacitor on each bias line. The curve became straight, and units of 0.12 uA gave an LSB of 1.04 mV. The price is the units' current through the reset phase, under 0.1 pJ at full scale.
- **The half select above the sinks.** The tile's supply current 5 ns after clk2 reached 220 nA at ss_125 with Vcm 1.4 V and full scale. After a decision the units' inner nodes empty slowly, and the select gates, driven from VDD by the TRIM4 inverter, followed them. With the select below the sinks, where no node moves, the worst reading of that prototype fell to 18 nA.
- **A long nfet held on by VDD** set the cascode gate one overdrive above the sinks' gate. With the bias cell on a supply of its own, about 2 nA flowed back into that supply through the nfet's gate while the bias lines rippled, and the tile read negative supply currents of up to 2 nA. That is more than the gate's capacitance explains, and we did not find why. The self-cascode replaced the nfet and took VDD out of the bias cell.
- **Cascodes of 1.68 um a unit**, the width that gave the lowest headroom. The tile at code zero then drew 0.52 to 0.56 pJ more than crivo_core's schematic, of which only 0.33 pJ is the IREF share. The rest is mostly the 25 um of cascode on each drain. The sizer now takes the narrowest cascode that holds the headroom, and counts the cascodes' capacitance in the DAC's energy.

## Over Vcm

We ran `make trim-vcm` on the tree of commit 2e83b0b, which runs char/trim_vcm.sp on eight mismatch samples of the tile's schematic at tt_27. Each sample runs the trim search at Vcm 1.65 V and then, at that code, bisects its offset at Vcm 1.4, 1.65 and 3.0 V. A second pass keeps code zero. Offsets are in mV, and the shift is the largest minus the smallest of the three.

| Sample | Code | 1.4 V | 1.65 V | 3.0 V | Shift | Shift at code zero |
|---|---|---|---|---|---|---|
| 1 | 6 | 1.55 | -0.45 | -17.15 | 18.70 | 18.30 |
| 2 | 19 | -0.75 | 0.55 | -0.45 | 1.30 | 0.40 |
| 3 | 1 | 0.65 | -0.55 | 2.65 | 3.20 | 2.90 |
| 4 | 18 | 1.45 | 0.85 | -3.95 | 5.40 | 5.40 |
| 5 | 17 | 0.65 | 0.75 | 7.35 | 6.70 | 6.80 |
| 6 | 5 | 2.15 | -0.15 | 0.45 | 2.30 | 1.70 |
| 7 | 22 | -2.35 | 0.55 | 7.15 | 9.50 | 9.30 |
| 8 | 17 | -1.15 | 0.45 | 4.85 | 6.00 | 6.00 |

The shift passes 3 mV in six of eight samples, and in five of them at code zero too. Most of it is the core's own offset, which at Vcm 3.0 V is far larger than at 1.65 V, as finding 9 of the plan review feared. In an earlier run of the offset bench on crivo_core's schematic, which this issue did not change, the same eight samples read an offset sigma of 5.2 mV at 1.65 V and 14.2 mV at 3.0 V.

The difference between a sample's trimmed and untrimmed offset is what its code corrects. Per unit it is 1.00 to 1.20 mV at 1.65 V, 1.30 to 1.50 mV at 1.4 V and 1.20 to 1.50 mV at 3.0 V. A unit is therefore worth a quarter to a third more at the ends of the range than in the middle. The codes of this draw reach only 6 units, so the DAC adds at most 0.9 mV to a shift here. At full scale it would add about 4.5 mV between 1.4 V and 1.65 V.

We did not make the unit current track the pair's gm in this issue. It would take away the DAC's part, about 4.5 mV at full scale, but not the core's part of up to 18 mV, so the stretch row vcm_offset_shift would still miss. Both stand in signoff/pending under the second review's case 2 and finding 9.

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

The LSB grows by more than half from -40 C to 125 C, because the unit current is fixed while the pair's gm falls with temperature. A code found at one temperature therefore corrects a different offset at another. The ADC calibrates at its operating temperature, so we leave it so, but the trim range at -40 C, 12.85 to 14.20 mV, is short of the 14.69 mV that three extracted sigma ask at tt_27. The trimmed_offset row is held at tt_27 only, so this stands in signoff/pending as crivo:trim:cold_reach. We did not measure the offset sigma at -40 C.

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

Currents are in uA and levels in V. The unit current stays within 1.8 % over the corners, and the sizer's within 1.6 % of it. A unit keeps 95 % of its current down to 0.44 V or less, under the 0.8 V that the preamp drain reaches in an evaluation. The sizer reads the headroom up to 0.13 V high at the slow corners, on the safe side.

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
