# CI time

CI runs `.ci/run`, which calls `make test`. That installs the Python package, runs pytest, builds the netlist and the layout, and runs `signoff run signoff/comparator.toml` whole: DRC, LVS, extraction, the lock check, every specification row at nine corners on the extracted core, and the four planted faults. This note records what that costs, and the cost of one comparison on the extracted core, which the plan's budget had to guess (finding 2 of the plan review).

## This landing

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

## Cost of one comparison

`make comparison-cost` extracts crivo_core and times two ngspice runs on each netlist, one with no comparison and one with ten. Each comparison is an alterparam, a reset and a 30 ns transient at tt. The difference over ten gives the CPU time of one comparison without the model load. We ran it at the design of commit 34dafd0.

| Netlist | Model load | One comparison |
|---|---|---|
| schematic | 2.86 s | 0.41 s |
| extracted, parasitics rc | 3.24 s | 3.91 s |

The schematic figure agrees with the plan's 0.4 s. The extracted figure is about five times the plan's guess of 0.8 s. The extracted netlist has 1224 resistors and 319 capacitors around 33 transistors.

## What it means for the budget

The plan's budget of about 7,500 CPU-seconds assumed 0.8 s a comparison on the extracted tile. At the measured 3.9 s, the offset bench (40 runs of 12 comparisons) costs about 1,870 s instead of 700 s, the trim bench (40 of 17) about 2,660 s instead of 850 s, and cm_sweep (40 of 28) about 4,370 s instead of 1,200 s. Those three benches alone would then take about 150 CPU-minutes, some 75 minutes on 2 cores, before the faults that rerun them. The tile adds the DAC and bias, so its comparison will cost more still.

The budget therefore does not hold as planned. Before the offset bench is added, the cost of a comparison has to come down, or the benches that search over many comparisons have to use fewer. We will record the figure again with each bench that lands.
