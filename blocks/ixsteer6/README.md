# ixsteer6 — 6-bit segmented current-steering DAC (issue M8, circuit design)

```
.subckt ixsteer6 VDD VSS IREF CLK D0 D1 D2 D3 D4 D5 OUTP OUTN
```
10 µA drawn out of IREF by the user; D0..D5 (D0 the LSB) sampled on the
rising edge of CLK (50 MHz nominal), the output follows that edge; code 63
steers 63 × 5 µA = 315 µA to OUTP. 3 binary LSBs + 3 thermometer-decoded
MSBs (7 elements of 8 units), a flip-flop in front of each of the ten
switch-driver lines. Design and numbers: `docs/ixsteer6_hand_analysis.md`.

Layout and the shared flow's integration are not part of this folder yet
(the hand analysis, section 13, lists what the flow must learn).

| file | what |
|---|---|
| `netlist/ixsteer6.spice` | the top (contract pins), includes the cells below |
| `netlist/ixsteer6_core.spice` | analog part: reference (2 legs + replica switches), 63 units, load pads, 40 dummies; driven by the retimed lines B0..B2, T1..T7 (the d_cosim boundary of M9) |
| `netlist/ixsteer6_digital.spice` | clock buffer, decoder, 10 flip-flops |
| `netlist/ixsteer6_decoder.spice` | the 3+3 decoder alone (16 gates) |
| `netlist/ixsteer6_dff.spice` | static transmission-gate master-slave flip-flop |
| `netlist/ixsteer6_gates.spice` | inverters, NAND2/3, NOR2/3, AOI21, OAI21, transmission gate |
| `netlist/ixsteer6_unit.spice` | unit cell (W/L as parameters, microns) and the load pad |
| `verilog/ixsteer6_decoder.v` | what the transistor decoder implements |
| `verilog/ixsteer6_digital.v` | decoder + flip-flops with CLK: the digital top for d_cosim (M9) |
| `hand/device_params.tcl` | device studies 1–5 (build/ixsteer6/hand/) |
| `hand/segmentation.tcl` | formula numbers from the study logs (segmentation, glitch, SNDR, IDD) |
| `hand/char_tt.tcl` | quick whole-block characterisation at tt 27 C (build/ixsteer6/char/) |
| `hand/ix6lib.tcl` | record, decoded lines, coherent SNDR |

Tests (in `tests/`): `test_ixsteer6_decoder.tcl` (Icarus, 64 codes, decoder
and clocked model, planted fault), `test_ixsteer6_decoder_spice.tcl`
(transistor-level decoder at tt 27 / ss 125 / ff −40, planted faults),
shared checks `ixsteer6_decoder_check.tcl`, expected outputs
`cases/ixsteer6_decoder_expected.txt`, testbench `cases/ixsteer6_decoder_tb.v`.

```
tclsh tests/test_ixsteer6_decoder.tcl             # ~1 s
tclsh tests/test_ixsteer6_decoder_spice.tcl       # ~25 s, 3 ngspice
tclsh blocks/ixsteer6/hand/device_params.tcl      # ~8 min, 3 ngspice
tclsh blocks/ixsteer6/hand/segmentation.tcl       # ~25 s, after device_params
tclsh blocks/ixsteer6/hand/char_tt.tcl            # ~25 min, 3 ngspice
```
