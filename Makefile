PYTHON ?= python3
SIZES := build/sizer/crivo_core.toml
TRIM_SIZES := build/sizer/crivo_trim.toml
PREDICTIONS := build/sizer/crivo_core.json
NETLIST := build/netlist/crivo_core.spice
TILE_NETLIST := build/netlist/crivo_tile.spice
GDS := build/gds/crivo_core.gds
REF_SIZES := build/sizer/crivo_ref.toml
REF_PREDICTIONS := build/sizer/crivo_ref.json
REF_NETLIST := build/netlist/crivo_ref.spice

.PHONY: all deps size netlist layout guard-rings acceptance referral-gains tables table-files pelgrom plots signoff unit test extracted comparison-cost offset-staircase trim-transfer trim-residual trim-sequence trim-vcm noise-step print-step crossings referral-over-vcm vcm-forms preamp-gain wiring-compare junction-compare energy-split layout-picture net-caps clean FORCE

all: deps tables pelgrom size netlist layout signoff

# PYTHON PACKAGES
deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check --root-user-action=ignore -e ".[test]"

# SIZING
# The sizer reads the tables, the junctions and the Pelgrom fit but does not
# depend on them, so that a planted fault's make -B size does not remake
# them. It draws every design it weighs with our layout generator.
# design/crivo_core.toml and design/crivo_trim.toml are the committed copies
# of its output, held equal by signoff's rebuilt check.
size: $(SIZES) $(REF_SIZES)

