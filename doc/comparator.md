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

The netlist is rendered from crivo/templates/crivo_core.spice.j2 with the sizes that the sizer writes (doc/sizer.md), and every device carries the junction areas and perimeters of the strips that the layout generator draws for it (doc/junctions.md). design/crivo_core.toml is the committed copy of the sizes. The sizer chooses every device for least energy from the sizes that design/crivo_sizer.toml lists, and the list holds the tail, the pair and the switches at the sizes of the study below (Offset over Vcm). The pair is four fingers of 3 um x 1.25 um a side, and Mt1 is 1.5 um x 1 um, so that it limits the pair's current at high Vcm. A device of several fingers is that many repeated instances.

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
- **Systematic offset over Vcm.** The drawn core has no mismatch, yet its extracted parasitics are not perfectly alike on the two sides, and any such difference shows up as offset when the preamp gain at clk2 is low. That happens at both ends of the Vcm range. At Vcm 3.0 V a pair of 1 um x 2 um fingers emptied its drains before clk2, and at Vcm 1.4 V after a large input the tail starts high and the pair turns on late. Wide fingers and the 4 um pull-down in the delay line kept the extracted offset within 0.5 mV at every corner and Vcm on the design of commit 7231873 (figures below). We have not run the staircase on the present design, whose fingers are 3 um x 1.25 um and whose pull-down is 3 um long, the sizer's choice, with a t12 of 1.31 ns at tt_27 on the extracted core against 1.24 ns on the design of commit db2e1f2. The hand-sized pair had four fingers of 2 um x 1 um a side. Long gates take a row of poly contacts over their length. On the 1 um x 2 um fingers that cut the extracted gate resistance from about 230 ohm to about 80 ohm a finger, and the 2 um x 1 um fingers have about 125 ohm. The figures for the 1 um x 2 um fingers came from an earlier form of the offset staircase, kept outside the project, on the extracted core at tt and 125 C and at ff and -40 C.
- **Large inputs.** The static bench measures the supply current after 1 mV and after 0.5 V of each sign. A switch that fails to open leaves a path only when its side wins, and only a large input makes it win.

## Figures

All figures are on the extracted crivo_core, from `signoff run signoff/comparator.toml` on the design of commit 5c2f030, where the sizer first chose every device. Each row is the worst over the nine corners and, where the row names them, over Vcm 1.4, 1.65, 2.2 and 3.0 V. The figures before are those of the same rows on the design of commit db2e1f2, whose devices other than the pair were sized by hand.

| Row | Limit | Worst | Where | Before |
|---|---|---|---|---|
| delay | at most 4 ns | 0.882 ns | ss_125 | 0.644 ns |
| offset_sigma | at most 6 mV | 4.55 mV | tt_27, 40 samples | 3.36 mV |
| offset_over_vcm (own) | at most 6 mV | 10.24 mV, missed | tt_27, Vcm 3.0 V, 40 samples | 10.84 mV |
| energy, core alone | at most 3 pJ | 1.858 pJ | ff_125 | 2.190 pJ |
| energy_over_vcm (own) | at most 3 pJ | 2.278 pJ | ff_125, Vcm 3.0 V | 2.639 pJ |
| delay_over_vcm (own) | at most 4 ns | 1.035 ns | ss_125, Vcm 1.4 V | 0.826 ns |
| static_current | at most 100 nA | 31.5 nA | ss_125, Vcm 1.4 V | 41.9 nA |
| tile_area (stretch), core alone | at most 10000 um2 | 661 um2 | 33.86 um x 19.52 um | 681 um2 |
| losing_output (own) | at most 0.5 V | 0.117 V | ff_125, Vcm 1.4 V | 0.132 V |
| overload_recovery (own) | both right | both right everywhere | | |

The tile_area row alone comes from a later run, the same sign-off in CI on commit 18bcc66, which gave 660.95 um2. That commit moved only the thick-oxide marker of the drawing, which now sets the cell's right edge (Layout of crivo_core, Floorplan of crivo_core).

