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
     - Not built. The trim DAC, the trim bench and the trim transfer test come later (crivo:review:1). The offset bench runs on crivo_core, which has no DAC yet.
   * - 2
     - high
     - The planned CI took about 190 CPU-minutes, past the limit on 2 cores.
     - Cheaper searches, a CPU-second budget, and the cost of one comparison on the extracted tile measured and recorded.
     - doc/ci_time.md, with the CI time of each landing and the measured cost of one comparison on the extracted crivo_core. That cost is 3.9 s, five times the plan's guess, so the planned offset, trim and cm_sweep benches do not fit as they stand (crivo:budget). The budget is rechecked as benches are added.
   * - 3
     - high
     - A truncating trim search leaves up to one LSB of residual, so an LSB 33 % high misses the 1.5 mV limit too often.
     - LSB near 1.0 mV from a simulated transfer curve, fifteen LSBs covering systematic offset plus three sigma, sigma held at or below 5 mV.
     - Not built. Needs the trim DAC and the trim bench (crivo:review:3). The sizer predicts 3.83 mV of sigma, and the extracted core measured 4.73 mV on the row's 40 samples, under the 5 mV that the fix asks (doc/sizer.md).
   * - 4
     - high
     - The sizer's delay counted the clk1 to clk2 interval into a figure measured from clk2.
     - Delay predicted and measured from clk2, t12 reported on its own.
     - The decision bench measures delay_ns from clk2 and prints t12_ns apart. The sizer predicts the delay from clk2 as the latch node's fall to the output inverter's switching point plus the output's rise into 20 fF, and t12 apart (doc/sizer.md). ``make acceptance`` holds the prediction within 35 % of both netlists at all nine corners.
   * - 5
     - medium
     - An offset outside its search window printed nothing and voided the run, so a planted fault crashed instead of failing.
     - Wide offset window, window edge printed, trim_pass from two decisions.
     - Partly. benches/offset.sp bisects over +-102.4 mV and prints the window's edge for an offset outside it (tests/test_offset_bench.py, with a 150 mV source in series with INP). The trim bench is not built (crivo:review:5). The decision bench follows the same rule and prints a window edge for a wrong or missing decision.
   * - 6
     - medium
     - The sixteenfold pair cut made fingers below the model bins, so the sigma row was void.
     - The sizer and the generator produce legal devices for the cut.
     - The sizer cuts a pair of 16 um2 a side to four fingers of 0.5 um x 0.5 um, inside the bins, and our layout generator draws it (tests/test_sizer.py). The fault pair_area_sixteenth plants that cut and fails spec:offset_sigma with 14.07 mV of sigma on the extracted core (doc/sizer.md).
   * - 7
     - medium
     - A fully-on nfet_g5v0d10v5 has negative thermal noise in the kit, so .noise reads low or NaN.
     - Switches replaced by their on-resistance in the .noise deck, and a negative or NaN contribution fails the run.
     - Not built. Needs the noise bench (crivo:review:7).
   * - 8
     - medium
     - A stacked-diode cascode leaves the DAC sink out of saturation below about 1.3 V on the preamp drain.
     - Wide-swing cascode bias from the mirror cell.
     - Not built. Needs the bias mirror and the trim transfer bench (crivo:review:8).
   * - 9
     - note
     - At Vcm 3.0 V the pair leaves saturation once its drains fall below about 2 V.
     - Open point and crossing run.
     - Partly. The decision and static benches run at Vcm 3.0 V on the extracted core at all nine corners, and the offset staircase bounds the systematic offset there (doc/comparator.md). The cm_sweep bench and the remaining crossing runs are not built (crivo:review:9).
   * - 10
     - note
     - The clock buffer and delay line are about half of the energy per comparison.
     - In the sizer's energy model.
     - The sizer's energy model charges every clock net, the delay line included, at VDD squared, and prints the clock share apart (doc/sizer.md). ``make acceptance`` compares the model with the energy row on both netlists.
   * - 11
     - high
     - The hand-sized core drew 1.9 pJ, not the 0.55 to 0.62 pJ given to the reviewers, and the whole tile would pass 3 pJ.
     - Energy is the binding row, and the pair takes its area in length.
     - Partly. The sizer searches widths and lengths of the pair and takes the least energy that meets every row. Its energy model charges the pair's gate to source capacitance on the tail, so area costs energy in either direction, and the drains' capacitance grows with width alone. It chose fingers of 2 um x 2 um, the narrowest width that we allow (doc/sizer.md). The binding row is offset_sigma, not energy. The energy with the trim DAC is not measured (crivo:review:11, crivo:energy_with_dac).

Cases from a second review of the plan
--------------------------------------

A second reading of the plan and the specification raised four cases, without simulation. We ran the shortest simulation that shows each case where its part exists. The figures and runs are in benches/cases.md. Cases 1 and 3 held on the schematic, and each is now a row of our own configuration with a planted fault that must fail it. Cases 2 and 4 concern the trim DAC, which is not built, so their rules stand in doc/comparator.md and the cases stand in signoff/pending.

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
     - Not built. Waits for the trim DAC and cm_sweep (crivo:second_review:2).
   * - 3
     - With 1 mV at the input both latch nodes dip together, and inverters switching near VDD/2 drive both outputs high for a while. Held on the schematic with plain inverters, where the losing output reached 1.85 V at ff, 125 C and Vcm 3.0 V. A delay taken at the winner's first crossing would time the dip.
     - Output inverters skewed to a low switching point, delay measured to the winner's last VDD/2 crossing.
     - Row losing_output (decision.loser_peak_v at most VDD/2 at Vcm 1.4, 1.65, 2.2 and 3.0 V) and fault plain_output_inverters.
   * - 4
     - The plan does not say which sign of offset TRIM[4] = 1 corrects, so the DAC and the ADC's calibration logic can read it oppositely.
     - The port table states it. TRIM[4] = 1 sinks from M1's drain and moves the offset negative, TRIM[4] = 0 sinks from M2's and moves it positive. The Verilog-A model is checked at a nonzero code of each sign.
     - Not built. Waits for the trim DAC, the trim bench and the Verilog-A model (crivo:second_review:4).
