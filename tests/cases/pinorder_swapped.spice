* pin-order test case: OUTP and OUTN swapped; flow/pinorder.tcl must fail
* with "port position 9" against netlist/ixsteer.spice.
.subckt ixsteer VDD VSS IREF D0 D1 D2 D3 D4
+ OUTN OUTP
.ends ixsteer
