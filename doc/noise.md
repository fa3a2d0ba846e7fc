# Input-referred noise

The stretch row input_noise holds the comparator's input-referred noise to 1 mV rms at the nine corners, without mismatch. The noise bench measures it on crivo_core, extracted under `signoff run` like the binding rows, in two steps. A .noise analysis of the preamp in its evaluation state gives the input-referred density, and a trnoise source of that density in series with INP then disturbs 128 decisions of the whole core near its offset. A normal fitted to the share of right decisions gives vn_mv. This note describes the measurement, its results and its cost.

## Design

The bench is a signoff command, `python3 -m crivo.noise`, which runs once for each corner in the run's folder. It runs ngspice three times.

| Run | Circuit | Gives |
|---|---|---|
| operating point | the preamp alone, its switches fully on | the switches' on-resistance and the hold level |
| .noise | the preamp alone, its switches as resistors | the input-referred density and the flicker corner |
| transient (benches/noise.sp) | crivo_core from $SIGNOFF_NETLIST, schematic or extracted | the offset, then 128 decisions |

### The preamp in its evaluation state

The .noise deck is our own deck of the preamp. crivo.noise renders it from crivo/templates/crivo_preamp_noise.spice.j2 and the sizes that the core's netlist came from (build/sizer/crivo_core.toml), with the pair M1 and M2 in all its fingers, the tail Mt1 and the switches M3 and M4. The bench holds crivo_core, which has no trim DAC, so there are no DAC foot switches to replace. The equaliser and the pair's dummies are off in evaluation and are left out.

The evaluation phase is a transient, in which the pair empties its drains into their capacitance, and .noise needs a DC operating point. We hold the latch nodes with voltage sources at the level that puts the drains where the sizer says they are when clk2 rises (sizer.discharge, 1.05 V at tt_27). The hold sources take the pair's current, and a behavioural source reads the difference of their currents as the output. The input-referred density is then the pair's short-circuit output current noise over its transconductance. That is the quantity that matters, because the drain capacitance integrates the current in evaluation, and the integration itself is left to the transient.

### Switches as their on-resistance

The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, so a .noise deck with a switch left in reads low or NaN (finding 7 of the plan review). On this deck, with the real Mt1 gated at VDD, the kit's channel noise of Mt1 reads NaN.

- The operating point run holds the real switches with their gates at VDD, as in reset and at clk1. It moves the hold sources until the drains sit at the sizer's level, and prints each switch's voltage and current.
- The .noise run replaces Mt1, M3 and M4 by resistors of that voltage over that current, with the hold sources at the same levels, so that both runs share one operating point.
- Every noise generator of every device, in the spectra and in the totals, must be finite and not negative. Any other value fails the run.

At tt_27 Mt1 is 1.17 kOhm and each switch 4.47 kOhm. Their resistors give well under 1 % of the density at 100 MHz, because the pair's output resistance sits in series with the switches and Mt1 carries only common mode.

### Density and the trnoise source

The white density is the input-referred density at 100 MHz less the flicker generators' share there. 100 MHz lies above the flicker corner (1 to 3.2 MHz over the corners) and below the drain poles of the held preamp, which the transient has of its own. The bench prints the density in nV/rtHz and the flicker corner, the lowest grid frequency at which the flicker generators fall under half of the total.

The ngspice manual describes TRNOISE(NA NT 0 0) as Gaussian samples of rms NA, NT apart, joined by straight lines. Samples of variance NA^2 at a rate 1/NT spread over 0 to 1/(2 NT), so the one-sided density is 2 NA^2 NT, and we size the source as NA = sqrt(S / (2 NT)). A test in ngspice holds a source sized this way, low-passed by an RC, to the variance S/(4 RC) within 10 %, which tells the two-sided reading (NA^2 NT) from the one-sided one.

The source carries the white part only. The 128 decisions span 2.7 us, so flicker below about 0.4 MHz moves the offset slowly across them, and the levels are cycled so that such a drift spreads evenly over them. Between 0.4 MHz and the 1 GHz that one evaluation sees, flicker with a corner of 3.2 MHz adds about 2.5 % to the white power, about 1.3 % to sigma.

### The transient

