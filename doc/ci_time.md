# CI time

CI runs `.ci/run`, which calls `make test`. That installs the Python package, runs pytest, builds the netlist and the layout, and runs `signoff run signoff/comparator.toml` whole: DRC, LVS, extraction, the lock check, every specification row at nine corners on the extracted core, and the four planted faults. This note records what that costs, and the cost of one comparison on the extracted core, which the plan's budget had to guess (finding 2 of the plan review).

## Earlier runs, without KLU

We ran `.ci/run` on a fresh clone of main at commit 2e43f28, with an empty HOME and CI=true, on an 8-core machine. It exited 0 with SIGNOFF OPEN, 45 tests passed and one listed miss.

| Part | Wall time |
|---|---|
| pytest (45 tests and one listed miss) | 14 s |
| DRC, LVS, extraction, lock | 4 s |
| spec (decision and static benches, nine corners) | 178 s |
| faults (four, each rebuilt and rerun on its rows) | 435 s |
| whole `.ci/run` | 633 s |

We ran it again on a fresh clone at commit 80888b1, which differs from it only in documents and in the m4_gate_vdd fault's patch. It exited 0 with SIGNOFF OPEN after 812 s. pytest took 20 s, spec 230 s and faults 554 s, and the run used 70.4 CPU-minutes. The same work thus varied by about a third between two runs on 8-core machines of the same kind, so we read these times as rough.

The first run used 53.7 CPU-minutes. On a 2-core machine the two runs would take about 27 and 35 minutes of simulation at best. We have not run it on 2 cores.

The faults take more than twice the time of the specification rows, because each fault reruns its row at every corner and Vcm on a rebuilt and re-extracted copy. The decision bench runs seven and a half clock periods at each of the nine corners, once at the default Vcm and once at each of the four Vcm values of our own rows.

## On two cores

A later machine may have only two cores, so we ran `.ci/run` once on a fresh clone of commit bde7cab under `taskset -c 0,1`, with an empty HOME and CI=true. Make then sees two cores and runs two table decks at a time. It exited 0 with SIGNOFF OPEN, 147 tests passed and one listed miss.

| Part | Wall time on 2 cores |
|---|---|
| device tables and Pelgrom fit, with the package install | about 270 s |
| pytest (147 tests and one listed miss) | 52 s |
| DRC, LVS, extraction, lock | 7 s |
| spec (decision and static benches, nine corners) | 277 s |
| faults (four) | 590 s |
| whole `.ci/run` | 1,206 s |

The run used 34.3 CPU-minutes. That is less than half the 70.4 CPU-minutes of the run at 80888b1, although it now builds the tables and the fit, because KLU makes the extracted benches about three times cheaper. We read the tables' share from the gap between the other parts and the whole, so it is rough.

## Cost of one comparison

`make comparison-cost` extracts crivo_core and times two ngspice runs on each netlist, one with no comparison and one with ten. Each comparison is an alterparam, a reset and a 30 ns transient at tt. The difference over ten gives the CPU time of one comparison without the model load. We ran it at the design of commit 34dafd0.

| Netlist | Model load | One comparison |
|---|---|---|
| schematic | 2.86 s | 0.41 s |
| extracted, parasitics rc | 3.24 s | 3.91 s |

The schematic figure agrees with the plan's 0.4 s. The extracted figure is about five times the plan's guess of 0.8 s. The extracted netlist has 1224 resistors and 319 capacitors around 33 transistors.

## With KLU

ngspice can solve its sparse matrices with KLU instead of its default solver, which pays off on the many resistors of the extracted netlist. We set `options = "klu"` in the [spice] table of signoff/comparator.toml, and signoff writes it into the `.option` line of every bench deck. Our own decks, char/comparison_cost.sp.in and the staircase deck that crivo/staircase.py writes, carry `.option klu` themselves.

We ran `make comparison-cost` three times at commit bde7cab, which brought KLU into the decks, on one core. After each, we ran the same script with the deck of the commit before, 9107bc0, which has no KLU, on the same two netlists and the same core. Each cell gives the range over the three runs.

| Netlist | Model load, KLU | One comparison, KLU | One comparison, without KLU |
|---|---|---|---|
| schematic | 3.46 to 3.96 s | 0.49 to 0.51 s | 0.49 to 0.57 s |
| extracted, parasitics rc | 3.75 to 4.38 s | 1.64 to 1.78 s | 5.15 to 5.55 s |

KLU makes a comparison on the extracted core about three times cheaper. It leaves the schematic comparison and the model load as they were. The extracted netlist still has 1224 resistors and 319 capacitors, but without KLU a comparison read about a third more than the 3.91 s at commit 34dafd0, so this machine is slower than the one used then. We therefore judge KLU only against runs on the same machine.

