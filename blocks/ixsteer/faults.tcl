# blocks/ixsteer/faults.tcl -- the planted faults of ixsteer (sourced by
# flow/faults.tcl, which defines `fault`, the sources and the checks; see
# there for the entry format). Each fault must end as its row says: caught
# by the named check for the named reason.

fault msb_w25 "MSB 16 units' sources at W 2.5 (schematic)" {proc msb_w25} {
    {{spec sch dnl_lsb -step 16} fail {^dnl_lsb sch \S+ FAIL .*dnl_worst_step 16$}}
}
fault drain_open "one unit's drain via opened (layout)" {layout drain_open} {
    {lvs fail {^FAIL lvs: LVS kit setup: layout net \S+ has no schematic net \(1 pfet_01v8_lvt S/D\)}}
    {{spec ext dnl_lsb} fail {^dnl_lsb ext \S+ FAIL }}
}
fault gate_short_b34 "data buses D3 and D4 shorted on metal3 (layout)" {layout gate_short_b34 -merged {D3 D4}} {
    {lvs fail {^FAIL lvs: LVS kit setup: net D4: nfet_01v8 gate 24 layout vs 16 schematic.*schematic net D3 has no layout net}}
    {{spec ext inl_lsb} fail {^inl_lsb ext \S+ FAIL }}
}
# issue 28: row r4's bit-4 unit (column 1) and bit-3 unit (column 2) wired
# to each other's bit by the generator. Same netlist: LVS passes. The trace
# of the extraction: bit 3's centroid at x 20.750, bit 4's at 21.875 um,
# against 21.500 (the array centre) for every bit of the clean layout
fault cc_wired_b34 "units r4c1 (bit 4), r4c2 (bit 3) wired to each other's bit (generator)" {rewire {4 1} {4 2}} {
    {placement fail {^FAIL placement: ixsteer: bit 3 \(D3\): 8 units, at r4c1 not the map's r4c2; centroid \(20\.750, 52\.500\) um, the map's \(21\.500, 52\.500\): offset \(-0\.750, \+0\.000\) um; bit 4 \(D4\): 16 units, at r4c2 not the map's r4c1; centroid \(21\.875, 52\.500\) um, the map's \(21\.500, 52\.500\): offset \(\+0\.375, \+0\.000\) um$}}
    {lvs pass {}}
}
fault poly_space_cut "poly spacing 0.17 below one source (layout)" {layout poly_space_cut} {
    {drc fail {^FAIL drc: DRC magic=[1-9]\d* klayout=[1-9]\d* rules: .*poly\.2}}
}
fault no_guardring "n-tap guard ring removed (layout)" {layout no_guardring} {
    {wellcheck fail {^FAIL wellcheck: guard ring missing: no n-tap}}
}
fault no_nwell_overlap "n-well pulled inside the ring's nsdm (layout)" {layout no_nwell_overlap} {
    {wellcheck fail {^FAIL wellcheck: nsdm not covered: .*enclosure short}}
}
fault lint_w_u "W=14u in a netlist" {proc lint_w_u} {
    {lint fail {^FAIL lint: 1 W/L value\(s\) with a unit suffix: \S*/ixsteer_unit\.spice:\d+: w=14u carries a unit suffix}}
}
fault pins_swapped "extracted .subckt port order OUTP/OUTN swapped" {proc pins_swapped} {
    {pinorder fail {^FAIL pinorder: port position 9: schematic 'OUTP', extracted 'OUTN'}}
}
fault missing_meas "compliance .meas and its echo removed (bench)" {proc missing_meas} {
    {{checker compliance_v} fail {^compliance_v sch .*FAIL \(missing at tt 27\)$}}
}
fault dummy_w12 "one dummy drawn W 12 instead of 14 (layout)" {layout dummy_w12} {
    {lvs fail {^FAIL lvs: LVS devices setup: property w: layout pfet_01v8_lvt X\d+ at \(0\.00,0\.00\) um w=12 vs schematic MDUM\d+ w=14}}
    {wellcheck pass {}}
}
# LVS just past its limits: a W 1.07 % off (netgen's MOS tolerance is
# 1 %, the kit's sky130A_setup.tcl), and two ports swapped in the
# schematic's .subckt line (netgen pairs pins by name: lvs.tcl's own
# port-order comparison), each against the committed layout
fault ref_w_1pct "reference drawn W 14, schematic W 14.15 (+1.07 %)" {patch {
        {ixsteer.spice {^(XMREF .*)w=14 } {\1w=14.15 }}}} {
    {lvs fail {^FAIL lvs: LVS kit setup: property w: layout pfet_01v8_lvt X\d+ at \(\S+\) um w=14 vs schematic MREF w=14\.15 \| devices setup: property w: .* w=14 vs schematic MREF w=14\.15}}
}
fault sch_ports_d3d4 "schematic .subckt line with D3 and D4 swapped" {patch {
        {ixsteer.spice {^(\.subckt ixsteer .*)\mD3 D4\M} {\1D4 D3}}}} {
    {lvs fail {^FAIL lvs: LVS port order of \.subckt ixsteer \(netgen pairs pins by name\): port position 7: schematic 'D4', layout 'D3'; port position 8: schematic 'D3', layout 'D4'}}
}
fault dummy_gate_bias "a dummy's gate tied to IREF, the bias net (layout)" {layout dummy_gate_bias} {
    {lvs fail {^FAIL lvs: LVS kit setup: net IREF: pfet_01v8_lvt gate 33 layout vs 32 schematic}}
}
fault short_d2d3 "metal3 short between the D2 and D3 buses (layout)" {layout short_d2d3 -merged {D2 D3}} {
    {lvs fail {^FAIL lvs: LVS kit setup: net D3: .*gate 12 layout vs 8 schematic.*schematic net D2 has no layout net}}
    {{spec ext {inl_lsb dnl_lsb}} fail {^inl_lsb ext \S+ FAIL .*dnl_lsb ext \S+ FAIL }}
}
fault gate_open_msb "one MSB unit's gate contact removed: floating gate (layout)" {layout gate_open_msb} {
    {lvs fail {^FAIL lvs: LVS kit setup: layout net \S+ has no schematic net \(1 pfet_01v8_lvt gate\); net IREF: pfet_01v8_lvt gate 31 layout vs 32 schematic}}
    {{spec ext dnl_lsb -step 16} fail {^dnl_lsb ext \S+ FAIL .*dnl_worst_step 16$}}
}
fault outpn_labels "OUTP and OUTN pin labels swapped (layout)" {layout outpn_labels} {
    {lvs fail {^FAIL lvs: LVS kit setup: pin: layout 'OUTN' vs schematic 'OUTP'; pin: layout 'OUTP' vs schematic 'OUTN'}}
    {{spec ext {lsb_ua offset_lsb}} fail {^lsb_ua ext -\S+ FAIL .*offset_lsb ext -\S+ FAIL }}
    {pinorder pass {}}
}

