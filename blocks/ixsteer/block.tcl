# blocks/ixsteer/block.tcl -- what the shared flow needs to know of ixsteer
# (keys: flow/common.tcl, ix::use_block). 5-bit binary-weighted, unclocked:
# the data pins steer the units directly (31 units, 10 uA each).
# benches: iref, iref_sink, psrr, rout, iref_sens are the IREF interface
# and the designer's rows of issue M6 (docs/hand_analysis.md, section 12).
# mc: the mismatch study's unit cell, unit source, reference and the unit
# source as the extractor writes it (flow/mc/mc_block.tcl).
set ix::desc {
    subckt  ixsteer
    pins    {VDD VSS IREF D0 D1 D2 D3 D4 OUTP OUTN}
    bits    5
    unary   0
    clock   {}
    lsb     10e-6
    iref    10e-6
    benches {dc_transfer compliance iref iref_sink psrr rout iref_sens transient}
    lines   {D0 D1 D2 D3 D4}
    netlist ixsteer.spice
    mc {
        unit_cell ixsteer_unit unit_file ixsteer_unit.spice unit_dev XMCS unit_inst XU*
        ref_dev XMREF unit_model sky130_fd_pr__pfet_01v8_lvt unit_w 14 unit_l 5
    }
}