KLU does not change the decisions. At the same design, we ran the staircase deck for the extracted core at tt_27 and Vcm 1.65 V once with and once without KLU, with three more measures for each input. They read both outputs 0.3 ns after the clock edge and the time at which OUTP crosses VDD/2. All 14 decisions agreed. Of the 63 printed values, 49 agreed to all seven digits, including every crossing time and every high output. The other 14 are the low outputs at the end of each decision, about 4.7 nV, which differed in the fifth or sixth digit, by at most 32 fV.

We also ran `signoff run signoff/comparator.toml --only spec` at that design on two cores, once with KLU and once from a copy of the configuration without the options line. Both ended SIGNOFF PARTIAL with spec OPEN. Six of the eight items passed in both. The two that failed, offset_sigma and trimmed_offset, are pending, because their benches do not exist yet.

| Spec run, 2 cores | Wall time | CPU time |
|---|---|---|
| without KLU | 783 s | 1,542 s |
| with KLU | 292 s | 572 s |

The two runs printed the same delay, energy, losing output and overload recovery at every corner and Vcm, to the last digit. Only the static current, a leakage of 0.04 to 6 nA read at one instant, differed, in the fifth digit and by at most 10 fA. The worst value of every row was the same. The spec part of the two whole runs above took 178 s and 230 s without KLU, on 8 cores of other machines. With KLU, 2 cores now take only a little longer than 8 cores did without it.

## Device tables and Pelgrom fit

`make test` builds the gm/ID tables and the Pelgrom fit before pytest, because the tests read them (doc/devices.md). The issue that brought them allows the two together 10 CPU-minutes. We timed them at commit bde7cab in a fresh clone, on two cores, with `make -j2 table-files` and then `make build/tables/pelgrom.json JOBS=2`.

| Part | CPU time | Wall time on 2 cores |
|---|---|---|
| 18 tables, one ngspice process each | 495 s | 251 s |
| Pelgrom fit, 10 Monte Carlo decks | 68 s | 35 s |
| together | 563 s, 9.4 minutes | 286 s |

The two stay within the 10 CPU-minutes, with little to spare. Each table deck spends about 24 s in ngspice. In a probe on four of the 21 VSB steps of one deck, `.option klu` cut the sweep time by about 30 %. Make rebuilds a table only when its deck changes, so a second `make tables` on the same tree runs no ngspice at all.

## Sizer, offset bench and acceptance

This release adds four kinds of work to CI.

- `make size` runs the sizer once, about 40 s of CPU on this machine, most of it in table lookups. Every fault's build runs it again, because `make -B` remakes the sizer's output.
- The offset bench runs 40 samples of 10 comparisons on the extracted core. Each comparison runs two clock periods, and one sample took 20.8 s of CPU (model load included) on one core at the design of commit 28711ad, so the row costs about 830 CPU-s.
- The fault pair_area_sixteenth reruns the offset row on its cut pair, at about the same cost again.
- `make acceptance` runs the decision and offset benches on the schematic, 85 runs in all. They took 339 CPU-s and 48 s of wall time on 8 cores.

We ran `.ci/run` on a fresh clone of commit 27bc208 with an empty HOME and CI=true, on 8 cores. It exited 0 with SIGNOFF OPEN and the acceptance check passed with its listed energy miss. pytest passed 226 tests with two listed misses.

| Part | Wall time on 8 cores |
|---|---|
| pytest | 94 s |
| spec (decision, static and offset benches) | 218 s |
| faults (five, each rebuilt and rerun on its row) | 818 s |
| package install, tables, Pelgrom fit, sizer, layout, DRC, LVS, extraction and acceptance | about 196 s |
| whole `.ci/run` | 1,326 s |

The run used 4,697 CPU-s, 78.3 CPU-minutes, against 35.8 CPU-minutes at commit 6a2f578 before this release.

We ran `.ci/run` once more on a fresh clone of commit d01d5bd, which differs from 27bc208 only in a docstring, an unused constant, the fault patch's line numbers and the README, under `taskset -c 0,1` with an empty HOME and CI=true. It exited 0 with SIGNOFF OPEN and the same results.

| Part | Wall time on 2 cores |
|---|---|
| spec | 848 s |
| faults | 1,245 s |
| whole `.ci/run` | 2,683 s, 44.7 minutes |

It used 4,620 CPU-s, 77.0 CPU-minutes. Two cores stay within the plan's 60 minutes, with 15 to spare. Eight cores took 22 minutes, near the 20 that the plan hopes for.

## What it means for the budget

The plan's budget of about 7,500 CPU-seconds assumed 0.8 s a comparison on the extracted tile. Without KLU we measured 3.9 s at commit 34dafd0, at which the offset bench (40 runs of 12 comparisons), the trim bench (40 of 17) and cm_sweep (40 of 28) alone would have taken about 150 CPU-minutes, some 75 minutes on 2 cores.

