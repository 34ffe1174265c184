PYTHON ?= python3
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CATALOGUE := signoff/primitives.toml
PRIMITIVES := build/primitives
CELLS := $(shell $(PYTHON) -m northresh_cells cells $(CATALOGUE))
DTMOS_CELLS := $(shell $(PYTHON) -m northresh_cells cells --dtmos $(CATALOGUE))
SOURCES := $(wildcard northresh_cells/*.py northresh_cells/primitives/*.py)

CONFIGS := primitives opamp comparator multiplier memristor

.PHONY: all primitives benches symbols analysis opamp check-dtmos signoff test clean FORCE
.DELETE_ON_ERROR:
.SECONDARY:

all: primitives benches symbols analysis opamp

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
	touch $@

build/analysis/sizing.toml: $(ANALYSIS) $(FIXTURES)
	@mkdir -p $(@D)
	$(PYTHON) -m northresh_cells.analysis size --sizing $@ > build/analysis/sizing.txt

# the op-amp's schematic typed out again beside the committed one, and its netlist from xschem with the
# primitives' subcircuits after it; xschem can exit without a netlist where HOME has no .xschem folder
opamp: build/opamp/ulv_opamp.sch build/opamp/ulv_opamp.spice build/opamp/ulv_opamp.mag

# the layout places the catalogue cells of the schematic and routes them; magic writes .mag and .gds
build/opamp/ulv_opamp.tcl: cells/ulv_opamp/layout.py cells/ulv_opamp/schematic.py cells/ulv_opamp/sizing.toml $(CATALOGUE) $(SOURCES)
	@mkdir -p $(@D)
	$(PYTHON) cells/ulv_opamp/layout.py $@ $(PRIMITIVES)

build/opamp/ulv_opamp.mag: build/opamp/ulv_opamp.tcl primitives
	cd build/opamp && magic -dnull -noconsole -rcfile $(MAGICRC) ulv_opamp.tcl > ulv_opamp.magic.log 2>&1 < /dev/null
	@grep -q "Generating output for cell ulv_opamp" build/opamp/ulv_opamp.magic.log || { cat build/opamp/ulv_opamp.magic.log; exit 1; }
	@test -s $@

build/opamp/ulv_opamp.sch: cells/ulv_opamp/schematic.py cells/ulv_opamp/sizing.toml $(CATALOGUE) $(SOURCES)
	@mkdir -p $(@D)
	$(PYTHON) cells/ulv_opamp/schematic.py $@

build/opamp/ulv_opamp.spice: cells/ulv_opamp/ulv_opamp.sch symbols primitives
	@mkdir -p build/opamp/home/.xschem build/opamp/xschem
	HOME=$(abspath build/opamp/home) xschem -n -s -q -x --tcl "set top_is_subckt 1; set undo_type memory; \
		append XSCHEM_LIBRARY_PATH :$(abspath build/xschem)" -o build/opamp/xschem $< < /dev/null
	@grep -q "^\.subckt ulv_opamp INP INN OUT IBIAS VDD VSS" build/opamp/xschem/ulv_opamp.spice || \
		{ echo "xschem wrote no ulv_opamp subcircuit"; exit 1; }
	{ grep -v "^\.end$$" build/opamp/xschem/ulv_opamp.spice; \
	  for cell in $$(awk '/^X/ {print $$NF}' build/opamp/xschem/ulv_opamp.spice | sort -u); do \
		cat $(PRIMITIVES)/$$cell.spice || exit 1; done; } > $@

# every catalogue cell, DTMOS cells in full and the others for their tap rings alone; each verdict is
# printed before the status is judged
check-dtmos: primitives opamp
	@test -n "$(DTMOS_CELLS)" || { echo "the catalogue lists no DTMOS cell, or it could not be read"; exit 1; }
	@status=0; for cell in $(CELLS); do \
		case " $(DTMOS_CELLS) " in *" $$cell "*) rings= ;; *) rings=--rings ;; esac; \
		$(PYTHON) -m northresh_cells.checks.dtmos $(PRIMITIVES)/$$cell.gds $(PRIMITIVES)/$$cell.spice $$rings \
			|| status=1; \
	done; \
	$(PYTHON) -m northresh_cells.checks.dtmos build/opamp/ulv_opamp.gds build/opamp/ulv_opamp.spice --cell ulv_opamp \
		|| status=1; \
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

# the op-amp's benches at the four crossing corners, outside make test: on the schematic (crossings)
# and on the extracted layout (crossings-extracted)
CROSSINGS := ss_cold_low_supply ff_hot_low_supply ss_hot_mim_low ff_hot_mim_high
CROSSING_BENCHES := loop supply swing startup

.PHONY: crossings crossings-extracted

crossings: build/crossings/table.md
	@cat $<

crossings-extracted: build/crossings_ext/table.md
	@cat $<

# one signoff sim run per crossing, then the table; $(1) is sim's netlist option and $(2) the netlist that
# values.csv names. signoff sim exits 1 for a missed row as well as a failed run, so only a higher status
# stops here; the table then fails on any row that has no value
define crossing_runs
	@rm -f $@
	@mkdir -p $(@D)
	@for crossing in $(CROSSINGS); do \
		status=0; \
		signoff sim -j 2 --out $(@D)/$$crossing $< $(CROSSING_BENCHES) --corner $$crossing $(1) \
			> $(@D)/$$crossing.log 2>&1 || status=$$?; \
		cat $(@D)/$$crossing.log; \
		test $$status -le 1 || { echo "signoff sim stopped with status $$status at $$crossing"; exit 1; }; \
	done
	$(PYTHON) -m northresh_cells.crossings $(@D) $(CROSSINGS) --benches $(CROSSING_BENCHES) --netlist $(2) > $@
endef

build/crossings/table.md: cells/ulv_opamp/crossings.toml opamp FORCE
	$(call crossing_runs,--schematic,schematic)

# without --schematic signoff sim takes the extracted netlist of the layout
build/crossings_ext/table.md: cells/ulv_opamp/crossings.toml opamp FORCE
	$(call crossing_runs,,layout)

# the op-amp's behavioural model and datasheet from one signoff run; the model is compiled for ngspice's osdi
OPAMP_RUN ?= build/signoff/opamp

.PHONY: veriloga datasheet

veriloga:
	@command -v openvaf > /dev/null || { echo "openvaf is not installed; the model cannot be compiled"; exit 1; }
	$(PYTHON) cells/ulv_opamp/veriloga.py $(OPAMP_RUN)
	@mkdir -p build/views
	openvaf cells/ulv_opamp/ulv_opamp.va -o build/views/ulv_opamp.osdi

datasheet:
	$(PYTHON) -m northresh_cells.datasheet $(OPAMP_RUN)

test: all
	$(PYTHON) -m pytest -q
	$(MAKE) check-dtmos
	$(MAKE) signoff

FORCE:

clean:
	rm -rf build