benches/noise.sp runs crivo_core in two transients, each as the offset bench runs its search. In both, period 0 settles the drains from the operating point, comparison k runs in period k, and each input is set a quarter period into the reset phase, where the transient stops for it.

- The first transient bisects for the offset over +-12.8 mV in eight comparisons, to 0.1 mV, with the noise source at zero, at a 20 ps print step.
- The second, after alterparam and reset, runs 128 comparisons with the source at its amplitude. Their inputs cycle through eight levels about the offset, spaced so that the eight span five expected sigmas. The expected sigma is sqrt(S / (2 t12)) with the sizer's clk1 to clk2 time. It only spaces the inputs, and the fit does not read it.
- The source is a voltage source in series with INP, between INP and the behavioural source that sets INP from Vcm and the input.

A first form of the bench ran both parts in one transient and let the noise in through a gate, as a product term in the behavioural source's expression. On the extracted core a period of that form took about 30 CPU-s, against about 0.2 s for a comparison of the offset bench. A deck cut to ten periods showed the cause. With any second node in that expression, a trnoise source, a DC source at zero or a PWL gate, the ten periods took minutes, and without one 2.3 s. With the trnoise source in series instead they took 7.4 s. We did not look into why ngspice slows so. With 100 ps at 100 ps print step the first search placed the offset 1.2 mV off at ff_m40 on the schematic, so the search runs at 20 ps.

The trnoise step NT is 100 ps (Trnoise step, below), which also bounds the time step. Its breakpoints fall on multiples of NT, so the clock and the stops sit a quarter step off that grid. A trnoise breakpoint on a clock edge stopped the transient with a time step too small, at 50 ps with no shift and at 200 ps with a shift of half a step, whose 100 ps edges then ended on the grid.

### The fit

crivo.noise fits a normal distribution to the decisions by maximum likelihood. Its mean is the offset and its sigma is vn_mv. A fit that cannot decide prints no vn_mv, which fails the row.

| Check | Fails when |
|---|---|
| count | fewer than 128 decisions |
| one way | every decision has the same sign |
| decision | a comparison has no decision, or a decision line is unreadable |
| search | the offset lies outside the window, or the transient ran past a stop |
| mean | the fitted mean lies outside the lowest and highest input |
| sigma floor | under a twentieth of the input step, so the decisions do not overlap |
| sigma ceiling | over twice the input span |
| convergence | the optimiser does not converge |

## Normal operation

`signoff sim signoff/comparator.toml noise -j 2` runs the bench at the nine corners on the extracted core, as `signoff run` does, and `--schematic` on the schematic. `--at noise_step=5e-11` sets NT. `python3 -m crivo.noise --hand tt_27` prints the hand figure below.

| Printed | Meaning |
|---|---|
| drain_v | the sizer's drain level at clk2, V |
| tail_ohm, switch_minus_ohm, switch_plus_ohm | on-resistance of Mt1, M3 and M4, ohm |
| density_nv | white input-referred density, nV/rtHz |
| flicker_corner_mhz | flicker corner, MHz |
| trnoise_mv | NA of the trnoise source, mV |
| offset_mv | offset found by the bisection, mV |
| mean_mv | mean of the fitted normal, mV |
| vn_mv | sigma of the fitted normal, the row's figure, mV rms |

trnoise does not repeat across runs, whatever seed ngspice is given (`.option seed`, `setseed` and `set rndseed` each gave a new sequence here). vn_mv therefore varies from run to run. signoff's help says that trrandom repeats where trnoise does not, and a Gaussian trrandom source of the same density would make the figure repeat with the run's seed. We kept trnoise, which the issue names, and did not try trrandom in the bench. Eight runs at tt_27 on the schematic had a standard deviation of 21 % of their mean, which is what a sigma fitted to 128 decisions allows. On the core's schematic the hot corners read 0.6 to 0.9 mV, and there a run may read over 1 mV for that reason alone, a few times in a hundred at 0.725 mV. The extracted core reads lower.

## Results

The row's run is on the extracted core. We ran `signoff sim signoff/comparator.toml noise -j 8 --out build/signoff/noise_extracted` and the same with `--schematic` on the tree of commit 669eef8. The other columns are runs of earlier forms of the bench. The first form ran on the core's schematic at commits b82c4fe and 92fc3ca (with -j 1 and -j 2, the clock a quarter and half a trnoise step off the grid), and on the extracted core at 25d5e46, stopped after two corners for its cost. The form in between held the tile's schematic at code zero, at 5290f86.

