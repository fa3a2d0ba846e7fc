Design review table
===================

This table carries every finding of the review of the plan ("Crivo design review of the plan") into the project. Each row names the failing case, the fix the plan adopted, and the test or run of ours that covers it. Where the covering part is not built yet, the row says so and the finding stands in signoff/pending as crivo:review:N until it is.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - A DAC summing node on whichever drain TRIM[4] selects loads one preamp drain by a few fF even at code zero, which is 10 to 100 mV of systematic offset.
     - Two mirrored half-DACs, one fixed on each drain, with foot switches below the cascodes, so that the code changes only current.
     - Partly. crivo_dac has a half on each drain at every code, with the magnitude switch under the cascode (doc/trim.md). ``make trim-transfer``, outside CI, checks the transfer curve on the tile's schematic at nine corners, rising at every step and with each half's sign as in the port table, and the trimmed_offset row passes on the schematic. The core's devices now carry the junctions of their drawn strips in the schematic, but the DAC's devices carry none and the schematic holds no wiring, so the capacitance balance of the drains is only tested once the tile is laid out and extracted (crivo:review:1).
   * - 2
     - high
     - The planned CI took about 190 CPU-minutes, past the limit on 2 cores.
     - Cheaper searches, a CPU-second budget, and the cost of one comparison on the extracted tile measured and recorded.
     - doc/ci_time.md, with the CI time of each landing and the measured cost of one comparison on the extracted crivo_core. The offset search runs in one transient, the trim row without its residual, the own rows on benches of their own and every bench at the longest print step that matches 10 ps. A comparison on the extracted core costs about 0.2 s and a bench run loads in under 0.5 s, and CI at 1d7e0ba used 0.29 of the CPU time of 97c99a4 on the same machine. With the reference and the cm_sweep and noise benches, CI took 29.9 minutes on 2 cores at 44b6d3a, where the noise bench held the tile's schematic, and we ran it again once the noise bench was back on the extracted core (doc/ci_time.md). The budget is rechecked as benches are added.
   * - 3
     - high
     - A truncating trim search leaves up to one LSB of residual, so an LSB 33 % high misses the 1.5 mV limit too often.
     - LSB near 1.0 mV from a simulated transfer curve, fifteen LSBs covering systematic offset plus three sigma, sigma held at or below 5 mV.
     - Partly. The sizer takes the LSB from the transfer curve at tt_27 and aims at 1.08 mV, and 1.092 mV was measured. The transfer check (``make trim-transfer``, outside CI) holds it within 20 % of the aim and checks that each half's reach covers the systematic offset plus three times the extracted sigma of 4.73 mV. The trimmed_offset row passes on the schematic with 40 of 40 samples (doc/trim.md). On the extracted tile it waits for the layout (comparator:spec:trimmed_offset).
   * - 4
     - high
     - The sizer's delay counted the clk1 to clk2 interval into a figure measured from clk2.
     - Delay predicted and measured from clk2, t12 reported on its own.
     - The decision bench measures delay_ns from clk2 and prints t12_ns apart. The sizer predicts the delay from clk2 as the latch node's fall to the output inverter's switching point plus the output's rise into 20 fF, and t12 apart (doc/sizer.md). ``make acceptance`` holds the prediction within 35 % of both netlists at all nine corners.
   * - 5
     - medium
     - An offset outside its search window printed nothing and voided the run, so a planted fault crashed instead of failing.
     - Wide offset window, window edge printed, trim_pass from two decisions.
     - benches/offset.sp bisects over +-102.4 mV and prints the window's edge for an offset outside it (tests/test_offset_bench.py, with a 150 mV source in series with INP). benches/trim.sp takes trim_pass from two decisions at plus and minus the limit, which decide at any residual. Its residual, with the window's edge for one outside it, comes from ``make trim-residual``, since no row reads it. The fault trim_sign_inverted fails spec:trimmed_offset in the signoff run (doc/trim.md). The decision bench prints a window edge for a wrong or missing decision.
   * - 6
     - medium
     - The sixteenfold pair cut made fingers below the model bins, so the sigma row was void.
     - The sizer and the generator produce legal devices for the cut.
     - The sizer cuts a pair of 16 um2 a side to four fingers of 0.5 um x 0.5 um, inside the bins, and our layout generator draws it (tests/test_sizer.py). The fault pair_area_sixteenth plants that cut and fails spec:offset_sigma with 14.07 mV of sigma on the extracted core (doc/sizer.md).
   * - 7
     - medium
     - A fully-on nfet_g5v0d10v5 has negative thermal noise in the kit, so .noise reads low or NaN.
     - Switches replaced by their on-resistance in the .noise deck, and a negative or NaN contribution fails the run.
     - The noise bench (doc/noise.md) runs an operating point of the preamp with its real switches, then .noise with Mt1, M3 and M4 replaced by resistors of their on-resistance, and fails the run on any noise generator that is negative or NaN, in the spectra or in the totals. tests/test_noise.py leaves the real Mt1 in, gated at VDD, where the kit's channel noise of Mt1 reads NaN, and holds the guard to fail that run. The stretch row input_noise reads at most 0.527 mV on the extracted core.
   * - 8
     - medium
     - A stacked-diode cascode leaves the DAC sink out of saturation below about 1.3 V on the preamp drain.
     - Wide-swing cascode bias from the mirror cell.
     - crivo_bias is a self-cascode fed by IREF alone, which holds the unit sink's drain about 0.26 V up. The row dac_headroom of our configuration sweeps a unit's drain on the schematic at nine corners and holds the level where it keeps 95 % of its current at most 0.8 V (doc/trim.md). On the extracted tile it waits for the layout.
   * - 9
     - note
     - At Vcm 3.0 V the pair leaves saturation once its drains fall below about 2 V.
     - Open point and crossing run.
     - Partly. The referral regression at Vcm 3.0 V showed the cause. Once the pair leaves saturation, the switches' threshold difference reaches the input through a gain of 1.2 instead of 7.2, and it made 12.9 of the 13.3 mV of sigma on the schematic. A tail of 1.5 um x 1 um that limits the pair's current, pair fingers of 3 um x 1.25 um and a longer clk1 to clk2 interval bring the schematic's sigma at 3.0 V to 6.70 mV and the extracted core's from 12.40 to 10.84 mV, at no energy cost (doc/comparator.md, Offset over Vcm). Four forms were run and recorded by ``make vcm-forms``. The row offset_over_vcm of our configuration holds the sigma at 1.4 and 3.0 V on the extracted core to 6 mV. It misses at 3.0 V and stands in signoff/pending as comparator:spec:offset_over_vcm, with this finding as crivo:review:9. The rows losing_output, overload_recovery, energy_over_vcm and delay_over_vcm hold every Vcm on the extracted core, and the crossing runs (doc/crossings.md) ran the core's benches at ff, 125 C and Vcm 3.0 V on the earlier design.
   * - 10
     - note
     - The clock buffer and delay line are about half of the energy per comparison.
     - In the sizer's energy model.
     - The sizer's energy model charges every clock net, the delay line included, with its gate-drain charge and the crowbar of each stage, and prints the clock buffer and the delay line apart (doc/sizer.md, doc/energy.md). A run that splits the supply by block put them at 0.33 and 0.21 pJ of 1.68 pJ on the extracted core of commit 5c2f030 at tt_27, after the sizer halved the clock buffer's share. ``make acceptance`` compares the model with the energy row on both netlists.
   * - 11
     - high
     - The hand-sized core drew 1.9 pJ, not the 0.55 to 0.62 pJ given to the reviewers, and the whole tile would pass 3 pJ.
     - Energy is the binding row, and the pair takes its area in length.
     - Partly. The sizer now sizes every device for least energy that meets every row, but holds the pair at the fingers of 3 um x 1.25 um that the offset at Vcm 3.0 V chose (doc/sizer.md, crivo:sizer:vcm_devices). Its energy model charges the pair's channel on the tail, so area costs energy in either direction. The offset target binds the pair's area, and the floor on the drains' fall binds most other devices. The row tile_energy of our configuration measures the tile's schematic with the DAC and the IREF share, and the sizer adds its prediction of the DAC's energy to its reserve (doc/trim.md). The crossing runs found that energy grows with Vcm, by 0.53 to 0.57 pJ from 1.65 to 3.0 V on the extracted core (doc/crossings.md). The rows energy_over_vcm on the extracted core and tile_energy on the tile's schematic now hold every Vcm. On the design of commit 5c2f030 the extracted core reads up to 2.28 pJ at 3.0 V and the tile's schematic 2.33 pJ, which puts the extracted tile near 2.8 pJ there, against about 3.2 pJ on the design of commit db2e1f2. The extracted tile waits for the layout (crivo:review:11, crivo:energy_with_dac).