The sizer traded delay for energy. The core draws 15 % less at ff_125 and is 37 % slower, well inside the delay row. doc/sizer.md (Acceptance) discusses the rise of the extracted sigma, which the schematic does not show.

The row losing_output held the losing output below VDD/2 until this change. The new design dips its latch nodes less before they split, and the planted fault plain_output_inverters then peaked at 1.22 V, under VDD/2, so the row no longer caught it. A pulse on the losing output turns on the pull-downs of the logic it drives once it passes their threshold, 0.67 V for a 5 V nfet of 0.5 um at ff_125 in our tables. We therefore hold the row at 0.5 V, which the design of commit db2e1f2 met with 0.132 V and the fault missed with 1.22 V.

The 40 offsets at Vcm 1.65 V lay between -5.9 and +7.5 mV. The offset bench (benches/offset.sp) bisects the input ten times over +-102.4 mV on the comparator's own decisions and prints the middle of the last 0.2 mV interval, or the window's edge for an offset outside the window. The search runs as the converter runs it, in one transient. The first period only settles the drains from the operating point, and each comparison takes the period after it. The transient stops a quarter period into each reset phase, where the bench sets the next input, and goes on. We checked its sense and scale once against a second simulation, a 3 mV source in series with INP on one mismatch sample of the schematic, which moved the printed offset from -7.1 to -10.1 mV (tests/test_offset_bench.py).

Until commit 97c99a4 each comparison of the offset bench started from the operating point and was read at the end of its second period. That costs twice the periods and an operating point a comparison. We ran the one-transient form on the row's 40 extracted samples at tt_27, at the old 10 ps print step, on the tree of commit 5f9bec3, and compared it with the offset row of the signoff run at 97c99a4. All 40 offsets came out the same to the printed 0.1 mV, so no decision of the search changed, and the sigma stayed 4.73 mV. A decision that carries memory from the comparison before would have shown here, and none did on the core. On the tile it does. A newly set DAC branch takes about a period to settle, and in steady clocking a unit is worth about a fifth less than after an operating point, so the trim search in one transient ends on other codes (doc/trim.md, the search as the converter runs it).

The offset bounds come from `make offset-staircase` on the tree of commit 7231873, before the change of this note's Offset over Vcm, which decides inputs of 3, 2, 1.5, 1, 0.75, 0.5 and 0.25 mV of alternating sign at each corner and Vcm. The offset lay between -0.25 and +0.25 mV in 33 of the 36 cases. In the other three it lay between +0.25 and +0.5 mV, all at Vcm 3.0 V, for tt_125, ss_125 and ff_125. We checked the staircase's sense and scale once against a second simulation, a 0.75 mV source in series with INP on the schematic, which it placed between +0.5 and +1.0 mV (tests/test_staircase.py).

## Offset over Vcm

The converter's switching moves the comparator's common mode from 1.4 to 3.0 V over a conversion, so the offset must hold there too. The row offset_over_vcm of our configuration runs the offset bench on the same 40 samples at Vcm 1.4 and 3.0 V on the extracted core, and holds the sigma to the offset row's 6 mV.

### Cause

On the design of commit 46fcfa6 the offset sigma on the schematic rose from 3.89 mV at 1.65 V to 13.3 mV at 3.0 V. The preamp gain bench (benches/preamp_gain.sp, `make preamp-gain`) reads the drain, latch-node and tail levels at clk2. On that design at tt_27 the drains stood at 0.47 V and the tail at 0.17 V at 1.65 V, and at 0.39 V and 0.29 V at 3.0 V. Mt1, 2 um x 0.5 um with its gate at VDD, let the pair's own gate voltage set its current, which grows with Vcm. At 3.0 V the pair emptied its drains to within 0.1 V of the tail before clk2.

