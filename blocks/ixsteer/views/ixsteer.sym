v {xschem version=3.4.5 file_version=1.2
* ixsteer -- 5-bit binary-weighted current-steering DAC (SKY130, 1.8 V).
* Pin order (the B 5 order below) is the interface contract of
* netlist/ixsteer.spice: VDD VSS IREF D0 D1 D2 D3 D4 OUTP OUTN.
* spice_sym_def includes the hand-written netlist (path found from this
* symbol's own location), so xschem emits an X line and no .subckt of its own.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path ixsteer.sym]]/../netlist/ixsteer.spice])"
}
V {}
S {}
E {}
L 4 -120 -120 120 -120 {}
L 4 120 -120 120 120 {}
L 4 120 120 -120 120 {}
L 4 -120 120 -120 -120 {}
L 7 0 -140 0 -120 {}
L 7 0 120 0 140 {}
L 7 -140 -80 -120 -80 {}
L 7 -140 -40 -120 -40 {}
L 7 -140 -20 -120 -20 {}
L 7 -140 0 -120 0 {}
L 7 -140 20 -120 20 {}
L 7 -140 40 -120 40 {}
L 7 120 -20 140 -20 {}
L 7 120 20 140 20 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 -142.5 -82.5 -137.5 -77.5 {name=IREF dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=D0 dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=D1 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=D2 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=D3 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=D4 dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=OUTP dir=out}
B 5 137.5 17.5 142.5 22.5 {name=OUTN dir=out}
T {@symname} -40 -6 0 0 0.3 0.3 {}
T {@name} 125 -135 0 0 0.2 0.2 {}
T {VDD} 4 -115 0 0 0.2 0.2 {}
T {VSS} 4 103 0 0 0.2 0.2 {}
T {IREF (10 uA out)} -115 -86 0 0 0.2 0.2 {}
T {D0 (LSB)} -115 -46 0 0 0.2 0.2 {}
T {D1} -115 -26 0 0 0.2 0.2 {}
T {D2} -115 -6 0 0 0.2 0.2 {}
T {D3} -115 14 0 0 0.2 0.2 {}
T {D4 (MSB)} -115 34 0 0 0.2 0.2 {}
T {OUTP} 115 -26 0 1 0.2 0.2 {}
T {OUTN} 115 14 0 1 0.2 0.2 {}
