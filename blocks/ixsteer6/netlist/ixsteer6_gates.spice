* ixsteer6_gates -- static CMOS gates of the ixsteer6 digital part, drawn
* from kit devices only (sky130_fd_pr__nfet_01v8 / pfet_01v8, L = 0.15).
* Ports: VDD VSS inputs... output. Dimensions in microns without suffix.
*
* Sizing: nothing here is on a critical path. The decoder and the
* flip-flops have a whole 20 ns clock period, the flip-flops' clock-to-Q is
* the only delay the output sees, and it is the same for every line
* (docs/ixsteer6_hand_analysis.md, section 6). So the gates are near the
* kit minimum (W 0.42) to keep clock and switching charge, i.e. supply
* current, small; a series stack is widened by its length so that every
* gate's worst pull-up/pull-down is about that of the basic inverter
* (n 0.42 / p 0.84: the pfet's mobility is ~2.5 x lower).
*
* inverter, basic size (decoder inputs' second stage, flip-flop internals)
.subckt ixsteer6_inv VDD VSS A Y
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends ixsteer6_inv
* inverter, x2: drives a wider fan-out (decoder input rails n2 -> 8 gates,
* the flip-flop output -> up to 8 unit drivers, the clock line -> 10 flops)
.subckt ixsteer6_inv2 VDD VSS A Y
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends ixsteer6_inv2
* inverter, x8 (four x2 fingers in parallel): the flip-flop's output. It
* drives a retimed line: 8 unit-driver gates (~20 fF) and the line's
* wiring, 40 fF (B0, near the flops) to 120 fF (a unary line that crosses
* the array; extracted). The lines must change together: their delay
* differences are R_drive x (C_line difference, with the Miller part of
* the neighbours' coupling), and a unary line late against the binary
* lines at a segment boundary is a glitch of 7 LSB x the lag. With the x2
* inverter (~5 kOhm pull-up) the extracted unary lines switched 270-390 ps
* after the binary ones (-55..-88 pV.s at tt 27 against 20); x8 divides
* the lag by four (docs/ixsteer6_hand_analysis.md 7.2)
.subckt ixsteer6_inv8 VDD VSS A Y
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMP2 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMP3 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMP4 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN2 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN3 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN4 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends ixsteer6_inv8
* NAND2: Y = not (A and B); two nfets in series -> 2 x width
.subckt ixsteer6_nand2 VDD VSS A B Y
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMNA Y A X1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMNB X1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends ixsteer6_nand2
* NAND3: Y = not (A and B and C); three nfets in series -> 3 x width
.subckt ixsteer6_nand3 VDD VSS A B C Y
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMNA Y A X1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XMNB X1 B X2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XMNC X2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
.ends ixsteer6_nand3
* NOR2: Y = not (A or B); two pfets in series -> 2 x width
.subckt ixsteer6_nor2 VDD VSS A B Y
XMPA X1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMPB Y B X1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends ixsteer6_nor2
* NOR3: Y = not (A or B or C); three pfets in series -> 3 x width
.subckt ixsteer6_nor3 VDD VSS A B C Y
XMPA X1 A VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
XMPB X2 B X1 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
XMPC Y C X2 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends ixsteer6_nor3
* AOI21: Y = not ((A1 and A2) or B)
*   pull-down: A1-A2 series (2 x width) parallel with B
*   pull-up:   (A1 || A2) in series with B (2 x width)
.subckt ixsteer6_aoi21 VDD VSS A1 A2 B Y
XMPA1 X1 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMPA2 X1 A2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMPB Y B X1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMNA1 Y A1 X2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMNA2 X2 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends ixsteer6_aoi21
* OAI21: Y = not ((A1 or A2) and B)
*   pull-down: (A1 || A2) in series with B (2 x width)
*   pull-up:   A1-A2 series (2 x width) parallel with B
.subckt ixsteer6_oai21 VDD VSS A1 A2 B Y
XMPA1 X1 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMPA2 Y A2 X1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMNA1 Y A1 X2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMNA2 Y A2 X2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMNB X2 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends ixsteer6_oai21
* transmission gate: A <-> Y conduct while N is high and P is low
.subckt ixsteer6_tg VDD VSS A Y N P
XMN Y N A VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP Y P A VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends ixsteer6_tg
