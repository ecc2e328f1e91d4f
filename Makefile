# ixsteer IP -- front door. Everything generated goes to build/<block>/.
#   make signoff      full sign-off of every block: 15 corners, schematic +
#                     extracted, MC, DRC, LVS, views, datasheet; the rows it
#                     does not meet go into docs/unmet.tsv and the README
#   make test         CI short form of every block (tt 27, ss 125, ff -40),
#                     faults, views (tests/run.tcl)
#   make faults       planted faults, one row per fault
#   make mc RUNS=N SEED=S [VIEW=sch|ext] [CORNERS="tt_mm:27 ..."] [MCOUT=dir]
#                     Monte Carlo; N >= 200 adds the yield table
#   make mismatch-doc blocks/<block>/mismatch.md: 30-run studies of both
#                     views, a 200-run study, the 1000-run benchmark if run
#   make mc-bench     1000 runs at tt_mm 27 with 8 processes (timing)
#   make kpex         second extractor (klayout-pex) against Magic
#   make cosim        mixed-signal co-simulation (d_cosim + Verilator) of the
#                     blocks that have one, against their all-transistor view
# BLOCK=name restricts any target to one block (blocks/<name>/); without it
# a per-block target runs for every block in turn that takes it (only
# blocks with a co-simulation description take cosim: flow/stage.tcl
# prints which are skipped).
# Every target builds what it needs: file targets (GDS, extracted netlists,
# stamp files of the characterisation and MC runs) are remade only when
# missing or older than their sources, so `make faults` or `make check` on
# a clean clone first builds their inputs.
SHELL   := /bin/bash
TCLSH   := tclsh
BLOCKS  := $(patsubst blocks/%/block.tcl,%,$(wildcard blocks/*/block.tcl))
PERBLOCK := signoff faults mc mc-ext mismatch-doc mc-bench datasheet layout drc lvs wellcheck placement extract pinorder lef png \
            char-sch char-ext check views rcfull coupling extraction-doc kpex kpex-quick \
            cosim
SET     ?= full
FORM    ?= $(SET)
RUNS    ?= 30
SEED    ?= 1
# ngspice processes at once (the machine is shared)
JOBS    ?= 3
# Monte Carlo: view (sch|ext), corners as lib:temp (empty = the block's MC
# corners), output directory (empty = the block's default)
VIEW    ?= sch
CORNERS ?=
MCOUT   ?=
MCARGS   = -view $(VIEW) -runs $(RUNS) -seed $(SEED) -jobs $(JOBS) \
           $(if $(CORNERS),-corners "$(CORNERS)") $(if $(MCOUT),-out $(MCOUT))

.DELETE_ON_ERROR:
.PHONY: test setup lint clean $(PERBLOCK)

test:
	$(TCLSH) tests/run.tcl $(if $(BLOCK),-block $(BLOCK))

setup:
	$(TCLSH) flow/setup.tcl

lint:
	$(TCLSH) flow/lint.tcl netlist/*.spice blocks/*/netlist/*.spice bench/*.spice

clean:
	rm -rf build

ifeq ($(BLOCK),)
# ---- no block named: run the target for every block, report all ----------
$(PERBLOCK):
	@rc=0; for b in $(BLOCKS); do \
	    $(TCLSH) flow/stage.tcl -block $$b $@; s=$$?; \
	    if [ $$s = 3 ]; then continue; elif [ $$s != 0 ]; then rc=1; continue; fi; \
	    echo "==== $@ BLOCK=$$b"; \
	    $(MAKE) --no-print-directory $@ BLOCK=$$b || rc=1; done; exit $$rc
else
# ---- one block --------------------------------------------------------------
export BLOCK
B       := build/$(BLOCK)
BD      := blocks/$(BLOCK)
GDS     := $(B)/layout/$(BLOCK).gds
RC      := $(B)/layout/rc/$(BLOCK)_rc.spice
LVSNET  := $(B)/layout/lvs/$(BLOCK).spice
SCH     := $(BD)/netlist/$(BLOCK).spice
RCFULL  := $(B)/layout/rcfull/compare.log
BLKSRC  := $(BD)/block.tcl $(wildcard $(BD)/netlist/*.spice)
# what makes the figures (ix::flow_files, the runs' made_flow): a run is
# remade whenever its fingerprint would change
FLOWSRC := $(shell $(TCLSH) flow/flow_files.tcl -block $(BLOCK) flow)
CHARSRC := $(BLKSRC) $(FLOWSRC)
# stamps: one characterisation per view and corner set, one MC run
SCHOK   := $(B)/char/sch.$(SET).ok
EXTOK   := $(B)/char/ext.$(SET).ok
MCOK    := $(B)/mc/results.tsv
MCEXTOK := $(B)/mc_ext/results.tsv
MCSRC   := $(FLOWSRC) $(BLKSRC)

# the check's verdicts do not stop the sign-off: every row unmet or not
# measured goes into docs/unmet.tsv and the README (flow/signoff.tcl), the
# views and the datasheet are written, and the sign-off is complete (exit
# 0) only when that list has no row of the block
signoff: SET = full
signoff: setup lint layout drc lvs wellcheck placement extract pinorder coupling lef rcfull extraction-doc char-sch char-ext mc mc-ext
	$(TCLSH) flow/check.tcl -views "sch ext" -set full -require "mc layout" -mcviews "mc mc_ext" -report $(B)/check.txt -unmet $(B)/unmet.tsv || true
	$(MAKE) --no-print-directory views datasheet SET=full
	$(TCLSH) flow/signoff.tcl -record $(B)/unmet.tsv

# file targets: the layout and its extraction are remade only when their
# sources change (every check below reads the same GDS)
$(GDS): $(wildcard layout/*.tcl) $(wildcard $(BD)/*.tcl) $(wildcard $(BD)/netlist/*.spice) flow/phys/layout.tcl flow/common.tcl
	$(TCLSH) flow/phys/layout.tcl --out $(B)/layout

$(RC): $(GDS) flow/phys/extract.tcl flow/phys/magic_rc.tcl
	$(TCLSH) flow/phys/extract.tcl $(GDS)

$(RCFULL): $(RC) flow/phys/rcfull_compare.tcl
	$(TCLSH) flow/phys/rcfull_compare.tcl $(GDS)

layout: $(GDS)

drc: layout
	$(TCLSH) flow/phys/drc.tcl $(GDS)

lvs: layout
	$(TCLSH) flow/phys/lvs.tcl $(GDS) $(SCH)

wellcheck: layout
	$(TCLSH) flow/phys/wellcheck.tcl $(GDS)

# the common-centroid placement of the generated layout: every unit traced
# in the extraction to its data line, against the map (flow/phys/placement.tcl)
placement: layout
	$(TCLSH) flow/phys/placement.tcl $(GDS)

extract: $(RC)

# the extracted pin order must equal the schematic's before any bench runs,
# and the schematic's diffusion geometry (ad/pd/as/ps) the drawn one
pinorder: lvs extract
	$(TCLSH) flow/phys/pinorder.tcl $(SCH) $(LVSNET)
	$(TCLSH) flow/phys/pinorder.tcl $(SCH) $(RC)
	$(TCLSH) flow/phys/diffusion.tcl $(RC)

# data-to-output coupling on the extracted netlist (glitch budget)
coupling: extract
	$(TCLSH) flow/phys/coupling.tcl $(RC)

lef: layout
	$(TCLSH) flow/views/lef.tcl $(GDS)

# the sign-off extraction leaves out VDD/VSS mesh resistance: measure what
# that leaves out against a full-R extraction ($(BD)/extraction.md)
rcfull: extract
	$(TCLSH) flow/phys/rcfull_compare.tcl $(GDS)

# $(BD)/extraction.md is written from the extracted netlists (sign-off
# rewrites it; `make test` checks that the committed one still matches)
extraction-doc: $(RCFULL)
	$(TCLSH) flow/phys/extraction_doc.tcl

png: layout
	$(TCLSH) flow/phys/png.tcl $(GDS) $(BD)/img/layout.png

# char-sch / char-ext always run; the stamps let check, views and the
# datasheet run them only when their results are missing or stale
CHAR_SCH = $(TCLSH) flow/char/run_corners.tcl -view sch -dut $(SCH) -set $(SET) -form $(FORM) -jobs $(JOBS) && touch $(SCHOK)
CHAR_EXT = $(TCLSH) flow/char/run_corners.tcl -view ext -dut $(RC) -set $(SET) -form $(FORM) -jobs $(JOBS) && touch $(EXTOK)
char-sch:
	$(CHAR_SCH)
$(SCHOK): $(CHARSRC)
	$(CHAR_SCH)

char-ext: pinorder
	$(CHAR_EXT)
$(EXTOK): $(RC) $(CHARSRC)
	$(MAKE) pinorder
	$(CHAR_EXT)

# the extracted view's MC is held in the short set only where the block's
# CI form runs it (flow/stage.tcl mc-ext-ci; ixsteer6: make signoff only)
MCEXTCI := $(if $(filter short,$(SET)),$(shell $(TCLSH) flow/stage.tcl -block $(BLOCK) mc-ext-ci >/dev/null && echo mc_ext),mc_ext)
check: $(SCHOK) $(EXTOK) $(MCOK) $(if $(MCEXTCI),$(MCEXTOK)) $(GDS)
	$(TCLSH) flow/check.tcl -views "sch ext" -set $(SET) -require "mc layout" -mcviews "mc $(MCEXTCI)" -report $(B)/check.txt

# the extracted view runs only after its pin order is checked
mc: $(if $(filter ext,$(VIEW)),pinorder)
	$(TCLSH) flow/mc/mc.tcl $(MCARGS)
$(MCOK): $(MCSRC)
	$(TCLSH) flow/mc/mc.tcl -runs $(RUNS) -seed $(SEED) -jobs $(JOBS)
# the extracted view at the block's MC corners (tt_mm 27 and the two
# extreme mismatch corners ss_mm 125, ff_mm -40), same seed and runs
mc-ext: pinorder
	$(TCLSH) flow/mc/mc.tcl -view ext -runs $(RUNS) -seed $(SEED) -jobs $(JOBS)
$(MCEXTOK): $(RC) $(MCSRC)
	$(MAKE) pinorder
	$(TCLSH) flow/mc/mc.tcl -view ext -runs $(RUNS) -seed $(SEED) -jobs $(JOBS)

# $(BD)/mismatch.md: the 30-run studies of both views (run here: `make test`
# leaves 10-run short forms in build/<block>/mc and mc_ext), a 200-run
# study of the schematic (yield table), the draws test's summary, and the
# benchmark's timing if build/<block>/mc_bench holds one (make mc-bench)
mismatch-doc: mc mc-ext
	$(TCLSH) flow/mc/mc.tcl -runs 200 -seed $(SEED) -jobs $(JOBS) -short 1 -out $(B)/mc_200
	$(TCLSH) tests/test_mc_draws.tcl
	$(TCLSH) flow/mc/mismatch_doc.tcl -in $(B)/mc -ext $(B)/mc_ext -scale $(B)/mc_200 -bench $(B)/mc_bench

# the run-time benchmark of issue M10: 1000 runs at one corner, 8 processes
mc-bench:
	$(TCLSH) flow/mc/mc.tcl -runs 1000 -seed $(SEED) -jobs 8 -short 1 -corners tt_mm:27 -out $(B)/mc_bench

# the planted faults build their own fault layouts; the pin-swap fault
# edits a copy of the real extracted netlist
faults: $(RC)
	$(TCLSH) flow/faults.tcl -jobs $(JOBS)

views: $(SCHOK)
	$(TCLSH) flow/views/views.tcl

# the datasheet is written whatever the verdicts (check.tcl is the gate)
datasheet: $(SCHOK) $(EXTOK) $(MCOK) $(MCEXTOK) $(GDS)
	$(TCLSH) flow/views/datasheet.tcl -set $(SET)

# mixed-signal co-simulation (flow/cosim/): the Verilog digital part in
# d_cosim (Verilator model built in $(B)/cosim/ by vlnggen) drives the
# transistor-level core; DC per code, settling and glitch against the
# all-transistor block at tt 27, ss 125, ff -40; the decoder alone in
# d_cosim against its Icarus results. Fails clearly for a block without a
# co-simulation description.
cosim: setup
	$(TCLSH) flow/cosim/decoder_cosim.tcl
	$(TCLSH) flow/cosim/cosim.tcl -jobs $(JOBS)

# second extractor: klayout-pex (2.5D) on the same GDS, compared with Magic
# net by net, device by device and figure by figure (flow/kpex/kpex_flow.tcl)
kpex: setup $(RC)
	$(TCLSH) flow/kpex/kpex_flow.tcl -cell $(BLOCK) -gds $(GDS) -sch $(SCH) -rc $(RC) -out $(B)/kpex
# its quick form (make test): one corner, the device and pin checks
kpex-quick: setup $(RC)
	$(TCLSH) flow/kpex/kpex_flow.tcl -quick 1 -cell $(BLOCK) -gds $(GDS) -sch $(SCH) -rc $(RC) -out $(B)/kpex_quick
endif
