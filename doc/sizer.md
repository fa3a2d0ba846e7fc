# Sizer of crivo_core

The sizer, `python -m crivo.sizer` (`make size`), sizes every device group of crivo_core from the specification, our own rows, the gm/ID tables, the junction capacitance of both devices, the Pelgrom fit of doc/devices.md and the layout that our generator draws for each design it weighs. It writes the sizes to build/sizer/crivo_core.toml and its predictions to build/sizer/crivo_core.json, and prints them as a table. The netlist is rendered from that file, the layout generator draws it, and `signoff run` judges it. design/crivo_core.toml is the committed copy of the sizer's output, and signoff's rebuilt check holds the two equal. The sizer also sizes the trim DAC and its bias (below).

## Inputs

| Input | What the sizer takes from it |
|---|---|
| the specification | corners, VDD, fclk, cload and Vcm of each corner, and the limits of the delay, energy, static_current and offset_sigma rows |
| signoff/comparator.toml | the limits and Vcm points of our own rows losing_output, energy_over_vcm and delay_over_vcm |
| build/tables | gm/ID tables of both devices at the nine corners, and junction capacitance per area, perimeter and gate edge (doc/junctions.md) |
| build/tables/pelgrom.json | A_VT and A_beta of both devices |
| the kit's Magic tech file | capacitance per area, edge and sidewall of each conductor (doc/wiring.md) |
| design/crivo_sizer.toml | our own choices: target sigma, the least drain fall, margins, energy reserve, the sizes listed for each device, the evaluation budget, calibrations, and the fixed sizes of the trim DAC, its bias and the reference |

The design file holds no limit of the specification and no size of the core. It holds a target sigma of 4.0 mV, so that a draw of 40 samples stays clear of the 6 mV row, and so that three sigma plus the systematic offset of at most 0.5 mV (doc/comparator.md), 12.5 mV, fits in the 15 LSB of about 1.0 mV that the trim DAC will have. It holds the share of each limit that the worst predicted corner may use, an energy reserve for the IREF branch, 5 uA from VDD over a clock period of the corner (0.33 pJ at 3.3 V and 50 MHz), and the sizes that the search may give each device. To the reserve the sizer adds its own prediction of the trim DAC's energy at each corner, and it judges the energy row on the sum at the corner where the sum is worst.

## Search and choice

The sizer sizes 18 devices, the nfet and the pfet of each inverter and the single device of every other group. The design file lists the widths, lengths and fingers that each may take, and the sizer orders them by gate area. It starts with every device at its largest listed size and descends one device at a time. For each device in turn it evaluates every listed size with the others held, and keeps the one that scores best. A sweep over all 18 that changes nothing ends the search. Designs that meet every row score best, by least energy at the worst corner and then by least gate area, and the rest follow by their worst share.

Each design that the search evaluates is rendered, drawn by our layout generator and given the wiring of its own drawing and the junctions of its own strips (Models, Parasitics below). A design that the generator refuses is passed over, and the report names each refusal once. Every design evaluated counts against the budget of the design file, 2000 designs. A search that has not settled when the budget runs out fails, and so does one that settles on a design that misses a row.

Once settled, the sizer evaluates the next size down and up of each device with the others held, and reports what each would cost in energy at the worst corner and which rows it would break. The binding row of a device is the row whose share the next size down breaks most. A device whose next size down meets every row but costs more energy is bound by energy, and one at the least listed size by its list.

| Row | Predicted figure | Share of the limit allowed |
|---|---|---|
| offset_sigma | sigma at tt_27 against the target of 4.0 mV (Models, Offset) | 1.0 of the target |
| delay | clk2 to the output at VDD/2 at every corner | 0.5 |
| delay_over_vcm | the same at Vcm 1.4, 1.65 and 3.0 V | 0.5 |
| energy | the core's energy at every corner, plus the IREF reserve and the DAC | 0.9 |
| energy_over_vcm | the core's energy at 1.65 and 3.0 V, which bound it, as the own row reads the core alone | 0.9 |
| static_current | the winning output's settling current 5 ns after clk2, plus leakage | 0.25 |
| losing_output | the losing output inverter settled at the lowest latch level at clk2 | 0.5 |
| overload_recovery | the reset of an emptied side against the reset phase | 0.5 of the half period |
| drain_drop | the least fall of the preamp drains by clk2 at Vcm 1.4 V, at least 0.55 V | 1.0 |

