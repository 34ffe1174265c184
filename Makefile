PYTHON ?= python3
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CATALOGUE := signoff/primitives.toml
PRIMITIVES := build/primitives
CELLS := $(shell $(PYTHON) -m northresh_cells cells $(CATALOGUE))
DTMOS_CELLS := $(shell $(PYTHON) -m northresh_cells cells --dtmos $(CATALOGUE))
SOURCES := $(wildcard northresh_cells/*.py northresh_cells/primitives/*.py)

CONFIGS := primitives opamp comparator multiplier memristor

.PHONY: all primitives benches symbols analysis opamp comparator multiplier check-dtmos signoff test clean FORCE
.DELETE_ON_ERROR:
.SECONDARY:

all: primitives benches symbols analysis opamp comparator multiplier

primitives: $(CELLS:%=$(PRIMITIVES)/%.mag)

$(PRIMITIVES)/%.tcl $(PRIMITIVES)/%.spice: $(SOURCES)
	$(PYTHON) -m northresh_cells write $* $(PRIMITIVES)

# magic writes the .mag and .gds beside the script
$(PRIMITIVES)/%.mag: $(PRIMITIVES)/%.tcl
	cd $(PRIMITIVES) && magic -dnull -noconsole -rcfile $(MAGICRC) $*.tcl > $*.magic.log 2>&1 < /dev/null
	@grep -q "Generating output for cell $*" $(PRIMITIVES)/$*.magic.log || { cat $(PRIMITIVES)/$*.magic.log; exit 1; }
	@test -s $@

BENCHES := $(addprefix build/benches/primitives/,dtmos_p.sp dtmos_n.sp mirror.sp mirror_mc.sp mim.sp pair_mc.sp)
BENCHES += $(patsubst current_mirror_%,build/benches/primitives/ratio_%.sp,$(filter current_mirror_%,$(CELLS)))
BENCHES += $(patsubst inverter_%,build/benches/primitives/trip_%.sp,$(filter inverter_%,$(CELLS)))

benches: $(BENCHES)

$(BENCHES) &: $(CATALOGUE) $(SOURCES)
	$(PYTHON) -m northresh_cells benches $(CATALOGUE) build/benches/primitives

symbols: build/xschem/.done

build/xschem/.done: $(CATALOGUE) $(SOURCES)
	$(PYTHON) -m northresh_cells symbols $(CATALOGUE) build/xschem
	touch $@

# fixtures and sizing remade beside the committed copies, which signoff's rebuilt check compares
ANALYSIS := $(wildcard northresh_cells/analysis/*.py)
FIXTURES := $(wildcard tests/cases/analysis/*.csv)

analysis: build/analysis/sizing.toml build/analysis/fixtures/.done

build/analysis/fixtures/.done: $(ANALYSIS) $(SOURCES)
	@mkdir -p $(@D)
	$(PYTHON) -m northresh_cells.analysis sweep --folder $(@D)
	$(PYTHON) -m northresh_cells.analysis capacitance --folder $(@D)
	$(PYTHON) -m northresh_cells.analysis native --folder $(@D)
	touch $@

build/analysis/sizing.toml: $(ANALYSIS) $(FIXTURES)
	@mkdir -p $(@D)
	$(PYTHON) -m northresh_cells.analysis size --sizing $@ > build/analysis/sizing.txt

# magic runs a block's layout script in its folder and writes the .mag and .gds beside it; $(1) is the cell
define magic_block
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(1).tcl > $(1).magic.log 2>&1 < /dev/null
	@grep -q "Generating output for cell $(1)" $(@D)/$(1).magic.log || { cat $(@D)/$(1).magic.log; exit 1; }
	@test -s $@
endef

# a block's netlist from xschem with the primitives' subcircuits after it; $(1) is the cell and $(2) its ports.
# xschem can exit without a netlist where HOME has no .xschem folder
define xschem_netlist
	@mkdir -p $(@D)/home/.xschem $(@D)/xschem
	HOME=$(abspath $(@D)/home) xschem -n -s -q -x --tcl "set top_is_subckt 1; set undo_type memory; \
		append XSCHEM_LIBRARY_PATH :$(abspath build/xschem)" -o $(@D)/xschem $< < /dev/null
	@grep -q "^\.subckt $(1) $(2)$$" $(@D)/xschem/$(1).spice || { echo "xschem wrote no $(1) subcircuit"; exit 1; }
	{ grep -v "^\.end$$" $(@D)/xschem/$(1).spice; \
	  for cell in $$(awk '/^X/ {print $$NF}' $(@D)/xschem/$(1).spice | sort -u); do \
		cat $(PRIMITIVES)/$$cell.spice || exit 1; done; } > $@
endef

BLOCK_PORTS := INP INN OUT IBIAS VDD VSS

# the op-amp's schematic typed out again beside the committed one, its netlist and its layout
opamp: build/opamp/ulv_opamp.sch build/opamp/ulv_opamp.spice build/opamp/ulv_opamp.mag

# the layout places the catalogue cells of the schematic and routes them
build/opamp/ulv_opamp.tcl: cells/ulv_opamp/layout.py cells/ulv_opamp/schematic.py cells/ulv_opamp/sizing.toml $(CATALOGUE) $(SOURCES)
	@mkdir -p $(@D)
	$(PYTHON) cells/ulv_opamp/layout.py $@ $(PRIMITIVES)

build/opamp/ulv_opamp.mag: build/opamp/ulv_opamp.tcl primitives
	$(call magic_block,ulv_opamp)

build/opamp/ulv_opamp.sch: cells/ulv_opamp/schematic.py cells/ulv_opamp/sizing.toml $(CATALOGUE) $(SOURCES)
	@mkdir -p $(@D)
	$(PYTHON) cells/ulv_opamp/schematic.py $@

build/opamp/ulv_opamp.spice: cells/ulv_opamp/ulv_opamp.sch symbols primitives
	$(call xschem_netlist,ulv_opamp,$(BLOCK_PORTS))

# the continuous-time comparator: the op-amp's first stage at its sizes and two inverters
COMPARATOR_SOURCES := cells/ct_comparator/schematic.py cells/ulv_opamp/schematic.py cells/ulv_opamp/sizing.toml \
	$(CATALOGUE) $(SOURCES)

comparator: build/comparator/ct_comparator.sch build/comparator/ct_comparator.spice build/comparator/ct_comparator.mag

build/comparator/ct_comparator.tcl: cells/ct_comparator/layout.py cells/ulv_opamp/layout.py $(COMPARATOR_SOURCES)
	@mkdir -p $(@D)
	$(PYTHON) cells/ct_comparator/layout.py $@ $(PRIMITIVES)

build/comparator/ct_comparator.mag: build/comparator/ct_comparator.tcl primitives
	$(call magic_block,ct_comparator)

build/comparator/ct_comparator.sch: $(COMPARATOR_SOURCES)
	@mkdir -p $(@D)
	$(PYTHON) cells/ct_comparator/schematic.py $@

build/comparator/ct_comparator.spice: cells/ct_comparator/ct_comparator.sch symbols primitives
	$(call xschem_netlist,ct_comparator,$(BLOCK_PORTS))

# the double-tail latches, one script each for the schematic and the layout with the input pair's flavour the
# one argument: lvt writes latch_comparator and nvt latch_comparator_nvt
LATCHES := latch_comparator latch_comparator_nvt
LATCH_PORTS := INP INN CLK OUTP OUTN VDD VSS
flavour = $(if $(filter %_nvt,$(1)),nvt,lvt)

comparator: $(foreach cell,$(LATCHES),build/comparator/$(cell).sch build/comparator/$(cell).spice \
	build/comparator/$(cell).mag)

$(LATCHES:%=build/comparator/%.tcl): build/comparator/%.tcl: cells/latch_comparator/layout.py \
		cells/latch_comparator/schematic.py $(CATALOGUE) $(SOURCES)
	@mkdir -p $(@D)
	$(PYTHON) cells/latch_comparator/layout.py $(call flavour,$*) $@ $(PRIMITIVES)

$(LATCHES:%=build/comparator/%.mag): build/comparator/%.mag: build/comparator/%.tcl primitives
	$(call magic_block,$*)

$(LATCHES:%=build/comparator/%.sch): build/comparator/%.sch: cells/latch_comparator/schematic.py $(CATALOGUE) \
		$(SOURCES)
	@mkdir -p $(@D)
	$(PYTHON) cells/latch_comparator/schematic.py $(call flavour,$*) $@

$(LATCHES:%=build/comparator/%.spice): build/comparator/%.spice: cells/latch_comparator/%.sch symbols primitives
	$(call xschem_netlist,$*,$(LATCH_PORTS))

# the four-quadrant multiplier, typed out from its table of chosen cells
MULTIPLIER_PORTS := VXP VXN VYP VYN IOUT IBIAS VDD VSS

multiplier: build/multiplier/ulv_multiplier.sch build/multiplier/ulv_multiplier.spice

build/multiplier/ulv_multiplier.sch: cells/ulv_multiplier/schematic.py cells/ulv_multiplier/cells.toml $(CATALOGUE) \
		$(SOURCES)
	@mkdir -p $(@D)
	$(PYTHON) cells/ulv_multiplier/schematic.py $@

build/multiplier/ulv_multiplier.spice: cells/ulv_multiplier/ulv_multiplier.sch symbols primitives
	$(call xschem_netlist,ulv_multiplier,$(MULTIPLIER_PORTS))

# every catalogue cell, DTMOS cells in full and the others for their tap rings alone, and the blocks, the
# latches for their rings alone; each verdict is printed before the status is judged
check-dtmos: primitives opamp comparator
	@test -n "$(DTMOS_CELLS)" || { echo "the catalogue lists no DTMOS cell, or it could not be read"; exit 1; }
	@status=0; for cell in $(CELLS); do \
		case " $(DTMOS_CELLS) " in *" $$cell "*) rings= ;; *) rings=--rings ;; esac; \
		$(PYTHON) -m northresh_cells.checks.dtmos $(PRIMITIVES)/$$cell.gds $(PRIMITIVES)/$$cell.spice $$rings \
			|| status=1; \
	done; \
	$(PYTHON) -m northresh_cells.checks.dtmos build/opamp/ulv_opamp.gds build/opamp/ulv_opamp.spice --cell ulv_opamp \
		|| status=1; \
	$(PYTHON) -m northresh_cells.checks.dtmos build/comparator/ct_comparator.gds build/comparator/ct_comparator.spice \
		--cell ct_comparator || status=1; \
	for cell in $(LATCHES); do \
		$(PYTHON) -m northresh_cells.checks.dtmos build/comparator/$$cell.gds build/comparator/$$cell.spice --cell $$cell \
			--rings || status=1; \
	done; \
	exit $$status

# every configuration runs at once; each verdict is kept, then all are judged together
signoff: $(CONFIGS:%=build/verdicts/%.txt)
	@echo "signoff/pending:"
	@cat signoff/pending
	@for config in $(CONFIGS); do tail -n 1 build/verdicts/$$config.txt; done
	@! grep -q "^SIGNOFF \(FAIL\|ERROR\)" $^

build/verdicts/%.txt: all FORCE
	@mkdir -p build/verdicts
	-signoff run -v signoff/$*.toml > $@ 2>&1
	@cat $@
	@grep -q "^SIGNOFF " $@ || { echo "signoff run signoff/$*.toml printed no verdict"; exit 1; }

# a block's benches at the crossing corners of its views file, outside make test: on the schematic (crossings)
# and on the extracted layout (crossings-extracted). BLOCK picks the block of these, veriloga and datasheet
BLOCK ?= ulv_opamp
BLOCK_BUILD_ulv_opamp := opamp
BLOCK_BUILD_ct_comparator := comparator
BLOCK_BUILD_latch_comparator := comparator
BLOCK_BUILD_latch_comparator_nvt := comparator
# a block's views file is cells/BLOCK/views.toml, or cells/FOLDER/BLOCK.views.toml where a folder holds several
VIEWS := $(firstword $(wildcard cells/$(BLOCK)/views.toml cells/*/$(BLOCK).views.toml) cells/$(BLOCK)/views.toml)

