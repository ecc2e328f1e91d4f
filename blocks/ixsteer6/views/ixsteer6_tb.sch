v {xschem version=3.4.5 file_version=1.2
* ixsteer6_tb -- xschem test bench of the ixsteer6 symbol (issue M8).
* Code 21 (D5..D0 = 010101) into 2 kOhm loads returning through 0 V ammeters
* VAP/VAN; IREF = 10 uA drawn out of the pin. Ideal sources are bench only.
* The block is clocked: its flip-flops have no defined state in an operating
* point (a static latch is bistable), so the bench runs a short transient.
* The data pins sit at the code from t = 0, CLK rises once at 5 ns (200 ps
* edge) and stays high; the currents are read at 35 ns, 30 ns after the
* edge, when the clock and data are quiet (only leakage left in the logic)
* and the output (2 kOhm, no load capacitor) has long settled.
* Integration by Gear (method=gear): with the default trapezoidal rule the
* clock edge starts a numerical point-to-point ringing of the capacitive
* currents that does not die out (measured: I(VDD) off outputs + IREF by
* -3.6 % at 35 ns, +-2..9 uA still at 200 ns, 100 nA in the ideal pin
* sources, I(OUTP) off by 0.1 uA); with Gear the balance is 39 nA (0.01 %)
* from 10 ns on, as before the edge, and the currents are steady to 3 nA.
* Netlisted headless by flow/views/views.tcl into build/ixsteer6/views/.
}
G {}
K {}
V {}
S {}
E {}
T {ixsteer6 bench: code 21 = 010101 clocked in at 5 ns -> I(OUTP) = 21 LSB, I(OUTN) = 42 LSB at 35 ns} -500 -450 0 0 0.4 0.4 {}
C {sky130_fd_pr/corner.sym} -700 -350 0 0 {name=CORNER only_toplevel=true corner=tt}
C {devices/code_shown.sym} -700 400 0 0 {name=CONTROL only_toplevel=true
value=".temp 27
.control
option method=gear
tran 50p 35n 0 200p
meas tran ipr find i(vap) at=35n
meas tran inr find i(van) at=35n
meas tran iddr find i(vvdd) at=35n
meas tran vopr find v(outp) at=35n
let ip = ipr * 1e9
let in = inr * 1e9
let idd = -iddr * 1e9
let vop = vopr
echo @@op $&ip $&in $&idd $&vop
quit
.endc"}
C {ixsteer6.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 0 -160 0 1 {name=p1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 160 0 1 {name=p2 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -140 -100 0 0 {name=p3 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -140 -60 0 0 {name=p4 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} -140 -20 0 0 {name=p5 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} -140 0 0 0 {name=p6 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} -140 20 0 0 {name=p7 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} -140 40 0 0 {name=p8 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} -140 60 0 0 {name=p9 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} -140 80 0 0 {name=p10 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 140 -20 0 1 {name=p11 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 140 20 0 1 {name=p12 sig_type=std_logic lab=OUTN}
C {devices/vsource.sym} -500 -300 0 0 {name=VVDD value=1.8}
C {devices/lab_pin.sym} -500 -330 0 0 {name=p13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -500 -270 0 0 {name=p14 sig_type=std_logic lab=0}
C {devices/isource.sym} -400 -300 0 0 {name=IIREF value=10u}
C {devices/lab_pin.sym} -400 -330 0 0 {name=p15 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -400 -270 0 0 {name=p16 sig_type=std_logic lab=0}
C {devices/vsource.sym} -300 -300 0 0 {name=VCLK value="pulse(0 1.8 5n 200p 200p 1u 2u)"}
C {devices/lab_pin.sym} -300 -330 0 0 {name=p17 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} -300 -270 0 0 {name=p18 sig_type=std_logic lab=0}
C {devices/vsource.sym} -500 300 0 0 {name=VD0 value=1.8}
C {devices/lab_pin.sym} -500 270 0 0 {name=p19 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} -500 330 0 0 {name=p20 sig_type=std_logic lab=0}
C {devices/vsource.sym} -400 300 0 0 {name=VD1 value=0}
C {devices/lab_pin.sym} -400 270 0 0 {name=p21 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} -400 330 0 0 {name=p22 sig_type=std_logic lab=0}
C {devices/vsource.sym} -300 300 0 0 {name=VD2 value=1.8}
C {devices/lab_pin.sym} -300 270 0 0 {name=p23 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} -300 330 0 0 {name=p24 sig_type=std_logic lab=0}
C {devices/vsource.sym} -200 300 0 0 {name=VD3 value=0}
C {devices/lab_pin.sym} -200 270 0 0 {name=p25 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} -200 330 0 0 {name=p26 sig_type=std_logic lab=0}
C {devices/vsource.sym} -100 300 0 0 {name=VD4 value=1.8}
C {devices/lab_pin.sym} -100 270 0 0 {name=p27 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} -100 330 0 0 {name=p28 sig_type=std_logic lab=0}
C {devices/vsource.sym} 0 300 0 0 {name=VD5 value=0}
C {devices/lab_pin.sym} 0 270 0 0 {name=p29 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 0 330 0 0 {name=p30 sig_type=std_logic lab=0}
C {devices/res.sym} 400 -100 0 0 {name=RP value=2k footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 400 -130 0 0 {name=p31 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 400 -70 0 0 {name=p32 sig_type=std_logic lab=AP}
C {devices/vsource.sym} 400 0 0 0 {name=VAP value=0}
C {devices/lab_pin.sym} 400 -30 0 0 {name=p33 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 400 30 0 0 {name=p34 sig_type=std_logic lab=0}
C {devices/res.sym} 550 -100 0 0 {name=RN value=2k footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 550 -130 0 0 {name=p35 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 550 -70 0 0 {name=p36 sig_type=std_logic lab=AN}
C {devices/vsource.sym} 550 0 0 0 {name=VAN value=0}
C {devices/lab_pin.sym} 550 -30 0 0 {name=p37 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 550 30 0 0 {name=p38 sig_type=std_logic lab=0}
