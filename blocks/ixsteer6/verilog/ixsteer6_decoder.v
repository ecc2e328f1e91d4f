// ixsteer6_decoder -- 3+3 segmentation decoder of ixsteer6 (issue M8).
// The function the transistor-level cell implements
// (blocks/ixsteer6/netlist/ixsteer6_decoder.spice), gate for gate:
// complement rails N0..N5 (one inverter per pin), then ONE gate per output.
//   B0..B2  binary LSB segment, passed through (Bk = Dk)
//   T1..T7  thermometer of the MSB segment c = {D5,D4,D3}: Tk = (c >= k)
// Plain synthesizable Verilog-2005, combinational, no delays.
// Checked over all 64 codes against tests/cases/ixsteer6_decoder_expected.txt
// by tests/test_ixsteer6_decoder.tcl (Icarus).
`default_nettype none
module ixsteer6_decoder (
    input  wire D0, D1, D2, D3, D4, D5,
    output wire B0, B1, B2,
    output wire T1, T2, T3, T4, T5, T6, T7
);
    // complement rails (XI0..XI5)
    wire N0 = ~D0;
    wire N1 = ~D1;
    wire N2 = ~D2;
    wire N3 = ~D3;
    wire N4 = ~D4;
    wire N5 = ~D5;
    // binary segment (XB0..XB2)
    assign B0 = ~N0;
    assign B1 = ~N1;
    assign B2 = ~N2;
    // thermometer segment (XT1..XT7): c2 c1 c0 = D5 D4 D3
    assign T1 = ~(N5 & N4 & N3);           // NAND3: c >= 1
    assign T2 = ~(N5 & N4);                // NAND2: c >= 2
    assign T3 = ~((N4 | N3) & N5);         // OAI21: c >= 3
    assign T4 = ~N5;                       // INV:   c >= 4
    assign T5 = ~((N4 & N3) | N5);         // AOI21: c >= 5
    assign T6 = ~(N5 | N4);                // NOR2:  c >= 6
    assign T7 = ~(N5 | N4 | N3);           // NOR3:  c == 7
endmodule
`default_nettype wire