The losing output and the overload recovery had no prediction before this sizer. Both are now predicted (Models), and neither is checked by a schematic run inside the sizer. The drain fall is our own floor. The referral gains of the offset model were regressed on the design of commit f1a83e0, whose drains fall 0.56 to 0.89 V at Vcm 1.4 V in the sizer's model, and the floor keeps the pair at least that far along. Without it the search shortens the delay line, whose energy it saves, to no end that the offset model sees.

The tail, the pair and the switches have one listed size each, those that the study of doc/comparator.md (Offset over Vcm) chose. They set the offset at Vcm 3.0 V, which misses its row, and the offset model does not follow that offset as their shapes change. A pair of 3 um x 1.5 um fingers read 10.71 mV at 3.0 V on the schematic against 6.70 mV for 3 um x 1.25 um, where the model's fixed ratio would have put the longer pair lower. An earlier draft of this search, with the pair's lengths and five switch widths listed, gave the switches the least width and lengthened the pair to 1.75 um, and predicted 12.8 mV at Vcm 3.0 V. signoff/pending lists these three groups as crivo:sizer:vcm_devices.

## The choice

`make size` on the tree of commit 5c2f030 evaluated 142 designs in 4 sweeps. Sizes are fingers x width x length, and the costs are at the worst corner.

| Device | Size | Binds | Next size down | Next size up |
|---|---|---|---|---|
| clock_in nfet | 1 x 0.5 um x 0.5 um | energy | 0.42 um, +0.4 fJ | 0.75 um, +4.8 fJ |
| clock_in pfet | 1 x 0.42 um x 0.5 um | least listed | | 0.5 um, +1.1 fJ |
| clock_drive nfet | 1 x 0.42 um x 0.5 um | least listed | | 0.5 um, +3.3 fJ |
| clock_drive pfet | 1 x 0.5 um x 0.5 um | least listed | | 1 um, +16.4 fJ |
| delay_first nfet | 1 x 0.42 um x 3 um | drain_drop | 2 um long, -34.8 fJ, drain_drop 1.17 | 4 um long, +38.6 fJ |
| delay_first pfet | 1 x 1.5 um x 0.5 um | drain_drop | 1 um, -12.7 fJ, drain_drop 1.01 | none listed |
| delay_second nfet | 1 x 1 um x 0.5 um | drain_drop | 0.5 um, -25.1 fJ, drain_drop 1.08 | none listed |
| delay_second pfet | 1 x 0.5 um x 0.5 um | least listed | | 1 um, +42.8 fJ, drain_drop 1.12 |
| tail | 1 x 1.5 um x 1 um | only size listed | | |
| pair | 4 x 3 um x 1.25 um | only size listed | | |
| switch | 1 x 1 um x 0.5 um | only size listed | | |
| equaliser | 1 x 0.5 um x 0.5 um | least listed | | 1 um, +14.1 fJ |
| latch nfet | 1 x 1 um x 0.5 um | drain_drop | 0.75 um, +10.5 fJ, drain_drop 1.03 | 1.5 um, +75.7 fJ, drain_drop 1.08 |
| latch pfet | 1 x 1 um x 0.5 um | drain_drop | 0.75 um, +14.3 fJ, drain_drop 1.01 | 1.5 um, +38.5 fJ, drain_drop 1.06 |
| reset | 1 x 1 um x 0.5 um | drain_drop | 0.5 um, -2.4 fJ, drain_drop 1.01 | none listed |
| latch_tail | 1 x 3 um x 0.5 um | drain_drop | 2 um, -24.2 fJ, drain_drop 1.06 | none listed |
| output nfet | 1 x 1 um x 0.5 um | least listed | | 1.5 um, +26.0 fJ, drain_drop 1.00 |
| output pfet | 1 x 0.5 um x 0.5 um | static_current | 0.42 um, -4.6 fJ, static_current 1.04 | 1 um, +29.4 fJ |

The shares of the chosen design are offset_sigma 0.99, delay 0.39, delay_over_vcm 0.39, energy 0.84, energy_over_vcm 0.87, static_current 0.20, losing_output 0.18, overload_recovery 0.13 and drain_drop 0.98.