The switches M3 and M4 are a cross-coupled pair whose sources are the preamp drains, and they regenerate before clk2. While the input pair is saturated it sets their currents, and the switches' threshold difference only moves the drains. Once the pair is in triode it acts as a resistor, and the switches' threshold difference sets the current difference against the input's effect through the pair's small gain. The referral regression (char/referral_gains.py --vcm) on that design showed it. The switches' referral gain fell from 7.23 at 1.65 V to 1.23 at 3.0 V, and their term grew from 2.2 to 12.9 mV of the 13.3 mV sigma. The latch's terms stayed near 1 mV (doc/sizer.md).

### Forms tried

`make vcm-forms` (char/vcm_forms.py) runs each form's schematic at tt_27 on the offset row's 40 samples at four Vcm values, and the decision, losing, recovery and static benches at every corner. The figures below come from its run on the tree of commit db2e1f2. Energy and delay are the worst over the nine corners on the schematic, and overload recovery is the own row's verdict on the schematic at every corner and Vcm. The shift is a sample's largest minus smallest offset at 1.4, 1.65 and 3.0 V, as the stretch row takes it, here at code zero on the core.

| Form | Sigma at 1.4 V (mV) | 1.65 V | 2.2 V | 3.0 V | Shift median, worst (mV) | Within 3 mV | Energy at 1.65 V, 3.0 V (pJ) | Worst delay over Vcm (ns) | Overload recovery |
|---|---|---|---|---|---|---|---|---|---|
| before | 3.54 | 3.89 | 5.03 | 13.32 | 8.0, 27.4 | 5 of 40 | 1.44, 1.90 | 0.671 | missed |
| kept | 3.24 | 3.42 | 4.55 | 6.70 | 3.3, 11.6 | 18 of 40 | 1.46, 1.89 | 0.636 | both right everywhere |
| replica_clk2 | 3.08 | 3.20 | 4.11 | 6.74 | 3.5, 14.4 | 18 of 40 | 1.54, 1.90 | 0.476 | both right everywhere |
| transmission_gate | 6.11 | 3.94 | 7.23 | 9.95 | 7.8, 25.0 | 6 of 40 | 1.50, 1.97 | 0.746 | missed |
| pair_32 | 2.56 | 2.31 | 3.10 | 4.62 | 2.8, 9.8 | 23 of 40 | 1.90, 2.81 | 0.706 | missed |

- **before** is the design of commit 46fcfa6: Mt1 of 2 um x 0.5 um, four pair fingers of 2 um x 2 um a side and a 4 um pull-down in the delay line. Its overload recovery missed on the schematic at ff_m40 and tt_m40, while the row, which runs on the extracted core, passed.
- **kept** is the design of commit db2e1f2. It limits the pair's current with Mt1 of 1.5 um x 1 um, widens the pair to fingers of 3 um x 1.25 um, which keeps its overdrive low and gives it current at 1.4 V, and lengthens the delay line's pull-down to 5 um, which gives the slow preamp at 1.4 V more time. In the preamp gain bench at tt_27 on the schematic, the tail now sits at 0.77 V at clk2 at 3.0 V, with the drains at 0.81 V, so the pair still ends in triode but later. The switches' referral gain at 3.0 V is 2.6 instead of 1.2.
- **replica_clk2** makes the delay line's pull-down a small copy of the preamp, a pair on INP and INN over a clk1 switch, so that clk2 comes sooner as Vcm rises, with Mt1 of 1 um x 1 um. At Vcm 1.4 V the switches then decided before clk2, and the delay bench read negative delays, down to -0.61 ns at ss_27. It loads the inputs and needs INP and INN in the clock's group.
- **transmission_gate** puts a pfet of 0.42 um x 1 um beside each switch, gated by the output that rises when the opposite latch node falls, as the paper draws its switches. The drains then precharge to VDD. The NMOS switches stay, so the fault with M4's gate at VDD still leaves a path. It added the pfets' own mismatch and made every Vcm worse.
- **pair_32** takes eight fingers of 2 um x 2 um a side with Mt1 of 2 um x 1 um and the 5 um pull-down. It held 3.0 V below 6 mV on the schematic, but the pair's gate capacitance on the tail, lifted to Vcm minus a threshold in every reset, raised the energy at 3.0 V by about 0.9 pJ on the schematic, which would put the extracted core past the 3 pJ of energy_over_vcm. It also missed overload recovery at Vcm 1.4 V at eight corners.

