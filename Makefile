TCLSH ?= tclsh
JOBS ?= $(shell nproc)
MAKEFLAGS += --no-builtin-rules

# Kits with their corners, cell types, and where fitted models go
KIT_CORNERS ?= sky130A tt_025C_1v80 ihp-sg13g2 typ_1p20V_25C
TYPES ?= inv_1 nand2_1
MODELS ?= models

# CI characterises this sample afresh and writes every other cell from its committed model
SAMPLE_TYPES ?= inv_1 nand2_1

LIBRARIES := sky130_fd_sc_hd sg13g2_stdcell
TYPICAL_sky130_fd_sc_hd := tt_025C_1v80
TYPICAL_sg13g2_stdcell := typ_1p20V_25C
KIT_sky130_fd_sc_hd := sky130A
KIT_sg13g2_stdcell := ihp-sg13g2

JETCOR_SOURCES := decks/arc_sweep.sp jetcor/deck.tcl jetcor/measure.tcl
space := $() $()
RULES := build/rules/$(subst $(space),_,$(KIT_CORNERS) $(TYPES)).mk

.PHONY: all models lib lib-from-models merge test tests sample signoff pending report clean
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

$(RULES): jetcor/cli.tcl jetcor/cells.tcl jetcor/kit.tcl
	@mkdir -p $(dir $@)
	$(TCLSH) jetcor/cli.tcl rules "$(KIT_CORNERS)" "$(TYPES)" > $@

include $(RULES)

# CHARACTERISATION

build/netlist/%.spice: magic/extract.tcl jetcor/netlist.tcl
	$(TCLSH) jetcor/cli.tcl netlist $(KIT_$(patsubst %/,%,$(dir $*))) $(notdir $*) > /dev/null

models: $(MODEL_FILES)
	$(TCLSH) jetcor/cli.tcl left_out "$(KIT_CORNERS)"

# LIBERTY

# One-cell libraries from every committed model, the sample's from its fresh models, then merged
lib-from-models:
	rm -rf build/lib
	$(TCLSH) jetcor/cli.tcl lib build/lib $(filter-out $(foreach type,$(SAMPLE_TYPES),%_$(type).le),$(wildcard models/*/*/*.le)) > /dev/null
	$(if $(SAMPLE_TYPES),$(TCLSH) jetcor/cli.tcl lib build/lib $(foreach type,$(SAMPLE_TYPES),$(wildcard build/models/*/*/*_$(type).le)) > /dev/null)
	$(MAKE) merge

merge:
	@for library in $(LIBRARIES); do \
	    for folder in build/lib/$$library/*/; do \
	        corner=$$(basename $$folder); \
	        $(TCLSH) jetcor/cli.tcl merge build/lib/$$library/jetcor_$${library}_$$corner.lib $$folder*.lib || exit 1; \
	    done; \
	done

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
	for step in tests sample lib-from-models signoff pending; do \
	    echo "== make $$step"; \
	    if $(MAKE) --no-print-directory $$step; then passed=$$((passed + 1)); else failed=$$((failed + 1)); echo "== make $$step failed"; fi; \
	done; \
	$(call STAMP,test); \
	echo "make test: $$passed passed, $$failed failed"; \
	test $$failed -eq 0

report:
	$(TCLSH) jetcor/report.tcl reports/typical.md

clean:
	rm -rf build
