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

The sizer sizes the input pair and takes every other device from the design file. It tries every width per finger of 2.0, 2.5 and 3.0 um, every length from 0.5 to 4 um in the listed steps, and four or eight fingers a side, 66 pairs in all. For each pair it predicts every figure at every corner and keeps the pairs whose worst corner stays within each row's allowed share. Among these it takes the pair of least energy at its worst corner. It renders that pair's netlist and runs our layout generator on it, and passes over a pair that the generator refuses, with the refusal in its report. The binding row is the row that stops the most pairs of smaller area and less energy.

Widths under 2 um are left out on purpose. Fingers 1 um wide and 2 um long emptied the drains before clk2 at Vcm 3.0 V and kept 1 to 1.5 mV of systematic offset after extraction (doc/comparator.md).

The sizer chose four fingers of 2 um x 2 um a side, 16 um2 of gate, with offset_sigma binding. 48 of the 66 pairs meet every row. The pair of the hand-sized core, four fingers of 2 um x 1 um, predicts 5.25 mV of sigma and misses the target.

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

### Delay and t12

The delay is counted from clk2, as the row measures it (finding 4 of the plan review), with t12 predicted apart.

- **Discharge.** From clk1 the pair empties each preamp drain together with the latch node above it. We step the pair's current from the tables over the predicted t12, with the tail at 0.15 V. The latch node stands one switch gate-source voltage above its drain.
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

The figures below come from `signoff run signoff/comparator.toml` and `make acceptance` on the tree of commit 7231873, at the corners' own Vcm of 1.65 V. Each ratio is predicted over simulated.

| Figure at tt_27 | Predicted | Schematic | Extracted |
|---|---|---|---|
| offset sigma, 40 samples (mV) | 3.83 | 3.97 (0.96) | 4.73 (0.81) |

| Corner | Delay predicted (ns) | Schematic | Extracted | Energy predicted (pJ) | Schematic | Extracted |
|---|---|---|---|---|---|---|
| tt_27 | 0.444 | 0.463 (0.96) | 0.628 (0.71) | 1.27 | 1.27 (1.00) | 1.94 (0.65) |
| tt_m40 | 0.395 | 0.409 (0.97) | 0.560 (0.71) | 1.23 | 1.20 (1.03) | 1.83 (0.67) |
| tt_125 | 0.520 | 0.546 (0.95) | 0.732 (0.71) | 1.32 | 1.38 (0.96) | 2.12 (0.62) |
| ss_m40 | 0.420 | 0.441 (0.95) | 0.600 (0.70) | 1.22 | 1.15 (1.06) | 1.78 (0.68) |
| ss_27 | 0.474 | 0.496 (0.96) | 0.670 (0.71) | 1.26 | 1.22 (1.03) | 1.89 (0.66) |
| ss_125 | 0.556 | 0.581 (0.96) | 0.776 (0.72) | 1.31 | 1.32 (0.99) | 2.06 (0.63) |
| ff_m40 | 0.371 | 0.378 (0.98) | 0.523 (0.71) | 1.24 | 1.25 (1.00) | 1.89 (0.66) |
| ff_27 | 0.417 | 0.431 (0.97) | 0.585 (0.71) | 1.28 | 1.32 (0.97) | 2.00 (0.64) |
| ff_125 | 0.487 | 0.511 (0.95) | 0.687 (0.71) | 1.33 | 1.44 (0.93) | 2.19 (0.61) |

Sigma and delay pass on both netlists at every corner. The delay model reads 0.95 to 0.98 of the schematic and 0.70 to 0.72 of the extracted core, so it passes on the extracted side with little room. Energy passes on the schematic and misses on the extracted core at four corners, listed as crivo:acceptance:energy. The model reads 0.61 to 0.68 of the extracted energy. The close match on the schematic hides two errors that cancel. With the wiring estimates set to zero, the model reads 0.83 to 0.90 pJ, 0.63 to 0.72 of the schematic's energy, and the wiring adds 0.40 to 0.43 pJ. The schematic has no wiring, so about 0.4 pJ that it draws is current the model does not count. The extraction adds 0.63 to 0.75 pJ to the schematic's energy, more than the model's wiring. We have not measured where the missing charge goes. The model counts no current through the cross-coupled pull-ups while the pair empties the drains, and none through an inverter while its input ramps. The delay shows the same pattern on a smaller scale. At tt_27 it reads 0.76 of the schematic without the wiring and 0.96 with it. The wiring estimates come from the extraction of this same layout, so the extracted side of the comparison is not independent of them.

