# Review cases on crivo_core

We checked two failure cases from a second review of the plan on the schematic of crivo_core, with the sizes that design/crivo_core.toml held at commit 32e3475. The pair and the delay line have changed since, as doc/comparator.md describes. The rows losing_output and overload_recovery hold both cases on every design. Both cases are real, and both fixes are already in the design and stay.

## Normal operation

The decision bench compares +1 mV and -1 mV at Vcm 1.65 V after one settling period. At tt and 27 C both decisions are right, the losing output stays below 0.13 V during evaluation, and the two preamp drains start each evaluation within 0.02 mV of each other. The bench then decides 1 mV of each sign right after a large input of the other sign and prints recovered = 1 when both decisions are right. It does so at all nine corners. The recovery cases now run in benches/recovery.sp, apart from the decision bench, with the same inputs before each of the two decisions.

## Case 1, memory in the preamp drains

The NMOS switches M3 and M4 precharge the drains and stop conducting near VDD minus one threshold. After a large input (INP 0.9 V and INN 2.4 V, or the reverse) the drains start the reset from different states and creep towards the same level. Without Meq they are still 102 mV apart just before the inputs change in the middle of the reset phase. The input step then lifts the drain on the side whose input rises to 3.13 V. Its switch can only charge it, so it stays there, while the other drain is pulled down by the step and recharged by its own switch. The following 1 mV comparison of the opposite sign goes the wrong way for both signs.

Meq, a pfet of 0.5 um by 0.5 um that is on while clk1 is low, holds the drains together. They are 18 mV apart 0.2 ns after the input step and equal by the end of reset. We keep Meq at this size. It adds 0.014 pJ per comparison.

## Case 2, both outputs pulsing high

With 1 mV input both latch nodes fall together before they split, and the output inverters decide whether that common dip reaches the outputs. We compared plain inverters (nfet 1.0 um by 0.5 um, pfet 3.5 um by 0.5 um, switching point 1.65 V at tt and 27 C) with the skewed ones of the design (nfet 2.0 um by 0.5 um, pfet 1.0 um by 0.5 um, switching point 1.22 V).

With plain inverters the losing output rises further at higher Vcm and at higher temperature. At ff and 125 C it passes VDD/2 from Vcm 1.65 V up. The skewed inverters hold the losing output below 0.19 V at every corner and Vcm we ran. They cost delay, which stays well inside the row, and they draw less energy per comparison. All decisions were right in both versions. The delay is measured to the winner's last VDD/2 crossing.

## Figures

loser_peak_v and delay_ns are the larger of the two input signs.

| Case | Condition | Without fix | With fix | Run |
|---|---|---|---|---|
| 1 | drain difference at end of reset after INP 0.9 V, INN 2.4 V | 845 mV | below 0.01 mV | drain deck, tt, 27 C |
| 1 | drain difference at end of reset after INP 2.4 V, INN 0.9 V | -845 mV | below 0.01 mV | drain deck, tt, 27 C |
| 1 | drain difference at end of reset between two 1 mV comparisons | 0.49 mV | 0.015 mV | drain deck, tt, 27 C |
| 1 | recovered | 0, both decisions wrong | 1 | decision, tt_27 |
| 1 | recovered at the other eight corners | not run | 1 | decision, all corners |
| 1 | energy_pj | 1.104 | 1.118 | decision, tt_27 |
| 2 | loser_peak_v, tt_27, Vcm 1.4 V | 1.060 | 0.116 | decision, tt_27 |
| 2 | loser_peak_v, tt_27, Vcm 1.65 V | 1.157 | 0.122 | decision, tt_27 |
| 2 | loser_peak_v, tt_27, Vcm 2.2 V | 1.202 | 0.121 | decision, tt_27 |
| 2 | loser_peak_v, tt_27, Vcm 3.0 V | 1.328 | 0.131 | decision, tt_27 |
| 2 | loser_peak_v, ff_125, Vcm 1.4 V | 1.600 | 0.168 | decision, ff_125 |
| 2 | loser_peak_v, ff_125, Vcm 1.65 V | 1.654 | 0.170 | decision, ff_125 |
| 2 | loser_peak_v, ff_125, Vcm 2.2 V | 1.702 | 0.168 | decision, ff_125 |
| 2 | loser_peak_v, ff_125, Vcm 3.0 V | 1.848 | 0.181 | decision, ff_125 |
| 2 | loser_peak_v, ss_125, Vcm 1.4 V | 1.225 | 0.136 | decision, ss_125 |
| 2 | loser_peak_v, ss_125, Vcm 1.65 V | 1.276 | 0.136 | decision, ss_125 |
| 2 | loser_peak_v, ss_125, Vcm 2.2 V | 1.318 | 0.132 | decision, ss_125 |
| 2 | loser_peak_v, ss_125, Vcm 3.0 V | 1.463 | 0.142 | decision, ss_125 |
| 2 | loser_peak_v, ff_m40, Vcm 3.0 V | 1.488 | 0.129 | decision, ff_m40 |
| 2 | loser_peak_v, ff_27, Vcm 3.0 V | 1.611 | 0.149 | decision, ff_27 |
| 2 | loser_peak_v, ss_m40, Vcm 3.0 V | 0.955 | 0.096 | decision, ss_m40 |
| 2 | loser_peak_v, ss_27, Vcm 3.0 V | 1.135 | 0.113 | decision, ss_27 |
| 2 | delay_ns, tt_27, Vcm 1.65 V | 0.313 | 0.520 | decision, tt_27 |
| 2 | delay_ns, slowest of the runs above | 0.470 at ss_125, Vcm 1.4 V | 0.755 at ss_125, Vcm 1.4 V | decision, ss_125 |
| 2 | energy_pj, tt_27, Vcm 1.65 V | 1.310 | 1.118 | decision, tt_27 |
| 2 | energy_pj, ff_125, Vcm 3.0 V | 1.875 | 1.519 | decision, ff_125 |

## Runs

All runs are on the schematic. A decision run is `signoff sim signoff/comparator.toml decision --schematic --corner CORNER`, with `--at vcm=1.4,1.65,2.2,3.0` or `--at vcm=3.0` for case 2. For a run without a fix we pointed the cell's schematic at a variant netlist through a copy of signoff/comparator.toml kept outside the project. The variant for case 1 is the rendered netlist without the line of Meq. The variant for case 2 is rendered by crivo.netlist from a copy of the sizes file with the plain output sizes above.

The bench cannot read the preamp drains, since they carry no label on the extracted tile. The drain deck is our own ngspice deck with the decision bench's stimulus driving crivo_core and the variant without Meq side by side, and it reads pre_minus and pre_plus at the end of each reset phase and the outputs at the end of each evaluation. It also gave the 102 mV before the input step and the drain voltages quoted above. The switching points come from a DC sweep of single inverters at tt and 27 C. These decks, the variant netlists and the configuration copies are not kept in the project.
