TCLSH ?= tclsh
JOBS ?= $(shell nproc)
MAKEFLAGS += --no-builtin-rules

# Kits with their corners, cell types, and where fitted models go
KIT_CORNERS ?= sky130A tt_025C_1v80 sky130A ss_100C_1v60 sky130A ff_n40C_1v95 \
    ihp-sg13g2 typ_1p20V_25C ihp-sg13g2 slow_1p08V_125C ihp-sg13g2 fast_1p32V_m40C
TYPES ?= inv_1 inv_8 nand2_1 nor3_1 a21oi_1 mux2_1 xor2_1
MODELS ?= models

# CI characterises this sample afresh at the typical corners and writes every other cell and
# corner from its committed model. Of nor3_1 it runs the arcs from A, the first input of its
# function, with their side states, on the committed model's written grid, and keeps that
# model's arcs from B and C and its tau.
SAMPLE_TYPES ?= inv_1 nor3_1
SAMPLE_PINS ?= nor3_1 A

# Cell types with the related pins whose arcs alone run, for the sample; empty runs every arc
PINS ?=
TYPICAL_KIT_CORNERS := sky130A tt_025C_1v80 ihp-sg13g2 typ_1p20V_25C

LIBRARIES := sky130_fd_sc_hd sg13g2_stdcell
TYPICAL_sky130_fd_sc_hd := tt_025C_1v80
TYPICAL_sg13g2_stdcell := typ_1p20V_25C
KIT_sky130_fd_sc_hd := sky130A
KIT_sg13g2_stdcell := ihp-sg13g2

JETCOR_SOURCES := decks/arc_sweep.sp jetcor/deck.tcl jetcor/measure.tcl jetcor/grid.tcl
space := $() $()
RULES := build/rules/$(subst $(space),_,$(KIT_CORNERS) $(TYPES) $(PINS)).mk

.PHONY: all models model-files lib lib-from-models merge heldout corners paths pincap pulse pulses study strikes qcrit qcrit-check test tests sample cases fault-inv8 signoff pending report clean plain plain-check
.DELETE_ON_ERROR:

# Whole-process wall time of a run, with the core count, for the report
STAMP = mkdir -p build/timing && echo "$$(( $$(date +%s) - $$start )) s on $$(nproc) cores, $$(date -u +%Y-%m-%d)" > build/timing/$(1).txt

# A cell left out fails the job, and the library of the cells that passed is still written.
# The stamp times the characterisation alone, whether or not a cell was left out.
all:
	@start=$$(date +%s); \
	$(MAKE) -j $(JOBS) models; status=$$?; \
	$(call STAMP,make); \
	$(TCLSH) jetcor/cli.tcl sessions "$(KIT_CORNERS)" "$(TYPES)" > build/timing/make_sessions.txt || status=1; \
	$(MAKE) lib MODELS=$(MODELS) || status=1; \
	exit $$status

# A fit without inv_1 takes tau from the model that TAU_kit names, as "-tau PATH"
TAU_sky130A ?=
TAU_ihp-sg13g2 ?=

$(RULES): jetcor/cli.tcl jetcor/cells.tcl jetcor/kit.tcl
	@mkdir -p $(dir $@)
	$(TCLSH) jetcor/cli.tcl rules "$(KIT_CORNERS)" "$(TYPES)" "$(PINS)" > $@

include $(RULES)

# CHARACTERISATION

build/netlist/%.spice: magic/extract.tcl jetcor/netlist.tcl
	$(TCLSH) jetcor/cli.tcl netlist $(KIT_$(patsubst %/,%,$(dir $*))) $(notdir $*) > /dev/null

# Sessions come first, longest first, so that make starts them in that order
models: $(SESSION_ORDER) $(MODEL_FILES)
	$(TCLSH) jetcor/cli.tcl left_out "$(KIT_CORNERS)"

model-files: $(SESSION_ORDER) $(MODEL_FILES)

# LIBERTY