The drain floor binds most devices. It is met through t12, which the clk2 net lengthens as well as the delay line, so the search widens the latch tail, whose gate loads clk2, where a longer pull-down in the delay line would cost more. Some devices bind it through their drawing as well. A latch nfet of 0.75 um, for example, moves the latch node's routing and adds 1.1 fF to its wiring, which slows the drains' fall. Several devices gain energy with a smaller size, through slower edges and more crowbar in the next stage, and stop there with energy binding. The static current binds the output pfet, whose rise sets the supply current 5 ns after clk2.

Before this change the hand-sized devices held clock_in at 0.5 and 1 um, clock_drive at 1 and 2 um, the delay line's first pull-down at 5 um long with a 1 um pull-up, the latch tail at 2 um and the output inverters at 2 and 1 um. The search kept the latch pair at 1 um.

## Trim DAC and bias

The sizer also sizes the trim DAC's unit and its bias cell, and writes them to build/sizer/crivo_trim.toml, whose committed copy is design/crivo_trim.toml. doc/trim.md gives the design, the model and the predictions against the runs. In short, the number of replica sinks sets the unit current and with it the LSB through a calibration from the transfer curve, and the cascode is the narrowest that holds a unit's current down to 0.8 V on the drain at every corner. A design whose 15 LSB at tt_27 do not cover the systematic offset plus three predicted sigma is refused.

## Reference

crivo.reference sizes the beta-multiplier reference from the [reference] and [search.reference] sections of design/crivo_sizer.toml and the same tables, and writes build/sizer/crivo_ref.toml, whose committed copy is design/crivo_ref.toml, with its predictions of IREF, supply current and change per volt at every corner in build/sizer/crivo_ref.json. It has a Make rule of its own, so that a fault build that keeps the core's sizes with -o keeps the reference's too. doc/reference.md gives the design, the search and the predictions against the bench.

## Models

### Offset

Offset sigma at tt_27 is the root sum of squares of five terms.

| Term | Model |
|---|---|
| pair threshold | A_VT of the nfet over the square root of the pair's gate area a side |
| pair beta | A_beta of the nfet over the same root, times half the overdrive at Vcm minus the tail voltage |
| switches M3, M4 | A_VT over the root of a switch's area, divided by the switches' referral gain |
| latch nfets M7, M8 | A_VT over the root of their area, divided by 4 times that gain |
| latch pfets M5, M6 | A_VT of the pfet over the root of their area, divided by 4 times that gain |

The switches and the cross-coupled pull-ups already regenerate while clk1 is high. In a transient run of the hand-sized core on the schematic at tt_27, a deck of ours outside the benches, the latch nodes stood 150 mV apart at clk2 for 1 mV at the input. The preamp's integration gain at clk2 therefore does not describe how their mismatch reaches the input. We measured that instead. For each of several pairs we ran the 40 samples of the offset bench on the schematic at tt_27 and read each sample's threshold differences of the pair, the switches and both latch pairs from an operating point with the same seed. A least-squares fit of the offset to those differences gives each group's referral gain directly. The pair's own coefficient came out between 1.01 and 1.04 every time, and the fit left 0.24 to 0.45 mV of residual.

| Pair a side | Other change | Switch gain | Latch pfet gain | Latch nfet gain | Residual (mV) | Sigma, 40 samples (mV) | Sigma predicted (mV) |
|---|---|---|---|---|---|---|---|
| 4 x 2 um x 1 um, 8 um2 | | 5.27 | 19.6 | 116 | 0.32 | 5.30 | 5.25 |
| 4 x 2 um x 2 um, 16 um2 | | 6.75 | 23.5 | 29.4 | 0.34 | 3.97 | 3.83 |
| 4 x 3 um x 2 um, 24 um2 | | 8.20 | 42.0 | 36.6 | 0.24 | 3.15 | 3.18 |
| 4 x 2 um x 2 um | latch pfets 1 um long | 6.32 | 90.8 | 17.2 | 0.32 | 3.90 | 3.77 |
| 4 x 2 um x 2 um | switches 1 um long | 4.80 | 21.7 | 12.6 | 0.45 | 4.13 | 3.46 |

`make referral-gains` (char/referral_gains.py) makes this table, and build/referral/referral_gains.json holds each sample's offset and threshold differences. The figures above come from its run on the tree of commit 7231873. The latch nfets' share is below 1.2 mV in every row, so their gain is poorly defined.

