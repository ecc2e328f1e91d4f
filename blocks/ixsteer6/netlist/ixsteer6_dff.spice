* ixsteer6_dff -- positive-edge D flip-flop, static transmission-gate
* master-slave (the textbook TG flip-flop; the topology of most CMOS
* library flops). Ports: VDD VSS CK D Q. Q takes D at the rising edge of CK.
* Uses the cells of ixsteer6_gates.spice.
*
*   CKB = not CK, CKI = not CKB: the two clock phases are made locally, so
*         every flop sees the same phase pair whatever the clock wiring
*         (equal clock-to-Q on all ten flops is the point of retiming).
*   DN  = not D: an input inverter, so the pin sees one gate (not a TG
*         that would load the decoder with the master's node) and the
*         master is driven by a defined strength.
*   master (transparent while CK = 0): TG1 DN -> M1; M2 = not M1 = D;
*         keeper: FB1 = not M2, TG2 FB1 -> M1 while CK = 1.
*   slave (transparent while CK = 1): TG3 M2 -> S1; S2 = not S1;
*         keeper: FB2 = not S2, TG4 FB2 -> S1 while CK = 0.
*   Q = not S2 (x8 inverter, S2 an x2: Q drives 8 unit drivers and the
*         line's wiring, up to 120 fF; ixsteer6_gates.spice).
* Why static (clocked keepers) and not dynamic (C2MOS without keepers):
*   the block must hold a code for any time (DC use, bias trim, the slow
*   clocked staircase of the DC characterisation); a dynamic node at 125 C
*   leaks away in microseconds.
* Why clocked keepers (TG2/TG4) and not weak always-on feedback inverters:
*   no ratioed fight, so the cell works at every corner with minimum
*   devices and draws no crowbar current while a node is overwritten.
.subckt ixsteer6_dff VDD VSS CK D Q
XCK1 VDD VSS CK CKB ixsteer6_inv
XCK2 VDD VSS CKB CKI ixsteer6_inv
XIN  VDD VSS D DN ixsteer6_inv
* master
XTG1 VDD VSS DN M1 CKB CKI ixsteer6_tg
XM2  VDD VSS M1 M2 ixsteer6_inv
XFB1 VDD VSS M2 FB1 ixsteer6_inv
XTG2 VDD VSS FB1 M1 CKI CKB ixsteer6_tg
* slave
XTG3 VDD VSS M2 S1 CKI CKB ixsteer6_tg
XS2  VDD VSS S1 S2 ixsteer6_inv2
XFB2 VDD VSS S2 FB2 ixsteer6_inv
XTG4 VDD VSS FB2 S1 CKB CKI ixsteer6_tg
* output
XQ   VDD VSS S2 Q ixsteer6_inv8
.ends ixsteer6_dff
