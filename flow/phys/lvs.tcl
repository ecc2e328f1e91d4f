#!/usr/bin/env tclsh
# flow/phys/lvs.tcl GDS ?SCHEMATIC? -- netgen LVS of the GDS (Magic, ext2spice
# lvs) against netlist/ixsteer.spice, in two runs:
#  1. kit:     the kit's sky130A_setup.tcl as it is (parallel devices merge);
#  2. devices: flow/phys/netgen_setup.tcl = the kit setup plus no parallel merging
#              of MOS devices, so every device, dummies included, is paired
#              with one schematic device and its W/L compared (1 %).
# Each run passes only if its final verdict is "Circuits match uniquely."
# with no property errors and no port errors. A failure names what netgen
# found: devices per class, nets whose connections differ (with the counts
# per device terminal), pins that do not correspond, and property errors
# with both device names, the layout device's location and both sizes.
# Then the port order: netgen pairs pins by name, so a schematic whose
# .subckt line lists two ports swapped (D3 D4 -> D4 D3) matches the layout
# "uniquely"; the layout's extracted port order (its `port make` indices)
# must be the schematic's, position by position (flow/phys/ports.tcl, as
# flow/phys/pinorder.tcl holds the RC extraction), else FAIL naming the
# positions and pins.
source [file join [file dirname [info script]] .. common.tcl]
source [ix::tool ports.tcl]
set root $ix::root
lassign [lindex [ix::posargs "tclsh flow/phys/lvs.tcl GDS ?SCHEMATIC?" 1 2] 1] gds sch
if {$sch eq ""} { set sch [ix::bnet] }
foreach f [list $gds $sch] { if {![file exists $f]} { ix::die "missing $f" } }
ix::need netgen
set gds [file normalize $gds]; set sch [file normalize $sch]
set cell [ix::b subckt]
set dir [file join [file dirname $gds] lvs]
file mkdir $dir
set kit [ix::kit]
set ::env(IX_GDS) $gds; set ::env(IX_CELL) $cell
set cwd [pwd]; cd $dir
file delete -force $cell.spice $cell.ext
set out [ix::run_magic [ix::tool magic_ext.tcl] [file join $dir extract.log]]
cd $cwd
set lay [file join $dir $cell.spice]
if {![string match *EXT_DONE* $out] || ![file exists $lay]} {
    ix::die "Magic extraction failed (see $dir/extract.log)"
}

