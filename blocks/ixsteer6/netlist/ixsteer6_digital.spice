* ixsteer6_digital -- digital part of ixsteer6: clock buffer, decoder and
* ten flip-flops, one per retimed line. Same function as the Verilog model
* blocks/ixsteer6/verilog/ixsteer6_digital.v (the d_cosim stand-in, M9).
* Ports: VDD VSS CLK D0 D1 D2 D3 D4 D5 B0 B1 B2 T1 T2 T3 T4 T5 T6 T7
*   D0..D5  code, D0 the LSB; sampled at the rising edge of CLK
*   B0..B2, T1..T7  retimed lines to ixsteer6_core
* Every switch driver of the core sits behind one of these flip-flops, all
* clocked by the one buffered clock CK, so the decoder's unequal delays
* (one gate from the complement rails, but NAND3 and INV differ) are
* absorbed within the 20 ns period and the lines change together, one
* clock-to-Q after the edge (hand analysis 6).
* Clock: the pin drives one small inverter (a light, defined load for the
* user's clock); the x2 inverter drives the ten flops' local clock
* inverters (10 x ~2 fF + wire).
.subckt ixsteer6_digital VDD VSS CLK D0 D1 D2 D3 D4 D5 B0 B1 B2 T1 T2 T3 T4 T5 T6 T7
XCB1 VDD VSS CLK CKN ixsteer6_inv
XCB2 VDD VSS CKN CK ixsteer6_inv2
XDEC VDD VSS D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DT1 DT2 DT3 DT4 DT5 DT6 DT7 ixsteer6_decoder
XFB0 VDD VSS CK DB0 B0P ixsteer6_dff
XFB1 VDD VSS CK DB1 B1P ixsteer6_dff
XFB2 VDD VSS CK DB2 B2P ixsteer6_dff
* the binary lines' delay buffers (x2, then x8 as the flip-flop's own
* output). At a segment boundary the seven binary units and a unary
* element's eight move opposite ways, so the binary lines and the unary
* line must reach the units together. A unary line crosses the array:
* 75-105 fF of wiring, most of it coupling to the neighbouring tracks,
* which it charges when it switches alone; a binary line carries 35-60 fF
* near the flip-flops. Extracted, the unary line arrived 60-100 ps after
* the binary ones (x8 outputs); two inverter delays on the binary lines
* (~60 ps, tracking the flip-flops over corners: the same devices) put
* them together again (docs/ixsteer6_hand_analysis.md 7.2).
XDB0a VDD VSS B0P B0N ixsteer6_inv2
XDB0b VDD VSS B0N B0 ixsteer6_inv8
XDB1a VDD VSS B1P B1N ixsteer6_inv2
XDB1b VDD VSS B1N B1 ixsteer6_inv8
XDB2a VDD VSS B2P B2N ixsteer6_inv2
XDB2b VDD VSS B2N B2 ixsteer6_inv8
XFT1 VDD VSS CK DT1 T1 ixsteer6_dff
XFT2 VDD VSS CK DT2 T2 ixsteer6_dff
XFT3 VDD VSS CK DT3 T3 ixsteer6_dff
XFT4 VDD VSS CK DT4 T4 ixsteer6_dff
XFT5 VDD VSS CK DT5 T5 ixsteer6_dff
XFT6 VDD VSS CK DT6 T6 ixsteer6_dff
XFT7 VDD VSS CK DT7 T7 ixsteer6_dff
.ends ixsteer6_digital
