# blocks/ixsteer/datasheet.tcl -- what the datasheet (flow/views/datasheet.tcl)
# says of ixsteer in words: title, description, pin descriptions, and the
# block's own sections. Every figure in the datasheet is measured.
namespace eval ds {
    variable title "ixsteer -- 5-bit current-steering DAC, SKY130 (datasheet)"
    variable description {ixsteer is a 5-bit binary-weighted current-steering DAC for bias trim and test
stimulus on SKY130 (1.8 V devices only). 31 unit cells, each a low-Vt pfet_01v8_lvt
current source (W/L 14/5) mirrored from a diode-connected reference (with a replica switch), steer
10 uA each to OUTP or OUTN through a pfet differential switch pair driven by
two local inverters. Bit k drives 2^k units. The unit sources sit in an 8 x 8
common-centroid array with a ring of dummies under one n-well and guard ring.
Unclocked: the output follows the data pins.}
    variable docs {hand analysis: `docs/hand_analysis.md`; layout: `docs/layout.md`}
    # pin -> {type description}
    variable pins {
        VDD  {supply} {1.8 V (1.62 .. 1.98 V)}
        VSS  {ground} {0 V}
        IREF {bias input} {10 uA drawn out of the pin by the user (LSB = IREF: the gain is IREF's); the pin sits at VDD - |Vgs| of a diode-connected low-Vt pfet, range below ("IREF interface")}
        D0   {digital in} {code bit 0 (LSB), CMOS 0 / VDD}
        D1   {digital in} {code bit 1}
        D2   {digital in} {code bit 2}
        D3   {digital in} {code bit 3}
        D4   {digital in} {code bit 4 (MSB)}
        OUTP {current out} {code x LSB into a load to ground (code 31: all 31 units)}
        OUTN {current out} {(31 - code) x LSB into a load to ground}
    }
    # the optional sections of flow/views/datasheet.tcl this block has
    variable sections {iref_sink gain_psrr}
}
