# blocks/ixsteer6/faults.tcl -- the planted faults of ixsteer6 (sourced by
# flow/faults.tcl, which defines `fault`, the sources and the checks; see
# there for the entry format). Each fault must end as its row says: caught
# by the named check for the named reason. Layout knobs: the block's
# generator (blocks/ixsteer6/layout.tcl); T4 is the unary element that
# turns on at code 32 (the major carry).

fault unary_w25 "unary element T4's 8 sources at W 2.5 (schematic)" {patch {
        {ixsteer6_core.spice {^(XUT4_\d+ .* ixsteer6_unit)$} {\1 wcs=2.5}}}} {
    {{spec sch dnl_lsb -step 32 -dcsup 1.8} fail {^dnl_lsb sch \S+ FAIL .*dnl_worst_step 32$}}
}
fault unary_w25_lay "unary element T4's 8 sources drawn W 2.5 (layout)" {layout unary_w25} {
    {lvs fail {^FAIL lvs: .*property w: .*w=2\.5 vs schematic .*w=7\.5}}
}
fault unary_drain_open "one unit of element T4: drain opened (layout)" {layout unary_drain_open} {
    {lvs fail {^FAIL lvs: LVS kit setup: layout net \S+ has no schematic net \(1 pfet_01v8_lvt S/D\)}}
    {{spec ext dnl_lsb -step 32 -dcsup 1.8} fail {^dnl_lsb ext \S+ FAIL .*dnl_worst_step 32$}}
}
fault short_therm "thermometer lines T1 and T2 shorted (layout)" {layout short_therm} {
    {lvs fail {^FAIL lvs: LVS kit setup: net T1: .*gate 16 layout vs 8 schematic}}
    {{spec ext inl_lsb -dcsup 1.8} fail {^inl_lsb ext \S+ FAIL }}
}
fault decoder_stuck "decoder output T4 stuck at 0 (schematic)" {patch {
        {ixsteer6_decoder.spice {^XT4 VDD VSS N5 T4 } {XT4 VDD VSS VDD T4 }}}} {
    {decoder fail {^FAIL test_ixsteer6_decoder_spice: .*code 32: line T4}}
    {{spec sch dnl_lsb -step 32 -dcsup 1.8} fail {^dnl_lsb sch \S+ FAIL .*dnl_worst_step 32$}}
}
# LVS just past its limits (as ixsteer's ref_w_1pct, sch_ports_d3d4):
# W 1.07 % off netgen's 1 % tolerance, two ports swapped in the
# schematic's .subckt line; against the committed layout
fault ref_w_1pct "reference XMREF0 drawn W 7.5, schematic W 7.58 (+1.07 %)" {patch {
        {ixsteer6_core.spice {^(XMREF0 .*)w=7\.5 } {\1w=7.58 }}}} {
    {lvs fail {^FAIL lvs: LVS kit setup: property w: .* w=7\.5 vs schematic \S+ w=7\.58 .*\| devices setup: property w: .* w=7\.5 vs schematic \S+ w=7\.58}}
}
fault sch_ports_d3d4 "schematic .subckt line with D3 and D4 swapped" {patch {
        {ixsteer6.spice {^(\.subckt ixsteer6 .*)\mD3 D4\M} {\1D4 D3}}}} {
    {lvs fail {^FAIL lvs: LVS port order of \.subckt ixsteer6 \(netgen pairs pins by name\): port position 8: schematic 'D4', layout 'D3'; port position 9: schematic 'D3', layout 'D4'}}
}
fault decoder_stuck_lay "decoder output T4 tied to VSS (layout)" {layout decoder_stuck} {
    {lvs fail {^FAIL lvs: LVS kit setup: net VSS: .*nfet_01v8 gate 1 layout vs 0 schematic}}
}
# a unit of binary line B1 (r3c2) and one of unary element T5 (r3c1)
# wired to each other's line by the generator (issue 28). Same netlist:
# LVS passes. B1's two units move 6.0 um apart in x: its centroid 3.0 um
# left of the array centre (44.0, 25.5); T5's (8 units) 0.75 um right
fault cc_wired_b1t5 "units r3c1 (T5), r3c2 (B1) wired to each other's line (generator)" {rewire {3 1} {3 2}} {
    {placement fail {^FAIL placement: ixsteer6: B1: 2 units, at r3c1 not the map's r3c2; centroid \(41\.000, 25\.500\) um, the map's \(44\.000, 25\.500\): offset \(-3\.000, \+0\.000\) um; T5: 8 units, at r3c2 not the map's r3c1; centroid \(44\.750, 25\.500\) um, the map's \(44\.000, 25\.500\): offset \(\+0\.750, \+0\.000\) um$}}
    {lvs pass {}}
}
fault poly_space_cut "poly spacing cut below one source (layout)" {layout poly_space_cut} {
    {drc fail {^FAIL drc: DRC magic=[1-9]\d* klayout=[1-9]\d* rules: .*poly\.2}}
}
fault no_guardring "n-tap guard ring removed (layout)" {layout no_guardring} {
    {wellcheck fail {^FAIL wellcheck: guard ring missing: no n-tap}}
}
fault no_nwell_overlap "n-well pulled inside the ring's nsdm (layout)" {layout no_nwell_overlap} {
    {wellcheck fail {^FAIL wellcheck: nsdm not covered: .*enclosure short}}
}
fault outpn_labels "OUTP and OUTN pin labels swapped (layout)" {layout outpn_labels} {
    {lvs fail {^FAIL lvs: LVS kit setup: pin: layout 'OUTN' vs schematic 'OUTP'; pin: layout 'OUTP' vs schematic 'OUTN'}}
    {pinorder pass {}}
}
fault pins_swapped "extracted .subckt port order OUTP/OUTN swapped" {proc pins_swapped} {
    {pinorder fail {^FAIL pinorder: port position 11: schematic 'OUTP', extracted 'OUTN'}}
}
fault lint_w_u "W=7.5u in a netlist" {proc lint_w_u} {
    {lint fail {^FAIL lint: 1 W/L value\(s\) with a unit suffix: \S*/ixsteer6_core\.spice:\d+: w=7\.5u carries a unit suffix}}
}

# ---- checks and fault sources of this block ----------------------------------
# the transistor-level decoder of the fault against the expected outputs
# (tests/test_ixsteer6_decoder_spice.tcl -net: tt 27, names code and line)
proc chk_decoder {ctx} {
    outcome [step tclsh [file join $::R tests test_ixsteer6_decoder_spice.tcl] -net [need $ctx dir "netlist copy"]] test_ixsteer6_decoder_spice
}
proc f_lint_w_u {dir} {
    set t [ix::slurp [ix::bpath netlist ixsteer6_core.spice]]
    if {![regsub -line {^(XMREF0 .*)w=7\.5 } $t {\1w=7.5u } t]} { error "no XMREF0 w=7.5 in ixsteer6_core.spice" }
    ix::spit $dir/ixsteer6_core.spice $t
    return [dict create dir $dir file $dir/ixsteer6_core.spice]
}