# ---- netgen report reading ------------------------------------------------
# netgen prints two columns (circuit 1 = layout, circuit 2 = schematic)
# split at a fixed "|" column; class names such as pfet/(1|3) hold "|" too,
# so the split column is taken from the "Circuit 1: ...|Circuit 2:" header.
namespace eval lvs {}
proc lvs::cols {line col} {
    return [list [string trim [string range $line 0 [expr {$col-1}]]] \
                 [string trim [string range $line [expr {$col+1}] end]]]
}
# terminal index -> name for the MOS classes (D G S B, S/D permutable)
proc lvs::term {t} {
    return [string map {(1|3) S/D 1 D 2 gate 3 S 4 body} $t]
}
# layout device X<n>: its location from the .ext (matched by type, W, L
# and terminal nets); "" when not unique
proc lvs::where {laysp ext n} {
    if {![regexp -line "^X$n (\\S+) (\\S+) (\\S+) (\\S+) (\\S+) .*\\mw=(\\S+) l=(\\S+)" $laysp -> d g s b ty w l]} {
        return ""
    }
    set hits {}
    foreach line [split $ext \n] {
        if {![regexp {^device msubckt (\S+) (-?\d+) (-?\d+) \S+ \S+ l=(\d+) w=(\d+) "([^"]+)" "([^"]+)" \S+ \S+ "([^"]+)" \S+ \S+ "([^"]+)"} \
                $line -> ety x y el ew eb eg e1 e2]} continue
        if {$ety ne $ty || $eb ne $b || $eg ne $g} continue
        if {abs($ew*0.005 - $w) > 1e-6 || abs($el*0.005 - $l) > 1e-6} continue
        if {[lsort [list $e1 $e2]] ne [lsort [list $s $d]]} continue
        lappend hits [format "%.2f,%.2f" [expr {$x*0.005}] [expr {$y*0.005}]]
    }
    return [expr {[llength $hits] == 1 ? " at ([lindex $hits 0]) um" : ""}]
}
# what a report says is wrong: list of short reasons
proc lvs::reasons {r laysp ext} {
    set why {}
    set lines [split $r \n]
    set col 43
    foreach l $lines { if {[regexp {^(Circuit 1: .*)\|Circuit 2:} $l -> a]} { set col [string length $a]; break } }
    # device classes whose counts differ (subcircuit summary)
    foreach l $lines {
        if {[string match {*\*\*Mismatch\*\**} $l] && [regexp {^(\S+) \((\d+)(?:->(\d+))?\)} $l]} {
            lassign [lvs::cols $l $col] a b
            regsub {\s*\*\*Mismatch\*\*} $b {} b
            lappend why "devices $a in layout vs $b in schematic"
        }
    }
    # net mismatches: blocks of "Net: name" (or "(no matching net)") with
    # fanout lines "class/terminal = count"
    set sect ""; set blk {}
    set blocks {}
    foreach l $lines {
        if {[string match {NET mismatches*} $l]} { set sect net; continue }
        if {[string match {DEVICE mismatches*} $l]} { set sect dev; continue }
        if {$sect ne "net"} continue
        if {[string match {-----*} $l] && [llength $blk]} { lappend blocks $blk; set blk {}; set sect ""; continue }
        if {[string match {Circuit 1:*} $l] || [string match {-----*} $l]} continue
        set c [lvs::cols $l $col]
        # a block ends at an empty row; a "Net:" row starts the next one
        if {[join $c ""] eq "" || [regexp {^(Net: |\(no matching net)} [lindex $c 0]]} {
            if {[llength $blk]} { lappend blocks $blk; set blk {} }
            if {[join $c ""] eq ""} continue
        }
        lappend blk $c
    }
    foreach b $blocks {
        lassign [lindex $b 0] hl hs
        set nl [expr {[regexp {^Net: (\S+)} $hl -> x] ? $x : "(none)"}]
        set ns [expr {[regexp {^Net: (\S+)} $hs -> x] ? $x : "(none)"}]
        array unset cl; array unset cs
        foreach row [lrange $b 1 end] {
            lassign $row a s
            if {[regexp {^(?:sky130_fd_pr__)?(\S+)/(\S+) = (\d+)} $a -> k t n]} { set key "$k [lvs::term $t]"; set cl($key) $n }
            if {[regexp {^(?:sky130_fd_pr__)?(\S+)/(\S+) = (\d+)} $s -> k t n]} { set key "$k [lvs::term $t]"; set cs($key) $n }
        }
        if {$nl eq "(none)"} { lappend why "schematic net $ns has no layout net"; continue }
        if {$ns eq "(none)"} { lappend why "layout net $nl has no schematic net ([join [lmap k [lsort [array names cl]] {format "%s %s" $cl($k) $k}] {, }])"; continue }
        set d {}
        foreach k [lsort -unique [concat [array names cl] [array names cs]]] {
            set a [expr {[info exists cl($k)] ? $cl($k) : 0}]
            set s [expr {[info exists cs($k)] ? $cs($k) : 0}]
            if {$a != $s} { lappend d "$k $a layout vs $s schematic" }
        }
        if {[llength $d]} { lappend why "net $nl: [join $d {, }]" }
    }
    # property errors: "cls:L vs. cls:S:" then " key circuit1: a   circuit2: b"
    set cur ""
    foreach l $lines {
        if {[regexp {^(\S+):(\S+) vs\. (\S+):(\S+):$} $l -> c1 d1 c2 d2]} { set cur [list $c1 $d1 $d2]; continue }
        if {$cur ne "" && [regexp {^\s+(\S+) circuit1: (\S+)\s+circuit2: (\S+)} $l -> k a b]} {
            lassign $cur c1 d1 d2
            regsub {^sky130_fd_pr__} $c1 {} c
            lappend why "property $k: layout $c X$d1[lvs::where $laysp $ext $d1] $k=$a vs schematic $d2 $k=$b"
            continue
        }
        if {[string trim $l] eq ""} { set cur "" }
    }
    # pins that do not correspond
    set inpins 0
    foreach l $lines {
        if {[string match {Subcircuit pins:*} $l]} { set inpins 1; continue }
        if {!$inpins} continue
        if {[string match {Cell pin lists*} $l] || [string match {Final result*} $l]} { set inpins 0; continue }
        if {[string match {*\*\*Mismatch\*\**} $l] || [string match {*(no pin*} $l]} {
            lassign [lvs::cols $l $col] a s
            regsub {\s*\*\*Mismatch\*\*} $s {} s
            lappend why "pin: layout '$a' vs schematic '$s'"
        }
    }
    return [lsort -unique $why]
}

# ---- the two runs -----------------------------------------------------------
set laysp [ix::slurp $lay]
set ext [expr {[file exists [file join $dir $cell.ext]] ? [ix::slurp [file join $dir $cell.ext]] : ""}]
set runs [list kit [file join $kit libs.tech netgen sky130A_setup.tcl] \
               devices [ix::tool netgen_setup.tcl]]
set bad {}
foreach {name setup} $runs {
    set rpt [file join $dir lvs_$name.report]
    file delete -force $rpt
    catch {exec netgen -batch lvs "$lay $cell" "$sch $cell" $setup $rpt 2>@1} nout
    ix::spit [file join $dir netgen_$name.log] "$nout\n"
    if {![file exists $rpt]} { ix::die "netgen ($name setup) wrote no report (see $dir/netgen_$name.log)" }
    set r [ix::slurp $rpt]
    # the last final verdict line of netgen: "Final result: ..."
    set v [regexp -all -inline -line {^Final result: (.*)$} $r]
    if {![llength $v]} { ix::die "netgen ($name setup): no final verdict in $rpt" }
    set verdict [string trim [lindex $v end]]
    set perr [string match "*Property errors were found*" $r]
    set porr [regexp -nocase {port errors|pin lists are altered|pin mismatch|failed pin matching} $r]
    puts "netgen ($name setup): Final result: $verdict[expr {$perr ? { + property errors} : {}}]"
    if {$verdict eq "Circuits match uniquely." && !$perr && !$porr} continue
    set why [lvs::reasons $r $laysp $ext]
    if {![llength $why]} { set why [list "verdict '$verdict'"] }
    foreach w $why { puts "  $name: $w" }
    lappend bad "$name setup: [join $why {; }]"
}
# the port order, which netgen's pairing by name does not see
set po [ports::differ [ports::of $sch $cell] schematic [ports::of $lay $cell] layout]
if {[llength $po]} { lappend bad "port order of .subckt $cell (netgen pairs pins by name): [join $po {; }]" }
if {[llength $bad]} { puts "FAIL lvs: LVS [join $bad { | }] (reports $dir/lvs_*.report)"; exit 1 }
puts "PASS LVS $cell matches $sch uniquely in both runs (kit setup; device by device, no parallel merging): no property or port errors; the same port order"