The switch gain rises with the pair's gate area. The sizer takes it as 5.27, the gain of the 8 um2 pair, times the area over 8 um2 to the power 0.40. We took the exponent from a least-squares fit of the logarithms of the first three gains, worked by hand, which gave 0.397 with a free intercept of 5.23. It takes the latch gain as four times the switch gain, a round figure near the pfets' ratio of 3.5 to 3.7 on the first two pairs. The last two rows were not used in the fit. Their sigma came out 3 % and 19 % above the prediction, because a longer switch lowers its referral gain, which the model does not follow. The sizer does not size the switches, so this does not bear on its choice.

### Offset at the ends of the Vcm range

The sizer also predicts the offset sigma at Vcm 1.4 and 3.0 V, with each term, and prints it beside the row's 6 mV. Only the pair's beta term and the switches' referral gain change with Vcm. The switch gain is the gain at 1.65 V times a ratio from [calibration.over_vcm] of the design file. The ratio is the regressed switch gain at that Vcm over the regressed gain at 1.65 V, both on the row's 40 samples at tt_27 on the schematic of the chosen pair, from `make referral-over-vcm` (char/referral_gains.py with --vcm) on the design of commit db2e1f2. The latch gains are kept, since the regression found them no lower at the ends.

| Vcm | Switch gain | Latch pfet gain | Latch nfet gain | Switch term (mV) | Pair term (mV) | Residual (mV) | Sigma, 40 samples (mV) |
|---|---|---|---|---|---|---|---|
| 1.4 V | 17.5 | 77 | 17 | 0.91 | 3.07 | 0.16 | 3.24 |
| 1.65 V | 11.2 | 44 | 42 | 1.42 | 3.06 | 0.20 | 3.42 |
| 3.0 V | 2.63 | 126 | 52 | 6.04 | 3.12 | 0.51 | 6.70 |

The ratios are 1.57 at 1.4 V and 0.235 at 3.0 V. The same regression on the pair of 4 x 2 um x 2 um with the earlier tail, on the design of commit 46fcfa6, gave a switch gain of 7.23 at 1.65 V and 1.23 at 3.0 V, where the switches' term was 12.9 mV of the 13.3 mV sigma.

| Vcm | Predicted (mV) | Schematic, 40 samples (mV) | Extracted, 40 samples (mV) |
|---|---|---|---|
| 1.4 V | 3.49 | 3.24 (1.08) | 3.04 (1.15) |
| 1.65 V | 3.94 | 3.42 (1.15) | 3.36 (1.17) |
| 3.0 V | 10.60 | 6.70 (1.58) | 10.84 (0.98) |

The sizer's switch gain at 1.65 V is 6.78, from the calibration of the earlier tail, while the regression on the new tail reads 11.2. Its predictions therefore read high on the schematic, most at 3.0 V, where the switches' term dominates. The extracted core at 3.0 V happens to lie near the prediction. The calibration comes from the same schematic runs that the table compares with, so the schematic column is not an independent test of the ratios.

The sizer does not choose on the ends. The ratio holds for the chosen pair only. In an exploratory run of ours on the schematic, with a script kept outside the repository, a pair of 3 um x 1.5 um fingers with the same tail read 10.71 mV at 3.0 V, against 6.70 mV for the chosen 3 um x 1.25 um, while a fixed ratio would predict the longer pair lower. A sizer that held the worst Vcm to its target with this model would pick longer pairs that do worse. The miss stands in signoff/pending as crivo:sizer:offset_over_vcm.

### Parasitics

Every switching net of node_caps takes the gate capacitance of the devices it drives from the tables, averaged over a full swing, and the overlap capacitance of the drains and sources on it, the tables' cdd less the junction of the table's own 0.29 um strip. To that it adds two figures from the design's drawing.

- **Wiring.** crivo.layout.wiring gives each net's capacitance from its poly, li and metal in the drawing, with the values of the kit's Magic tech file (doc/wiring.md). It stood within 1 % of Magic's extraction on every switching net of the design of commit f1a83e0.
- **Junctions.** Each device's drain and source junction comes from the strips that the generator places for it, at the measured capacitance per area, field edge and gate edge of the corner, at half VDD of reverse bias (doc/junctions.md).

A net drawn once a side, the preamp drains, the latch nodes and the outputs, takes the greater side. Before this change the wiring came from a fixed table of one extraction at commit 28711ad, and the drains' junctions from the tables' strip.

### Delay and t12

The delay is counted from clk2, as the row measures it (finding 4 of the plan review), with t12 predicted apart.

