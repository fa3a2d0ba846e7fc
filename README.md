# Crivo

Crivo sizes, draws and trims a 3.3 V output-gated dynamic comparator for a 3.3 V SAR ADC on SKY130, with its 5-bit trim DAC and bias. The comparator follows "Low Power High Speed Dynamic Comparator" (section III). Every device is a thick-oxide 5 V transistor. Netlists are rendered from Jinja2 templates, layouts are drawn by our own gdstk generator, and everything is built from source by Make.

This release sizes the comparator core, crivo_core, with our sizer from the specification, the device tables and the Pelgrom fit, renders it from its template, draws a layout that is clean in DRC and LVS, and judges it after extraction. The trim DAC, its bias and the tile, crivo_tile, are sized and judged as schematics, with the trim search in ngspice. The beta-multiplier reference, crivo_ref, is sized and simulated as a schematic. The benches of the stretch rows measure the offset shift over Vcm on the tile, the input-referred noise on the core and the reference's current. The layouts of the tile's cells and of the reference, and the hand-over views, are listed in signoff/pending.

## Tools

| Tool | Version | Used for |
|---|---|---|
| Python | 3.11 | the crivo package (numpy, scipy, gdstk, jinja2, pytest with pytest-xdist, and matplotlib for `make plots`) |
| ngspice | 45 | every simulation |
| Magic | 8.3 | extraction, Magic's DRC rules |
| netgen | 1.5 | LVS |
| KLayout | 0.30 | the kit's DRC deck |
| signoff | 1.6 | the project's sign-off |
| SKY130 | sky130A under $PDK_ROOT | models and rules |

`signoff run signoff/comparator.toml` is the sign-off. Its last line decides, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

## Set-up and use

On a fresh machine with the tools above, two commands do all the set-up. Each installs the Python packages first.

    make         # tables, Pelgrom fit, sizes, netlist, layout and the sign-off run
    make test    # unit tests, the guard-ring check, the same sign-off run, then the acceptance check

CI runs `.ci/run`, which checks that the tools are on PATH, calls `make test` and prints signoff/pending. `make test` builds the device tables and the Pelgrom fit before pytest, since the tests and the sizer read them. Make runs the table decks, and pytest its tests, in parallel on `JOBS` processes, one for each core by default.

| Target | Result |
|---|---|
| `make tables` | gm/ID tables of nfet_g5v0d10v5 and pfet_g5v0d10v5 at the nine corners, and their junction capacitance per area, perimeter and gate edge, in build/tables/ |
| `make pelgrom` | Pelgrom coefficients of both devices from our own Monte Carlo, in build/tables/pelgrom.json |
| `make size` | sizes of crivo_core, of the trim DAC and bias and of the reference in build/sizer/crivo_core.toml, crivo_trim.toml and crivo_ref.toml, and the sizer's predictions in build/sizer/crivo_core.json and crivo_ref.json |
| `make guard-rings` | our guard-ring check of every drawn cell on its GDS, against design/guard_rings.toml (doc/layout.md) |
| `make acceptance` | the benches of the delay, energy and offset rows on the schematic, then the sizer's predictions against both netlists |

doc/devices.md describes the tables and the fit, doc/sizer.md the sizer and its acceptance check, doc/layout.md the layout generator, crivo_core's floorplan and its guard rings, doc/junctions.md the drain and source junctions that the netlists take from the layout, doc/wiring.md our wiring estimate from the drawing, doc/energy.md where the supply charge goes, doc/trim.md the trim DAC, its bias and the tile, doc/reference.md the reference, and doc/noise.md the noise bench. doc/crossings.md records the runs at the corners beyond the specification's. design/crivo_core.toml, design/crivo_trim.toml and design/crivo_ref.toml are the committed copies of the sizer's output, and signoff's rebuilt check holds them equal to it. After a change to design/crivo_sizer.toml, run `make size` and copy the new files over. A designer queries a table by hand:

    python -m crivo.tables query nfet_g5v0d10v5 --corner tt_27 --length 1 --vgs 1.2 --vds 1.65 --vsb 0
    python -m crivo.tables reverse nfet_g5v0d10v5 --corner tt_27 --length 1 --vds 1.65 --gm-id 12