.PHONY: crossings crossings-extracted

crossings: build/crossings/$(BLOCK)/table.md
	@cat $<

crossings-extracted: build/crossings_ext/$(BLOCK)/table.md
	@cat $<

# one signoff sim run per crossing, then the table. signoff sim exits 1 for a missed row as well as a failed
# run, so only a higher status stops the runs; the table then fails on any row that has no value
build/crossings/$(BLOCK)/table.md: $(VIEWS) $(BLOCK_BUILD_$(BLOCK)) FORCE
	@mkdir -p $(@D)
	$(PYTHON) -m northresh_cells.crossings $(@D) --block $(BLOCK) --simulate --netlist schematic > $@

# without --schematic signoff sim takes the extracted netlist of the layout
build/crossings_ext/$(BLOCK)/table.md: $(VIEWS) $(BLOCK_BUILD_$(BLOCK)) FORCE
	@mkdir -p $(@D)
	$(PYTHON) -m northresh_cells.crossings $(@D) --block $(BLOCK) --simulate --netlist layout > $@

# a block's behavioural model and datasheet from one signoff run, RUN (OPAMP_RUN for the op-amp), or else the
# run of the block's own configuration; the model is compiled for ngspice's osdi
RUN ?= $(OPAMP_RUN)

.PHONY: veriloga datasheet

veriloga:
	@test -f cells/$(BLOCK)/veriloga.py || { echo "$(BLOCK) has no cells/$(BLOCK)/veriloga.py"; exit 1; }
	@command -v openvaf > /dev/null || { echo "openvaf is not installed; the model cannot be compiled"; exit 1; }
	$(PYTHON) cells/$(BLOCK)/veriloga.py $(RUN)
	@mkdir -p build/views
	openvaf cells/$(BLOCK)/$(BLOCK).va -o build/views/$(BLOCK).osdi

datasheet:
	$(PYTHON) -m northresh_cells.datasheet --block $(BLOCK) $(RUN)

test: all
	$(PYTHON) -m pytest -q
	$(MAKE) check-dtmos
	$(MAKE) signoff

FORCE:

clean:
	rm -rf build
