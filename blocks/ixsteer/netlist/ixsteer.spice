* ixsteer -- 5-bit binary-weighted current-steering DAC, SKY130, 1.8 V.
* Interface contract (pin order): VDD VSS IREF D0 D1 D2 D3 D4 OUTP OUTN
*   IREF  10 uA drawn OUT of this pin by the user (diode-connected reference);
*         the pin sits at VDD - |Vgs(ref)|: 0.57..1.35 V over corners and
*         1.62..1.98 V (measured 0.575 V at sf -40 C, 1.62 V .. 1.340 V at
*         fs 125 C, 1.98 V: datasheet, "IREF interface";
*         docs/hand_analysis.md, section 12)
*   D0    LSB; code 31 steers all 31 units to OUTP
* 31 real unit instances: bit k has 2^k units (ngspice m= on subcircuits is
* not relied upon). 32 dummy sources complete the 8x8 common-centroid array
* (28 in the outer ring, 4 inside); their terminals all sit on VDD.
* Generated layout must match this netlist in LVS (flow/lvs.tcl).
.include ixsteer_unit.spice

.subckt ixsteer VDD VSS IREF D0 D1 D2 D3 D4 OUTP OUTN
* reference: unit-size low-Vt source (same device and W/L as the units),
* diode-connected through XMRS, an always-on replica of the unit's switch
* (pfet_01v8 1/0.2, gate on VSS like the on-switch's gate): the reference's
* drain NSR sits where each unit's NS sits, so reference and unit run at the
* same Vds and the mirror ratio does not move with VDD (hand analysis 12.2).
* Low Vt (pfet_01v8_lvt) lowers |Vgs| from 1.47 V to 1.04 V at the worst
* corner, so the IREF pin stays >= 0.57 V at VDD 1.62 V (0.575 V measured at
* sf -40 C; section 12.1).
XMREF NSR IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=5 ad=4.06 pd=28.58 as=4.06 ps=28.58
XMRS IREF VSS NSR VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 pd=2.58 as=0.29 ps=2.58
XU0_0 VDD VSS IREF D0 OUTP OUTN ixsteer_unit
XU1_0 VDD VSS IREF D1 OUTP OUTN ixsteer_unit
XU1_1 VDD VSS IREF D1 OUTP OUTN ixsteer_unit
XU2_0 VDD VSS IREF D2 OUTP OUTN ixsteer_unit
XU2_1 VDD VSS IREF D2 OUTP OUTN ixsteer_unit
XU2_2 VDD VSS IREF D2 OUTP OUTN ixsteer_unit
XU2_3 VDD VSS IREF D2 OUTP OUTN ixsteer_unit
XU3_0 VDD VSS IREF D3 OUTP OUTN ixsteer_unit
XU3_1 VDD VSS IREF D3 OUTP OUTN ixsteer_unit
XU3_2 VDD VSS IREF D3 OUTP OUTN ixsteer_unit
XU3_3 VDD VSS IREF D3 OUTP OUTN ixsteer_unit
XU3_4 VDD VSS IREF D3 OUTP OUTN ixsteer_unit
XU3_5 VDD VSS IREF D3 OUTP OUTN ixsteer_unit
XU3_6 VDD VSS IREF D3 OUTP OUTN ixsteer_unit
XU3_7 VDD VSS IREF D3 OUTP OUTN ixsteer_unit
XU4_0 VDD VSS IREF D4 OUTP OUTN ixsteer_unit
XU4_1 VDD VSS IREF D4 OUTP OUTN ixsteer_unit
XU4_2 VDD VSS IREF D4 OUTP OUTN ixsteer_unit
XU4_3 VDD VSS IREF D4 OUTP OUTN ixsteer_unit
XU4_4 VDD VSS IREF D4 OUTP OUTN ixsteer_unit
XU4_5 VDD VSS IREF D4 OUTP OUTN ixsteer_unit
XU4_6 VDD VSS IREF D4 OUTP OUTN ixsteer_unit
XU4_7 VDD VSS IREF D4 OUTP OUTN ixsteer_unit
XU4_8 VDD VSS IREF D4 OUTP OUTN ixsteer_unit
XU4_9 VDD VSS IREF D4 OUTP OUTN ixsteer_unit
XU4_10 VDD VSS IREF D4 OUTP OUTN ixsteer_unit
XU4_11 VDD VSS IREF D4 OUTP OUTN ixsteer_unit
XU4_12 VDD VSS IREF D4 OUTP OUTN ixsteer_unit
XU4_13 VDD VSS IREF D4 OUTP OUTN ixsteer_unit
XU4_14 VDD VSS IREF D4 OUTP OUTN ixsteer_unit
XU4_15 VDD VSS IREF D4 OUTP OUTN ixsteer_unit
* dummies (gate, drain, source, body on VDD: off, keep the array edge uniform;
* low Vt like the units so that the implant is uniform over the array)
XMDUM0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=5
XMDUM1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=5
XMDUM2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=5
XMDUM3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=5
XMDUM4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=5
XMDUM5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=5
XMDUM6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=5
XMDUM7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=5
XMDUM8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=5
XMDUM9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=5
XMDUM10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=5
XMDUM11 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=5
XMDUM12 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=5
XMDUM13 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=5
XMDUM14 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=5
XMDUM15 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=5
XMDUM16 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=5
XMDUM17 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=5
XMDUM18 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=5
XMDUM19 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=5
XMDUM20 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=5
XMDUM21 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=5
XMDUM22 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=5
XMDUM23 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=5
XMDUM24 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=5
XMDUM25 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=5
XMDUM26 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=5
XMDUM27 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=5
XMDUM28 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=5
XMDUM29 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=5
XMDUM30 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=5
XMDUM31 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=5
.ends ixsteer
