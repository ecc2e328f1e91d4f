# blocks/ixsteer6/datasheet.tcl -- what the datasheet (flow/views/datasheet.tcl)
# says of ixsteer6 in words: title, description, pin descriptions, and the
# block's own sections. Every figure in the datasheet is measured.
namespace eval ds {
    variable title "ixsteer6 -- 6-bit segmented current-steering DAC, SKY130 (datasheet)"
    variable description {ixsteer6 is a 6-bit segmented current-steering DAC for bias trim and test
stimulus on SKY130 (1.8 V devices only). 63 unit cells of 5 uA (low-Vt pfet_01v8_lvt
sources W/L 7.5/5, a pfet differential switch pair 0.5/0.2 and two local drivers) are
mirrored from a reference of two unit legs with replica switches (LSB = IREF / 2).
The 3 LSBs drive binary elements of 1, 2 and 4 units; the 3 MSBs are thermometer-decoded
into 7 unary elements of 8 units, switched in a gradient-cancelling order. A static
flip-flop in front of each of the ten switch-driver lines, all on CLK, makes the
lines change together one clock-to-Q after the rising CLK edge: D0..D5 are sampled on
that edge and the output follows it. A 15 x 7 common-centroid array with a ring of
dummies under one n-well and guard ring.}
    variable docs {hand analysis: `docs/ixsteer6_hand_analysis.md`; layout: `docs/layout.md`; co-simulation: `docs/cosim.md`}
    variable pins {
        VDD  {supply} {1.8 V (1.62 .. 1.98 V)}
        VSS  {ground} {0 V}
        IREF {bias input} {10 uA drawn out of the pin by the user (LSB = IREF / 2: the gain is IREF's); the pin sits at VDD - |Vgs| of the diode-connected low-Vt reference, range below ("IREF interface")}
        CLK  {clock in} {rising edge samples D0..D5 and updates the output; 50 MHz nominal, CMOS 0 / VDD}
        D0   {digital in} {code bit 0 (LSB), set-up/hold against CLK below}
        D1   {digital in} {code bit 1}
        D2   {digital in} {code bit 2}
        D3   {digital in} {code bit 3 (thermometer segment)}
        D4   {digital in} {code bit 4 (thermometer segment)}
        D5   {digital in} {code bit 5 (MSB, thermometer segment)}
        OUTP {current out} {code x LSB into a load to ground (code 63: all 63 units)}
        OUTN {current out} {(63 - code) x LSB into a load to ground}
    }
    variable sections {timing}
}
