* tests/cases/coupling_d4_outn.spice -- planted: 3 fF from D4 to OUTN (the
* pre-shielding layout had 24 fF), split over two subnodes of each net
.subckt ixsteer VDD VSS IREF D0 D1 D2 D3 D4 OUTP OUTN
R0 D4 D4.n1 10
R1 OUTN OUTN.n1 10
C0 D4.n1 OUTN 1.5f
C1 D4 OUTN.n1 1.5f
C2 D0 OUTP 0.05f
.ends