Findings of the review of the tile-layout step
----------------------------------------------

The review of the plan's step that draws the tile raised five more findings. None of them is covered in full until the tile is drawn, and each stands in signoff/pending as crivo:review:N until it is.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 12
     - high
     - CI on 2 cores once every row and fault runs on the extracted tile, at 1.5 to 2 times the core's cost a comparison, would take 100 to 125 minutes, past CI's 120.
     - Time one comparison on the extracted DAC and tile before the rows move. Step the TRIM codes through successive periods of one run. Leave out of CI any search step that no row reads. Run the unit tests in parallel.
     - Partly. The trim bench's residual bisection left CI for `make trim-residual`, and the unit tests run on one worker a core (doc/ci_time.md). CI on 2 cores took 43.1 minutes at commit 6ffb46b, on the extracted core and the tile's schematic. The comparison cost on the extracted DAC and tile, and TRIM stepped within one run, wait for the tile's layout.
   * - 13
     - high
     - trim_sign_inverted on the extracted tile rebuilds the netlist only, so the row simulates an unfaulted extraction and the fault slips through.
     - Swap TRIM4 and its inverse at the half-select gates, in the template and in the DAC's floorplan, build with the layout, and hold the faulted tile LVS-clean against its faulted schematic.
     - Not yet. The fault runs on the tile's schematic, where it is caught, and the DAC's floorplan comes with its layout.
   * - 14
     - medium-high
     - The DAC's cascode junctions and its wire on each preamp drain bring the tile near 2.8 pJ at ff_125 and lower the preamp's gain at clk2.
     - Cascodes beside the pair, mirrored, on one drain strip joined straight to the preamp drain, long wires from the cascode sources, no shields on switching nets, and the drain load of the drawn DAC in the sizer.
     - Partly. The sizer now takes the wiring and junctions of each core it draws (doc/sizer.md), and on the design of commit 6ffb46b the extracted core draws 1.86 pJ at ff_125 against 2.19 pJ before. The DAC's floorplan and its drain load wait for its layout.
   * - 15
     - medium
     - Under a layout fault signoff reaches inner nets only through top-cell labels, and decision.sp probes clk1, whose label would sit inside the core's subcell of the tile, so the faults no_equaliser and plain_output_inverters would crash on the tile.
     - Label clk1 and clk2 on metal in the tile's top cell, and a test that finds a top-cell label for every net that a tile bench probes.
     - Not yet. crivo_core labels clk1 and clk2 on metal in its own top cell today. The tile's labels and the test wait for the tile's layout.
   * - 16
     - medium
     - static_current at -40 C and Vcm 3.0 V on the tile reads a little below zero, which signoff fails unless the bench lists the figure as printed, and that entry sits on tile_static, which the tile's layout retires.
     - The static bench that runs on the tile carries as_printed for idd_na with its reason.
     - Not yet. tile_static carries it on the tile's schematic today. The bench that will run on the extracted tile waits for its layout.

