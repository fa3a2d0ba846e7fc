# Trim DAC, bias and tile

The tile adds a 5-bit trim DAC (crivo_dac) and its bias cell (crivo_bias) to crivo_core. The DAC sinks a small current from one preamp drain during evaluation, which moves the comparator's offset by a code-controlled amount. The ADC's calibration logic finds the code once with the inputs shorted and keeps it. In this issue the three cells exist as schematics only. Their layout comes with the tile's in a later issue.

## Design

crivo_dac is two mirrored half-DACs. One hangs on pre_minus (M1's drain) and one on pre_plus (M2's drain) at every code, so the code changes currents and never the capacitance on a drain (finding 1 of the plan review). Each half has four branches of 1, 2, 4 and 8 units. A branch is, from VSS up:

| Device | Role | Gate | Size per unit of weight |
|---|---|---|---|
| Mh | half select, at the sinks' sources | TRIM4 or its inverse | 0.42 um x 0.5 um |
| Ms | unit sink, one instance per unit | IREF | 0.42 um x 8 um |
| Mb | magnitude switch | TRIM0 to TRIM3 | 0.42 um x 0.5 um |
| Mc | cascode, the only device on the drain | IREF | 1.68 um x 0.5 um |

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
- It tries cascode widths of 0.42 to 1.68 um per unit and keeps the one with the lowest worst-corner headroom.
- It scales the LSB from tt_27 to the other corners by the pair's gm, and adds the DAC's energy at full scale to the energy it reserves for the tile.
- It refuses a design whose 15 LSBs at tt_27 do not cover the systematic offset (0.5 mV) plus three predicted sigma.

## Special cases

- **Vcm.** A unit is a fixed current while the pair's gm follows Vcm, so a code found at 1.65 V corrects a different offset at other Vcm values (the second review's case 2).
- **Temperature.** The unit current is the same at every corner, but the pair's gm is not, so the LSB in millivolts grows with temperature.

## What was tried before this design

We reached the design above in four steps, each on a prototype netlist of the tile at tt_27 on the schematic, in this issue's work and not in a commit. The offsets came from the transfer bench's bisection at codes -15, -10, -5, 0, 5, 10 and 15.

- **Foot switches gated by clk1**, as the plan had it, through a three-input NAND and an inverter per branch, with units of 0.42 um x 4 um and a cascode bias from a long nfet held on by VDD. The cascode gate, the IREF node, had no decoupling and fell from 2.0 V to 1.0 V in each evaluation as thirty cascode drains swung with the preamp drains. With units of about 0.36 uA the LSB was 0.14 mV. With larger units the curve jumped, to more than 25 mV at code 1 for 2.9 uA units. A clock-gated unit starts each evaluation with its inner nodes pumped up by the drains, so its cascode stays off for nanoseconds, while the pair decides in well under one.
- **Static foot switches** with a 25 um2 gate capacitor on each bias line. The curve became straight, and units of 0.12 uA gave an LSB of 1.04 mV. The price is the units' current through the reset phase, about 0.07 pJ at full scale.
- **The half select above the sinks.** The tile's supply current 5 ns after clk2 reached 220 nA at ss_125 with Vcm 1.4 V and full scale. After a decision the units' inner nodes empty slowly, and the select gates, driven from VDD by the TRIM4 inverter, followed them. With the select below the sinks, where no node moves, the worst reading of that prototype fell to 18 nA.
- **A long nfet held on by VDD** set the cascode gate one overdrive above the sinks' gate. With the bias cell on a supply of its own, about 2 nA flowed back into that supply through the nfet's gate while the bias lines rippled, and the tile read negative supply currents of up to 2 nA. That is more than the gate's capacitance explains, and we did not find why. The self-cascode replaced the nfet and took VDD out of the bias cell.

## Over Vcm
