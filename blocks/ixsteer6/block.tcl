# blocks/ixsteer6/block.tcl -- what the shared flow needs to know of
# ixsteer6 (keys: flow/common.tcl, ix::use_block). 6-bit segmented (3
# binary LSBs + 3 thermometer-decoded MSBs), clocked: D0..D5 are sampled at
# the rising edge of CLK (docs/ixsteer6_hand_analysis.md).
# benches: the operating-point benches need an unclocked block; a clocked
# one is read in transients (flow/char/codes.tcl), and its set-up and hold
# are measured (bench/setup_hold.spice).
# tr_max_short: the transient bench's maximum step in the CI form. The
# glitch impulses of every boundary at 1 ns are within 0.06 pV.s of a
# 100 ps run (schematic, tt 27, 1.8 V; 200 ps: within 0.05), settling and
# the record's figures likewise (docs/ixsteer6_hand_analysis.md 7); 1 ns
# takes 0.8 x the time of 200 ps.
# ci: the CI form (make test) of this block holds its rows at typical and
# at two extreme corners: the typical corner on the extracted view (tt
# 27, all three supplies: settling at 1.62 V has the least margin), the
# extremes on the schematic (ss 125 and ff -40, 1.8 V); the schematic at
# tt 27 runs its DC transfer and IREF benches only (the views' model
# parameters). The extracted view also runs its 1.8 V transient at ff 125
# C, with the DC transfer at 1.8 V that settling and SNDR are measured
# against: the corner of the largest supply current (the fastest edges into the
# extraction's wiring, and leakage), where the average supply current
# misses the brief's 0.4 mA (0.4011 mA: docs/unmet.tsv; CI holds it not
# to get worse). The rows of the 64-point record (SNDR, SFDR, the SNDR
# losses, the average supply current with the record running;
# stim::record_rows) are held where the 1.8 V transient runs (record
# corners: tt 27, the schematic's extremes, the extracted ff 125; the
# brief's CI rule for the supply current, flow/brief_scope.tsv: typical
# and two extreme corners), and make signoff holds the record at every
# corner and supply. Measured on one core (2026-12-17): the 1.8 V
# transient (settling, glitch, 64-point record) ~9 min on either view, a
# supply limit's transient ~4 min, set-up/hold ~5 min, a staircase 2-3
# min; the earlier form (the schematic's transient at tt 27 and its
# supply limits too) took over 100 min of make test on two cores. The
# klayout-pex quick form runs for ixsteer in make test (the same script:
# its plumbing and device comparison); for this
# block in make kpex (its 2.5D extraction alone takes ~4 min of one core).
# make signoff runs all of the rest at the 15 corners.
# mc: the unit source as the extractor writes it; the schematic's DC
# transfer read on the analog core (sch_core: an operating point per code,
# the retimed lines driven from the decoder's expected-output file,
# flow/mc/mc_block.tcl); the extracted view (flat) through a clocked
# staircase per run. The short Monte Carlo of make test: 10 runs at tt_mm
# 27 on the schematic (ci_ext_runs 0: the extracted view's staircases are
# sign-off's, 30 runs at three corners on both views). No single-device
# study (the lab's method is the brief's study of ixsteer; flow/mc/mc.tcl).
#
# cosim: the mixed-signal co-simulation (issue M9, flow/cosim/). The
# Verilog of the digital part runs in ngspice's d_cosim (Verilator model)
# and drives the transistor-level analog part, a subcircuit of the same
# netlist as the all-transistor block.
#   verilog  the digital top's sources (first: the top's file)
#   top      its top module (one module: one d_cosim instance per deck)
#   decoder  {file module} of the combinational decoder alone (checked in
#            d_cosim against its Icarus results and the expected file)
#   expected the decoder's one expected-output file (tests/cases/)
#   icarus_tb the decoder's Icarus testbench (tests/cases/)
#   core     the analog subcircuit the Verilog drives, and its pin order
#   digital  the transistor subcircuit the Verilog stands for
#   flop, lineload, clkbuf  cells of the edge deck that measures the
#            transistor flip-flop's output edge (flop: VDD VSS CK D Q; the
#            load of one line: N x a cell VDD VSS IN; the clock buffer:
#            inverters VDD VSS A Y): the dac_bridge takes that edge
#   lines    the retimed lines (Verilog outputs = core inputs) with the
#            number of units each one steers
#   steps    code steps whose settling and glitch are compared (the
#            major carry and every segment boundary, both ways, and full
#            scale); short: the one step of the CI short form
#   plant    the planted faults of tests/test_cosim_fault.tcl (patched
#            copies in build/): {LINE CODE} decoder output LINE inverted
#            at CODE; retime: the LINE taken out of its flip-flop
set ix::desc {
    subckt  ixsteer6
    pins    {VDD VSS IREF CLK D0 D1 D2 D3 D4 D5 OUTP OUTN}
    bits    6
    unary   3
    clock   CLK
    lsb     5e-6
    iref    10e-6
    benches {dc_transfer iref setup_hold transient}
    lines   {B0 B1 B2 T1 T2 T3 T4 T5 T6 T7}
    tr_max_short 1n
    ci      {ext_corners {{tt 27} {ff 125}} supply_corners {{tt 27}} supply_views {ext}
             record_corners {{tt 27} {ss 125} {ff -40} {ff 125}}
             corner_benches {{sch tt 27} {dc_transfer iref} {ext ff 125} {dc_transfer transient}}
             signoff_only {kpex-quick}}
    netlist ixsteer6.spice
    mc {
        unit_model sky130_fd_pr__pfet_01v8_lvt unit_w 7.5 unit_l 5
        sch_core {subckt ixsteer6_core pins {VDD VSS IREF B0 B1 B2 T1 T2 T3 T4 T5 T6 T7 OUTP OUTN}}
        ci_runs 10 ci_ext_runs 0 ci_corners {tt_mm:27}
    }
    cosim {
        verilog   {verilog/ixsteer6_digital.v verilog/ixsteer6_decoder.v}
        top       ixsteer6_digital
        decoder   {verilog/ixsteer6_decoder.v ixsteer6_decoder}
        expected  tests/cases/ixsteer6_decoder_expected.txt
        icarus_tb tests/cases/ixsteer6_decoder_tb.v
        core      ixsteer6_core
        core_pins {VDD VSS IREF B0 B1 B2 T1 T2 T3 T4 T5 T6 T7 OUTP OUTN}
        digital   ixsteer6_digital
        flop      ixsteer6_dff
        lineload  {ixsteer6_pad 8}
        clkbuf    {ixsteer6_inv ixsteer6_inv2}
        lines     {B0 1 B1 2 B2 4 T1 8 T2 8 T3 8 T4 8 T5 8 T6 8 T7 8}
        steps     {0 63 63 0 7 8 8 7 15 16 16 15 23 24 24 23 31 32 32 31 39 40 40 39 47 48 48 47 55 56 56 55}
        short     {31 32}
        plant     {T5 37}
        retime    T4
    }
}