Two consequences matter for the design.

- The sizer believes that the worst corner uses 0.67 of the allowed energy. With the extracted 2.19 pJ at ff_125 and the reserve, the tile would reach 2.67 pJ of the 3 pJ row. A larger pair would therefore not fit, and energy binds in fact together with sigma.
- The extracted sigma on the row's 40 seeds is 4.73 mV against 3.83 mV predicted and 3.97 mV on the schematic. A 40-sample sigma has about 11 % of sampling error, so part of the gap is the draw. The row passes, with less room than the target meant. Taken at face value, three times 4.73 mV plus 0.5 mV of systematic offset is 14.7 mV, just inside the trim DAC's 15 LSB.

## Other figures against the runs

The same runs give t12 and the supply current after a decision, which no acceptance limit holds.

| Corner | t12 predicted (ns) | Schematic | Extracted |
|---|---|---|---|
| tt_27 | 0.411 | 0.518 | 1.006 |
| tt_m40 | 0.311 | 0.410 | 0.795 |
| tt_125 | 0.574 | 0.671 | 1.309 |
| ss_m40 | 0.324 | 0.463 | 0.916 |
| ss_27 | 0.427 | 0.587 | 1.156 |
| ss_125 | 0.594 | 0.757 | 1.500 |
| ff_m40 | 0.299 | 0.367 | 0.701 |
| ff_27 | 0.397 | 0.463 | 0.887 |
| ff_125 | 0.555 | 0.602 | 1.156 |

The t12 model reads 0.70 to 0.92 of the schematic and 0.35 to 0.48 of the extracted core. It counts each stage from the moment its input crosses VDD/2. A likely cause, which we have not checked by simulation, is that Mdl1's strong pfet holds clk2_bar up until clk1 is well past VDD/2, and that the wiring of clk2_bar weighs more on the weak pull-down than the model allows. The discharge model takes the predicted t12, so it leaves the latch nodes higher at clk2 than the runs show.

The sizer predicts 1.69 nA of supply current 5 ns after clk2 at ff_125. The static bench measured 6.06 to 6.13 nA there on the extracted core at Vcm 1.4 V, so the off currents that the model counts are about a quarter of what flows. The row's limit is 100 nA.

## The sixteenfold cut

The planted fault pair_area_sixteenth patches the sizer to hand on a pair of a sixteenth of the area it chose, drawn as four fingers of 0.5 um x 0.5 um, the only legal shape of 1 um2 with four fingers a side (finding 6 of the plan review). Its predictions stay those of the chosen pair. A sizer that predicted the cut would refuse it, since 15 LSB no longer cover three sigma, and the fault's build would fail instead of its row. tests/test_sizer.py holds the cut inside the model bins and draws it. The generator draws it since pair strips between 0.5 um gates were widened to keep the stub pitch.

In the signoff run named above, the fault's build drew the cut, and the offset_sigma row then read 14.07 mV of sigma on the extracted core, so the fault was caught. Its offsets lay inside the search window of +-102.4 mV.

## Tests

tests/test_sizer.py runs the sizer on a short search in seconds. It checks that a tighter target in its own copy of the design file gives a larger pair that is legal and drawable, that a target no pair can meet fails, the pair threshold term and the energy blocks by hand, the worst corner with unequal values in both orders, and that a missing or garbled design file, Pelgrom fit, table or specification row fails. tests/test_acceptance.py covers the acceptance check with cases just past 35 % on each side, and asserts each verdict line and their count. It also fails a missing or garbled predictions file, a figure predicted at no corner, a values line with an unknown netlist or no corner, a pending row without a reason, and a listed figure that is not predicted.

tests/test_referral_gains.py builds samples whose fit is known exactly, and checks each coefficient, each term against its coefficient times the sample sigma of its differences, the gain of a negative coefficient, and a residual rms over n - 1 that the same residual over n would miss by 1.3 %. Five samples fit the five unknowns and four fail, 40 sample folders are taken and 39 fail, and an offset 0.1 mV inside the +-102.4 mV window is kept while the edge fails. A rank-deficient fit, a NaN or infinite value, a deck without a control block, a garbled threshold and a repeated device fail too.
