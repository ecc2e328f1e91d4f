* ixsteer6_decoder -- 3+3 segmentation decoder of ixsteer6 (combinational,
* static CMOS, cells of ixsteer6_gates.spice). Ports:
*   VDD VSS D0 D1 D2 D3 D4 D5 B0 B1 B2 T1 T2 T3 T4 T5 T6 T7
*   D0..D2  binary LSB segment, passed through:  Bk = Dk
*   D3..D5  MSB segment, c = 4 D5 + 2 D4 + D3 (0..7), thermometer:
*           Tk = 1 when c >= k (k = 1..7): monotonic, one line per step.
* Verilog of the same function: blocks/ixsteer6/verilog/ixsteer6_decoder.v;
* checked against tests/cases/ixsteer6_decoder_expected.txt by
* tests/test_ixsteer6_decoder.tcl (Icarus) and
* tests/test_ixsteer6_decoder_spice.tcl (this netlist, 3 corners).
*
* Structure: each pin drives one inverter (x2 for the MSB pins, which fan
* out to up to 7 gates) giving the complement rails N0..N5; every output
* is then ONE gate from those rails, so all ten outputs have the same
* logic depth (2) and similar delay; the thermometer functions written on
* the complements (n = not c):
*   T1 = c2+c1+c0   = NAND3(n2,n1,n0)
*   T2 = c2+c1      = NAND2(n2,n1)
*   T3 = c2+c1.c0   = OAI21(A1=n1,A2=n0,B=n2)   = not((n1+n0).n2)
*   T4 = c2         = INV(n2)
*   T5 = c2.(c1+c0) = AOI21(A1=n1,A2=n0,B=n2)   = not(n1.n0+n2)
*   T6 = c2.c1      = NOR2(n2,n1)
*   T7 = c2.c1.c0   = NOR3(n2,n1,n0)
*   Bk = INV(nk)
* 16 gates, 52 transistors. Decoder delays do not reach the output: every
* line is retimed by a flip-flop on one clock (ixsteer6_digital).
.subckt ixsteer6_decoder VDD VSS D0 D1 D2 D3 D4 D5 B0 B1 B2 T1 T2 T3 T4 T5 T6 T7
* complement rails
XI0 VDD VSS D0 N0 ixsteer6_inv
XI1 VDD VSS D1 N1 ixsteer6_inv
XI2 VDD VSS D2 N2 ixsteer6_inv
XI3 VDD VSS D3 N3 ixsteer6_inv2
XI4 VDD VSS D4 N4 ixsteer6_inv2
XI5 VDD VSS D5 N5 ixsteer6_inv2
* binary segment: passed through (one inverter back)
XB0 VDD VSS N0 B0 ixsteer6_inv
XB1 VDD VSS N1 B1 ixsteer6_inv
XB2 VDD VSS N2 B2 ixsteer6_inv
* thermometer segment (c2 c1 c0 = D5 D4 D3, n2 n1 n0 = N5 N4 N3)
XT1 VDD VSS N5 N4 N3 T1 ixsteer6_nand3
XT2 VDD VSS N5 N4 T2 ixsteer6_nand2
XT3 VDD VSS N4 N3 N5 T3 ixsteer6_oai21
XT4 VDD VSS N5 T4 ixsteer6_inv
XT5 VDD VSS N4 N3 N5 T5 ixsteer6_aoi21
XT6 VDD VSS N5 N4 T6 ixsteer6_nor2
XT7 VDD VSS N5 N4 N3 T7 ixsteer6_nor3
.ends ixsteer6_decoder