# M6: the IREF interface and the designer's rows (schematic patches)
fault iref_std_vt "standard-Vt sources and reference (the M5 devices)" {patch {
        {ixsteer.spice {sky130_fd_pr__pfet_01v8_lvt} sky130_fd_pr__pfet_01v8}
        {ixsteer_unit.spice {sky130_fd_pr__pfet_01v8_lvt} sky130_fd_pr__pfet_01v8}}} {
    {{spec sch iref_v -benches iref -corner {sf -40}} fail {^iref_v sch \S+ FAIL at sf -40}}
}
fault ref_2to1 "reference drawn W 28: a 2:1 mirror" {patch {
        {ixsteer.spice {^(XMREF .*)w=14 } {\1w=28 }}}} {
    {{spec sch {lsb_sink_ua fs_sink_ua} -benches iref_sink} fail {^lsb_sink_ua sch \S+ FAIL .*fs_sink_ua sch \S+ FAIL }}
}
fault no_replica "replica switch removed: reference Vds = |Vgs|" {patch {
        {ixsteer.spice {^XMRS .*$} {* (planted fault: replica switch removed)}}
        {ixsteer.spice {^XMREF NSR IREF } {XMREF IREF IREF }}}} {
    {{spec sch gain_sys_pct -corner {sf -40}} fail {^gain_sys_pct sch -\S+ FAIL at sf -40}}
}
fault brief_start "brief's 3.5/5 std-Vt sources, no replica" {patch {
        {ixsteer.spice {sky130_fd_pr__pfet_01v8_lvt w=14 l=5} {sky130_fd_pr__pfet_01v8 w=3.5 l=5}}
        {ixsteer_unit.spice {sky130_fd_pr__pfet_01v8_lvt w=14 l=5} {sky130_fd_pr__pfet_01v8 w=3.5 l=5}}
        {ixsteer.spice {^XMRS .*$} {* (planted fault: replica switch removed)}}
        {ixsteer.spice {^XMREF NSR IREF } {XMREF IREF IREF }}}} {
    {{spec sch psrr_dc_db -benches {dc_transfer psrr} -corner {sf -40}} fail {^psrr_dc_db sch \S+ FAIL at sf -40}}
}
fault bias_decap_vss "IREF decoupling cap tied to VSS, not VDD" {patch {
        {ixsteer.spice {^\.ends ixsteer$} "XMDCAP VSS IREF VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=20\n.ends ixsteer"}}} {
    {{spec sch psrr_1m_db -benches {dc_transfer psrr}} fail {^psrr_1m_db sch \S+ FAIL }}
}
fault short_source_l "sources at L 0.5, same W/L (low output resistance)" {patch {
        {ixsteer.spice {w=14 l=5} {w=1.4 l=0.5}}
        {ixsteer_unit.spice {w=14 l=5} {w=1.4 l=0.5}}}} {
    {{spec sch {rout_fs_mohm inl_10k_lsb} -benches {dc_transfer rout}} fail {^rout_fs_mohm sch \S+ FAIL .*inl_10k_lsb sch \S+ FAIL }}
}
fault iref_leaker "pull-down keeper on IREF steals reference current" {patch {
        {ixsteer.spice {^\.ends ixsteer$} "XMLEAK IREF VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=20\n.ends ixsteer"}}} {
    {{spec sch iref_sens -benches iref_sens} fail {^iref_sens sch \S+ FAIL }}
}