$(SIZES) $(TRIM_SIZES) $(PREDICTIONS) &: design/crivo_sizer.toml crivo/sizer.py crivo/junctions.py crivo/netlist.py \
		crivo/templates/crivo_core.spice.j2 crivo/templates/devices.spice.j2 $(wildcard crivo/layout/*.py crivo/layout/floorplans/*.py) \
		signoff/comparator.limits.toml signoff/comparator.toml
	$(PYTHON) -m crivo.sizer --output $(SIZES) --trim-output $(TRIM_SIZES) --predictions $(PREDICTIONS)

# The reference has a rule of its own, so that a fault build's -o on the
# core's sizes keeps the reference as it is. design/crivo_ref.toml is the
# committed copy.
$(REF_SIZES) $(REF_PREDICTIONS) &: design/crivo_sizer.toml crivo/reference.py crivo/sizer.py signoff/comparator.limits.toml
	$(PYTHON) -m crivo.reference --output $(REF_SIZES) --predictions $(REF_PREDICTIONS)

# BUILD
# The tile's netlist holds the core's devices directly, with the trim DAC and
# the bias cell as subcircuits. The core's devices take their junctions from
# the strips that the layout generator places for them.
netlist: $(NETLIST) $(TILE_NETLIST) $(REF_NETLIST)

$(NETLIST): $(SIZES) crivo/netlist.py crivo/templates/crivo_core.spice.j2 crivo/templates/devices.spice.j2 $(wildcard crivo/layout/*.py crivo/layout/floorplans/*.py)
	$(PYTHON) -m crivo.netlist crivo_core --sizes $(SIZES) --output $@

$(TILE_NETLIST): $(SIZES) $(TRIM_SIZES) crivo/netlist.py $(wildcard crivo/templates/*.j2) $(wildcard crivo/layout/*.py crivo/layout/floorplans/*.py)
	$(PYTHON) -m crivo.netlist crivo_tile --sizes $(SIZES) --sizes $(TRIM_SIZES) --output $@

$(REF_NETLIST): $(REF_SIZES) crivo/netlist.py crivo/templates/crivo_ref.spice.j2 crivo/templates/devices.spice.j2
	$(PYTHON) -m crivo.netlist crivo_ref --sizes $(REF_SIZES) --output $@

layout: $(GDS)

$(GDS): $(NETLIST) $(wildcard crivo/layout/*.py crivo/layout/floorplans/*.py)
	$(PYTHON) -m crivo.layout crivo_core --netlist $(NETLIST) --output $@

# DEVICE TABLES
CORNERS := tt_27 tt_m40 tt_125 ss_m40 ss_27 ss_125 ff_m40 ff_27 ff_125
DEVICES := nfet_g5v0d10v5 pfet_g5v0d10v5
JOBS ?= $(shell nproc)

TABLES := $(foreach device,$(DEVICES),$(foreach corner,$(CORNERS),build/tables/$(device)_$(corner).npz))

tables: deps
	$(MAKE) --no-print-directory -j$(JOBS) table-files

# Junction capacitance per area, perimeter and gate edge, one deck a corner
JUNCTION_PARTS := $(foreach corner,$(CORNERS),build/tables/junctions_$(corner).json)

table-files: $(TABLES) build/tables/junctions.json

# The deck is rewritten only when its text changes, so a table is rebuilt only then
define TABLE_RULES
build/tables/$(1)_$(2).sp: FORCE
	$$(PYTHON) -m crivo.tables deck $(1) --corner $(2) --output $$@

build/tables/$(1)_$(2).npz: build/tables/$(1)_$(2).sp
	$$(PYTHON) -m crivo.tables build $(1) --corner $(2) --output $$@
endef
$(foreach device,$(DEVICES),$(foreach corner,$(CORNERS),$(eval $(call TABLE_RULES,$(device),$(corner)))))

define JUNCTION_RULES
build/tables/junctions_$(1).sp: FORCE
	$$(PYTHON) -m crivo.junctions deck --corner $(1) --output $$@

build/tables/junctions_$(1).json: build/tables/junctions_$(1).sp
	$$(PYTHON) -m crivo.junctions build --corner $(1) --output $$@
endef
$(foreach corner,$(CORNERS),$(eval $(call JUNCTION_RULES,$(corner))))

build/tables/junctions.json: $(JUNCTION_PARTS)
	$(PYTHON) -m crivo.junctions merge $^ --output $@

FORCE:

pelgrom: deps build/tables/pelgrom.json

build/tables/pelgrom.json: crivo/pelgrom.py crivo/spice.py
	$(PYTHON) -m crivo.pelgrom --output $@ --work build/pelgrom --jobs $(JOBS)

plots: tables
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check --root-user-action=ignore -e ".[plot]"
	$(PYTHON) doc/devices_plots.py --tables build/tables --output doc

# CHECKS
signoff: deps size netlist layout
	signoff run signoff/comparator.toml

# Our guard-ring check of every drawn cell, on its GDS, against the rings
# that design/guard_rings.toml asks of it
guard-rings: layout
	$(PYTHON) -m crivo.guard_rings --gds build/gds

# One pytest worker a core. The tests that share a module fixture stay on
# one worker (tests/conftest.py).
unit: deps tables pelgrom
	$(PYTHON) -m pytest -q -n $(JOBS) --dist loadgroup tests

# The extracted figures come from the signoff run, the schematic ones from a
# run of the same benches on the schematic. signoff sim exits 1 when a row
# misses, as offset_over_vcm does on the schematic. The acceptance check
# fails on any predicted figure that the runs did not print.
acceptance: size netlist
	signoff sim signoff/comparator.toml decision offset --schematic --out build/signoff/acceptance || test $$? -eq 1
	$(PYTHON) -m crivo.acceptance --predictions $(PREDICTIONS) \
		--values build/signoff/comparator/spec/values.csv \
		--values build/signoff/acceptance/spec/values.csv

test: unit guard-rings signoff acceptance

# CHARACTERISATION, OUTSIDE CI
extracted: netlist layout
	signoff extract signoff/comparator.toml crivo_core

comparison-cost: extracted
	PYTHON=$(PYTHON) char/comparison_cost.sh build/extracted/crivo_core.spice 10
	PYTHON=$(PYTHON) char/comparison_cost.sh $(NETLIST) 10

# Our wiring estimate of each switching net against Magic's extraction in
# the last signoff run, whose layout must be the one drawn now (doc/wiring.md)
wiring-compare: deps netlist
	$(PYTHON) char/wiring_compare.py --netlist $(NETLIST) \
		--layout build/signoff/comparator/cells/crivo_core/rc/flat.gds \
		--extracted build/signoff/comparator/netlists/crivo_core.spice

# The picture of crivo_core in doc/layout.md, in the kit's layer colours,
# under the Python that has KLayout's view
layout-picture: layout
	$(PYTHON_EXE) char/layout_picture.py $(GDS) --cell crivo_core --pdk-root $(PDK_ROOT) --output doc/crivo_core.png --width 1000

# Each switching net's wiring from the last signoff run's extraction beside
# the capacitance of its devices, both sides apart (doc/layout.md)
net-caps: deps
	$(PYTHON) char/net_caps.py --sizes design/crivo_core.toml

# Our junctions against Magic's, terminal by terminal, in the last signoff
# run, whose layout must be the one drawn now (doc/junctions.md)
junction-compare: deps netlist
	$(PYTHON) char/junction_extraction.py $(NETLIST)

offset-staircase: extracted
	echo $(CORNERS) | tr ' ' '\n' | xargs -P $(JOBS) -I CORNER \
		$(PYTHON) -m crivo.staircase build/extracted/crivo_core.spice --corner CORNER --vcm 1.4 --vcm 1.65 --vcm 2.2 --vcm 3.0

# Referral gains of the sizer's [calibration], from the offset bench on the
# schematic of five pair and switch sizes
referral-gains: deps
	$(PYTHON) char/referral_gains.py --work build/referral --jobs $(JOBS)

# Regressions behind the sizer's calibration.over_vcm, on the chosen pair at
# Vcm 1.4, 1.65 and 3.0 V (doc/sizer.md)
referral-over-vcm: deps
	for vcm in 1.4 1.65 3.0; do \
		$(PYTHON) char/referral_gains.py --variant v5 --vcm $$vcm --work build/referral/vcm_$$vcm --jobs $(JOBS) || exit 1; \
	done

# Drain and latch-node levels at clk2, and the gains to them, at every corner
# and four Vcm values on the schematic (doc/comparator.md)
preamp-gain: size netlist
	signoff sim signoff/comparator.toml preamp_gain --schematic --at vid=1e-3 --at vcm=1.4,1.65,2.2,3.0 -j $(JOBS) --out build/char/preamp_gain

# Offset over Vcm, energy and delay of the forms of crivo_core that were tried
# for the offset at Vcm 3.0 V, on their schematics (doc/comparator.md)
vcm-forms: deps
	$(PYTHON) char/vcm_forms.py --work build/vcm_forms --jobs $(JOBS)

# Supply charge of crivo_core split by block over one comparison of the
# decision bench, at tt_27 and ff_125 and at the corners' own Vcm and 3.0 V,
# on a schematic of our own and the last signoff run's extraction, against
# the energy model (doc/energy.md)
energy-split: deps tables
	$(PYTHON) -m crivo.netlist crivo_core --sizes design/crivo_core.toml --output build/energy_split/crivo_core.spice
	$(PYTHON) char/energy_split.py --schematic build/energy_split/crivo_core.spice \
		--extracted build/signoff/comparator/netlists/crivo_core.spice --work build/energy_split --jobs $(JOBS)

# Trim transfer curve of the tile without mismatch, at every corner, and our
# check of it. The coverage check takes the offset sigma of the last signoff run.
trim-transfer: size netlist
	signoff sim signoff/comparator.toml trim_transfer --schematic -j $(JOBS) --out build/signoff/trim_transfer
	$(PYTHON) -m crivo.transfer build/signoff/trim_transfer/spec/trim_transfer \
		--design design/crivo_sizer.toml --report build/signoff/comparator/report.json \
		--corners $(SPEC_CORNERS)

# Residual offset of the 40 samples after the trim search, which no row reads
trim-residual: size netlist
	signoff sim signoff/comparator.toml trim --schematic --at steps=7 -j $(JOBS) --out build/signoff/trim_residual

# The trim search in one transient, with no settling period after a code
# change and with one, on the row's 40 samples
trim-sequence: size netlist
	signoff sim signoff/comparator.toml trim_sequence --schematic --samples 40 --at settle_periods=0,1 -j $(JOBS) --out build/signoff/trim_sequence

# Offset at Vcm 1.4, 1.65 and 3.0 V of eight schematic samples, at the trim
# code found at 1.65 V and at code zero
trim-vcm: size netlist
	$(PYTHON) char/trim_vcm.py
	$(PYTHON) char/trim_vcm.py --code-zero

# The noise bench at tt_27 on the schematic at its trnoise step and at half
# of it, three runs of each, since trnoise does not repeat (doc/noise.md)
noise-step: size netlist
	for run in 1 2 3; do \
		signoff sim signoff/comparator.toml noise --schematic --corner tt_27 --at noise_step=5e-11,1e-10 -j $(JOBS) --out build/char/noise_step/run_$$run || exit 1; \
	done

# Longest print step of each bench whose figures match a 10 ps run. The
# core's benches run on the extracted core, offset on its 40 samples at tt_27,
# and the tile's on its schematic. make print-step-BENCH runs one. The decision
# deck stops at 100 ps, because at 200 ps a measure of it fails at tt_m40.
PRINT_STEPS := 1e-11,2e-11,5e-11,1e-10,2e-10
DECISION_STEPS := 1e-11,2e-11,5e-11,1e-10
CORE_STEP_BENCHES := decision losing recovery static offset
TILE_STEP_BENCHES := trim tile_decision tile_static cm_sweep
steps_of = $(if $(filter decision losing,$(1)),$(DECISION_STEPS),$(PRINT_STEPS))

.PHONY: $(addprefix print-step-,$(CORE_STEP_BENCHES) $(TILE_STEP_BENCHES))
print-step: $(addprefix print-step-,$(CORE_STEP_BENCHES) $(TILE_STEP_BENCHES))

$(addprefix print-step-,$(CORE_STEP_BENCHES)): print-step-%: size netlist layout
	$(PYTHON) char/print_step.py $* --steps $(call steps_of,$*) -j $(JOBS) --work build/char/print_step/$*

$(addprefix print-step-,$(TILE_STEP_BENCHES)): print-step-%: size netlist
	$(PYTHON) char/print_step.py $* --steps $(call steps_of,$*) --schematic -j $(JOBS) --work build/char/print_step/$*

# Crossing runs at the corners of signoff/crossings.toml and at IREF 25 % off
# (doc/crossings.md). The core's benches run on the extracted core, the others
# on their schematics. Energy and delay at every Vcm of the nine corners are
# rows of CI now, so they are not run again here.
comma := ,
empty :=
space := $(empty) $(empty)
SKEWS := sf_m40,sf_27,sf_125,fs_m40,fs_27,fs_125,ss_m40_vcm_1p4,ff_125_vcm_3p0
SPEC_CORNERS := $(subst $(space),$(comma),$(CORNERS))
RESISTOR_CORNERS := ss_m40_res_high,ss_m40_res_low,ff_125_res_high,ff_125_res_low
IREF_ENDS := iref=3.75e-6,6.25e-6
CROSSINGS := signoff sim signoff/crossings.toml

crossings: netlist layout
	$(CROSSINGS) decision static --corner $(SKEWS) -j $(JOBS) --out build/crossings/core
	$(CROSSINGS) losing recovery --corner $(SKEWS) -j $(JOBS) --out build/crossings/core_own
	$(CROSSINGS) tile_decision tile_static --schematic --corner $(SKEWS) --at trim=-15,0,15 -j $(JOBS) --out build/crossings/tile
	$(CROSSINGS) tile_decision tile_static --schematic --corner $(SPEC_CORNERS) --at trim=-15,0,15 --at $(IREF_ENDS) -j $(JOBS) --out build/crossings/tile_iref
	$(CROSSINGS) dac_headroom --schematic --corner $(SKEWS) -j $(JOBS) --out build/crossings/dac
	$(CROSSINGS) dac_headroom --schematic --corner $(SPEC_CORNERS) --at $(IREF_ENDS) -j $(JOBS) --out build/crossings/dac_iref
	$(CROSSINGS) trim --schematic --corner tt_27 --samples 40 --at $(IREF_ENDS) -j $(JOBS) --out build/crossings/trim_iref
	$(CROSSINGS) trim_transfer --schematic --corner tt_27,ss_m40,ff_m40 --at $(IREF_ENDS) -j $(JOBS) --out build/crossings/transfer_iref
	$(CROSSINGS) reference --schematic --corner $(SKEWS),$(RESISTOR_CORNERS) -j $(JOBS) --out build/crossings/reference
	$(CROSSINGS) reference_startup --schematic --corner $(SKEWS),$(RESISTOR_CORNERS) --at ramp=1e-6,1e-3 -j $(JOBS) --out build/crossings/reference_startup

clean:
	rm -rf build spec
