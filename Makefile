# ixsteer -- front door. Everything generated goes to build/.
#   make signoff      full sign-off: 15 corners, schematic + extracted, MC,
#                     DRC, LVS, views, datasheet
#   make test         CI short form (tt 27, ss 125, ff -40), faults, views
#   make faults       planted faults, one row per fault
#   make mc RUNS=N SEED=S [BLOCK=ixsteer] [VIEW=sch|ext] [CORNERS="tt_mm:27 ..."]
#                     [MCOUT=dir]  (Monte Carlo; N >= 200 adds the yield table)
#   make mismatch-doc docs/mismatch.md: 30-run studies of both views, a
#                     200-run study, the 1000-run benchmark if it was run
#   make mc-bench     1000 runs at tt_mm 27 with 8 processes (timing)
# Every target builds what it needs: file targets (GDS, extracted netlists,
# stamp files of the characterisation and MC runs) are remade only when
# missing or older than their sources, so `make faults` or `make check` on
# a clean clone first builds their inputs.
#   make kpex         second extractor (klayout-pex) against Magic:
#                     docs/extraction_compare.md
SHELL   := /bin/bash
TCLSH   := tclsh
B       := build
GDS     := $(B)/layout/ixsteer.gds
RC      := $(B)/layout/rc/ixsteer_rc.spice
LVSNET  := $(B)/layout/lvs/ixsteer.spice
SCH     := netlist/ixsteer.spice
SET     ?= full
FORM    ?= $(SET)
RUNS    ?= 30
SEED    ?= 1
# Monte Carlo: block, view (sch|ext), corners as lib:temp (empty = the
# block's MC corners), output directory (empty = the block's default)
BLOCK   ?= ixsteer
VIEW    ?= sch
CORNERS ?=
MCOUT   ?=
MCARGS   = -block $(BLOCK) -view $(VIEW) -runs $(RUNS) -seed $(SEED) -jobs $(JOBS) \
           $(if $(CORNERS),-corners "$(CORNERS)") $(if $(MCOUT),-out $(MCOUT))