- **Discharge.** From clk1 the pair empties each preamp drain together with the latch node above it. We step the pair's current from the tables over the predicted t12. At each step the tail stands where Mt1, its gate at VDD, carries the current of both sides, solved once a corner on a grid of drain levels. The latch node stands one switch gate-source voltage above its drain.
- **Latch.** The falling latch node drops from that level to the output inverter's switching point, pulled by M7 in series with Mt2.
- **Output.** The output pfet charges its load, 20 fF plus its drains and wiring, to VDD/2 at its average current. We add a quarter of the time that the latch node takes from the switching point to ground, since the pfet reaches full drive only there. This share is a rule of thumb that no run of ours has tested on its own.
- **t12.** Each delay-line stage charges its output to VDD/2 at the average current of its driving device.

The t12 model reads 0.31 to 0.37 of the extracted core's t12 (Other figures, below). It leaves out the gate-drain charge that slows the delay line, which the clock chain of the energy model counts, and that chain read 0.97 to 1.12 of the extracted t12 of the design of commit f1a83e0 (doc/energy.md). The sizer keeps its own t12, since the floor on the drains' fall and the offset model's calibration were taken with it. The discharge therefore leaves the latch nodes at 2.7 to 2.9 V at clk2 and Vcm 1.65 V, where the runs of doc/energy.md read 1.7 to 2.0 V. In a check of ours outside the repository on the design of commit 5c2f030, the chain's t12 read 0.84 to 1.03 of the extracted t12 at the nine corners, but the discharge fed with it left the latch nodes at 0.9 to 1.1 V, and the delay then read 0.70 to 0.72 of the extracted delay. The discharge needs work of its own before the sizer can take the chain's t12.

### Energy

crivo.energy gives the energy of one period by the block that draws it from VDD, the clock buffer, the delay line, the reset pfets, the latch pull-ups and the output inverters. Each block charges its nets' capacitance and adds the charge that the node capacitances miss, the gate-drain charge of devices that end in triode, the pair's channel at the end of evaluation, and crowbar in the inverters and the latch. doc/energy.md describes the terms and holds them against a run that splits the supply by block. The sizer evaluates the energy at the corner's own Vcm and at the top of the energy_over_vcm row's, 3.0 V, since the energy grows with Vcm.

### Static current

The static_current row reads the supply 5 ns after clk2 rises. On a trial design of this search, with the output pfet at 0.42 um, the row read 152.6 nA at ss_125 and Vcm 1.4 V on the extracted core, and a run of the bench with each pfet's current printed showed the winning output's pfet still lifting its output then, 33.6 nA of 37.4 nA on the schematic. The sizer predicts that current. From the delay, when the output crosses VDD/2, the output pfet with its gate at ground carries the output on towards VDD, and the time to each level is the integral of C dV / I. The current 5 ns after clk2, at the worst Vcm of the delay, adds to the off current of a switch, a latch nfet, a latch pfet and one device of each output inverter.

The prediction read 54.9 nA for that trial design, 0.36 of the extracted 152.6 nA. For the design of commit f1a83e0 it reads 0.52 nA at ss_125 against 39 nA in the bench's first comparison on that design's extraction, where the clock buffer's pfet carried 22.5 nA and the delay line's 7.4 nA 5 ns after clk2, a tail that the model leaves out. The margin of a quarter of the row allows for both.

### Losing output and overload recovery

- **Losing output.** Both latch nodes fall together until clk2, and the loser's turns back up from there. The sizer takes the output inverter's settled output with its input held at the lowest latch level at clk2 over Vcm 1.4 to 3.0 V. An output that does not settle reads lower than this, so it bounds the peak from above for a given latch level. The latch level itself reads high (Delay and t12), so the margin is half the row.
- **Overload recovery.** After an overload one side's latch node and drain start the reset from ground. The sizer takes the time for its reset pfet, at its average current over the first half of the swing, to lift the latch node to VDD and the drain to the precharge level, and holds it to half the reset phase. The equaliser, which the fault no_equaliser shows the row rests on, is not in this model, so its listed widths start at 0.5 um, the width with which the row passed before this change.

## Acceptance

`make acceptance` runs the decision and offset benches on the schematic (`signoff sim --schematic`) and compares the sizer's predictions with them and with the extracted figures of the last `signoff run`. A prediction passes within 35 % of the simulated value. Where a bench prints a figure for each input sign, the greater is taken, as the row does. A figure that misses is a failure unless signoff/pending lists it, as crivo:acceptance:FIGURE for both netlists or crivo:acceptance:FIGURE:NETLIST for one, and a listed key under which nothing misses is a failure too.

