* ixsteer6 -- 6-bit segmented current-steering DAC, SKY130, 1.8 V (issue M8).
* Interface contract (pin order): VDD VSS IREF CLK D0 D1 D2 D3 D4 D5 OUTP OUTN
*   IREF   10 uA drawn OUT of this pin by the user (diode-connected low-Vt
*          reference with replica switches, as ixsteer): LSB = IREF / 2
*   CLK    D0..D5 are sampled at its rising edge (50 MHz nominal); the
*          output follows that edge
*   D0     LSB; code 63 steers all 63 units (315 uA nominal) to OUTP
* Architecture (docs/ixsteer6_hand_analysis.md): 3 binary LSBs (1, 2, 4
* units) + 3 thermometer-decoded MSBs (7 elements of 8 units), a flip-flop
* in front of every one of the ten switch-driver lines.
* Hierarchy:
*   ixsteer6_digital  clock buffer + ixsteer6_decoder + 10 x ixsteer6_dff
*   ixsteer6_core     reference, 63 x ixsteer6_unit, pads, dummies
* Cells from kit devices only (nfet_01v8, pfet_01v8, pfet_01v8_lvt).
.include ixsteer6_gates.spice
.include ixsteer6_dff.spice
.include ixsteer6_decoder.spice
.include ixsteer6_unit.spice
.include ixsteer6_core.spice
.include ixsteer6_digital.spice

.subckt ixsteer6 VDD VSS IREF CLK D0 D1 D2 D3 D4 D5 OUTP OUTN
XDIG VDD VSS CLK D0 D1 D2 D3 D4 D5 B0 B1 B2 T1 T2 T3 T4 T5 T6 T7 ixsteer6_digital
XCORE VDD VSS IREF B0 B1 B2 T1 T2 T3 T4 T5 T6 T7 OUTP OUTN ixsteer6_core
.ends ixsteer6