With KLU we take 1.8 s, the highest of our three runs. The offset bench then costs about 860 s instead of the plan's 700 s, the trim bench about 1,220 s instead of 850 s, and cm_sweep about 2,020 s instead of 1,200 s. Those three benches would take about 68 CPU-minutes, some 34 minutes on 2 cores. The model load of about 4 s in each of the 120 runs adds 8 CPU-minutes more.

The budget is much closer, but it still does not hold as planned. The three benches take more than half of the 7,500 s before the faults rerun them, and the tile adds the DAC and bias, so its comparison will cost more still. Before the offset bench is added, the benches that search over many comparisons have to use fewer, or a comparison has to become cheaper still. We will record the figure again with each bench that lands.

The offset bench has now landed with ten comparisons a sample instead of twelve, but each comparison runs two clock periods. A sample costs 20.8 s of CPU, a little less than twelve of the 30 ns comparisons timed above with their model load. Its row and its fault together take about 28 CPU-minutes, and in wall time the faults now take longer than every other part of CI together. The trim bench and cm_sweep are still to come.

## Trim DAC and tile

This release adds these to CI, all on the tile's schematic.

- The trimmed_offset row runs the trim bench on 40 samples, 14 comparisons each at a 50 ps print step. Its fault trim_sign_inverted runs it again, and the faults' clean copy runs it a third time.
- The rows tile_energy and tile_static_current of our configuration run the tile's decision and static benches at nine corners, at three codes, and the static one at four Vcm values. That is 27 and 108 runs, each with its own model load.
- The row dac_headroom runs one DC sweep at each of nine corners.
- The sizer's trim section adds about 20 s to each sizer run, and tests/test_sizer.py runs the sizer three times more.

We ran `.ci/run` on a fresh clone of commit 5ad405a with an empty HOME and CI=true, on 8 cores. It exited 0 with SIGNOFF OPEN. pytest passed 293 tests with the two listed misses, all six faults were caught, and the acceptance check passed with its listed energy miss.

| Part | Wall time on 8 cores |
|---|---|
| pytest | 266 s |
| spec (the core's rows on the extracted core, the tile's rows on its schematic) | 340 s |
| faults (six, each rebuilt and rerun on its row, and their clean copy) | 856 s |
| package install, tables, Pelgrom fit, sizer, layout, DRC, LVS, extraction and acceptance | about 210 s |
| whole `.ci/run` | 1,672 s |

The run used 6,414 CPU-s, 106.9 CPU-minutes, against 82.5 CPU-minutes for the last run before this release. Half of it is 53 minutes, and the last run on 2 cores took 16 % longer than half its CPU time, which would give about 62 minutes, past the plan's 60. We have not run it on 2 cores. pytest grew from 94 s to 266 s, most of it in the extra sizer runs of tests/test_sizer.py. We did not time the trim row on its own in this run. In a `signoff sim` on the first form of the tile, its 40 samples took 49 s on 8 cores and 6.3 CPU-minutes.

## The same work for less CPU

The plan holds CI within 60 minutes on 2 cores, and the run at 97c99a4 was estimated past that. This section records how CI now does the same work for less CPU. It runs the same rows at the same corners, Vcm values, samples and seeds, the same faults, each still caught, and the same acceptance check and unit test cases. We measured each lever's effect on the figures before we took it.

### Runs side by side

We ran `.ci/run` on fresh clones of commit 1d7e0ba, which holds every change of this section, and of 97c99a4, one after the other on the same 8-core machine between 08:35 and 09:18, with an empty HOME and CI=true. Both exited 0 with SIGNOFF OPEN, lock, rebuilt, drc, lvs and pex passed, all six faults were caught, and the acceptance check passed with its listed energy miss. pytest passed 293 tests at 97c99a4 and 414 at 1d7e0ba, the new ones those of the print-step study, the fault builds and the model library, each with the two listed misses. We timed the whole run with /usr/bin/time and each recipe line of make through a timing wrapper given to make as its SHELL, kept outside the project. A part's CPU time holds its children's.

| Part | CPU, 97c99a4 | Wall, 97c99a4 | CPU, 1d7e0ba | Wall, 1d7e0ba |
|---|---|---|---|---|
| package install | 5 s | 6 s | 8 s | 8 s |
| device tables, 18 decks | 524 s | 85 s | 554 s | 87 s |
| Pelgrom fit | 85 s | 16 s | 52 s | 10 s |
| pytest | 315 s | 290 s | 53 s | 18 s |
| sizer, netlists and layout | 62 s | 60 s | 10 s | 9 s |
| `signoff run`, whole | 5,579 s | 1,272 s | 1,320 s | 256 s |
| of it spec | | 371 s | | 101 s |
| of it faults, with their builds | | 900 s | | 154 s |
| of the faults' builds, the sizer | 425 s | | 22 s | |
| acceptance | 363 s | 48 s | 37 s | 6 s |
| whole `.ci/run` | 6,933 s | 1,777 s | 2,034 s | 395 s |

