* ixsteer6_unit -- unit current cell of ixsteer6: ixsteer's unit topology
* (low-Vt pfet source, differential pfet switch pair, two local inverters)
* with the device sizes as parameters, in microns without suffix:
*   wcs, lcs  source W/L   (ixsteer6: 7.5/5 at 5 uA; ixsteer's cell is
*                           14/5 at 10 uA)
*   wsw       switch W, L = 0.2 (ixsteer6: 0.5 at 5 uA; ixsteer: 1 at 10 uA)
* Ports: VDD VSS VBP D OUTP OUTN
*   VBP  gate bias from the reference (ixsteer6_core)
*   D    retimed bit line, CMOS level: D = 1 steers the unit to OUTP
*
* MCS  source, pfet_01v8_lvt 7.5/5 at 5 uA. 7/5 would have exactly the
*      current density of ixsteer's 14/5 at 10 uA, but measured it sits
*      2 mV higher in |Vgs| (IREF pin 0.575 V vs 0.577 V at sf -40 C,
*      1.62 V: the narrower device's edge); W 7.5 lowers the density by
*      7 % and |Vgs| by 10 mV (pin 0.586 V), so the IREF pin range stays at
*      least ixsteer's (hand analysis 5). L = 5 keeps r_o (output
*      resistance, INL into the load). Half ixsteer's gate area costs
*      ~sqrt(2) in mismatch (sigma(I)/I ~0.75 % vs 0.54 %): the 3+3
*      segmentation keeps the worst DNL step at 15 units (hand analysis 3, 4).
* MSP/MSN switch pair, L 0.2; W 0.5 carries 5 uA at the current density
*      of ixsteer's 1/0.2 at 10 uA, so NS (the source's Vds) is ixsteer's,
*      and the gate charge dumped on the outputs per toggle is half
*      (glitch, hand analysis 7). L 0.2 and not the minimum 0.15: the
*      on-switch is the source's cascode, and at L 0.15 its drain-induced
*      barrier lowering moved NS by 0.11 V per volt of output (0.036 at
*      L 0.2): a unit that changes sides moves its NS, and the charge of
*      the NS wiring went to the outputs (the extracted glitch; ixsteer's
*      docs/hand_analysis.md 13.8, this block's hand analysis 7.2).
* MI1/MI2 local drivers: DB = not D drives MSP, DD = D drives MSN. MI1 is
*      skewed, n 1.26 / p 0.42 (ixsteer's cell: 0.5 / 1): DB falls fast
*      and rises slowly. With DD one inverter behind DB, a unit moving to
*      OUTP turns MSP on before MSN off (make before break), but one moving
*      to OUTN turned MSP off before MSN on: its current was cut for an
*      inverter delay and both directions lost current (the schematic's
*      -12 pV.s at every boundary, hand analysis 7). The slow DB rise keeps
*      MSP on until DD has fallen: make before break both ways (schematic
*      -12 -> -5 pV.s at tt, fs, sf alike; hand analysis 7.2). 1.26 is the
*      widest nfet the digital rows' load pads (a copy of these drivers)
*      take. The load on D is one inverter gate per unit; ixsteer6_core
*      pads the binary lines to the same 8 gates as a unary line.
.subckt ixsteer6_unit VDD VSS VBP D OUTP OUTN wcs=7.5 lcs=5 wsw=0.5
XMCS NS VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wcs} l={lcs}
XMSP OUTP DB NS VDD sky130_fd_pr__pfet_01v8 w={wsw} l=0.2
XMSN OUTN DD NS VDD sky130_fd_pr__pfet_01v8 w={wsw} l=0.2
XMI1P DB D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMI1N DB D VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XMI2P DD DB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMI2N DD DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends ixsteer6_unit
* ixsteer6_pad -- load pad of a binary bit line: a copy of the unit's two
* drivers (MI1, MI2) without switches. Binary bit k drives 2^k units; the
* pads bring every retimed line to the load of a unary line (8 unit
* drivers), so the ten flip-flops see equal loads and switch their lines
* at the same time (the glitch at segment boundaries comes from the skew
* between the binary and the unary lines; hand analysis 7).
.subckt ixsteer6_pad VDD VSS D
XMI1P DB D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMI1N DB D VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XMI2P DD DB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMI2N DD DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends ixsteer6_pad