# ngspice processes at once (the machine is shared)
JOBS    ?= 3
RCFULL  := $(B)/layout/rcfull/compare.log
CHARSRC := $(wildcard netlist/*.spice) $(wildcard bench/*.spice) flow/run_corners.tcl flow/deck.tcl \
           flow/metrics.tcl flow/stimulus.tcl flow/common.tcl
# stamps: one characterisation per view and corner set, one MC run
SCHOK   := $(B)/char/sch.$(SET).ok
EXTOK   := $(B)/char/ext.$(SET).ok
MCOK    := $(B)/mc/results.tsv
MCEXTOK := $(B)/mc_ext/results.tsv
MCSRC   := $(wildcard flow/mc*.tcl) flow/block.tcl flow/metrics.tcl flow/jobs.tcl $(wildcard netlist/*.spice)

.DELETE_ON_ERROR:
.PHONY: signoff test setup lint layout drc lvs wellcheck extract pinorder lef png \
        char-sch char-ext check mc faults views datasheet rcfull coupling clean \
        extraction-doc kpex mc-ext mismatch-doc mc-bench

signoff: SET = full
signoff: setup lint layout drc lvs wellcheck extract pinorder coupling lef rcfull extraction-doc char-sch char-ext mc mc-ext check views datasheet
	@echo "signoff complete: see $(B)/check.txt and docs/datasheet.md"

test:
	$(TCLSH) tests/run.tcl

setup:
	$(TCLSH) flow/setup.tcl

lint:
	$(TCLSH) flow/lint.tcl netlist/*.spice bench/*.spice

# file targets: the layout and its extraction are remade only when their
# sources change (every check below reads the same GDS)
$(GDS): $(wildcard layout/*.tcl) flow/layout.tcl flow/common.tcl
	$(TCLSH) flow/layout.tcl --out $(B)/layout

$(RC): $(GDS) flow/extract.tcl flow/magic_rc.tcl
	$(TCLSH) flow/extract.tcl $(GDS)

$(RCFULL): $(RC) flow/rcfull_compare.tcl
	$(TCLSH) flow/rcfull_compare.tcl $(GDS)

layout: $(GDS)

drc: layout
	$(TCLSH) flow/drc.tcl $(GDS)

lvs: layout
	$(TCLSH) flow/lvs.tcl $(GDS) $(SCH)

wellcheck: layout
	$(TCLSH) flow/wellcheck.tcl $(GDS)

extract: $(RC)

# the extracted pin order must equal the schematic's before any bench runs
pinorder: lvs extract
	$(TCLSH) flow/pinorder.tcl $(SCH) $(LVSNET)
	$(TCLSH) flow/pinorder.tcl $(SCH) $(RC)

# data-to-output coupling on the extracted netlist (glitch budget)
coupling: extract
	$(TCLSH) flow/coupling.tcl $(RC)

lef: layout
	$(TCLSH) flow/lef.tcl $(GDS)

# the sign-off extraction leaves out VDD/VSS mesh resistance: measure what
# that leaves out against a full-R extraction (docs/extraction.md)
rcfull: extract
	$(TCLSH) flow/rcfull_compare.tcl $(GDS)

# docs/extraction.md is written from the extracted netlists (sign-off
# rewrites it; `make test` checks that the committed one still matches)
extraction-doc: $(RCFULL)
	$(TCLSH) flow/extraction_doc.tcl

png: layout
	$(TCLSH) flow/png.tcl $(GDS) docs/layout.png

# char-sch / char-ext always run; the stamps let check, views and the
# datasheet run them only when their results are missing or stale
CHAR_SCH = $(TCLSH) flow/run_corners.tcl -view sch -dut $(SCH) -set $(SET) -form $(FORM) -jobs $(JOBS) && touch $(SCHOK)
CHAR_EXT = $(TCLSH) flow/run_corners.tcl -view ext -dut $(RC) -set $(SET) -form $(FORM) -jobs $(JOBS) && touch $(EXTOK)
char-sch:
	$(CHAR_SCH)
$(SCHOK): $(CHARSRC)
	$(CHAR_SCH)

char-ext: pinorder
	$(CHAR_EXT)
$(EXTOK): $(RC) $(CHARSRC)
	$(MAKE) pinorder
	$(CHAR_EXT)

check: $(SCHOK) $(EXTOK) $(MCOK) $(MCEXTOK) $(GDS)
	$(TCLSH) flow/check.tcl -views "sch ext" -set $(SET) -require "mc layout" -mcviews "mc mc_ext" -report $(B)/check.txt

# the extracted view runs only after its pin order is checked
mc: $(if $(filter ext,$(VIEW)),pinorder)
	$(TCLSH) flow/mc.tcl $(MCARGS)
$(MCOK): $(CHARSRC) $(MCSRC)
	$(TCLSH) flow/mc.tcl -block $(BLOCK) -runs $(RUNS) -seed $(SEED) -jobs $(JOBS)
# the extracted view at the block's MC corners (ixsteer: tt_mm 27 and the
# two extreme mismatch corners ss_mm 125, ff_mm -40), same seed and runs
mc-ext: pinorder
	$(TCLSH) flow/mc.tcl -block $(BLOCK) -view ext -runs $(RUNS) -seed $(SEED) -jobs $(JOBS)
$(MCEXTOK): $(RC) $(MCSRC)
	$(MAKE) pinorder
	$(TCLSH) flow/mc.tcl -block $(BLOCK) -view ext -runs $(RUNS) -seed $(SEED) -jobs $(JOBS)

# docs/mismatch.md: the 30-run studies of both views (run here: `make test`
# leaves 10-run short forms in build/mc and build/mc_ext), a 200-run study
# of the schematic (yield table), the draws test's summary, and the
# benchmark's timing if build/mc_bench holds one (make mc-bench)
mismatch-doc: mc mc-ext
	$(TCLSH) flow/mc.tcl -block $(BLOCK) -runs 200 -seed $(SEED) -jobs $(JOBS) -short 1 -out $(B)/mc_200
	$(TCLSH) tests/test_mc_draws.tcl -block $(BLOCK)
	$(TCLSH) flow/mismatch_doc.tcl -block $(BLOCK) -in $(B)/mc -ext $(B)/mc_ext -scale $(B)/mc_200 -bench $(B)/mc_bench

# the run-time benchmark of issue M10: 1000 runs at one corner, 8 processes
mc-bench:
	$(TCLSH) flow/mc.tcl -block $(BLOCK) -runs 1000 -seed $(SEED) -jobs 8 -short 1 -corners tt_mm:27 -out $(B)/mc_bench

# the planted faults build their own fault layouts; the pin-swap fault
# edits a copy of the real extracted netlist
faults: $(RC)
	$(TCLSH) flow/faults.tcl -jobs $(JOBS)

views: $(SCHOK)
	$(TCLSH) flow/views.tcl

# the datasheet is written whatever the verdicts (check.tcl is the gate)
datasheet: $(SCHOK) $(EXTOK) $(MCOK) $(MCEXTOK) $(GDS)
	$(TCLSH) flow/datasheet.tcl -set $(SET)

# second extractor: klayout-pex (2.5D) on the same GDS, compared with Magic
# net by net, device by device and figure by figure (flow/kpex_flow.tcl)
kpex: setup $(RC)
	$(TCLSH) flow/kpex_flow.tcl -cell ixsteer -gds $(GDS) -sch $(SCH) -rc $(RC) \
	    -out $(B)/kpex -doc docs/extraction_compare.md -explain docs/hand/ixsteer_pex_explain.tcl

clean:
	rm -rf $(B)