The figures below come from `signoff run signoff/comparator.toml` and `make acceptance` on the design of commit 5c2f030, at the corners' own Vcm of 1.65 V. Each ratio is predicted over simulated.

| Figure at tt_27 | Predicted | Schematic | Extracted |
|---|---|---|---|
| offset sigma, 40 samples (mV) | 3.94 | 3.38 (1.17) | 4.55 (0.87) |

| Corner | Delay predicted (ns) | Schematic | Extracted | Energy predicted (pJ) | Schematic | Extracted |
|---|---|---|---|---|---|---|
| tt_27 | 0.628 | 0.586 (1.07) | 0.711 (0.88) | 1.64 | 1.22 (1.34) | 1.69 (0.97) |
| tt_m40 | 0.557 | 0.516 (1.08) | 0.633 (0.88) | 1.60 | 1.17 (1.37) | 1.61 (0.99) |
| tt_125 | 0.728 | 0.676 (1.08) | 0.811 (0.90) | 1.73 | 1.31 (1.32) | 1.81 (0.96) |
| ss_m40 | 0.597 | 0.573 (1.04) | 0.695 (0.86) | 1.57 | 1.14 (1.37) | 1.58 (0.99) |
| ss_27 | 0.674 | 0.652 (1.03) | 0.778 (0.87) | 1.62 | 1.19 (1.36) | 1.65 (0.98) |
| ss_125 | 0.781 | 0.749 (1.04) | 0.882 (0.89) | 1.70 | 1.27 (1.33) | 1.76 (0.97) |
| ff_m40 | 0.520 | 0.462 (1.13) | 0.578 (0.90) | 1.61 | 1.19 (1.35) | 1.65 (0.98) |
| ff_27 | 0.586 | 0.525 (1.12) | 0.649 (0.90) | 1.67 | 1.25 (1.34) | 1.73 (0.96) |
| ff_125 | 0.679 | 0.608 (1.12) | 0.741 (0.92) | 1.76 | 1.34 (1.31) | 1.86 (0.95) |

Sigma, delay and energy pass on the extracted core at every corner, and crivo:acceptance:energy, which the earlier model's 0.63 to 0.71 of the extracted energy had kept in signoff/pending, is gone. The sizer predicts the drawn core, wiring and junctions included, so against the schematic, which holds neither wiring nor, before this change, junctions, its energy reads 1.31 to 1.37, past 35 % at four corners. signoff/pending lists that as crivo:acceptance:energy:schematic.

On the design of commit db2e1f2 the ratios on the extracted core were 1.17 for sigma, 0.78 to 0.87 for delay and 0.63 to 0.71 for energy.

The extracted sigma rose from 3.36 to 4.55 mV while the schematic's stayed at 3.38 mV. The offsets of the two netlists come from different random values, since the extraction names its devices by position and each new layout draws afresh, so each figure carries some 11 % of sampling error, and the difference is about twice their combined error. We have not run more samples to tell a change of the layout from the draw. Three times 4.55 mV plus 0.5 mV of systematic offset is 14.2 mV, against 16.3 mV that 15 LSB of 1.088 mV cover in the sizer's prediction. `make trim-transfer` on this design measured an LSB of 1.077 mV and a reach of 15.95 mV at tt_27, which covers it (doc/trim.md).

## Energy by block before and after

char/energy_split.py (`make energy-split`, doc/energy.md) splits the supply charge of one comparison by the block that draws it. Before is the design of commit f1a83e0, whose runs doc/energy.md records, and whose schematic then held no junctions. After is the design of commit 5c2f030, its schematic with junctions as `python3 -m crivo.netlist` renders it and its extraction from the signoff run named under Acceptance, run with `python3 char/energy_split.py --schematic ... --extracted ... --jobs 4` on copies of the two netlists. The model after is crivo.energy as the sizer calls it, with the sizer's t12 and latch level and each netlist's own capacitances, so that on the schematic it takes the junctions and no wiring.

Schematic, before / after / model after, in pJ:

| Block | tt_27, 1.65 V | tt_27, 3.0 V | ff_125, 1.65 V | ff_125, 3.0 V |
|---|---|---|---|---|
| clock buffer | 0.259 / 0.192 / 0.191 | 0.260 / 0.194 / 0.197 | 0.272 / 0.200 / 0.195 | 0.273 / 0.201 / 0.201 |
| delay line | 0.112 / 0.137 / 0.161 | 0.112 / 0.137 / 0.162 | 0.138 / 0.153 / 0.179 | 0.138 / 0.152 / 0.179 |
| reset | 0.513 / 0.553 / 0.562 | 0.893 / 0.953 / 1.029 | 0.568 / 0.599 / 0.622 | 0.950 / 0.998 / 1.108 |
| pull-ups | 0.110 / 0.086 / 0.053 | 0.096 / 0.073 / 0.076 | 0.143 / 0.114 / 0.057 | 0.130 / 0.100 / 0.087 |
| outputs | 0.292 / 0.253 / 0.243 | 0.322 / 0.265 / 0.254 | 0.344 / 0.274 / 0.246 | 0.394 / 0.298 / 0.264 |
| total | 1.286 / 1.221 / 1.210 | 1.683 / 1.621 / 1.717 | 1.465 / 1.340 / 1.298 | 1.886 / 1.749 / 1.839 |

Extracted, before / after / model after, in pJ:

| Block | tt_27, 1.65 V | tt_27, 3.0 V | ff_125, 1.65 V | ff_125, 3.0 V |
|---|---|---|---|---|
| clock buffer | 0.428 / 0.326 / 0.299 | 0.430 / 0.328 / 0.305 | 0.440 / 0.334 / 0.304 | 0.442 / 0.336 / 0.310 |
| delay line | 0.212 / 0.211 / 0.219 | 0.212 / 0.211 / 0.219 | 0.248 / 0.236 / 0.242 | 0.248 / 0.235 / 0.242 |
| reset | 0.747 / 0.695 / 0.776 | 1.168 / 1.118 / 1.276 | 0.801 / 0.750 / 0.853 | 1.223 / 1.173 / 1.375 |
| pull-ups | 0.186 / 0.161 / 0.088 | 0.163 / 0.133 / 0.116 | 0.236 / 0.207 / 0.095 | 0.212 / 0.176 / 0.132 |
| outputs | 0.372 / 0.290 / 0.258 | 0.409 / 0.301 / 0.271 | 0.456 / 0.329 / 0.263 | 0.514 / 0.351 / 0.287 |
| total | 1.944 / 1.684 / 1.640 | 2.382 / 2.090 / 2.188 | 2.182 / 1.855 / 1.756 | 2.639 / 2.270 / 2.345 |

The smaller clock buffer saves about 0.10 pJ on the extracted core and the smaller output inverters 0.08 to 0.16 pJ, while the delay line's wider pull-up and the latch tail's larger gate on clk2 hold the delay line where it was. The reset block falls by about 0.05 pJ, likely with the smaller gates of the output inverters on the latch nodes. On the extracted core the model reads 0.95 to 1.05 of the total. It reads the pull-ups at 0.46 to 0.87 and the outputs at 0.80 to 0.90, as doc/energy.md found on the earlier design, since the sizer's discharge leaves the latch nodes high at clk2, and the reset at 1.12 to 1.17.

## Other figures against the runs

The same runs give t12, the static current, the losing output and the reset, which no acceptance limit holds. The extracted figures are the greatest over the rows' Vcm points, and the predictions too.

| Corner | t12 predicted (ns) | Schematic | Extracted | Static predicted (nA) | Extracted | Losing output predicted (V) | Extracted |
|---|---|---|---|---|---|---|---|
| tt_27 | 0.443 | 0.801 | 1.310 | 0.15 | 0.92 | 0.026 | 0.082 |
| tt_m40 | 0.354 | 0.644 | 1.059 | 0.15 | 0.09 | 0.017 | 0.068 |
| tt_125 | 0.584 | 1.038 | 1.689 | 2.87 | 12.39 | 0.036 | 0.101 |
| ss_m40 | 0.372 | 0.737 | 1.214 | 0.14 | 0.41 | 0.014 | 0.055 |
| ss_27 | 0.465 | 0.916 | 1.499 | 0.36 | 3.98 | 0.021 | 0.068 |
| ss_125 | 0.611 | 1.181 | 1.923 | 4.95 | 31.49 | 0.030 | 0.086 |
| ff_m40 | 0.337 | 0.570 | 0.935 | 0.15 | 0.05 | 0.021 | 0.081 |
| ff_27 | 0.422 | 0.709 | 1.158 | 0.14 | 0.28 | 0.031 | 0.096 |
| ff_125 | 0.559 | 0.923 | 1.502 | 2.34 | 8.58 | 0.044 | 0.117 |