Earlier, a script kept outside the repository tried some thirty sizes of the same kind on the schematic. Switches of 2 um x 1 um or longer lowered the precharge level and made 1.4 V worse. Mt1 of 1 um x 1 um with the 4 um pull-down gave 5.25 mV at 3.0 V but left the preamp too slow at 1.4 V, where the comparator did not decide within its period. Those runs are not reproduced here.

We kept the form that changes sizes only. It meets every row that passed before, moves no device into another group of the layout and costs no energy. The replica clk2 is no better at 3.0 V and disturbs the inputs, and the twice larger pair buys its offset with energy that the tile does not have.

### After the change, extracted

| Vcm | Sigma before (mV) | Sigma after (mV) | Schematic after (mV) |
|---|---|---|---|
| 1.4 V | 4.19 | 3.04 | 3.24 |
| 1.65 V | 4.74 | 3.36 | 3.42 |
| 3.0 V | 12.40 | 10.84 | 6.70 |

The extracted figures after are those of the signoff run on the design of commit db2e1f2. Those before come from `signoff sim signoff/comparator.toml offset --at vcm=1.4,1.65,3.0` on the extracted core of commit 46fcfa6, with the same seeds. On the extracted core the median per-sample shift over 1.4, 1.65 and 3.0 V stayed 6.1 mV (6.2 mV before), and 12 of 40 samples kept within 3 mV, as before. The row offset_over_vcm misses at 3.0 V and stands in signoff/pending with this figure. We have not found why the extracted core at 3.0 V reads 1.6 times its schematic, where at 1.65 V the two agree. The wiring that the layout adds to the preamp drains and latch nodes is where we would look first, and we have not run the preamp gain bench on the extracted core.

The change costs no energy. The energy row reads 2.190 pJ at ff_125 against 2.192 pJ before, and energy_over_vcm reads 2.639 pJ at ff_125 and 3.0 V against 2.76 pJ. The wider pair adds drain capacitance and the longer pull-down adds gate area to clk1, and the 3.0 V saving outweighs both. We have not split the change by net. The delay row fell from 0.776 to 0.644 ns at ss_125. The static current 5 ns after clk2 rose from 6.25 to 41.9 nA at ss_125 and 1.4 V, under the row's 100 nA.

### Trimmed offset over Vcm

The second review's case 2 asks for the offset across Vcm at the code that the trim search finds at 1.65 V. The cm_sweep bench does that on the tile's schematic for the 40 samples of the trimmed_offset row, and the stretch row vcm_offset_shift holds each sample's largest minus smallest offset to 3 mV.

| | Before | After |
|---|---|---|
| worst shift | 18.2 mV | 14.0 mV |
| median shift | 5.8 mV | 4.2 mV |
| samples within 3 mV | 9 of 40 | 12 of 40 |

Before is `signoff sim signoff/comparator.toml cm_sweep --schematic` on the tree of commit 46fcfa6, and after is the cm_sweep run of the signoff run on the design of commit db2e1f2. The trimmed offset at 1.65 V stays within the 1.5 mV of the trimmed_offset row on all 40 samples, and the shift is still mostly the core's own offset at 3.0 V.

## Rules for the trim DAC

These rules come from a second review of the plan and bind the DAC when it is built.

- The DAC's polarity is the one in the port table above. The DAC, the trim bench and the Verilog-A model follow it, and the model is checked at a nonzero code of each sign.
- A unit's input-referred value is its current over the pair's gm, and gm follows Vcm. cm_sweep therefore runs the trim search at Vcm 1.65 V and judges the offset shift over Vcm at that code, not at code zero. On the tile's schematic the shift fails on 31 of 40 samples, but nearly all of it is the core's own offset at Vcm 3.0 V (doc/trim.md). A unit current that tracked the pair's gm would take away only the DAC's share, so the lever is the preamp's gain at 3.0 V.
