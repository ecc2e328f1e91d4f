* ixsteer6_core -- analog part of ixsteer6: reference, 63 unit cells (3+3
* segmentation), load pads and dummy sources, driven by the ten RETIMED
* lines (flip-flop outputs). Its own subcircuit so that a Verilog model of
* the decoder and flip-flops (blocks/ixsteer6/verilog/ixsteer6_digital.v,
* through d_cosim) can drive it in co-simulation (issue M9).
* Ports: VDD VSS IREF B0 B1 B2 T1 T2 T3 T4 T5 T6 T7 OUTP OUTN
*   IREF   10 uA drawn OUT of the pin by the user; the pin sits at
*          VDD - |Vgs(ref)|: 0.58..1.36 V over corners and 1.62..1.98 V
*          (measured on the schematic: 0.583 V at sf -40 C, 1.62 V ..
*          1.356 V at fs 125 C, 1.98 V; hand analysis 5)
*   B0..B2 binary LSB segment: line Bk drives 2^k units (1, 2, 4)
*   T1..T7 unary MSB segment: each line drives one element of 8 units
*   D = 1 on a line steers its units to OUTP: all lines high (code 63)
*   gives 63 x 5 uA = 315 uA on OUTP.
* Uses ixsteer6_unit and ixsteer6_pad (ixsteer6_unit.spice).
*
* Unit naming: XU<line>_<n>. Every retimed line sees 8 unit-driver inputs:
* B0 1 unit + 7 pads, B1 2 + 6, B2 4 + 4, Tk 8 units.
*
* Array (docs/ixsteer6_hand_analysis.md, section 9): 65 low-Vt 7.5/5 sources
* (63 units + 2 reference legs) fill an inner 5 x 13 grid exactly, with the
* LSB unit at the centre and every other group in point-symmetric pairs
* (common centroid); a ring of 40 dummies makes it 7 x 15 = 105 devices.
.subckt ixsteer6_core VDD VSS IREF B0 B1 B2 T1 T2 T3 T4 T5 T6 T7 OUTP OUTN
* reference: two legs, each a copy of one unit's source and on-switch
* (pfet_01v8_lvt 7.5/5, then pfet_01v8 0.5/0.2 with its gate on VSS like an
* on-switch), in parallel: 10 uA, two units' worth. Two unit devices and not
* one 14/5: the mirror ratio 2:1 is then a count of identical devices (no
* W-dependent edge effect in the ratio) and the two legs sit as a
* symmetric pair in the array. The replica switches put each leg's drain
* NSR where a unit's NS sits, so reference and units run at the same Vds
* (ixsteer's replica, hand analysis of ixsteer 12.3). The pin voltage is
* VDD - |Vgs| of a 7.5/5 at 5 uA, 10 mV above that of ixsteer's 14/5 at
* 10 uA (hand analysis 5).
XMREF0 NSR0 IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=5
XMRS0 IREF VSS NSR0 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.2
XMREF1 NSR1 IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=5
XMRS1 IREF VSS NSR1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.2
* binary LSB segment
XUB0_0 VDD VSS IREF B0 OUTP OUTN ixsteer6_unit
XUB1_0 VDD VSS IREF B1 OUTP OUTN ixsteer6_unit
XUB1_1 VDD VSS IREF B1 OUTP OUTN ixsteer6_unit
XUB2_0 VDD VSS IREF B2 OUTP OUTN ixsteer6_unit
XUB2_1 VDD VSS IREF B2 OUTP OUTN ixsteer6_unit
XUB2_2 VDD VSS IREF B2 OUTP OUTN ixsteer6_unit
XUB2_3 VDD VSS IREF B2 OUTP OUTN ixsteer6_unit
* unary MSB segment: 7 elements of 8 units
XUT1_0 VDD VSS IREF T1 OUTP OUTN ixsteer6_unit
XUT1_1 VDD VSS IREF T1 OUTP OUTN ixsteer6_unit
XUT1_2 VDD VSS IREF T1 OUTP OUTN ixsteer6_unit
XUT1_3 VDD VSS IREF T1 OUTP OUTN ixsteer6_unit
XUT1_4 VDD VSS IREF T1 OUTP OUTN ixsteer6_unit
XUT1_5 VDD VSS IREF T1 OUTP OUTN ixsteer6_unit
XUT1_6 VDD VSS IREF T1 OUTP OUTN ixsteer6_unit
XUT1_7 VDD VSS IREF T1 OUTP OUTN ixsteer6_unit
XUT2_0 VDD VSS IREF T2 OUTP OUTN ixsteer6_unit
XUT2_1 VDD VSS IREF T2 OUTP OUTN ixsteer6_unit
XUT2_2 VDD VSS IREF T2 OUTP OUTN ixsteer6_unit
XUT2_3 VDD VSS IREF T2 OUTP OUTN ixsteer6_unit
XUT2_4 VDD VSS IREF T2 OUTP OUTN ixsteer6_unit
XUT2_5 VDD VSS IREF T2 OUTP OUTN ixsteer6_unit
XUT2_6 VDD VSS IREF T2 OUTP OUTN ixsteer6_unit
XUT2_7 VDD VSS IREF T2 OUTP OUTN ixsteer6_unit
XUT3_0 VDD VSS IREF T3 OUTP OUTN ixsteer6_unit
XUT3_1 VDD VSS IREF T3 OUTP OUTN ixsteer6_unit
XUT3_2 VDD VSS IREF T3 OUTP OUTN ixsteer6_unit
XUT3_3 VDD VSS IREF T3 OUTP OUTN ixsteer6_unit
XUT3_4 VDD VSS IREF T3 OUTP OUTN ixsteer6_unit
XUT3_5 VDD VSS IREF T3 OUTP OUTN ixsteer6_unit
XUT3_6 VDD VSS IREF T3 OUTP OUTN ixsteer6_unit
XUT3_7 VDD VSS IREF T3 OUTP OUTN ixsteer6_unit
XUT4_0 VDD VSS IREF T4 OUTP OUTN ixsteer6_unit
XUT4_1 VDD VSS IREF T4 OUTP OUTN ixsteer6_unit
XUT4_2 VDD VSS IREF T4 OUTP OUTN ixsteer6_unit
XUT4_3 VDD VSS IREF T4 OUTP OUTN ixsteer6_unit
XUT4_4 VDD VSS IREF T4 OUTP OUTN ixsteer6_unit
XUT4_5 VDD VSS IREF T4 OUTP OUTN ixsteer6_unit
XUT4_6 VDD VSS IREF T4 OUTP OUTN ixsteer6_unit
XUT4_7 VDD VSS IREF T4 OUTP OUTN ixsteer6_unit
XUT5_0 VDD VSS IREF T5 OUTP OUTN ixsteer6_unit
XUT5_1 VDD VSS IREF T5 OUTP OUTN ixsteer6_unit
XUT5_2 VDD VSS IREF T5 OUTP OUTN ixsteer6_unit
XUT5_3 VDD VSS IREF T5 OUTP OUTN ixsteer6_unit
XUT5_4 VDD VSS IREF T5 OUTP OUTN ixsteer6_unit
XUT5_5 VDD VSS IREF T5 OUTP OUTN ixsteer6_unit
XUT5_6 VDD VSS IREF T5 OUTP OUTN ixsteer6_unit
XUT5_7 VDD VSS IREF T5 OUTP OUTN ixsteer6_unit
XUT6_0 VDD VSS IREF T6 OUTP OUTN ixsteer6_unit
XUT6_1 VDD VSS IREF T6 OUTP OUTN ixsteer6_unit
XUT6_2 VDD VSS IREF T6 OUTP OUTN ixsteer6_unit
XUT6_3 VDD VSS IREF T6 OUTP OUTN ixsteer6_unit
XUT6_4 VDD VSS IREF T6 OUTP OUTN ixsteer6_unit
XUT6_5 VDD VSS IREF T6 OUTP OUTN ixsteer6_unit
XUT6_6 VDD VSS IREF T6 OUTP OUTN ixsteer6_unit
XUT6_7 VDD VSS IREF T6 OUTP OUTN ixsteer6_unit
XUT7_0 VDD VSS IREF T7 OUTP OUTN ixsteer6_unit
XUT7_1 VDD VSS IREF T7 OUTP OUTN ixsteer6_unit
XUT7_2 VDD VSS IREF T7 OUTP OUTN ixsteer6_unit
XUT7_3 VDD VSS IREF T7 OUTP OUTN ixsteer6_unit
XUT7_4 VDD VSS IREF T7 OUTP OUTN ixsteer6_unit
XUT7_5 VDD VSS IREF T7 OUTP OUTN ixsteer6_unit
XUT7_6 VDD VSS IREF T7 OUTP OUTN ixsteer6_unit
XUT7_7 VDD VSS IREF T7 OUTP OUTN ixsteer6_unit
* load pads of the binary lines (8 - 2^k each)
XPB0_0 VDD VSS B0 ixsteer6_pad
XPB0_1 VDD VSS B0 ixsteer6_pad
XPB0_2 VDD VSS B0 ixsteer6_pad
XPB0_3 VDD VSS B0 ixsteer6_pad
XPB0_4 VDD VSS B0 ixsteer6_pad
XPB0_5 VDD VSS B0 ixsteer6_pad
XPB0_6 VDD VSS B0 ixsteer6_pad
XPB1_0 VDD VSS B1 ixsteer6_pad
XPB1_1 VDD VSS B1 ixsteer6_pad
XPB1_2 VDD VSS B1 ixsteer6_pad
XPB1_3 VDD VSS B1 ixsteer6_pad
XPB1_4 VDD VSS B1 ixsteer6_pad
XPB1_5 VDD VSS B1 ixsteer6_pad
XPB2_0 VDD VSS B2 ixsteer6_pad
XPB2_1 VDD VSS B2 ixsteer6_pad
XPB2_2 VDD VSS B2 ixsteer6_pad
XPB2_3 VDD VSS B2 ixsteer6_pad
* dummies: the ring around the 5 x 13 grid (gate, drain, source, body on
* VDD: off; low Vt like the units so that the implant and the etch see a
* uniform array up to its edge)
XMDUM0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=5
XMDUM1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=5
XMDUM2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=5
XMDUM3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=5
XMDUM4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=5
XMDUM5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=5
XMDUM6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=5
XMDUM7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=5
XMDUM8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=5
XMDUM9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=5
XMDUM10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=5
XMDUM11 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=5
XMDUM12 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=5
XMDUM13 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=5
XMDUM14 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=5
XMDUM15 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=5
XMDUM16 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=5
XMDUM17 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=5
XMDUM18 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=5
XMDUM19 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=5
XMDUM20 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=5
XMDUM21 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=5
XMDUM22 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=5
XMDUM23 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=5
XMDUM24 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=5
XMDUM25 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=5
XMDUM26 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=5
XMDUM27 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=5
XMDUM28 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=5
XMDUM29 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=5
XMDUM30 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=5
XMDUM31 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=5
XMDUM32 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=5
XMDUM33 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=5
XMDUM34 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=5
XMDUM35 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=5
XMDUM36 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=5
XMDUM37 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=5
XMDUM38 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=5
XMDUM39 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=5
.ends ixsteer6_core
