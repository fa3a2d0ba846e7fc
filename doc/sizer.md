# Sizer of crivo_core

The sizer, `python -m crivo.sizer` (`make size`), picks the input pair of crivo_core from the specification, the gm/ID tables and the Pelgrom fit of doc/devices.md. It writes the sizes to build/sizer/crivo_core.toml and its predictions to build/sizer/crivo_core.json, and prints them as a table. The netlist is rendered from that file, the layout generator draws it, and `signoff run` judges it. design/crivo_core.toml is the committed copy of the sizer's output, and signoff's rebuilt check holds the two equal. The sizer also sizes the trim DAC and its bias (below).

## Inputs

| Input | What the sizer takes from it |
|---|---|
| the specification | corners, VDD, fclk, cload and Vcm of each corner, and the limits of the delay, energy, static_current and offset_sigma rows |
| build/tables | gm/ID tables of both devices at the nine corners |
| build/tables/pelgrom.json | A_VT and A_beta of both devices |
| design/crivo_sizer.toml | our own choices: target sigma, margins, energy reserve, search ranges, wiring estimates, calibration and the fixed sizes of the other devices |

The design file holds no limit of the specification. It holds a target sigma of 4.0 mV, so that a draw of 40 samples stays clear of the 6 mV row, and so that three sigma plus the systematic offset of at most 0.5 mV (doc/comparator.md), 12.5 mV, fits in the 15 LSB of about 1.0 mV that the trim DAC will have. It also holds a share of each limit that the worst predicted corner may use (delay 0.5, energy 0.9, static current 0.5), and an energy reserve for the IREF branch, 5 uA from VDD over a clock period of the corner (0.33 pJ at 3.3 V and 50 MHz). To that the sizer adds its own prediction of the trim DAC's energy at each corner, and it judges the energy row on the sum at the corner where the sum is worst.

## Search and choice

The sizer sizes the input pair and takes every other device from the design file. It tries four fingers a side of 3 um and every length from 0.5 to 4 um in the listed steps, 11 pairs in all. Until the change of doc/comparator.md (Offset over Vcm) it searched widths of 2.0, 2.5 and 3.0 um and four or eight fingers, 66 pairs. The study there found that the pair's width against the tail sets the offset at Vcm 3.0 V, which the sizer's model does not follow, so the design file now holds the width that the study chose. For each pair it predicts every figure at every corner and keeps the pairs whose worst corner stays within each row's allowed share. Among these it takes the pair of least energy at its worst corner. It renders that pair's netlist and runs our layout generator on it, and passes over a pair that the generator refuses, with the refusal in its report. The binding row is the row that stops the most pairs of smaller area and less energy.

Widths under 2 um are left out on purpose. Fingers 1 um wide and 2 um long emptied the drains before clk2 at Vcm 3.0 V and kept 1 to 1.5 mV of systematic offset after extraction (doc/comparator.md).

The sizer chose four fingers of 3 um x 1.25 um a side, 15 um2 of gate, with offset_sigma binding. 8 of the 11 pairs meet every row. Before the change it chose four fingers of 2 um x 2 um. The pair of the hand-sized core, four fingers of 2 um x 1 um, predicted 5.25 mV of sigma and missed the target.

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

### Delay and t12

The delay is counted from clk2, as the row measures it (finding 4 of the plan review), with t12 predicted apart.

- **Discharge.** From clk1 the pair empties each preamp drain together with the latch node above it. We step the pair's current from the tables over the predicted t12. At each step the tail stands where Mt1, its gate at VDD, carries the current of both sides. The latch node stands one switch gate-source voltage above its drain. Until the tail became 1.5 um x 1 um the model held the tail at 0.15 V. With the new pair that emptied the latch node before clk2 and read the delay at 0.49 to 0.55 of the extracted core's.
- **Latch.** The falling latch node drops from that level to the output inverter's switching point, pulled by M7 in series with Mt2.
- **Output.** The output pfet charges its load, 20 fF plus its drains and wiring, to VDD/2 at its average current. We add a quarter of the time that the latch node takes from the switching point to ground, since the pfet reaches full drive only there. This share is a rule of thumb that no run of ours has tested on its own.
- **t12.** Each delay-line stage charges its output to VDD/2 at the average current of its driving device.

