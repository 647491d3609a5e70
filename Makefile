TCLSH ?= tclsh
JOBS ?= $(shell nproc)
MAKEFLAGS += --no-builtin-rules

# Kits with their corners, cell types, and where fitted models go
KIT_CORNERS ?= sky130A tt_025C_1v80 ihp-sg13g2 typ_1p20V_25C
TYPES ?= inv_1 inv_8 nand2_1 nor3_1 a21oi_1 mux2_1 xor2_1
MODELS ?= models

# CI characterises this sample afresh and writes every other cell from its committed model
SAMPLE_TYPES ?= inv_1 nor3_1

LIBRARIES := sky130_fd_sc_hd sg13g2_stdcell
TYPICAL_sky130_fd_sc_hd := tt_025C_1v80
TYPICAL_sg13g2_stdcell := typ_1p20V_25C
KIT_sky130_fd_sc_hd := sky130A
KIT_sg13g2_stdcell := ihp-sg13g2

JETCOR_SOURCES := decks/arc_sweep.sp jetcor/deck.tcl jetcor/measure.tcl jetcor/grid.tcl
space := $() $()
RULES := build/rules/$(subst $(space),_,$(KIT_CORNERS) $(TYPES)).mk

.PHONY: all models model-files lib lib-from-models merge heldout test tests sample cases fault-inv8 signoff pending report clean
.DELETE_ON_ERROR:

# Whole-process wall time of a run, with the core count, for the report
STAMP = mkdir -p build/timing && echo "$$(( $$(date +%s) - $$start )) s on $$(nproc) cores, $$(date -u +%Y-%m-%d)" > build/timing/$(1).txt

# A cell left out fails the job, and the library of the cells that passed is still written
all:
	@start=$$(date +%s); \
	$(MAKE) -j $(JOBS) models; status=$$?; \
	$(MAKE) lib MODELS=$(MODELS) || status=1; \
	test $$status -eq 0 && $(call STAMP,make); \
	exit $$status

# A fit without inv_1 takes tau from the model that TAU_kit names, as "-tau PATH"
TAU_sky130A ?=
TAU_ihp-sg13g2 ?=

$(RULES): jetcor/cli.tcl jetcor/cells.tcl jetcor/kit.tcl
	@mkdir -p $(dir $@)
	$(TCLSH) jetcor/cli.tcl rules "$(KIT_CORNERS)" "$(TYPES)" > $@

include $(RULES)

# CHARACTERISATION

build/netlist/%.spice: magic/extract.tcl jetcor/netlist.tcl
	$(TCLSH) jetcor/cli.tcl netlist $(KIT_$(patsubst %/,%,$(dir $*))) $(notdir $*) > /dev/null

models: $(MODEL_FILES)
	$(TCLSH) jetcor/cli.tcl left_out "$(KIT_CORNERS)"

model-files: $(MODEL_FILES)

# LIBERTY

# One-cell libraries from every committed model, the sample's from its fresh models, then merged
SAMPLE_MODELS := $(foreach type,$(SAMPLE_TYPES),$(wildcard models/*/*/*_$(type).le))
lib-from-models:
	rm -rf build/lib
	$(TCLSH) jetcor/cli.tcl lib build/lib $(filter-out $(SAMPLE_MODELS),$(wildcard models/*/*/*.le)) > /dev/null
	$(if $(SAMPLE_TYPES),$(TCLSH) jetcor/cli.tcl lib build/lib $(foreach type,$(SAMPLE_TYPES),$(wildcard build/models/*/*/*_$(type).le)) > /dev/null)
	$(MAKE) merge

# A library with no cell written gets no file, and signoff fails on it
merge:
	@for library in $(LIBRARIES); do \
	    for folder in build/lib/$$library/*/; do \
	        if [ ! -d "$$folder" ]; then echo "no cell of $$library was written"; continue; fi; \
	        corner=$$(basename $$folder); \
	        $(TCLSH) jetcor/cli.tcl merge build/lib/$$library/jetcor_$${library}_$$corner.lib $$folder*.lib || exit 1; \
	    done; \
	done

# The held-out gate of every model just written: a cell that misses is left out of the library
# and must stand in the pending list by name
heldout:
	$(TCLSH) jetcor/cli.tcl heldout build/lib signoff/pending

# The main job's libraries, committed at the typical corners
lib:
	rm -rf build/lib
	$(TCLSH) jetcor/cli.tcl lib build/lib $(wildcard $(MODELS)/*/*/*.le) > /dev/null
	$(MAKE) merge
	@mkdir -p lib
	$(foreach library,$(LIBRARIES),cp build/lib/$(library)/jetcor_$(library)_$(TYPICAL_$(library)).lib lib/ &&) true

# TESTS

tests:
	$(TCLSH) tests/all.tcl

sample:
	rm -rf build/models
	$(MAKE) -j $(JOBS) models MODELS=build/models TYPES="$(SAMPLE_TYPES)"

# Test cases of held-out points, against the library just written
cases:
	$(TCLSH) jetcor/cli.tcl case tests/cases/first_load_interval.csv build/lib build/case/first_load_interval.txt signoff/pending

# Planted-fault build: inv_8 of one kit characterised again at its typical corner alone, with
# tau from the committed inv_1, and the libraries written with it in place of the committed one
FAULT_KIT ?= ihp-sg13g2
fault-inv8:
	rm -rf build/models build/netlist/*/*inv_8.spice build/run/$(FAULT_KIT)/*/*inv_8
	$(MAKE) -j $(JOBS) model-files MODELS=build/models TYPES=inv_8 \
	    KIT_CORNERS="$(FAULT_KIT) $$($(TCLSH) jetcor/cli.tcl typical $(FAULT_KIT))" \
	    TAU_$(FAULT_KIT)="-tau $$($(TCLSH) jetcor/cli.tcl inverter_model models $(FAULT_KIT))"
	$(MAKE) lib-from-models SAMPLE_TYPES=inv_8

signoff:
	@status=0; \
	for library in $(LIBRARIES); do \
	    signoff run signoff/$$library.toml || status=1; \
	done; \
	exit $$status

pending:
	$(TCLSH) tests/pending.tcl signoff/pending

# The README's test command; the last line counts the steps
test:
	@start=$$(date +%s); passed=0; failed=0; \
	for step in tests sample lib-from-models heldout cases signoff pending; do \
	    echo "== make $$step"; \
	    if $(MAKE) --no-print-directory $$step; then passed=$$((passed + 1)); else failed=$$((failed + 1)); echo "== make $$step failed"; fi; \
	done; \
	$(call STAMP,test); \
	echo "make test: $$passed passed, $$failed failed"; \
	test $$failed -eq 0

report:
	$(TCLSH) jetcor/report.tcl reports

clean:
	rm -rf build