The run at 1d7e0ba used 0.29 of the CPU time of 97c99a4, 33.9 against 115.6 CPU-minutes, and 0.22 of its wall time. signoff's split of its own time into spec and faults is wall time only. The worst value of every row came out within the study's tolerances of the run at 97c99a4. The delay read 0.775 against 0.776 ns, the core's energy 2.191 against 2.192 pJ, the offset sigma 4.737 against 4.730 mV and the static current 6.03 against 6.25 nA. All 40 trimmed samples passed in both. Every fault was caught by the same row at the same place, pair_area_sixteenth with 13.95 against 14.07 mV, plain_output_inverters with a losing output of 2.425 against 2.429 V, m4_gate_vdd with 201 uA in both, and no_equaliser and trim_sign_inverted with every value wrong in both.

The tables, 554 CPU-s, are now over a quarter of the run. We left their decks as they are, since a cheaper deck would need another grid and so other tables. The faults of 97c99a4 took 900 s of wall time, because signoff gives each of the six faults one core of the eight, so the offset and trim rows of their faults ran their 40 samples one at a time.

### On two cores

We ran `.ci/run` once more on a fresh clone of commit 04868a3, which differs from 1d7e0ba only in doc/ci_time.md, under `taskset -c 0,1` on the same machine from 09:20 to 09:35, with an empty HOME and CI=true. Make, pytest and signoff then see two cores. It exited 0 with SIGNOFF OPEN and the same results as the 8-core run.

| Part | CPU time | Wall time on 2 cores |
|---|---|---|
| package install | 6 s | 6 s |
| device tables, 18 decks | 467 s | 241 s |
| Pelgrom fit | 39 s | 22 s |
| pytest | 40 s | 24 s |
| sizer, netlists and layout | 12 s | 12 s |
| `signoff run`, whole | 1,117 s | 607 s |
| of it spec | | 350 s |
| of it faults, with their builds | | 256 s |
| acceptance | 36 s | 19 s |
| whole `.ci/run` | 1,718 s | 931 s |

That is 15.5 minutes, inside the plan's 60. We did not run 97c99a4 on 2 cores here. Half of its 6,933 CPU-s is 58 minutes. The 2-core run used 28.6 CPU-minutes against 33.9 on 8 cores, and we did not look into the difference. The reference, cm_sweep and noise benches and the extracted tile are still to come, and crivo:budget comes back on the pending list if a 2-core run passes 60 minutes again.

### Cost of one comparison

`make comparison-cost` now times comparisons as the offset bench runs them, one clock period each in one transient at its 100 ps print step, with an input of alternate sign set in each reset phase. It runs none, ten and twenty comparisons on a netlist, and the difference of the last two over ten is the cost of one. We ran char/comparison_cost.sh three times on each netlist of the design at 1d7e0ba, on one core of its own while the 2-core run below held two others.

| Netlist | Model load and operating point | One comparison |
|---|---|---|
| schematic | 0.28 to 0.30 s | 0.031 to 0.043 s |
| extracted, parasitics rc | 0.42 to 0.53 s | 0.185 to 0.233 s |

As a second measurement we timed signoff's own deck of the first offset sample of the run at 1d7e0ba, which runs a settling period and ten comparisons. It took 2.3 to 2.8 CPU-s in three runs, against 2.5 to 3.1 s from the figures above. The same sample's deck of the run at 97c99a4 took 26.4 s. The trim bench's deck of its first sample took 3.5 and 3.9 s against 8.5 and 10.4 s at 97c99a4, or about 0.46 s for each of its seven comparisons, an operating point and two periods on the tile's schematic.

The plan's budget counts about 4 s of model load a run and 1.7 s a comparison on a fast machine. In those units a bench run now loads in 0.3 to 0.5 s, a tenth of that, and an extracted comparison costs 0.2 s, an eighth. The 4 s belonged to ngspice's `.lib` line, which signoff's decks do not use and ours no longer do.

### Benches

