# blocks/ixsteer6/layout.tcl -- ixsteer6's layout: its parameters for the
# generator library (layout/) and the top procedure that assembles it.
# Run by layout/gen.tcl (flow/phys/layout.tcl -block ixsteer6); docs/layout.md
# (section ixsteer6).  Netlist: blocks/ixsteer6/netlist/ixsteer6.spice.
ix::params {
    cell ixsteer6
    # the retimed lines (flip-flop outputs): binary B0..B2 (1, 2, 4 units),
    # unary T1..T7 (8 units each, T1 switched on first); map codes are
    # these names
    bits {B0 B1 B2 T1 T2 T3 T4 T5 T6 T7}
    inputs {CLK D0 D1 D2 D3 D4 D5}
    # unit source: low-Vt pfet; W, L (and the row pitch, the switch and
    # replica widths) are read from the netlist below
    unit {type plvt}
    # 15 x 7 array (inner 13 x 5: 63 units + 2 reference legs, 40 dummies
    # around); column pitch 6.0, row pitch W + 1.0 (as ixsteer's 15 for
    # W 14); n-tap strips in 1.0 gaps after columns 2, 5, 8, 11: 5
    # groups of 3 columns, every pdiff within 10 um of an n-tap (LU.3: 15);
    # IREF spines on columns 6 and 8, the two reference legs' columns
    # (join 0: the left leg's drain lane comes up between the spines; the
    # gate bars join them, the pin sits on the right spine's top)
    array {px 6.0 gap 1.0 taps {2 5 8 11} spines {6 8} join 0}
    lane {x0 1.05 dx 0.75 w 0.14}
    # switch rows: row r (1..5) at y0 - rowh r; the cell's well half lifted
    # by dy = 0.5 so that seven metal4 data tracks (0.33 wide, 0.63 pitch,
    # y 0.45..4.23) fit over the cell's drivers without reaching the
    # switch pair's OUT diffusion (from y 4.0 up for W 0.5)
    sw {y0 -2.5 rowh 8.0 dy 0.5 dlayer metal4 dplane 1 dtrim 1 xl 4.6 xr 88.2 ybot -44.0}
    # metal3 tracks above the data tracks: VSS shield SH1, OUTN, OUTP, VSS
    # shield SH2 (the data tracks of each row: rowtracks, set below)
    tracks {SH1 5.0 OUTN 5.8 OUTP 6.6 SH2 7.4}
    # vertical straps: the ten lines on metal3 at 0.63 pitch left of the
    # rows, VSS metal2; VDD metal2, OUTN/OUTP metal4 right of the rows
    straps {B0 -1.6 B1 -0.97 B2 -0.34 T1 0.29 T2 0.92 T3 1.55 T4 2.18 T5 2.81 T6 3.44 T7 4.07
            VSS 4.9 VDD 88.55 OUTN 89.5 OUTP 90.4}
    ports {VDD VSS IREF CLK D0 D1 D2 D3 D4 D5 OUTP OUTN}
    # the digital cells: Euler order of each leaf subcircuit of the netlist
    # (layout/dig.tcl); widths and series nodes come from the netlist
    leaves {
        ixsteer6_inv   {cols {A} n {VSS Y} p {VDD Y}}
        ixsteer6_inv2  {cols {A} n {VSS Y} p {VDD Y}}
        ixsteer6_inv8  {cols {A A A A} n {VSS Y VSS Y VSS} p {VDD Y VDD Y VDD}}
        ixsteer6_nand2 {cols {A B} n {Y - VSS} p {VDD Y VDD}}
        ixsteer6_nand3 {cols {A B C} n {Y - - VSS} p {VDD Y VDD Y}}
        ixsteer6_nor2  {cols {A B} n {VSS Y VSS} p {VDD - Y}}
        ixsteer6_nor3  {cols {A B C} n {VSS Y VSS Y} p {VDD - - Y}}
        ixsteer6_aoi21 {cols {A1 A2 B} n {Y - VSS Y} p {X1 VDD X1 Y}}
        ixsteer6_oai21 {cols {A1 A2 B} n {X2 Y X2 VSS} p {VDD - Y VDD}}
        ixsteer6_tg    {cols {{N P}} n {A Y} p {A Y}}
        ixsteer6_pad   {cols {D DB} n {DB VSS DD} p {DB VDD DD}}
    }
    # four digital rows under the switch rows (top first): the seven unary
    # flip-flops and FB2 with B2's load pads, FB0/FB1 with theirs, then
    # the clock buffer and the decoder next to the input pins.  The
    # retimed lines leave left on metal4 to their straps; no digital shape
    # lies right of x 88 (the OUT straps run down at 89.5 and 90.4)
    digital {
        netlist netlist/ixsteer6.spice top ixsteer6
        rows {
            {XDIG/XFT1 XDIG/XFT2 XDIG/XFT3 XDIG/XFT4}
            {XDIG/XFT5 XDIG/XFT6 XDIG/XFT7 XDIG/XFB2 XCORE/XPB2_0 XCORE/XPB2_1 XCORE/XPB2_2}
            {XDIG/XFB0 XDIG/XFB1 XCORE/XPB0_0 XCORE/XPB0_1 XCORE/XPB0_2 XCORE/XPB0_3 XCORE/XPB0_4
             XCORE/XPB0_5 XCORE/XPB0_6 XCORE/XPB1_0 XCORE/XPB1_1 XCORE/XPB1_2 XCORE/XPB1_3
             XCORE/XPB1_4 XCORE/XPB1_5 XCORE/XPB2_3}
            {XDIG/XCB1 XDIG/XCB2 XDIG/XDEC XDIG/XDB0a XDIG/XDB0b XDIG/XDB1a XDIG/XDB1b XDIG/XDB2a XDIG/XDB2b}
        }
        cover {XDIG XCORE}
        y0 -50.6 xl 5.3 xr 87.8 xs 5.8 xvss 4.9 xvdd 88.55
        exits {B0 -1.6 B1 -0.97 B2 -0.34 T1 0.29 T2 0.92 T3 1.55 T4 2.18 T5 2.81 T6 3.44 T7 4.07}
        ytop -44.0 ybot -74.0
    }
    knobs {
        none {}
    }
}