### Energy

Every switching net gets its capacitance from the tables (gate capacitance averaged over a full swing, and the drain's cdd, which includes the drain junction) plus a wiring estimate from Magic's extraction of this layout. The energy of one period is then summed by block.

| Block | Charge taken from VDD |
|---|---|
| clock buffer and delay line | clk_bar, clk1, clk2_bar and clk2 charged to VDD (finding 10 of the plan review) |
| preamp | both drains charged from empty to their precharge level, and the tail lifted to Vcm minus a threshold |
| latch | the losing node charged from ground, the winning node from its level at clk2, and the latch tail |
| outputs | one output and its load charged to VDD |

### Static current

The supply current after a decision is the sum of the off currents of the devices that stand across VDD at ff_125: a switch, a latch nfet, a latch pfet and one device of each output inverter. It is reported, not held to a row.

## Acceptance

`make acceptance` runs the decision and offset benches on the schematic (`signoff sim --schematic`) and compares the sizer's predictions with them and with the extracted figures of the last `signoff run`. A prediction passes within 35 % of the simulated value. Where a bench prints a figure for each input sign, the greater is taken, as the row does. A figure that misses is a failure unless signoff/pending lists it as crivo:acceptance:FIGURE, and a listed figure that no longer misses is a failure too.

The figures below come from `signoff run signoff/comparator.toml` and `make acceptance` on the design of commit db2e1f2, with the discharge model that solves the tail, at the corners' own Vcm of 1.65 V. Each ratio is predicted over simulated.

| Figure at tt_27 | Predicted | Schematic | Extracted |
|---|---|---|---|
| offset sigma, 40 samples (mV) | 3.94 | 3.42 (1.15) | 3.36 (1.17) |

| Corner | Delay predicted (ns) | Schematic | Extracted | Energy predicted (pJ) | Schematic | Extracted |
|---|---|---|---|---|---|---|
| tt_27 | 0.446 | 0.444 (1.00) | 0.554 (0.81) | 1.32 | 1.29 (1.03) | 1.95 (0.68) |
| tt_m40 | 0.395 | 0.393 (1.01) | 0.505 (0.78) | 1.29 | 1.22 (1.06) | 1.85 (0.70) |
| tt_125 | 0.525 | 0.525 (1.00) | 0.630 (0.83) | 1.37 | 1.40 (0.98) | 2.12 (0.65) |
| ss_m40 | 0.420 | 0.421 (1.00) | 0.526 (0.80) | 1.28 | 1.17 (1.09) | 1.80 (0.71) |
| ss_27 | 0.475 | 0.472 (1.01) | 0.575 (0.83) | 1.31 | 1.24 (1.06) | 1.90 (0.69) |
| ss_125 | 0.560 | 0.553 (1.01) | 0.644 (0.87) | 1.36 | 1.34 (1.01) | 2.06 (0.66) |
| ff_m40 | 0.372 | 0.368 (1.01) | 0.479 (0.78) | 1.30 | 1.27 (1.02) | 1.90 (0.68) |
| ff_27 | 0.418 | 0.416 (1.00) | 0.528 (0.79) | 1.33 | 1.34 (0.99) | 2.01 (0.66) |
| ff_125 | 0.492 | 0.494 (0.99) | 0.606 (0.81) | 1.38 | 1.47 (0.94) | 2.19 (0.63) |

Sigma and delay pass on both netlists at every corner. Energy passes on the schematic and misses on the extracted core at tt_125 and ff_125, listed as crivo:acceptance:energy. The model reads 0.63 to 0.71 of the extracted energy. On the design of commit 7231873, with the tail held at 0.15 V, it read 0.61 to 0.68, and we found then that the schematic draws about 0.4 pJ of current that the model does not count, while the extraction adds more than the model's wiring. We have not measured where the missing charge goes. The wiring estimates come from Magic's extraction of the core's layout at commit 28711ad, with a pair of 2 um x 2 um fingers.

The extracted sigma on the row's 40 seeds is 3.36 mV against 3.94 mV predicted and 3.42 mV on the schematic. Three times 3.36 mV plus 0.5 mV of systematic offset is 10.6 mV. The systematic offset of 0.5 mV was measured on the earlier design (doc/comparator.md).

## Other figures against the runs

The same runs give t12 and the supply current after a decision, which no acceptance limit holds.

| Corner | t12 predicted (ns) | Schematic | Extracted |
|---|---|---|---|
| tt_27 | 0.495 | 0.636 | 1.237 |
| tt_m40 | 0.369 | 0.497 | 0.971 |
| tt_125 | 0.702 | 0.827 | 1.619 |
| ss_m40 | 0.383 | 0.562 | 1.124 |
| ss_27 | 0.513 | 0.723 | 1.428 |
| ss_125 | 0.725 | 0.936 | 1.865 |
| ff_m40 | 0.356 | 0.446 | 0.853 |
| ff_27 | 0.478 | 0.568 | 1.088 |
| ff_125 | 0.680 | 0.740 | 1.424 |

The t12 model reads 0.68 to 0.92 of the schematic and 0.34 to 0.48 of the extracted core. It counts each stage from the moment its input crosses VDD/2. A likely cause, which we have not checked by simulation, is that Mdl1's strong pfet holds clk2_bar up until clk1 is well past VDD/2, and that the wiring of clk2_bar weighs more on the weak pull-down than the model allows.

The sizer predicts 1.69 nA of supply current 5 ns after clk2 at ff_125. The static row read 41.9 nA at worst on the extracted core, at ss_125 and Vcm 1.4 V, against 6.25 nA before the tail was made weaker. We have not looked into which device carries it. The row's limit is 100 nA.

## The sixteenfold cut

The planted fault pair_area_sixteenth patches the sizer to hand on a pair of a sixteenth of the area it chose, drawn as four fingers of 0.5 um x 0.5 um, the only legal shape of 1 um2 with four fingers a side (finding 6 of the plan review). Its predictions stay those of the chosen pair. A sizer that predicted the cut would refuse it, since 15 LSB no longer cover three sigma, and the fault's build would fail instead of its row. tests/test_sizer.py holds the cut inside the model bins and draws it. The generator draws it since pair strips between 0.5 um gates were widened to keep the stub pitch.

In the signoff run named above, the fault's build drew the cut, and the offset_sigma row then read 14.07 mV of sigma on the extracted core, so the fault was caught. Its offsets lay inside the search window of +-102.4 mV.

## Tests

tests/test_sizer.py runs the sizer on a short search in seconds. It checks that a tighter target in its own copy of the design file gives a larger pair that is legal and drawable, that a target no pair can meet fails, the pair threshold term and the energy blocks by hand, the worst corner with unequal values in both orders, and that a missing or garbled design file, Pelgrom fit, table or specification row fails. tests/test_acceptance.py covers the acceptance check with cases just past 35 % on each side, and asserts each verdict line and their count. It also fails a missing or garbled predictions file, a figure predicted at no corner, a values line with an unknown netlist or no corner, a pending row without a reason, and a listed figure that is not predicted.

tests/test_referral_gains.py builds samples whose fit is known exactly, and checks each coefficient, each term against its coefficient times the sample sigma of its differences, the gain of a negative coefficient, and a residual rms over n - 1 that the same residual over n would miss by 1.3 %. Five samples fit the five unknowns and four fail, 40 sample folders are taken and 39 fail, and an offset 0.1 mV inside the +-102.4 mV window is kept while the edge fails. A rank-deficient fit, a NaN or infinite value, a deck without a control block, a garbled threshold and a repeated device fail too.
