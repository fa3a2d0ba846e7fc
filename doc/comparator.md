# crivo_core

crivo_core is the comparator of the Crivo tile without its trim DAC and bias. It follows the structure of "Low Power High Speed Dynamic Comparator" (section III). A clocked preamplifier feeds the latch nodes through two NMOS switches, and each switch opens once the opposite latch node has fallen, so no current path is left after a decision. Every device is a 5 V nfet_g5v0d10v5 or pfet_g5v0d10v5.

## Devices

| Device | Role | Drain | Gate | Source |
|---|---|---|---|---|
| Mck1, Mck2 | clock buffer | clk_bar, clk1 | CLK, clk_bar | supplies |
| Mdl1, Mdl2 | delay line | clk2_bar, clk2 | clk1, clk2_bar | supplies |
| Mt1 | preamp tail | tail | clk1 | VSS |
| M1, M2 | input pair | pre_minus, pre_plus | INP, INN | tail |
| Md1, Md2 | pair dummies | tail | VSS | VSS |
| Meq | drain equaliser, pfet | pre_minus | clk1 | pre_plus |
| M3, M4 | switches | latch_minus, latch_plus | latch_plus, latch_minus | pre_minus, pre_plus |
| M5, M6 | latch pull-up, pfet | latch_minus, latch_plus | latch_plus, latch_minus | VDD |
| M7, M8 | latch pull-down | latch_minus, latch_plus | latch_plus, latch_minus | latch_tail |
| M9, M10 | latch reset, pfet | latch_minus, latch_plus | clk1 | VDD |
| Mt2 | latch tail | latch_tail | clk2 | VSS |
| Mop, Mon | output inverters | OUTP, OUTN | latch_minus, latch_plus | supplies |

The netlist is rendered from crivo/templates/crivo_core.spice.j2 with the sizes of design/crivo_core.toml. Those sizes are picked by hand and checked by simulation until the sizer writes the file. A device of several fingers is that many repeated instances.

## Operation

- With CLK low, Mt1 and Mt2 are off. M9 and M10 hold both latch nodes at VDD, the switches are on, and the preamp drains charge to about VDD minus one threshold. Meq holds the two drains equal.
- When clk1 rises, the pair discharges its drains at rates set by the input, and the latch nodes follow through the switches. INP above INN makes pre_minus and latch_minus fall faster.
- clk2 follows clk1 through the two-inverter delay line. When it rises, Mt2 turns on and the latch regenerates. latch_minus falling turns M4 off, which cuts the rising side from the pair.
- OUTP is the inverse of latch_minus, so OUTP goes high when INP is above INN. Both outputs are low during reset.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 3.3 V |
| VSS | ground | the only substrate tie |
| INP, INN | input | Vcm 1.4 to 3.0 V |
| CLK | input | 50 MHz, high evaluates |
| OUTP, OUTN | output | low in reset, OUTP high when INP > INN, 20 fF each |

clk1 and clk2 carry labels on met2 in the top cell, so that benches can read them on the extracted netlist. The delay row is measured from clk2.

The tile will add these ports with the trim DAC and bias.

| Port | Direction | Description |
|---|---|---|
| TRIM[4] | input | 1 sinks the DAC current from M1's drain (pre_minus) and makes the offset more negative. 0 sinks it from M2's drain (pre_plus) and makes the offset more positive. |
| TRIM[3:0] | input | magnitude, 1, 2, 4 and 8 units, 3.3 V levels, static during a comparison |
| IREF | input | 5 uA sunk by the bias mirror |

Offset is the differential input at which the decisions change, positive when INP must exceed INN. A sample with a positive offset is therefore trimmed with TRIM[4] = 1.

## Special cases

- **Drain memory.** After a large input, one preamp drain is emptied and the other is not. The NMOS switches recharge both only towards VDD minus a threshold, where they stop conducting, so the difference would survive the reset. Meq removes it. The decision bench checks a 1 mV input of each sign right after 1.5 V of the other sign.
- **Losing output.** With a small input both latch nodes dip together before they split. The output inverters have a strong pull-down and a weak pull-up, which puts their switching point below that dip, so the losing output stays low. The decision bench reports the losing output's peak at four Vcm values.
- **Large inputs.** The static bench measures the supply current after 1 mV and after 0.5 V of each sign. A switch that fails to open leaves a path only when its side wins, and only a large input makes it win.

## Rules for the trim DAC

These rules come from a second review of the plan and bind the DAC when it is built.

- The DAC's polarity is the one in the port table above. The DAC, the trim bench and the Verilog-A model follow it, and the model is checked at a nonzero code of each sign.
- A unit's input-referred value is its current over the pair's gm, and gm follows Vcm. cm_sweep therefore runs the trim search at Vcm 1.65 V and judges the offset shift over Vcm at that code, not at code zero. This is tried on the schematic before the DAC is drawn. If the shift fails, the unit current is made to track the pair's gm.