- **Offset in one transient.** The offset bench runs its ten bisection steps as the converter would, one comparison a period after a settling period, and sets each new input a quarter period into the reset phase with ngspice's stop, alter and resume. Each comparison used to start from the operating point and run two periods. On the row's 40 extracted samples at 10 ps, both forms gave the same 40 offsets (doc/comparator.md).
- **Trim without its residual.** The trim row reads only trim_pass, so the residual bisection, seven of its fourteen comparisons, moved to `make trim-residual`. The search itself keeps its form, a restart from the operating point for every comparison. In one transient it ended on other codes, because a newly set DAC branch needs a period to settle and a unit is worth less in steady clocking (doc/trim.md). benches/trim_sequence.sp keeps that form for `make trim-sequence`.
- **Benches of the own rows.** losing_output and overload_recovery used to read the decision bench, which ran seven and a half periods at nine corners and five Vcm settings. The decision deck now runs the three periods that delay, energy and losing_output read. losing_output reads it under the bench name losing, so that the acceptance check's run of the decision bench holds only the nine corners of the binding rows. overload_recovery reads benches/recovery.sp, five periods with the two large inputs and the two comparisons after them.
- **Print step.** Every transient bench reads `.param print_step`. The steps come from the study below.

### Print step

`make print-step` runs each bench at 10, 20, 50, 100 and 200 ps and compares every printed figure, value by value, with the 10 ps run of the same corner, Vcm, code and sample (char/print_step.py). The tolerances are 5 ps for delay_ns and t12_ns, 5 fJ for energy_pj, 10 mV for loser_peak_v, 0.5 nA for idd_na, one bisection interval of 0.2 mV for vos_mv, one code for trim_code, read as a signed code so that 0 and 16 are the same DAC state, and none for recovered and trim_pass. A bench takes the longest step that holds at it and at every shorter step. The core's benches ran on the extracted core and the tile's on its schematic, on the benches as committed from 5f9bec3 to 753bef2, which differ only in the default step that the study overrides.

| Bench | Runs at each step | Step taken | Largest difference there | Next step, and what fails there |
|---|---|---|---|---|
| decision | 9 | 20 ps | delay 0.7 ps, energy 0.7 fJ | 50 ps, delay up to 11 ps and energy up to 6.3 fJ |
| losing | 36 | 20 ps | delay 1.5 ps, loser peak 1.0 mV | 50 ps, delay up to 12 ps |
| recovery | 36 | 100 ps | none | 200 ps, 5 of 36 recoveries wrong |
| static | 36 | 100 ps | 0.39 nA | 200 ps, up to 1.7 nA |
| offset | 40 | 100 ps | 0.2 mV on 15 of 40 samples | 200 ps, 0.4 mV on one sample |
| trim | 40 | 100 ps | one code on 9 of 40 samples, no proof changed | 200 ps, 9 proofs changed |
| tile_decision | 27 | 20 ps | energy 1.1 fJ | 50 ps, energy up to 13.6 fJ |
| tile_static | 108 | 100 ps | 0.32 nA | 200 ps, up to 0.84 nA |

At 50 ps no offset moved. The sigma read 4.730 mV at 10 to 50 ps, 4.737 mV at 100 ps and 4.803 mV at 200 ps. At 50 ps, the step of the earlier releases, 5 trim codes already moved by one against 10 ps. The decision deck's study stops at 100 ps, since at 200 ps a measure of its delay fails at tt_m40. The tile's steps are to be checked again on the extracted tile.

### Model library sections

ngspice's `.lib` line costs seconds of CPU a process on the kit's combined library. An op of one nfet took 3.8 CPU-s with `.lib ... sky130.lib.spice tt` and 0.17 s with the tt section's own lines, its `.param` lines and its `.include` lines with absolute paths. Our own decks now carry those lines, which `library_section` in crivo/spice.py reads from the library: the tables, the Pelgrom fit, the staircase, the offset bench test and char/comparison_cost.sh. The bench decks that signoff writes already held the section's lines.

We ran each of the following at commit 97c99a4, before the change, and at 8b65528, which made it, from exported copies of the two trees on the same machine. The machine was shared, with a load average of about 10 on 8 cores, and we ran at most two ngspice processes at a time, so the figures are rough.

| Run | CPU time, `.lib` | CPU time, section lines |
|---|---|---|
| table of nfet_g5v0d10v5 at tt_27 | 28.0 s | 24.1 s |
| table of pfet_g5v0d10v5 at tt_27 | 27.8 s | 26.0 s |
| Pelgrom fit, 10 Monte Carlo decks, `--jobs 2` | 70.8 s | 32.7 s |
| tests/test_tables.py, test_pelgrom.py, test_staircase.py, test_offset_bench.py, test_comparison_cost.py | 93.0 s | 38.3 s |
| model load of `char/comparison_cost.sh` on the extracted core, two runs | 5.71 and 4.91 s | 0.72 and 0.40 s |

The results did not change. The data arrays of both tables were bit-identical, and so were the float64 sweeps that they are reduced from. The Pelgrom fit wrote the same JSON file byte for byte, and its ten raw files held the same vectors, so the Monte Carlo drew the same samples. The test files passed in both trees with the two listed misses of test_tables.py, 145 tests before and 147 after, the two new ones in test_comparison_cost.py.