These targets run outside CI.

| Target | Result |
|---|---|
| `make plots` | the gm/ID plots of doc/devices.md, from the tables |
| `make wiring-compare` | our wiring estimate of each switching net against Magic's extraction in the last sign-off run (doc/wiring.md) |
| `make energy-split` | the supply charge of one comparison split by block on the schematic and the last sign-off run's extraction, at tt_27 and ff_125, against the energy model (doc/energy.md) |
| `make junction-compare` | our drain and source junctions against Magic's, terminal by terminal, in the last sign-off run (doc/junctions.md) |
| `make layout-picture` | the picture of crivo_core in doc/layout.md, doc/crivo_core.png, under KLayout's Python |
| `make net-caps` | each switching net's wiring from the last sign-off run's extraction beside the capacitance of its devices, both sides apart (doc/layout.md) |
| `make comparison-cost` | CPU seconds of one comparison, extracted and schematic, for the CI budget |
| `make offset-staircase` | bounds of the systematic offset at each corner and at Vcm 1.4, 1.65, 2.2 and 3.0 V |
| `make referral-gains` | the regression behind the sizer's referral gains, on five sizes of the schematic (doc/sizer.md) |
| `make referral-over-vcm` | the same regression on the chosen pair at Vcm 1.4, 1.65 and 3.0 V, behind the sizer's offset at the ends of the Vcm range (doc/sizer.md) |
| `make preamp-gain` | drain, latch-node and tail levels at clk2 and the gains to them, at every corner and four Vcm values (doc/comparator.md) |
| `make vcm-forms` | offset at four Vcm values, energy and delay of the forms of the core tried for the offset at Vcm 3.0 V (doc/comparator.md) |
| `make trim-transfer` | the tile's trim transfer curve at nine corners, and our check of it (doc/trim.md) |
| `make trim-vcm` | the offset at Vcm 1.4, 1.65 and 3.0 V of eight schematic samples at their trim code (doc/trim.md) |
| `make trim-residual` | the residual offset of the row's 40 samples after the trim search, which no row reads (doc/trim.md) |
| `make trim-sequence` | the trim search in one transient, as the converter runs it, on the row's 40 samples (doc/trim.md) |
| `make crossings` | the blocks' short benches at sf and fs, at the ends of Vcm, at IREF 3.75 and 6.25 uA and at the resistor's corners (signoff/crossings.toml, doc/crossings.md) |
| `make noise-step` | the noise bench at tt_27 at its trnoise step and at half of it, three runs each (doc/noise.md) |
| `make print-step` | for each transient bench, the longest print step whose figures match a 10 ps run within the tolerances of char/print_step.py (doc/ci_time.md) |
| `python -m crivo.tables accuracy DEVICE` | table against direct sweeps at every cell centre of the bias grid and at lengths off the grid |

## Layout of the repository

| Path | Contents |
|---|---|
| crivo/ | the package: sizer, acceptance check, netlist rendering, templates, layout generator, offset staircase, device tables, Pelgrom fit |
| design/ | our design choices for the sizer, and the sizes that it wrote |
| benches/ | ngspice decks that signoff runs |
| char/ | the comparison-cost script and deck, the referral-gain regression and the print-step study |
| signoff/ | comparator.toml, the locked comparator.limits.toml, pending, and crossings.toml for the crossing runs |
| tests/ | pytest, with tests/cases/ for own inputs and tests/faults/ for planted bugs |
| doc/ | design review table, CI time, design notes, device note with its plot generator |

Build output goes to build/: the tables and the Pelgrom fit to build/tables/, the netlists to build/netlist/, the layout to build/gds/crivo_core.gds and the sign-off run to build/signoff/comparator/.
