# ixsteer -- front door. Everything generated goes to build/.
#   make signoff      full sign-off: 15 corners, schematic + extracted, MC,
#                     DRC, LVS, views, datasheet
#   make test         CI short form (tt 27, ss 125, ff -40), faults, views
#   make faults       planted faults, one row per fault
#   make mc RUNS=N SEED=S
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
# ngspice processes at once (the machine is shared)
JOBS    ?= 3
RCFULL  := $(B)/layout/rcfull/compare.log
CHARSRC := $(wildcard netlist/*.spice) $(wildcard bench/*.spice) flow/run_corners.tcl flow/deck.tcl \
           flow/metrics.tcl flow/stimulus.tcl flow/common.tcl
# stamps: one characterisation per view and corner set, one MC run
SCHOK   := $(B)/char/sch.$(SET).ok
EXTOK   := $(B)/char/ext.$(SET).ok
MCOK    := $(B)/mc/results.tsv

.DELETE_ON_ERROR:
.PHONY: signoff test setup lint layout drc lvs wellcheck extract pinorder lef png \
        char-sch char-ext check mc faults views datasheet rcfull coupling clean \
        extraction-doc kpex

signoff: SET = full
signoff: setup lint layout drc lvs wellcheck extract pinorder coupling lef rcfull extraction-doc char-sch char-ext mc check views datasheet
	@echo "signoff complete: see $(B)/check.txt and docs/datasheet.md"

test:
	$(TCLSH) tests/run.tcl

setup:
	$(TCLSH) flow/setup.tcl

lint:
	$(TCLSH) flow/lint.tcl netlist/*.spice bench/*.spice

# file targets: the layout and its extraction are remade only when their
# sources change (every check below reads the same GDS)
$(GDS): $(wildcard layout/*.tcl) blocks/ixsteer/layout.tcl flow/layout.tcl flow/common.tcl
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

check: $(SCHOK) $(EXTOK) $(MCOK) $(GDS)
	$(TCLSH) flow/check.tcl -views "sch ext" -set $(SET) -require "mc layout" -report $(B)/check.txt

mc:
	$(TCLSH) flow/mc.tcl -runs $(RUNS) -seed $(SEED) -jobs $(JOBS)
$(MCOK): $(CHARSRC) $(wildcard flow/mc*.tcl)
	$(TCLSH) flow/mc.tcl -runs $(RUNS) -seed $(SEED) -jobs $(JOBS)

# the planted faults build their own fault layouts; the pin-swap fault
# edits a copy of the real extracted netlist
faults: $(RC)
	$(TCLSH) flow/faults.tcl -jobs $(JOBS)

views: $(SCHOK)
	$(TCLSH) flow/views.tcl

# the datasheet is written whatever the verdicts (check.tcl is the gate)
datasheet: $(SCHOK) $(EXTOK) $(MCOK) $(GDS)
	$(TCLSH) flow/datasheet.tcl -set $(SET)

# second extractor: klayout-pex (2.5D) on the same GDS, compared with Magic
# net by net, device by device and figure by figure (flow/kpex_flow.tcl)
kpex: setup $(RC)
	$(TCLSH) flow/kpex_flow.tcl -cell ixsteer -gds $(GDS) -sch $(SCH) -rc $(RC) \
	    -out $(B)/kpex -doc docs/extraction_compare.md -explain docs/hand/ixsteer_pex_explain.tcl

clean:
	rm -rf $(B)