A table deck saves only 2 to 4 s of its 27 s, since its sweeps dominate, so the 18 tables would save about a minute of CPU between them. The Pelgrom fit takes half its CPU time.

### Unit tests

pytest now runs on one pytest-xdist worker a core (`-n $(JOBS) --dist loadgroup`). A module with a module fixture runs whole on one worker, so its fixture is built once, and so does test_pelgrom. The cases, assertions and tolerances are those of 97c99a4, and the two listed misses stay.

Most of the old cost was the sizer, which six fixtures and tests of test_sizer.py ran for 25 to 78 s each, most of it in single-point table lookups. A lookup now reads its cell of the table once and blends all ten quantities together, in the same terms and order as before, and the sizer keeps its tables and looked-up points for the process. A sizer run takes 8 CPU-s instead of 65 and 1.8 GB instead of 3.5 GB, because the tables stay in float32 as stored. Its three output files are byte-equal to those of the sizer at 97c99a4, and so are 54,000 single-point lookups over the 18 tables. The two operating-point tests of the tables share one ngspice run a device, and scipy.stats is imported only where it is used.

We timed `python3 -m pytest -q tests --durations=10` on a shared machine, at a load average of 7 to 8 for the two single-process runs and 2 to 4 for the parallel ones.

| Run | CPU time | Wall time |
|---|---|---|
| 97c99a4, one process | 297 s | 276 s |
| 5c631d1, one process | 93 s | 71 s |
| 2bf2c30, 8 workers | 105 s | 19 s |
| 2bf2c30, 2 workers under `taskset -c 0,1` | 99 s | 55 s |

The ten slowest tests before, at 97c99a4, on one process under a load of 11 to 16:

| Time | Part | Test |
|---|---|---|
| 78.1 s | set-up | test_sizer.py::test_design_files_say_they_are_generated |
| 41.1 s | call | test_sizer.py::test_drain_floor_out_of_reach_fails |
| 29.7 s | set-up | test_sizer.py::test_tighter_target_gives_a_larger_legal_drawable_pair |
| 28.7 s | call | test_sizer.py::test_unreachable_target_fails |
| 27.0 s | call | test_sizer.py::test_lsb_short_of_the_offset_range_fails |
| 25.1 s | call | test_sizer.py::test_lsb_just_covering_the_offset_range_passes |
| 14.7 s | call | test_pelgrom.py::test_ngspice_seed_repeats_exactly |
| 12.6 s | set-up | test_offset_bench.py::test_offset_of_the_sample_within_the_window |
| 6.9 s | call | test_staircase.py::test_schematic_offset_within_half_a_millivolt |
| 6.7 s | call | test_tables.py::test_ngspice_length_between_table_lengths_within_two_percent[pfet] |

The ten slowest after, at 5c631d1, on one process:

| Time | Part | Test |
|---|---|---|
| 12.0 s | call | test_pelgrom.py::test_ngspice_seed_repeats_exactly |
| 10.5 s | set-up | test_offset_bench.py::test_offset_of_the_sample_within_the_window |
| 8.2 s | set-up | test_sizer.py::test_design_files_say_they_are_generated |
| 6.1 s | call | test_staircase.py::test_schematic_offset_within_half_a_millivolt |
| 5.7 s | call | test_staircase.py::test_known_offset_is_bracketed |
| 4.3 s | call | test_comparison_cost.py::test_netlist_without_the_cell_fails |
| 4.2 s | call | test_tables.py::test_operating_points[pfet] |
| 3.7 s | call | test_staircase.py::test_netlist_without_the_cell_fails |
| 3.6 s | call | test_tables.py::test_operating_points[nfet] |
| 1.7 s | call | test_sizer.py::test_drain_floor_out_of_reach_fails |

Those runs came before the model library's sections replaced `.lib` in our decks, which takes about 4.5 CPU-s off each of the ngspice runs that lead the second list.

### Fault builds

Each fault's build line used `make -B`, which remakes every prerequisite, so every fault ran the sizer. The lines now remake only what the patch touches (signoff/comparator.toml, FAULTS). We built each fault twice in copies of a built tree, once with today's line and once with the new one, with file times kept and with them lost, and compared every file under build/sizer, build/netlist and build/gds. The sizer's files and the netlists were byte-equal, and the GDS files equal shape for shape, since gdstk writes a time stamp and the generator's polygon order follows Python's string hash seed.

| Fault | Remade | CPU time before | After |
|---|---|---|---|
| m4_gate_vdd | both netlists, GDS | 75.5 s | 1.1 s |
| pair_drain_open | GDS | 58.3 s | 0.5 s |
| no_equaliser | both netlists, GDS | 62.8 s | 1.0 s |
| trim_sign_inverted | tile netlist | 59.2 s | 0.3 s |
| plain_output_inverters | sizer, both netlists, GDS | 59.7 s | 57.7 s |
| pair_area_sixteenth | sizer, both netlists, GDS | 65.1 s | 60.5 s |

