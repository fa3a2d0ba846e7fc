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

The netlist is rendered from crivo/templates/crivo_core.spice.j2 with the sizes that the sizer writes (doc/sizer.md). design/crivo_core.toml is the committed copy of them. The sizer chooses the input pair, four fingers of 2 um x 2 um a side, and takes every other size from design/crivo_sizer.toml, where they stand as they were picked by hand. A device of several fingers is that many repeated instances.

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

The tile adds these ports with the trim DAC and bias, as doc/trim.md describes.

| Port | Direction | Description |
|---|---|---|
| TRIM[4] | input | 1 sinks the DAC current from M1's drain (pre_minus) and makes the offset more negative. 0 sinks it from M2's drain (pre_plus) and makes the offset more positive. |
| TRIM[3:0] | input | magnitude, 1, 2, 4 and 8 units, 3.3 V levels, static during a comparison |
| IREF | input | 5 uA sunk by the bias mirror |

Offset is the differential input at which the decisions change, positive when INP must exceed INN. A sample with a positive offset is therefore trimmed with TRIM[4] = 1.

## Special cases

- **Drain memory.** After a large input, one preamp drain is emptied and the other is not. The NMOS switches recharge both only towards VDD minus a threshold, where they stop conducting, so the difference would survive the reset. Meq removes it. The recovery bench (benches/recovery.sp) checks a 1 mV input of each sign right after 1.5 V of the other sign, at four Vcm values.
- **Losing output.** With a small input both latch nodes dip together before they split. The output inverters have a strong pull-down and a weak pull-up, which puts their switching point below that dip, so the losing output stays low. The decision bench, run as the bench losing, reports the losing output's peak at four Vcm values.
- **Systematic offset over Vcm.** The drawn core has no mismatch, yet its extracted parasitics are not perfectly alike on the two sides, and any such difference shows up as offset when the preamp gain at clk2 is low. That happens at both ends of the Vcm range. At Vcm 3.0 V a pair of 1 um x 2 um fingers emptied its drains before clk2, and at Vcm 1.4 V after a large input the tail starts high and the pair turns on late. Wide fingers and the 4 um pull-down in the delay line keep the extracted offset within 0.5 mV at every corner and Vcm (figures below). The hand-sized pair had four fingers of 2 um x 1 um a side, and the sizer's pair has fingers of 2 um x 2 um. Long gates take a row of poly contacts over their length. On the 1 um x 2 um fingers that cut the extracted gate resistance from about 230 ohm to about 80 ohm a finger, and the 2 um x 1 um fingers have about 125 ohm. The figures for the 1 um x 2 um fingers came from an earlier form of the offset staircase, kept outside the project, on the extracted core at tt and 125 C and at ff and -40 C.
- **Large inputs.** The static bench measures the supply current after 1 mV and after 0.5 V of each sign. A switch that fails to open leaves a path only when its side wins, and only a large input makes it win.

## Figures

All figures are on the extracted crivo_core with the sizer's pair of four 2 um x 2 um fingers a side, from `signoff run signoff/comparator.toml` on the tree of commit 7231873. It ended SIGNOFF OPEN with drc, lvs, pex, lock, rebuilt and all five faults passed, and only trimmed_offset open. Each row is the worst over the nine corners and, where the row names them, over Vcm 1.4, 1.65, 2.2 and 3.0 V.

| Row | Limit | Worst | Where |
|---|---|---|---|
| delay | at most 4 ns | 0.776 ns | ss_125 |
| offset_sigma | at most 6 mV | 4.73 mV | tt_27, 40 samples |
| energy, core alone | at most 3 pJ | 2.192 pJ | ff_125 |
| static_current | at most 100 nA | 6.25 nA | ss_125, Vcm 1.4 V |
| tile_area (stretch), core alone | at most 10000 um2 | 716 um2 | 39.74 um x 18.02 um |
| losing_output (own) | at most 1.65 V | 0.181 V | ff_125, Vcm 3.0 V |
| overload_recovery (own) | both right | both right everywhere | |

The 40 offsets lay between -8.1 and +12.1 mV. The offset bench (benches/offset.sp) bisects the input ten times over +-102.4 mV on the comparator's own decisions and prints the middle of the last 0.2 mV interval, or the window's edge for an offset outside the window. The search runs as the converter runs it, in one transient. The first period only settles the drains from the operating point, and each comparison takes the period after it. The transient stops a quarter period into each reset phase, where the bench sets the next input, and goes on. We checked its sense and scale once against a second simulation, a 3 mV source in series with INP on one mismatch sample of the schematic, which moved the printed offset from -7.1 to -10.1 mV (tests/test_offset_bench.py).

Until commit 97c99a4 each comparison of the offset bench started from the operating point and was read at the end of its second period. That costs twice the periods and an operating point a comparison. We ran the one-transient form on the row's 40 extracted samples at tt_27, at the old 10 ps print step, on the tree of commit 5f9bec3, and compared it with the offset row of the signoff run at 97c99a4. All 40 offsets came out the same to the printed 0.1 mV, so no decision of the search changed, and the sigma stayed 4.73 mV. A decision that carries memory from the comparison before would have shown here, and none did on the core. On the tile it does. A newly set DAC branch takes about a period to settle, and in steady clocking a unit is worth about a fifth less than after an operating point, so the trim search in one transient ends on other codes (doc/trim.md, the search as the converter runs it).

The offset bounds come from `make offset-staircase` on the same tree, which decides inputs of 3, 2, 1.5, 1, 0.75, 0.5 and 0.25 mV of alternating sign at each corner and Vcm. The offset lay between -0.25 and +0.25 mV in 33 of the 36 cases. In the other three it lay between +0.25 and +0.5 mV, all at Vcm 3.0 V, for tt_125, ss_125 and ff_125. We checked the staircase's sense and scale once against a second simulation, a 0.75 mV source in series with INP on the schematic, which it placed between +0.5 and +1.0 mV (tests/test_staircase.py).

## Rules for the trim DAC

These rules come from a second review of the plan and bind the DAC when it is built.

- The DAC's polarity is the one in the port table above. The DAC, the trim bench and the Verilog-A model follow it, and the model is checked at a nonzero code of each sign.
- A unit's input-referred value is its current over the pair's gm, and gm follows Vcm. cm_sweep therefore runs the trim search at Vcm 1.65 V and judges the offset shift over Vcm at that code, not at code zero. On the tile's schematic the shift fails on 31 of 40 samples, but nearly all of it is the core's own offset at Vcm 3.0 V (doc/trim.md). A unit current that tracked the pair's gm would take away only the DAC's share, so the lever is the preamp's gain at 3.0 V.