Cases from a second review of the plan
--------------------------------------

A second reading of the plan and the specification raised four cases, without simulation. We ran the shortest simulation that shows each case where its part exists. The figures and runs are in benches/cases.md. Cases 1 and 3 held on the schematic, and each is now a row of our own configuration with a planted fault that must fail it. Cases 2 and 4 concern the trim DAC. Their rules stand in doc/comparator.md, and the parts that are not built yet stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 1
     - After a large input the preamp drains reset unequally through the NMOS switches and creep, so the next 1 mV input of the other sign is decided wrongly. Held at tt and 27 C on the schematic, with both following decisions wrong.
     - Meq, a small pfet between the preamp drains that is on while clk1 is low.
     - Row overload_recovery (decision.recovered at least 1, at Vcm 1.4, 1.65, 2.2 and 3.0 V) and fault no_equaliser, which removes Meq. The row first ran at Vcm 1.65 V only. Run at every Vcm on the extracted core, it also failed at ff, -40 C and Vcm 1.4 V with Meq in place, because the tail starts high after a large input and the pair turns on late. The longer delay line and the shorter pair in doc/comparator.md fixed that.
   * - 2
     - A DAC unit is a fixed current while the pair's gm follows Vcm, so a code found at 1.65 V corrects a different offset at 1.4 V and 3.0 V. cm_sweep at code zero would miss it.
     - cm_sweep also runs the trim search at 1.65 V and judges the shift at that code. If it fails, the unit current tracks the pair's gm.
     - Partly. The cm_sweep bench runs the trim search at 1.65 V and judges the shift at that code, for the stretch row vcm_offset_shift, on 40 samples of the tile's schematic. Before the change of doc/comparator.md (Offset over Vcm), at commit 46fcfa6, 31 of 40 samples shifted by more than 3 mV, with a median of 5.8 mV and a worst of 18.2 mV. After it, on the design of commit db2e1f2, 28 of 40 do, with a median of 4.2 mV and a worst of 14.0 mV, and on the sizer's design of commit 6ffb46b 17 of 40, with a median of 2.75 mV and a worst of 9.4 mV. The shift is nearly all the core's own offset at 3.0 V, so a unit that tracks the pair's gm would take away only the DAC's share, and we did not build it. The case stays open (crivo:second_review:2) until the offset at 3.0 V is mended.
   * - 3
     - With 1 mV at the input both latch nodes dip together, and inverters switching near VDD/2 drive both outputs high for a while. Held on the schematic with plain inverters, where the losing output reached 1.85 V at ff, 125 C and Vcm 3.0 V. A delay taken at the winner's first crossing would time the dip.
     - Output inverters skewed to a low switching point, delay measured to the winner's last VDD/2 crossing.
     - Row losing_output (decision.loser_peak_v at Vcm 1.4, 1.65, 2.2 and 3.0 V) and fault plain_output_inverters. The row held VDD/2 until the change of doc/comparator.md (Offset over Vcm), after which the fault peaked at 1.22 V and passed it. It now holds 0.5 V, under a 5 V nfet's threshold at every corner, which the design of commit 6ffb46b meets with 0.117 V and the fault misses with 1.28 V.
   * - 4
     - The plan does not say which sign of offset TRIM[4] = 1 corrects, so the DAC and the ADC's calibration logic can read it oppositely.
     - The port table states it. TRIM[4] = 1 sinks from M1's drain and moves the offset negative, TRIM[4] = 0 sinks from M2's and moves it positive. The Verilog-A model is checked at a nonzero code of each sign.
     - Partly. The port tables of doc/comparator.md and doc/trim.md state it. The transfer check holds the sign of each half at every nonzero code of each sign at nine corners, and the fault trim_sign_inverted, which swaps the halves, fails spec:trimmed_offset. The Verilog-A model's check waits for the model (crivo:second_review:4).
