v {xschem version=3.4.5 file_version=1.2
* ixsteer6 -- 6-bit segmented current-steering DAC, clocked (SKY130, 1.8 V).
* Pin order (the B 5 order below) is the interface contract of
* blocks/ixsteer6/netlist/ixsteer6.spice:
* VDD VSS IREF CLK D0 D1 D2 D3 D4 D5 OUTP OUTN.
* D0..D5 are sampled at the rising edge of CLK.
* spice_sym_def includes the hand-written netlist (path found from this
* symbol's own location), so xschem emits an X line and no .subckt of its own.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path ixsteer6.sym]]/../netlist/ixsteer6.spice])"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 120 -140 120 140 {}
L 4 120 140 -120 140 {}
L 4 -120 140 -120 -140 {}
L 7 0 -160 0 -140 {}
L 7 0 140 0 160 {}
L 7 -140 -100 -120 -100 {}
L 7 -140 -60 -120 -60 {}
L 7 -140 -20 -120 -20 {}
L 7 -140 0 -120 0 {}
L 7 -140 20 -120 20 {}
L 7 -140 40 -120 40 {}
L 7 -140 60 -120 60 {}
L 7 -140 80 -120 80 {}
L 7 120 -20 140 -20 {}
L 7 120 20 140 20 {}
L 4 -120 -70 -110 -60 {}
L 4 -110 -60 -120 -50 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
B 5 -142.5 -102.5 -137.5 -97.5 {name=IREF dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=CLK dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=D0 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=D1 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=D2 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=D3 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=D4 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=D5 dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=OUTP dir=out}
B 5 137.5 17.5 142.5 22.5 {name=OUTN dir=out}
T {@symname} -40 -126 0 0 0.3 0.3 {}
T {@name} 125 -155 0 0 0.2 0.2 {}
T {VDD} 4 -135 0 0 0.2 0.2 {}
T {VSS} 4 123 0 0 0.2 0.2 {}
T {IREF (10 uA out)} -115 -106 0 0 0.2 0.2 {}
T {CLK} -105 -66 0 0 0.2 0.2 {}
T {D0 (LSB)} -115 -26 0 0 0.2 0.2 {}
T {D1} -115 -6 0 0 0.2 0.2 {}
T {D2} -115 14 0 0 0.2 0.2 {}
T {D3} -115 34 0 0 0.2 0.2 {}
T {D4} -115 54 0 0 0.2 0.2 {}
T {D5 (MSB)} -115 74 0 0 0.2 0.2 {}
T {OUTP} 115 -26 0 1 0.2 0.2 {}
T {OUTN} 115 14 0 1 0.2 0.2 {}