| Corner | Drain level (V) | Density (nV/rtHz) | Flicker corner (MHz) | trnoise NA (mV) | vn_mv, extracted | vn_mv, schematic | First form, schematic | First form, extracted | Tile's schematic |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 1.050 | 14.1 | 2.51 | 1.000 | 0.357 | 0.508 | 0.417, 0.458 | 0.389 | 0.490 |
| tt_m40 | 1.145 | 11.0 | 3.16 | 0.779 | 0.223 | 0.454 | 0.362, 0.236 | 0.257 | 0.288 |
| tt_125 | 0.884 | 19.4 | 1.26 | 1.375 | 0.489 | 0.603 | 0.602, 0.780 | not run | 0.569 |
| ss_m40 | 1.155 | 11.3 | 3.16 | 0.801 | 0.373 | 0.426 | 0.373, 0.407 | not run | 0.380 |
| ss_27 | 1.064 | 14.6 | 2.51 | 1.029 | 0.527 | 0.403 | 0.444, 0.547 | not run | 0.304 |
| ss_125 | 0.903 | 19.9 | 1.26 | 1.406 | 0.387 | 0.606 | 0.694, 0.761 | not run | 0.560 |
| ff_m40 | 1.132 | 10.7 | 3.16 | 0.760 | 0.330 | 0.493 | 0.401, 0.428 | not run | 0.338 |
| ff_27 | 1.035 | 13.8 | 2.51 | 0.974 | 0.365 | 0.433 | 0.476, 0.472 | not run | 0.453 |
| ff_125 | 0.863 | 19.1 | 1.00 | 1.351 | 0.481 | 0.878 | 0.725, 0.800 | not run | 0.492 |

The density, the trnoise amplitude and the drain level come from our own preamp deck, so they are the same in every run. The bisections ended within 0.15 mV of zero on the extracted core and within 0.05 mV on the schematic, as corners without mismatch should give.

- The row is met on the extracted core at every corner, at most 0.527 mV at ss_27 against 1 mV.
- On the tree of commit 8179b4e, whose design is that of commit db2e1f2 (doc/comparator.md, Offset over Vcm) and whose sizer solves the tail in its drain discharge, `signoff sim signoff/comparator.toml noise` on the extracted core read 0.197 to 0.492 mV, worst at tt_125, with densities of 8.3 to 16.2 nV/rtHz. A first run with the earlier discharge model, whose tail stood at 0.15 V, held the preamp with its drains at 0.15 V, where the pair is in deep triode, and read 3.8 to 6.1 mV at tt_27, ss_27 and ff_m40. The bench takes its drain level from the sizer, so a wrong level there shows up here.
- On the schematic it is met too, at most 0.878 mV at ff_125. The hot corners are the worst there. The drains sit lower at clk2 and the pair's gm is lower, so the density rises from about 11 nV/rtHz at -40 C to about 19.5 nV/rtHz at 125 C.
- The extracted core reads lower than the schematic at seven of nine corners. The extraction adds capacitance on the drains, which raises the gain at clk2, but one run's sampling spread of about a fifth covers much of the difference, and we did not separate the two.

## Hand figure

`python3 -m crivo.noise --hand tt_27` computes the hand figure from the sizer's own figures at tt_27. Each drain carries C = pre + latch = 28.97 fF from sizer.node_caps. After reset, a drain holds kT/C. While the pair integrates, its channel noise adds 2 gamma G kT/C on each drain, where G is the gain from the input to the drains at clk2. Both drains referred through G give

    vn^2 = (2 kT/C + 4 gamma G kT/C) / G^2

with gamma = 2/3 for a long device in strong inversion (L = 2 um, gm/ID of 2.9 /V). We take G two ways. The gain derived from the pair's gm of 0.2273 mS at the drain level and the sizer's clk1 to clk2 time of 0.411 ns is G = gm t12 / C = 3.23. The switch referral gain of the sizer's calibration is 6.95 for this pair.

| Gain | G | kT/C term (mV) | Integration term (mV) | Both (mV) |
|---|---|---|---|---|
| gm t12 / C | 3.23 | 0.166 | 0.344 | 0.382 |
| calibration | 6.95 | 0.077 | 0.234 | 0.247 |

