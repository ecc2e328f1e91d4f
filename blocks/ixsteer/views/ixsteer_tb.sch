v {xschem version=3.4.5 file_version=1.2
* ixsteer_tb -- xschem test bench of the ixsteer symbol (issue M5).
* Code 21 (D4..D0 = 10101) into 2 kOhm loads returning through 0 V ammeters
* VAP/VAN; IREF = 10 uA drawn out of the pin. Ideal sources are bench only.
* Netlisted headless by flow/views/views.tcl into build/ixsteer/views/.
}
G {}
K {}
V {}
S {}
E {}
T {ixsteer bench: code 21 = 10101 -> I(OUTP) = 21 LSB, I(OUTN) = 10 LSB} -500 -450 0 0 0.4 0.4 {}
C {sky130_fd_pr/corner.sym} -700 -350 0 0 {name=CORNER only_toplevel=true corner=tt}
C {devices/code_shown.sym} -700 400 0 0 {name=CONTROL only_toplevel=true
value=".temp 27
.control
op
let ip = i(vap) * 1e9
let in = i(van) * 1e9
let idd = -i(vvdd) * 1e9
let vop = v(outp)
echo @@op $&ip $&in $&idd $&vop
quit
.endc"}
C {ixsteer.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 0 -140 0 1 {name=p1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 140 0 1 {name=p2 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -140 -80 0 0 {name=p3 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -140 -40 0 0 {name=p4 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} -140 -20 0 0 {name=p5 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} -140 0 0 0 {name=p6 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} -140 20 0 0 {name=p7 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} -140 40 0 0 {name=p8 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 140 -20 0 1 {name=p9 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 140 20 0 1 {name=p10 sig_type=std_logic lab=OUTN}
C {devices/vsource.sym} -500 -300 0 0 {name=VVDD value=1.8}
C {devices/lab_pin.sym} -500 -330 0 0 {name=p11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -500 -270 0 0 {name=p12 sig_type=std_logic lab=0}
C {devices/isource.sym} -400 -300 0 0 {name=IIREF value=10u}
C {devices/lab_pin.sym} -400 -330 0 0 {name=p13 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -400 -270 0 0 {name=p14 sig_type=std_logic lab=0}
C {devices/vsource.sym} -500 300 0 0 {name=VD0 value=1.8}
C {devices/lab_pin.sym} -500 270 0 0 {name=p15 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} -500 330 0 0 {name=p16 sig_type=std_logic lab=0}
C {devices/vsource.sym} -400 300 0 0 {name=VD1 value=0}
C {devices/lab_pin.sym} -400 270 0 0 {name=p17 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} -400 330 0 0 {name=p18 sig_type=std_logic lab=0}
C {devices/vsource.sym} -300 300 0 0 {name=VD2 value=1.8}
C {devices/lab_pin.sym} -300 270 0 0 {name=p19 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} -300 330 0 0 {name=p20 sig_type=std_logic lab=0}
C {devices/vsource.sym} -200 300 0 0 {name=VD3 value=0}
C {devices/lab_pin.sym} -200 270 0 0 {name=p21 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} -200 330 0 0 {name=p22 sig_type=std_logic lab=0}
C {devices/vsource.sym} -100 300 0 0 {name=VD4 value=1.8}
C {devices/lab_pin.sym} -100 270 0 0 {name=p23 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} -100 330 0 0 {name=p24 sig_type=std_logic lab=0}
C {devices/res.sym} 400 -100 0 0 {name=RP value=2k footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 400 -130 0 0 {name=p25 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 400 -70 0 0 {name=p26 sig_type=std_logic lab=AP}
C {devices/vsource.sym} 400 0 0 0 {name=VAP value=0}
C {devices/lab_pin.sym} 400 -30 0 0 {name=p27 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 400 30 0 0 {name=p28 sig_type=std_logic lab=0}
C {devices/res.sym} 550 -100 0 0 {name=RN value=2k footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 550 -130 0 0 {name=p29 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 550 -70 0 0 {name=p30 sig_type=std_logic lab=AN}
C {devices/vsource.sym} 550 0 0 0 {name=VAN value=0}
C {devices/lab_pin.sym} 550 -30 0 0 {name=p31 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 550 30 0 0 {name=p32 sig_type=std_logic lab=0}
