# ixsteer -- front door. Everything generated goes to build/.
#   make signoff      full sign-off: 15 corners, schematic + extracted, MC,
#                     DRC, LVS, views, datasheet
#   make test         CI short form (tt 27, ss 125, ff -40), faults, views
#   make faults       planted faults, one row per fault
#   make mc RUNS=N SEED=S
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

.DELETE_ON_ERROR:
.PHONY: signoff test setup lint layout drc lvs wellcheck extract pinorder lef png \
        char-sch char-ext check mc faults views datasheet rcfull coupling kpex clean

signoff: SET = full
signoff: setup lint layout drc lvs wellcheck extract pinorder coupling lef rcfull char-sch char-ext mc check views datasheet
	@echo "signoff complete: see $(B)/check.txt and docs/datasheet.md"

test:
	$(TCLSH) tests/run.tcl

setup:
	$(TCLSH) flow/setup.tcl

lint:
	$(TCLSH) flow/lint.tcl netlist/*.spice bench/*.spice

# file targets: the layout and its extraction are remade only when their
# sources change (every check below reads the same GDS)
$(GDS): $(wildcard layout/*.tcl) flow/layout.tcl flow/lib.tcl
	$(TCLSH) flow/layout.tcl --out $(B)/layout

$(RC): $(GDS) flow/extract.tcl flow/magic_rc.tcl
	$(TCLSH) flow/extract.tcl $(GDS)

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

png: layout
	$(TCLSH) flow/png.tcl $(GDS) docs/layout.png

char-sch:
	$(TCLSH) flow/run_corners.tcl -view sch -dut $(SCH) -set $(SET) -form $(FORM)

char-ext: pinorder
	$(TCLSH) flow/run_corners.tcl -view ext -dut $(RC) -set $(SET) -form $(FORM)

check:
	$(TCLSH) flow/check.tcl -views "sch ext" -set $(SET) -require "mc layout" -report $(B)/check.txt

mc:
	$(TCLSH) flow/mc.tcl -runs $(RUNS) -seed $(SEED)

faults:
	$(TCLSH) flow/faults.tcl

views:
	$(TCLSH) flow/views.tcl

datasheet:
	$(TCLSH) flow/datasheet.tcl -set $(SET)

# second extractor: klayout-pex (2.5D) on the same GDS, compared with Magic
# net by net, device by device and figure by figure (flow/kpex_flow.tcl)
kpex: setup $(RC)
	$(TCLSH) flow/kpex_flow.tcl -cell ixsteer -gds $(GDS) -sch $(SCH) -rc $(RC) \
	    -out $(B)/kpex -doc docs/extraction_compare.md -explain docs/hand/ixsteer_pex_explain.tcl

clean:
	rm -rf $(B)