namespace eval ix6 { variable dir [file dirname [file normalize [info script]]] }
# device sizes from the netlist: the unit source (ixsteer6_unit wcs, lcs),
# the switch cell (pair and drivers, ix::su_netlist), the reference legs' replica switches (XMRS0); the
# dummies and reference legs must be the unit's size (checked here, LVS
# checks them one by one)
apply {{} {
    set subs [ix::sp_read [file join $ix6::dir netlist ixsteer6.spice]]
    set w [ix::sp_devpar $subs ixsteer6_unit XMCS w]
    set l [ix::sp_devpar $subs ixsteer6_unit XMCS l]
    foreach d {XMREF0 XMREF1 XMDUM0} {
        if {[ix::sp_devpar $subs ixsteer6_core $d w] != $w} { error "ixsteer6: $d is not the unit's W $w" }
    }
    dict set ix::P unit w $w
    dict set ix::P unit l $l
    dict set ix::P array py [expr {$w + 1.0}]
    foreach k {w l} { dict set ix::P replica $k [ix::sp_devpar $subs ixsteer6_core XMRS0 $k] }
    # the switch cell (pair, drivers): its sizes; wider driver nfets grow
    # the five switch rows, and the digital rows below move down with them
    set g [ix::su_netlist $subs ixsteer6_unit 5]
    foreach k {y0 ytop ybot} { dict set ix::P digital $k [expr {[ix::p digital $k] - $g}] }
}}
# the map: ccmap (layout/ccmap.tcl) on the inner 13 x 5 grid at the
# physical pitches; the LSB unit B0 at the centre, the two reference legs
# on the pair beside it (h1), B1, B2 and the seven unary elements chosen
# by the search, T1..T7 in switching order
proc ix6::map {} {
    set xs {}; set ys {}
    for {set c 1} {$c <= 13} {incr c} { lappend xs [lindex [ix::devxy 1 $c] 0] }
    for {set r 1} {$r <= 5} {incr r} { lappend ys [lindex [ix::devxy $r 1] 1] }
    return [ix::ccmap [list xs $xs ys $ys fixed {B0 c R h1} binary {B1 2 B2 4} \
        elements {T1 T2 T3 T4 T5 T6 T7} eunits 8]]
}
set ix6::cc [ix6::map]
dict set ix::P map [dict get $ix6::cc map]
# data tracks of each switch row: the lines present in it, in bits order
apply {{} {
    for {set r 1} {$r <= 5} {incr r} {
        set here {}
        for {set c 1} {$c <= 13} {incr c} {
            set k [ix::cell $r $c]
            if {$k ni {X R} && $k ni $here} { lappend here $k }
        }
        set k 0
        foreach b [ix::p bits] {
            if {$b in $here} { dict set ix::P rowtracks $r $b [expr {0.45 + 0.63*$k}]; incr k }
        }
    }
}}