# M6 items 1-3: the dynamic rows (schematic patches; transient bench, CI
# short form). The MSB bus (D4) reaches its 16 units through a two-inverter
# buffer drawn too weak: at L 0.3 it delays D4 by ~500 ps (tt 27), at L 2
# by ~5 ns. The old rows (settling, SNDR of the settled samples) pass both
# (-alsopass): only the rows measured against the ideal step see them.
proc msb_buffer {l} {
    set b {}
    foreach {n in out} {A D4 D4X B D4X D4S} {
        append b "XMSL${n}P $out $in VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=$l\n"
        append b "XMSL${n}N $out $in VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=$l\n"
    }
    return [list {ixsteer.spice {^(XU4_\d+ VDD VSS IREF) D4 } {\1 D4S }} \
                 [list ixsteer.spice {^\.ends ixsteer$} "* planted fault: slow MSB buffer\n$b.ends ixsteer"]]
}
fault msb_late500 "MSB bus through a slow buffer (L 0.3): D4 ~500 ps late" [list patch [msb_buffer 0.3]] {
    {{spec sch {glitch_diff_pvs glitch_skew_ps sndr_ct_loss_db} -benches {dc_transfer transient} -form short -stepkey glitch_worst_step -step {15to16|16to15} -alsopass {settle_ns sndr_db}}
        fail {^glitch_diff_pvs sch -?\S+ FAIL at tt 27; glitch_skew_ps sch \S+ FAIL at tt 27; sndr_ct_loss_db sch \S+ FAIL at tt 27; glitch_worst_step 1[56]to1[56]}}
}
fault msb_driver_weak "MSB bus buffer at L 2: D4 ~5 ns late" [list patch [msb_buffer 2]] {
    {{spec sch sndr_mid_loss_db -benches {dc_transfer transient} -form short -alsopass {settle_ns sndr_db}}
        fail {^sndr_mid_loss_db sch \S+ FAIL at tt 27}}
}

# ---- fault sources of this block (f_NAME, called with the fault dir) ----
proc f_msb_w25 {dir} {
    # the 16 MSB units' sources at W 2.5 (patched copy of the schematic)
    set unit [ix::slurp [ix::bpath netlist]/ixsteer_unit.spice]
    regsub {\.subckt ixsteer_unit } $unit {.subckt ixsteer_unit_w25 } u2
    regsub {(XMCS [^\n]*)w=14} $u2 {\1w=2.5} u2
    regsub {\.ends ixsteer_unit} $u2 {.ends ixsteer_unit_w25} u2
    ix::spit $dir/ixsteer_unit.spice "$unit\n$u2"
    set top [ix::slurp $::SCH]
    regsub -all -line {^(XU4_\d+ .*) ixsteer_unit$} $top {\1 ixsteer_unit_w25} top
    ix::spit $dir/ixsteer.spice $top
    return [dict create dir $dir net $dir/ixsteer.spice]
}

proc f_lint_w_u {dir} {
    set t [ix::slurp [ix::bpath netlist]/ixsteer_unit.spice]
    regsub {(XMCS [^\n]*)w=14} $t {\1w=14u} t
    ix::spit $dir/ixsteer_unit.spice $t
    return [dict create dir $dir file $dir/ixsteer_unit.spice]
}
