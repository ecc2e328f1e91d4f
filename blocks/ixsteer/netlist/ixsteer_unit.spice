* ixsteer_unit -- one unit cell of the ixsteer current-steering DAC.
* Ports: VDD VSS VBP D OUTP OUTN
*   VBP  gate bias of the unit source (from the reference mirror in ixsteer)
*   D    bit select, CMOS level: D=1 steers the unit current to OUTP
* Dimensions are in microns without suffix (the kit sets .option scale=1e-6).
*
* MCS  unit current source, pfet_01v8_lvt W/L 14/5 (low Vt). The reference
*      in ixsteer is the same device, so |Vgs| at 10 uA sets the IREF pin
*      voltage VDD - |Vgs|: 14/5 standard Vt needs 1.47 V at sf -40 C and
*      leaves the pin at 0.15 V at VDD 1.62 V, below what a user's nfet
*      sink needs (0.45 V); low Vt needs 1.04 V (pin >= 0.57 V: 0.575 V measured).
*      (docs/hand_analysis.md, sections 1 and 12). W/L 14/5 stays: the
*      array pitch and area do not change, L = 5 keeps the output
*      resistance high. The kit's low-Vt Vt mismatch is 10.89 mV um
*      (standard 5.856): sigma(I)/I = 0.52 % per unit (0.39 % standard Vt),
*      see section 12.4.
* MSP/MSN differential switch pair, W/L 1/0.2; W = 1 keeps the gate charge
*      (glitch) small; each carries only 10 uA. L = 0.2, not the minimum
*      0.15: the on-switch is the source's cascode, and at L 0.15 its DIBL
*      moves NS by 0.11 V per volt of output (0.035 at L 0.2). A unit that
*      changes sides moves NS by that slope times the two outputs'
*      difference, and the charge of NS's capacitance (the layout's drain
*      lane, ~17 fF) lands on the outputs as glitch: 40-60 pV.s at the
*      7/8 and 23/24 steps of the extracted block at L 0.15, ~3x less at
*      L 0.2. Longer L raises NS (|Vt| rises with L: 1.29 V at sf -40 C,
*      1.62 V, vs 1.20 at L 0.15), which the source's headroom at the low
*      supply does not allow much beyond 0.2 (docs/hand_analysis.md 13.8).
* MI1/MI2 local inverters: DB = not D drives MSP, DD = D drives MSN, so the
*      two switch gates are complementary and switch within one gate delay.
*      MI1 (p 0.7, n 1.5) sets when the unit switches: its trip point turns
*      the data edge into time. A unit whose D rises must switch at the same
*      instant as one whose D falls, or every carry step (15/16: 16 units
*      on, 15 off) dumps the difference as glitch charge. M6: the M1 sizes
*      (p 1, n 0.5: trip point high) made a rising D switch 9..104 ps later
*      than a falling one (300 ps data edges); p 0.7 / n 1.5 centres the
*      trip point, leaving -34..+34 ps over 15 corners x 1.62..1.98 V, all
*      of it the trip point's corner spread (with 30 ps edges -4..+7 ps).
*      docs/hand_analysis.md section 13.3.
* ad/as/pd/ps: each device's drain and source diffusion as the layout
*      draws it (layout/su.tcl, layout/array.tcl): a contacted end 0.29 long,
*      ad = 0.29 W, pd = 2 (W + 0.29); the pair's shared NS diffusion 0.6
*      long, half each: 0.3 W, 2 x 0.3 + W. Without them ngspice gives the
*      junctions no capacitance at all: NS lacks ~7 fF, DB/DD ~1 fF each,
*      which move the units' switching instants (docs/hand_analysis.md
*      13.8); flow/phys/diffusion.tcl holds them against the extracted
*      netlist. (LVS ignores them: the kit's netgen setup deletes as ad ps pd.)
.subckt ixsteer_unit VDD VSS VBP D OUTP OUTN
XMCS NS VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=5 ad=4.06 pd=28.58 as=4.06 ps=28.58
XMSP OUTP DB NS VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 pd=2.58 as=0.3 ps=1.6
XMSN OUTN DD NS VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 pd=2.58 as=0.3 ps=1.6
XMI1P DB D VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 pd=1.98 as=0.203 ps=1.98
XMI1N DB D VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 pd=3.58 as=0.435 ps=3.58
XMI2P DD DB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 pd=2.58 as=0.29 ps=2.58
XMI2N DD DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 pd=1.58 as=0.145 ps=1.58
.ends ixsteer_unit