# fault knobs (flow/phys/layout.tcl -block ixsteer6 --fault NAME), placed from
# the map: T4 is the fourth element switched on
apply {{} {
    set t4 [ix::cells_of T4]
    set dev {}
    foreach rc $t4 { dict set dev $rc {w 2.5} }
    dict set ix::P knobs unary_w25 [list dev $dev]
    dict set ix::P knobs unary_drain_open [list dev [list [lindex $t4 0] {drainvia 0}]]
    # two thermometer lines on neighbouring tracks of one switch row
    set done 0
    for {set r 1} {$r <= 5 && !$done} {incr r} {
        set ls [dict keys [ix::p rowtracks $r]]
        for {set i 0} {$i < [llength $ls]-1} {incr i} {
            set a [lindex $ls $i]; set b [lindex $ls [expr {$i+1}]]
            if {[string match T* $a] && [string match T* $b]} {
                dict set ix::P knobs short_therm [list short [list [list $r 20.0 $a $b]]]
                set done 1; break
            }
        }
    }
    dict set ix::P knobs poly_space_cut {paint {{poly 0 -0.50 1 -0.30}}}
    dict set ix::P knobs no_guardring {guard 0}
    dict set ix::P knobs no_nwell_overlap {wellover 0}
    # the decoder's T4 output (XDIG/XDEC/XT4, an inverter) tied to VSS
    dict set ix::P knobs decoder_stuck {tie {XDIG/DT4 VSS}}
    dict set ix::P knobs outpn_labels {swap {OUTP OUTN}}
}}

proc ix::top {} {
    ix::array
    ix::block
    set px [ix::digital $ix6::dir]
    # supply and output straps on down to the bottom edge
    set yb [ix::p digital ybot]; set yt [ix::p sw ybot]
    foreach b {VSS VDD} { set x [ix::strapx $b]; ix::R metal2 [expr {$x-0.16}] $yb [expr {$x+0.16}] $yt }
    foreach b {OUTP OUTN} { set x [ix::strapx $b]; ix::R metal4 [expr {$x-0.25}] $yb [expr {$x+0.25}] $yt }
    # pins at the bottom edge (the block's own sw ybot is the switch rows')
    dict set ix::P sw ybot $yb
    set rects [dict create IREF [ix::iref_pin]]
    foreach b {OUTP OUTN} { dict set rects $b [ix::strap_pin $b metal4 0.25] }
    foreach b {VDD VSS} { dict set rects $b [ix::strap_pin $b metal2 0.16] }
    foreach b [ix::p inputs] {
        if {![dict exists $px $b]} { error "ixsteer6: input $b has no pin trunk" }
        set x [dict get $px $b]
        dict set rects $b [list metal3 [expr {$x-0.165}] $yb [expr {$x+0.165}] [expr {$yb+0.5}]]
    }
    ix::ports [ix::p ports] $rects
    # names of the retimed lines on their straps (no ports): the extracted
    # netlist then names them (coupling check, docs/layout.md)
    foreach b [ix::p bits] {
        set x [ix::strapx $b]
        box values [ix::u [expr {$x-0.15}]] [ix::u $yt] [ix::u [expr {$x+0.15}]] [ix::u [expr {$yt+0.3}]]
        label $b c metal3
    }
}