The t12 model reads 0.50 to 0.61 of the schematic and 0.31 to 0.37 of the extracted core (Models, Delay and t12). Where the extracted static current passes 1 nA, the prediction reads 0.09 to 0.27 of it, and 0.16 at ss_125, where it is greatest. The clock buffer's and the delay line's own settling, which the model leaves out (Models, Static current), is a likely part of the rest, though we traced it only on the design of commit f1a83e0. The losing output reads 0.25 to 0.38 of the extracted peak, which the discharge's high latch level explains in part. Both hold a margin against their rows, a quarter and a half, and the extracted figures stand at 31.5 nA against 100 nA and 0.117 V against 0.5 V.

## The sixteenfold cut

The planted fault pair_area_sixteenth patches the sizer to hand on a pair of a sixteenth of the area it chose, with the same four fingers a side at the shortest gate, 0.469 um x 0.5 um (finding 6 of the plan review). Its predictions stay those of the chosen pair. A sizer that predicted the cut would refuse it, since 15 LSB no longer cover three sigma, and the fault's build would fail instead of its row. tests/test_sizer.py holds the cut inside the model bins and draws it.

In the signoff run named above, the fault's build drew the cut, and the offset_sigma row then read 13.03 mV of sigma on the extracted core, so the fault was caught. The planted fault plain_output_inverters now patches the sizer too, since the design file no longer holds the output inverters' sizes. It hands on inverters of a 1 um pull-down and a 3.5 um pull-up, as before, and the losing_output row read 1.28 V against 0.5 V in the same run.

## Tests

tests/test_sizer.py runs the sizer on the committed design file and on copies of it. A delay share of 0.15, with the output inverters and the latch tail free and the rest held, gives a faster design that meets every row and is drawn, at more energy. An energy share between the committed design's and 1 gives another design that is legal and drawn, since the descent passes through other designs on the way. On the tree of commit 5c2f030, a share of 0.828 gave a delay line of a 4 um pull-down with a 0.5 um pull-up and a latch tail of 2 um, at 7 fJ less at the worst corner, so the committed design is a local optimum of the search, not the least energy of every listed combination. In copies that search two devices only, an energy share of 0.3 and a target sigma of 1 mV fail with the shares of the design the search settled on, and a budget of five evaluations fails as undecided, while the budget that a search took lets it settle on the same design.

The binding row is checked on a search over made-up designs, with the broken rows in both orders, along with the least listed size, a share just past 1, a design that the generator refuses, which is passed over and binds the size above it as drawing, and a list of refused designs only, which fails. The own rows' shares are checked just either side of their limits, the static current's settling against a resistor of known time constant, the reset time and the first crossing on a grid by hand, the switch's gate voltage against bisection, and the losing output of the skewed and the plain inverter. The pair threshold term is checked by hand, the worst and least corner with unequal values in both orders, and the energy share with the IREF reserve and the DAC. A missing or garbled design file, search range, margin, budget, own row, Pelgrom fit, table or specification row fails, and so does a core group that the design file fixes. tests/test_energy.py, tests/test_wiring.py and tests/test_junctions.py hold the models of doc/energy.md, doc/wiring.md and doc/junctions.md.

tests/test_acceptance.py covers the acceptance check with cases just past 35 % on each side, and asserts each verdict line and their count. It also fails a missing or garbled predictions file, a figure predicted at no corner, a values line with an unknown netlist or no corner, a pending row without a reason, a listed figure that is not predicted, and a listing of one netlist that is met, while that listing excuses its own netlist and not the other.

tests/test_referral_gains.py builds samples whose fit is known exactly, and checks each coefficient, each term against its coefficient times the sample sigma of its differences, the gain of a negative coefficient, and a residual rms over n - 1 that the same residual over n would miss by 1.3 %. Five samples fit the five unknowns and four fail, 40 sample folders are taken and 39 fail, and an offset 0.1 mV inside the +-102.4 mV window is kept while the edge fails. A rank-deficient fit, a NaN or infinite value, a deck without a control block, a garbled threshold and a repeated device fail too.
