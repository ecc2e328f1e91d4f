* ixsteer_unit -- one unit cell of the ixsteer current-steering DAC.
* Ports: VDD VSS VBP D OUTP OUTN
*   VBP  gate bias of the unit source (from the reference mirror in ixsteer)
*   D    bit select, CMOS level: D=1 steers the unit current to OUTP
* Dimensions are in microns without suffix (the kit sets .option scale=1e-6).
*
* MCS  unit current source, pfet_01v8 W/L 14/5. The brief's starting size
*      3.5/5 needs |Vgs| = 1.73 V at ss/-40 C for 10 uA, which leaves no room
*      for the IREF sink at VDD = 1.62 V (docs/hand_analysis.md, section 1).
*      W x4 lowers |Vgs| by about 0.3 V; L = 5 keeps the output resistance
*      high. The kit models only Vt mismatch (A_VT 5.856 mV um), so
*      sigma(I)/I = gm/Id x A_VT / sqrt(WL) stays near 0.4 % from 3.5/5 to
*      14/5: the larger gate area pays for the larger gm/Id.
* MSP/MSN differential switch pair, minimum length for speed; W = 1 keeps
*      the gate charge (glitch) small; each carries only 10 uA.
* MI1/MI2 local inverters: DB = not D drives MSP, DD = D drives MSN, so the
*      two switch gates are complementary and switch within one gate delay.
.subckt ixsteer_unit VDD VSS VBP D OUTP OUTN
XMCS NS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=5
XMSP OUTP DB NS VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMSN OUTN DD NS VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMI1P DB D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMI1N DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMI2P DD DB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMI2N DD DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends ixsteer_unit
