# Input-referred noise

The stretch row input_noise holds the comparator's input-referred noise to 1 mV rms at the nine corners, without mismatch. The noise bench measures it on crivo_core in two steps. A .noise analysis of the preamp in its evaluation state gives the input-referred density, and a trnoise source of that density in series with INP then disturbs 128 decisions of the whole core near its offset. A normal fitted to the share of right decisions gives vn_mv. This note describes the measurement, its results and its cost.

## Design

The bench is a signoff command, `python3 -m crivo.noise`, which runs once for each corner in the run's folder. It runs ngspice three times.

| Run | Circuit | Gives |
|---|---|---|
| operating point | the preamp alone, its switches fully on | the switches' on-resistance and the hold level |
| .noise | the preamp alone, its switches as resistors | the input-referred density and the flicker corner |
| transient (benches/noise.sp) | crivo_core from $SIGNOFF_NETLIST, schematic or extracted | the offset and 128 decisions |

### The preamp in its evaluation state

The .noise deck is our own deck of the preamp. crivo.noise renders it from crivo/templates/crivo_preamp_noise.spice.j2 and the sizes that the core's netlist came from (build/sizer/crivo_core.toml), with the pair M1 and M2 in all its fingers, the tail Mt1 and the switches M3 and M4. The bench holds crivo_core, which has no trim DAC, so there are no DAC foot switches to replace. The equaliser and the pair's dummies are off in evaluation and are left out.

The evaluation phase is a transient, in which the pair empties its drains into their capacitance, and .noise needs a DC operating point. We hold the latch nodes with voltage sources at the level that puts the drains where the sizer says they are when clk2 rises (sizer.discharge, 1.05 V at tt_27). The hold sources take the pair's current, and a behavioural source reads the difference of their currents as the output. The input-referred density is then the pair's short-circuit output current noise over its transconductance. That is the quantity that matters, because the drain capacitance integrates the current in evaluation, and the integration itself is left to the transient.

### Switches as their on-resistance

The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, so a .noise deck with a switch left in reads low or NaN (finding 7 of the plan review). On this deck, with the real Mt1 gated at VDD, the kit's channel noise of Mt1 reads NaN.

- The operating point run holds the real switches with their gates at VDD, as in reset and at clk1. It moves the hold sources until the drains sit at the sizer's level, and prints each switch's voltage and current.
- The .noise run replaces Mt1, M3 and M4 by resistors of that voltage over that current, with the hold sources at the same levels, so that both runs share one operating point.
- Every noise generator of every device, in the spectra and in the totals, must be finite and not negative. Any other value fails the run.

At tt_27 Mt1 is 1.17 kOhm and each switch 4.47 kOhm. The switches are not a large share of the density, because the pair's output resistance sits in series with them.

### Density and the trnoise source

The white density is the input-referred density at 100 MHz less the flicker generators' share there. 100 MHz lies above the flicker corner (1 to 3.2 MHz over the corners) and below the drain poles of the held preamp, which the transient has of its own. The bench prints the density in nV/rtHz and the flicker corner, the lowest grid frequency at which the flicker generators fall under half of the total.

The ngspice manual describes TRNOISE(NA NT 0 0) as Gaussian samples of rms NA, NT apart, joined by straight lines. Samples of variance NA^2 at a rate 1/NT spread over 0 to 1/(2 NT), so the one-sided density is 2 NA^2 NT, and we size the source as NA = sqrt(S / (2 NT)). A test in ngspice holds a source sized this way, low-passed by an RC, to the variance S/(4 RC) within 10 %, which tells the two-sided reading (NA^2 NT) from the one-sided one.

The source carries the white part only. The 128 decisions span 2.7 us, so flicker below about 0.4 MHz moves the offset slowly across them, and the levels are cycled so that such a drift spreads evenly over them. Between 0.4 MHz and the 1 GHz that one evaluation sees, flicker with a corner of 3.2 MHz adds about 2.5 % to the white power, about 1.3 % to sigma.

### The transient

benches/noise.sp runs crivo_core in one transient, as the offset bench does.

- Period 0 settles the drains from the operating point.
- Eight comparisons bisect for the offset over +-12.8 mV without noise, to 0.1 mV.
- 128 comparisons with noise follow. Their inputs cycle through eight levels about the offset, spaced so that the eight span five expected sigmas. The expected sigma is sqrt(S / (2 t12)) with the sizer's clk1 to clk2 time. It only spaces the inputs, and the fit does not read it.
- A gate source lets the noise into INP from the reset phase before the first decision.
- Each input is set a quarter period into the reset phase, where the transient stops for it.

The trnoise step NT is 100 ps, which also bounds the time step. Its breakpoints fall on multiples of NT, so the clock and the stops sit half a step off that grid. A trnoise breakpoint on a clock edge stopped the transient with a time step too small.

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

`signoff sim signoff/comparator.toml noise --schematic -j 2` runs the bench at the nine corners on the schematic, and without --schematic on the extracted core. Under `signoff run` it runs on the extracted core for the row. `--at noise_step=5e-11` sets NT. `python3 -m crivo.noise --hand tt_27` prints the hand figure below.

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

trnoise does not repeat across runs, whatever seed ngspice is given (`.option seed`, `setseed` and `set rndseed` each gave a new sequence here). vn_mv therefore varies from run to run. Three runs each at tt_27 on the schematic gave a spread of about 11 % of sigma, which is what 128 decisions allow.

## Results

RESULTS

## Hand figure

HAND

## Trnoise step

STEP

## Cost

COST