These builds ran with the sizer of 97c99a4.

signoff runs the six builds at once, and at 97c99a4 every one of them ran a sizer of 3.5 GB. In our first run of 97c99a4 in this work, on a 24 GB machine that other runs shared, the kernel killed the sizer of pair_drain_open for want of memory. The fault then counted as a failed build and the run ended SIGNOFF FAIL. Two sizers of 1.8 GB now run in the faults.

## Reference, stretch benches and energy over Vcm

These rows, benches and faults join CI.

| Row or fault | Bench | Runs | CPU | Measured in |
|---|---|---|---|---|
| vcm_offset_shift, stretch | cm_sweep on the tile's schematic | 40 samples | 956 s | `signoff sim ... cm_sweep --schematic --samples 40 -j 2` at 457f05b |
| input_noise, stretch | noise on the extracted core | 9 | 843 s | `signoff sim ... noise -j 8` at 669eef8 |
| reference_current, stretch | reference | 9 | about 15 s | `signoff sim ... reference reference_startup --schematic -j 2` at 5df0751, 45 s for both benches |
| reference_startup | the reference deck, ramps of 1 us and 1 ms | 4 | about 30 s | the same run |
| tile_energy, now at four Vcm values | tile_decision | 108, of which 81 new | about 260 s, of which about 195 s new | 36 runs in 88 CPU-s at 44b6d3a |
| energy_over_vcm, delay_over_vcm | losing | none new | none | they read the losing_output row's 36 runs |
| fault no_reference_startup | reference_startup on the faulted reference | 4 | about 36 s | the reference's work at 5df0751 |

The reference's sizer takes about 17 CPU-s, and the two faults that build with `make -B size netlist layout` run it again.

- cm_sweep runs its bisections at a 20 ps print step, because at Vcm 3.0 V a step of 50 or 100 ps moved offsets by up to 4 and 5 mV against 10 ps (doc/trim.md). At 100 ps throughout its row took 313 CPU-s, so the finer step triples it.
- The noise bench's first form took 1,150 to 1,620 CPU-s a corner on the extracted core, about 10,800 CPU-s for the row. Its behavioural input source had the noise node in its expression, and with any second node there a period of the extracted core took about 30 CPU-s. With the source in series instead, a corner takes about 94 CPU-s (doc/noise.md). For one run of CI, at 44b6d3a below, the bench held the tile's schematic at 695 CPU-s for the row.
- The crossing runs of doc/crossings.md run outside CI, in `make crossings`.

### Runs

We ran `.ci/run` on fresh clones with an empty HOME and CI=true, of commit 44b6d3a on 8 cores and again under `taskset -c 0,1`. The 8-core run of 1141c3d is the last one before this work. Each exited 0 with SIGNOFF OPEN, lock, rebuilt, drc, lvs and pex passed, and every fault caught, seven at 44b6d3a. The parts are summed from the recipe lines of make, timed as in the section above. The faults' builds run inside `signoff run`.

| Part | CPU, 1141c3d | Wall, 1141c3d | CPU, 44b6d3a | Wall, 44b6d3a | CPU, 44b6d3a on 2 cores | Wall on 2 cores |
|---|---|---|---|---|---|---|
| package install | 5 s | 5 s | 5 s | 5 s | 4 s | 5 s |
| device tables, 18 decks | 447 s | 74 s | 472 s | 78 s | 436 s | 218 s |
| Pelgrom fit | 43 s | 8 s | 37 s | 8 s | 31 s | 16 s |
| pytest | 48 s | 17 s | 67 s | 18 s | 48 s | 26 s |
| sizers, netlists and layout | 10 s | 10 s | 27 s | 27 s | 25 s | 25 s |
| `signoff run`, whole | 1,205 s | 247 s | 2,883 s | 444 s | 2,879 s | 1,486 s |
| of it spec | | 89 s | | 312 s | | 1,215 s |
| of it faults, with their builds | | 157 s | | 131 s | | 271 s |
| of the faults' builds, the sizers | 23 s | | 56 s | | 57 s | |
| acceptance | 45 s | 7 s | 35 s | 5 s | 32 s | 17 s |
| whole `.ci/run` | 1,802 s | 367 s | 3,527 s | 584 s | 3,456 s | 1,793 s |

The new parts add about 1,700 CPU-s, almost all of it in `signoff run`, and most of that is the two stretch benches. On 2 cores the run took 29.9 minutes, inside the plan's 60, and the spec check is now most of it. pytest passed 519 tests with the two listed misses in each run at 44b6d3a.