The bench's trnoise source carries the pair's channel noise only, so the integration term is the one to compare. The eight schematic runs at tt_27 in this note (two from the nine-corner runs, six from the step check) gave 0.460 mV on average, with a standard error of 0.033 mV. That is 1.34 times the derived-gain figure and 1.96 times the calibration figure.

- Against the derived gain the two agree well within a factor of 2. Most of the gap is gamma. The .noise run gives the pair 10.0 nV/rtHz a side at a gm of 0.210 mS, which is gamma = 1.27, and that alone makes the hand figure 1.38 times larger.
- Against the calibration gain they sit at a factor of 2, and a factor of 2 is not caught. Our reading is that the calibration gain is the wrong gain for this figure. It is regressed from the offset that a switch's threshold mismatch causes, and a step at the switch keeps being divided down while the latch regenerates after clk2. That gain is therefore larger than the gain at which the input noise stops adding up.

The bench leaves out the kT/C that reset leaves on the drains, 0.166 mV by the derived gain. Added in root sum to the worst schematic figure of 0.800 mV it gives 0.817 mV, still under the row's 1 mV.

## Trnoise step

The trnoise step NT bounds the transient's time step, and so sets its cost. We chose 100 ps and checked it against half of it with `make noise-step JOBS=2` at commit 6288f1e, on the first form of the bench, three runs each at tt_27 on the schematic. We did not repeat the check on the present form.

| NT | Runs of vn_mv (mV) | Mean (mV) |
|---|---|---|
| 100 ps | 0.373, 0.538, 0.374 | 0.428 |
| 50 ps | 0.509, 0.632, 0.375 | 0.505 |

The two means differ by less than the spread of one step's runs, so halving NT does not move the result beyond the bench's sampling error. With three runs of each, the check shows a change of about a third, not a smaller one. By the linear interpolation of the source, the density falls off as sinc^4(f NT), which leaves about 1.5 % of the variance out at NT = 100 ps over an evaluation of 0.5 ns, too little to see here.

At NT = 25 ps the transient ran past some of its stops, so every later input came one comparison late and the fit read up to 4.3 mV. The bench now compares the time of each stop with the time it asked for and fails the run on a miss, which it did at 25 ps on a rerun. We did not find why the stops were missed at that step. At 50 and 100 ps no stop was missed in any run.

## Cost

The three ngspice runs of a corner cost the second transient's time and a few seconds more. That transient keeps the trnoise step through all 129 periods, reset phases included, and ngspice restarts with a short step after every breakpoint. A trnoise source of 100 ps driving an RC alone took 4.6 time points each 100 ps.

| Form and netlist | Runs | Wall | CPU | CPU a run |
|---|---|---|---|---|
| present form, extracted, nine corners, -j 8 (669eef8) | 9 | 181 s | 843 s | 94 s |
| present form, schematic, nine corners, -j 8 (669eef8) | 9 | 43 s | 200 s | 22 s |
| tile's schematic, nine corners, -j 2 (5290f86) | 9 | 389 s | 695 s | 77 s |
| first form, schematic, nine corners, -j 2 (92fc3ca) | 9 | 120 s | 219 s | 24 s |
| first form, schematic, nine corners, -j 1 (b82c4fe) | 9 | 207 s | 205 s | 23 s |
| first form, schematic, make noise-step, -j 2 (6288f1e) | 6 | 124 s | 192 s | 24 s at 100 ps, about 40 s at 50 ps |
| first form, extracted, tt_27 and tt_m40, -j 2 (25d5e46) | 2 | about 21 min | about 2,430 s | 1,150 s and 1,280 s |

The runs at -j 8 shared the machine's eight cores with nothing else of ours, and eight ngspice runs at once take more CPU each than two. We read the first form's extracted CPU from its runs' start and end times, at one full core each. At 1,150 to 1,620 CPU-s a corner, with 1,617 s at NT = 200 ps, that form would have spent about 10,800 CPU-s on the row. The behavioural source's second node was the cause (The transient, above). The present form costs about 94 CPU-s a corner on the extracted core, or about 0.7 s a period, against 0.2 s a comparison in the offset bench, the rest being the trnoise breakpoints.