# One-cell libraries from every committed model, the sample's from its fresh models, then merged
SAMPLE_MODELS := $(foreach type,$(SAMPLE_TYPES),$(wildcard models/sky130A/tt_025C_1v80/*_$(type).le models/ihp-sg13g2/typ_1p20V_25C/*_$(type).le))
lib-from-models:
	rm -rf build/lib
	$(TCLSH) jetcor/cli.tcl lib build/lib $(filter-out $(SAMPLE_MODELS),$(wildcard models/*/*/*.le)) > /dev/null
	$(if $(SAMPLE_TYPES),$(TCLSH) jetcor/cli.tcl lib build/lib $(foreach type,$(SAMPLE_TYPES),$(wildcard build/models/*/*/*_$(type).le)) > /dev/null)
	$(MAKE) merge

merge:
	@for library in $(LIBRARIES); do \
	    $(TCLSH) jetcor/cli.tcl merge_corners $$library signoff/$$library.toml > /dev/null || exit 1; \
	done

# The held-out gate of every model just written: a cell that misses is left out of the library
# and must stand in the pending list by name
heldout:
	$(TCLSH) jetcor/cli.tcl heldout build/lib signoff/pending

# The main job's libraries, every written corner committed
lib:
	rm -rf build/lib
	$(TCLSH) jetcor/cli.tcl lib build/lib $(wildcard $(MODELS)/*/*/*.le) > /dev/null
	$(MAKE) merge
	@mkdir -p lib
	rm -f lib/jetcor_*.lib
	$(foreach library,$(LIBRARIES),cp build/lib/$(library)/jetcor_$(library)_*.lib lib/ &&) true

# The corner decision: signoff's reference check over every corner's library, written or left
# out, whose medians must agree with the pending list and the configurations
corners:
	@status=0; \
	for library in $(LIBRARIES); do \
	    $(TCLSH) jetcor/cli.tcl corner_config $$library build/corners/$$library.toml > /dev/null || { status=1; continue; }; \
	    signoff run build/corners/$$library.toml --only reference > build/corners/$$library.out 2>&1; \
	    $(TCLSH) jetcor/cli.tcl corners $$library build/signoff/$$library build/corners/$$library \
	        signoff/pending signoff/$$library.toml || status=1; \
	done; \
	exit $$status

# TIMED PATHS

PATH_DESIGNS := adder4 chain nand2_chain

# One design at one written corner of a library: mapping, sta, path decks and the gate. The
# netlists come first, so that parallel designs do not extract one cell at once.
paths/%: $(NETLISTS)
	$(TCLSH) jetcor/cli.tcl paths $(subst /, ,$*)

# Every written corner of both libraries
paths:
	@start=$$(date +%s); targets=""; \
	for library in $(LIBRARIES); do \
	    for corner in $$($(TCLSH) jetcor/cli.tcl written_corners $$library); do \
	        for design in $(PATH_DESIGNS); do targets="$$targets paths/$$library/$$corner/$$design"; done; \
	    done; \
	done; \
	$(MAKE) --no-print-directory -j $(JOBS) $$targets; status=$$?; \
	$(call STAMP,paths); \
	exit $$status

# PIN CAPACITANCE

# The delay-matched pin capacitance study at the typical corners, one process per kit, into a
# study file a kit in $(STUDIES). Not in CI: the report reads the committed files.
PINCAP_KITS := sky130A ihp-sg13g2
pincap: $(NETLISTS)
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory -j $(JOBS) $(addprefix pincap/,$(PINCAP_KITS)); status=$$?; \
	$(call STAMP,pincap); \
	exit $$status

pincap/%: $(NETLISTS)
	$(TCLSH) jetcor/cli.tcl pincap $* $(STUDIES)

# PULSE TABLES

# Pulse tables of the typical corners. CI characterises inv_1 afresh and compares it with the
# committed tables.
PULSE_KIT_CORNERS := $(TYPICAL_KIT_CORNERS)
PULSE_SAMPLE_TYPES ?= inv_1
PULSE_NAND2 := models/sky130A/tt_025C_1v80/sky130_fd_sc_hd__nand2_1.pulse
PULSE_STAMP ?= pulse

# Every cell's table into $(MODELS), one ngspice session a cell, longest first. A cell that fails
# writes no table and fails the job; the others are still written.
pulse: $(NETLISTS)
	@start=$$(date +%s); \
	targets=$$($(TCLSH) jetcor/cli.tcl pulse_order "$(PULSE_KIT_CORNERS)" "$(TYPES)") || exit 1; \
	$(MAKE) --no-print-directory -k -j $(JOBS) $$targets; status=$$?; \
	$(call STAMP,$(PULSE_STAMP)); \
	exit $$status

pulse-cell/%: $(NETLISTS)
	$(TCLSH) jetcor/cli.tcl pulse $(subst /, ,$*) $(MODELS) > /dev/null

# The CI step: the sample afresh against the committed tables, every committed table loaded and
# its points and cases judged again, the bare-capacitor hand calculation, the second simulation of
# one entry of the committed nand2_1 table and its stack net struck afresh at one load
pulses: $(NETLISTS)
	@status=0; \
	rm -rf build/pulse/models; \
	$(MAKE) --no-print-directory pulse MODELS=build/pulse/models TYPES="$(PULSE_SAMPLE_TYPES)" PULSE_STAMP=pulse_sample || status=1; \
	$(TCLSH) jetcor/cli.tcl pulse_compare build/pulse/models models "$(PULSE_KIT_CORNERS)" "$(PULSE_SAMPLE_TYPES)" || status=1; \
	$(TCLSH) jetcor/cli.tcl pulse_tables models "$(PULSE_KIT_CORNERS)" "$(TYPES)" signoff/pending || status=1; \
	$(TCLSH) jetcor/cli.tcl pulse_hand || status=1; \
	$(TCLSH) jetcor/cli.tcl pulse_second $(PULSE_NAND2) || status=1; \
	$(TCLSH) jetcor/cli.tcl pulse_stack $(PULSE_NAND2) || status=1; \
	exit $$status

# STRIKE DECKS

# The eq (2) study runs the strike decks of every typical path of these designs, one ngspice
# session a path, and commits one strike file a design. CI runs one path a kit afresh.
STRIKE_DESIGNS := adder4 chain nand2_chain
STRIKE_CHAIN := nand2_chain
STUDIES ?= studies
STRIKE_CI_DESIGN := adder4
# A path a library whose first stage's pulse table is not left out, since a path that starts at a
# left-out table runs no strike
STRIKE_CI_PATH_sky130_fd_sc_hd := 3
STRIKE_CI_PATH_sg13g2_stdcell := 2
library_of = $(word 1,$(subst /, ,$(1)))

# One path's session, after make paths at the typical corner: LIBRARY/DESIGN/PATH
strike-path/%: $(NETLISTS)
	$(TCLSH) jetcor/cli.tcl strike $(call library_of,$*) $(TYPICAL_$(call library_of,$*)) $(word 2,$(subst /, ,$*)) \
	    $(word 3,$(subst /, ,$*)) $(MODELS) build/strike/parts/$(call library_of,$*)/$(word 2,$(subst /, ,$*))_$(word 3,$(subst /, ,$*)).strike

# Table 3 of the 2-NAND chain where eq (2) changes widths, one ngspice session for the onset and
# one for the targets, after make paths at the typical corner: LIBRARY
TABLE3_DESIGN := nand2_chain
table3/%: $(NETLISTS)
	$(TCLSH) jetcor/cli.tcl table3 $* $(TYPICAL_$*) $(TABLE3_DESIGN) $(MODELS) \
	    $(STUDIES)/$(KIT_$*)/$(TYPICAL_$*)/$(TABLE3_DESIGN).table3

# One row of a kit's committed Table 3 run again at its charge: LIBRARY
table3-check/%: $(NETLISTS)
	$(TCLSH) jetcor/cli.tcl table3_check $* $(TYPICAL_$*) $(TABLE3_DESIGN) \
	    $(STUDIES)/$(KIT_$*)/$(TYPICAL_$*)/$(TABLE3_DESIGN).table3 build/table3/check_$*.txt

# The whole study from the committed models and pulse tables: libraries written from them, the
# designs timed, every path's session and each kit's Table 3, and the strike files merged into
# $(STUDIES)
study: $(NETLISTS)
	@$(MAKE) --no-print-directory lib-from-models SAMPLE_TYPES= || exit 1; \
	$(MAKE) --no-print-directory -j $(JOBS) $(foreach library,$(LIBRARIES),$(foreach design,$(STRIKE_DESIGNS),paths/$(library)/$(TYPICAL_$(library))/$(design))) || exit 1; \
	rm -rf build/strike/parts; \
	targets=$$($(TCLSH) jetcor/cli.tcl strike_targets "$(LIBRARIES)" "$(STRIKE_DESIGNS)") || exit 1; \
	start=$$(date +%s); \
	$(MAKE) --no-print-directory -j $(JOBS) $(addprefix table3/,$(LIBRARIES)) $$targets; status=$$?; \
	$(call STAMP,study); \
	test $$status -eq 0 || exit 1; \
	$(foreach library,$(LIBRARIES),$(foreach design,$(STRIKE_DESIGNS),$(TCLSH) jetcor/cli.tcl strike_merge \
	    $(STUDIES)/$(KIT_$(library))/$(TYPICAL_$(library))/$(design).strike build/strike/parts/$(library)/$(design)_*.strike || exit 1;)) true

# The CI step: one path a kit afresh against its committed strike file, then every committed
# strike file carried by eq (2) on the paths that make paths timed in this run, and one row of
# each kit's Table 3 run again at its committed charge
strikes: $(NETLISTS)
	@status=0; \
	rm -rf build/strike/parts; \
	$(MAKE) --no-print-directory -j $(JOBS) $(foreach library,$(LIBRARIES),strike-path/$(library)/$(STRIKE_CI_DESIGN)/$(STRIKE_CI_PATH_$(library))) || status=1; \
	$(foreach library,$(LIBRARIES),\
	    $(TCLSH) jetcor/cli.tcl strike_compare build/strike/parts/$(library)/$(STRIKE_CI_DESIGN)_$(STRIKE_CI_PATH_$(library)).strike \
	        $(STUDIES)/$(KIT_$(library))/$(TYPICAL_$(library))/$(STRIKE_CI_DESIGN).strike || status=1; \
	    $(TCLSH) jetcor/cli.tcl strike_study $(library) $(STUDIES) $(MODELS) build/strike/study_$(library).txt $(STRIKE_CHAIN) $(STRIKE_DESIGNS) || status=1;) \
	$(MAKE) --no-print-directory -j $(JOBS) $(addprefix table3-check/,$(LIBRARIES)) || status=1; \
	exit $$status

# CRITICAL CHARGE

# Every typical path of these designs at both launching levels: the bisection in one ngspice
# session a path, then the direct runs in a fresh one. make qcrit commits one study file a design.
QCRIT_DESIGNS := adder4 chain

# CI bisects this path of each library afresh against its committed critical charges, and holds
# every other path's committed charges by their direct runs alone
QCRIT_CI_DESIGN := adder4
QCRIT_CI_PATH := 3

qcrit_result = build/qcrit/$(call library_of,$(1))/$(word 2,$(subst /, ,$(1)))_$(word 3,$(subst /, ,$(1))).qcrit
qcrit_where = $(call library_of,$(1)) $(TYPICAL_$(call library_of,$(1))) $(word 2,$(subst /, ,$(1))) $(word 3,$(subst /, ,$(1)))

# One path bisected after make paths at the typical corner: LIBRARY/DESIGN/PATH
qcrit-path/%: $(NETLISTS)
	$(TCLSH) jetcor/cli.tcl qcrit $(call qcrit_where,$*) $(MODELS) $(call qcrit_result,$*)

# One path's committed critical charges held by its direct runs after make paths: LIBRARY/DESIGN/PATH
qcrit-hold/%: $(NETLISTS)
	$(TCLSH) jetcor/cli.tcl qcrit_hold $(call qcrit_where,$*) $(MODELS) $(STUDIES) $(call qcrit_result,$*)

# Every path's result in build/qcrit, the bare-capacitor anchor of each kit, and each library's
# summary for the report, which fails on a path without a result or one that its direct runs did
# not hold
QCRIT_SUMMARIES = $(foreach library,$(LIBRARIES),\
	    $(TCLSH) jetcor/cli.tcl qcrit_anchor $(KIT_$(library)) build/qcrit/anchor_$(KIT_$(library)).txt || status=1; \
	    $(TCLSH) jetcor/cli.tcl qcrit_summary $(library) build/qcrit/anchor_$(KIT_$(library)).txt \
	        build/qcrit/summary_$(library).txt $(QCRIT_DESIGNS) || status=1;)

# The study: every path bisected and held, then one study file a design in $(STUDIES). The stamp
# times the paths' sessions.
qcrit: $(NETLISTS)
	@status=0; \
	rm -rf build/qcrit; \
	targets=$$($(TCLSH) jetcor/cli.tcl qcrit_targets "$(LIBRARIES)" "$(QCRIT_DESIGNS)") || exit 1; \
	start=$$(date +%s); \
	$(MAKE) --no-print-directory -k -j $(JOBS) $$targets || status=1; \
	$(call STAMP,qcrit); \
	$(QCRIT_SUMMARIES) \
	test $$status -eq 0 || exit 1; \
	$(foreach library,$(LIBRARIES),$(foreach design,$(QCRIT_DESIGNS),\
	    $(TCLSH) jetcor/cli.tcl qcrit_merge $(library) $(design) $(STUDIES) || exit 1;)) true

# The CI step: the fixed path bisected afresh and every other path held, each study file against
# the paths just timed, the fresh path against its committed result, the anchors and summaries
qcrit-check: $(NETLISTS)
	@status=0; \
	rm -rf build/qcrit; \
	targets=$$($(TCLSH) jetcor/cli.tcl qcrit_check_targets "$(LIBRARIES)" "$(QCRIT_DESIGNS)" $(QCRIT_CI_DESIGN) $(QCRIT_CI_PATH)) || exit 1; \
	start=$$(date +%s); \
	$(MAKE) --no-print-directory -k -j $(JOBS) $$targets || status=1; \
	$(call STAMP,qcrit_check); \
	$(foreach library,$(LIBRARIES),\
	    $(TCLSH) jetcor/cli.tcl qcrit_compare $(library) $(STUDIES) $(QCRIT_CI_DESIGN) $(QCRIT_CI_PATH) \
	        build/qcrit/compare_$(library).txt $(QCRIT_DESIGNS) || status=1;) \
	$(QCRIT_SUMMARIES) \
	exit $$status

# PLAIN NETLISTS

# sky130's own SPICE netlists at every point of the corner decision's reference tables, one
# ngspice session an arc and corner, longest first, into a study file. Not in CI.
PLAIN_STUDY := studies/sky130A/plain_reference.txt

plain:
	@$(MAKE) --no-print-directory lib-from-models SAMPLE_TYPES= || exit 1; \
	$(MAKE) --no-print-directory corners || exit 1; \
	rm -rf build/plain/run; \
	commit=$$(git rev-parse --short HEAD) || exit 1; \
	targets=$$($(TCLSH) jetcor/cli.tcl plain_order "$(TYPES)") || exit 1; \
	start=$$(date +%s); \
	$(MAKE) --no-print-directory -k -j $(JOBS) $$targets; status=$$?; \
	$(call STAMP,plain); \
	test $$status -eq 0 || exit 1; \
	$(TCLSH) jetcor/cli.tcl plain_summary $(PLAIN_STUDY) "make plain at $$commit, $$(cat build/timing/plain.txt), JOBS=$(JOBS)"

plain-arc/%:
	$(TCLSH) jetcor/cli.tcl plain_arc $(subst /, ,$*) > /dev/null

# The CI step: the study's probe point in a fresh ngspice from a deck of its own
plain-check:
	$(TCLSH) jetcor/cli.tcl plain_check $(PLAIN_STUDY)

# TESTS

tests:
	$(TCLSH) tests/all.tcl

sample:
	rm -rf build/models
	$(MAKE) -j $(JOBS) models MODELS=build/models TYPES="$(SAMPLE_TYPES)" KIT_CORNERS="$(TYPICAL_KIT_CORNERS)" PINS="$(SAMPLE_PINS)"
	@mkdir -p build/timing
	$(TCLSH) jetcor/cli.tcl sessions "$(TYPICAL_KIT_CORNERS)" "$(SAMPLE_TYPES)" > build/timing/sample_sessions.txt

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
	@start=$$(date +%s); passed=0; failed=0; mkdir -p build/timing; : > build/timing/steps.txt; \
	for step in tests sample lib-from-models heldout cases corners plain-check paths pulses strikes qcrit-check signoff pending; do \
	    echo "== make $$step"; begin=$$(date +%s); \
	    if $(MAKE) --no-print-directory $$step; then passed=$$((passed + 1)); else failed=$$((failed + 1)); echo "== make $$step failed"; fi; \
	    echo "$$step $$(( $$(date +%s) - $$begin ))" >> build/timing/steps.txt; \
	done; \
	$(call STAMP,test); \
	echo "make test: $$passed passed, $$failed failed"; \
	test $$failed -eq 0

report:
	$(TCLSH) jetcor/report.tcl reports

clean:
	rm -rf build