At 44b6d3a the noise bench held the tile's schematic. Once it was back on the extracted core we ran `.ci/run` again on fresh clones of commit bcf4796, under `taskset -c 2-7` and then under `taskset -c 0,1`, one after the other. Both exited 0 with SIGNOFF OPEN and the same checks passed, seven faults caught, and pytest passed 519 tests with the two listed misses.

| Part | CPU on 6 cores | Wall on 6 cores | CPU on 2 cores | Wall on 2 cores |
|---|---|---|---|---|
| device tables, 18 decks | 409 s | 69 s | 401 s | 201 s |
| `signoff run`, whole | 3,028 s | 563 s | 2,813 s | 1,454 s |
| of it spec | | 437 s | | 1,191 s |
| of it faults, with their builds | | 126 s | | 262 s |
| whole `.ci/run` | 3,587 s | 692 s | 3,348 s | 1,740 s |

On 2 cores CI took 29.0 minutes, inside the plan's 60. The noise row read at most 0.504 and 0.503 mV in the two runs, at tt_125, and a different figure in each, since trnoise does not repeat.

## The offset at the ends of the Vcm range

The row offset_over_vcm runs the offset bench on the extracted core at two more Vcm values, 80 runs of the 40 samples. We ran `.ci/run` on fresh clones of commit adb3f92 with an empty HOME and CI=true, under `taskset -c 2-7` and under `taskset -c 0,1`, started together. The 2-core run shared the machine with the 6-core one for its first twelve minutes, so its time reads somewhat long.

| Part | Wall on 6 cores | Wall on 2 cores |
|---|---|---|
| spec | 440 s | 1,273 s |
| faults, with their builds | 122 s | 294 s |
| whole `.ci/run` | 736 s | 1,941 s |
| CPU of the whole run | 3,570 s | 3,564 s |

Both exited 0 with SIGNOFF OPEN. On 2 cores CI took 32.4 minutes, inside the plan's 60, so crivo:budget is not listed. Commit 46fcfa6 took 1,721 s and 3,320 CPU-s on 2 cores of another machine, so the new row costs about 7 % more CPU, if the two machines are alike. A machine half as fast would need about 65 minutes, inside CI's 120.

## The sizer over every device

The sizer now draws every design it weighs and runs the energy model by block at each corner, so a sizer run takes about 100 s of CPU instead of about 10 s. `make size` runs it once, the faults plain_output_inverters and pair_area_sixteenth run it again in their builds, and tests/test_sizer.py runs two full searches and several short ones in one module, which holds one pytest worker. `make tables` also builds the junction capacitance, nine ngspice runs of about 4 CPU-s in all.

We ran `.ci/run` on fresh clones of commit 6ffb46b with an empty HOME and CI=true, under `taskset -c 2-7` and, started 90 s later, under `taskset -c 0,1`. The 2-core run shared the machine with the 6-core one for its first 21 minutes and with a `make trim-transfer` on the other cores after that. Both exited 0 with SIGNOFF OPEN, lock, rebuilt, drc, lvs and pex passed, all seven faults caught, pytest 818 passed with the two listed misses, and the acceptance check passed with its listed schematic energy miss.

| Part | Wall on 6 cores | Wall on 2 cores |
|---|---|---|
| pytest | 261 s | 214 s |
| spec | 506 s | 1,433 s |
| faults, with their builds | 221 s | 419 s |
| whole `.ci/run` | 1,297 s | 2,586 s |

On 2 cores CI took 43.1 minutes, inside the plan's 60, against 32.4 minutes for commit adb3f92 on 2 cores of this machine, so crivo:budget is not listed. We did not time the CPU of these runs. pytest now takes about the same wall time on any number of cores, since the sizer's module runs on one worker. In a run of the unit tests on six cores, its three full searches took 77, 72 and 47 s. We then narrowed the delay-share test's search to the output inverters and the latch tail, which leaves two full searches.

## Guard-ring check

`make test` now runs our guard-ring check on the GDS after pytest, and the fault guard_ring_deleted rebuilds the layout in its copy and runs the check there. We ran `.ci/run` on a fresh clone of commit 220ff0a with an empty HOME and CI=true, on 8 cores. It exited 0 in 1,073 s with SIGNOFF OPEN, lock, rebuilt, drc, lvs and pex passed, all eight faults caught, guard_ring_deleted by the check's line for the missing ring, pytest 850 passed with the two listed misses, and the acceptance check passed with its listed schematic energy miss. The six rings passed the check. The check took 0.82 s of wall time in a second run on that clone. The faults took 223 s, against 221 s for commit 6ffb46b on 6 cores and 227 s for commit 21d13bf on 8 cores, so the new fault costs little. We did not run this commit on 2 cores. The last 2-core run, at commit 6ffb46b, took 43.1 minutes.
