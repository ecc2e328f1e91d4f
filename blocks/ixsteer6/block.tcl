# blocks/ixsteer6/block.tcl -- what the shared flow needs to know of
# ixsteer6 (keys: flow/common.tcl, ix::use_block). 6-bit segmented (3
# binary LSBs + 3 thermometer-decoded MSBs), clocked: D0..D5 are sampled at
# the rising edge of CLK (docs/ixsteer6_hand_analysis.md).
# benches: the operating-point benches need an unclocked block; a clocked
# one is read in transients (flow/char/codes.tcl), and its set-up and hold
# are measured (bench/setup_hold.spice).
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
    netlist ixsteer6.spice
}
