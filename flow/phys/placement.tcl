#!/usr/bin/env tclsh
# flow/phys/placement.tcl ?-block NAME? GDS -- the common-centroid placement
# checked on the product: every unit source of the generated layout is
# traced, in Magic's flat extraction of GDS, to the data line that steers
# it, and each line's traced units must be the cells the map puts it on
# (blocks/<block>/layout.tcl, docs/layout.md "Common-centroid map").
# Why: DRC, LVS and the well check see a layout whose switch cells read
# each other's lines as correct (the netlist is the same: same devices on
# the same nets), and tests/centroid.tcl, tests/gradient.tcl read the map,
# not the layout. A unit on the wrong line moves its line's centroid off
# the array centre, and a linear gradient then no longer cancels.
# The trace, from the extraction's device lines (type, gate corner,
# terminal nets):
#   array device: a device of the unit's model and W/L; each must lie on
#     one cell of the map (its gate inside the cell's gate area)
#   dummy:     drain and source both on its body net (the supply)
#   reference: a switch on its drain closes the diode to its own gate
#   unit:      its drain's switches -> their gate nets -> back through the
#     devices that drive those nets (S/D on the net, follow their gates)
#     until a net named as one of the block's lines ("bits": D0..D4 of
#     ixsteer, B0..T7 of ixsteer6): exactly one line must be reached
# Then per line: traced cells = the map's cells, traced centroid = the map's,
# and every line of two units or more centred on the array centre.
# Positions: the extraction's device point (the gate's lower-left corner),
# um. Extracts into <dir of GDS>/placement/ (flow/phys/magic_ext.tcl).
# Exit 1 with "FAIL placement: ..." naming each line off the map and its
# centroid offset, or what could not be read or traced.
source [file join [file dirname [info script]] .. common.tcl]
set root $ix::root
lassign [lindex [ix::posargs "tclsh flow/phys/placement.tcl ?-block NAME? GDS" 1 1] 1] gds
if {![file exists $gds]} { ix::die "no GDS $gds" }
set gds [file normalize $gds]
# the map and the unit's size: the generator library's parameter and map
# procs with the block's parameters (as tests/gradient.tcl)
foreach f {param map ccmap array su spice} { source [file join $root layout $f.tcl] }
source [ix::bpath layout.tcl]
set lines [ix::p bits]
set cell [ix::p cell]

# ---- Magic's flat extraction of the GDS --------------------------------------
set dir [file join [file dirname $gds] placement]
file mkdir $dir
set ::env(IX_GDS) $gds; set ::env(IX_CELL) $cell
set cwd [pwd]; cd $dir
file delete -force $cell.ext
set out [ix::run_magic [ix::tool magic_ext.tcl] [file join $dir extract.log]]
cd $cwd
set extf [file join $dir $cell.ext]
if {![string match *EXT_DONE* $out] || ![file exists $extf]} { ix::die "Magic extraction of $gds failed (see $dir/extract.log)" }
set ext [ix::slurp $extf]
if {[regexp -line {^use } $ext]} { ix::die "$extf is hierarchical (use lines): the trace reads one flat cell" }
if {![regexp -line {^scale \S+ \S+ (\S+)$} $ext -> lscale]} { ix::die "no scale line in $extf" }
# lscale / 1e8 um per unit of the file (500000: 0.005 um, the internal grid
# under snap internal); a wrong unit puts no device on the map (FAIL below)
set um [expr {$lscale * 1e-8}]

# ---- devices and nets ----------------------------------------------------------
# dev(i) = {model x y w l body gate sd1 sd2} (x, y, w, l in um);
# sd(net) = devices with a source/drain on the net
set n 0; set bad {}
foreach l [split $ext \n] {
    if {![string match "device *" $l]} continue
    if {![regexp {^device msubckt (\S+) (-?\d+) (-?\d+) \S+ \S+ l=(\d+) w=(\d+) "([^"]+)" "([^"]+)" \S+ \S+ "([^"]+)" \S+ \S+ "([^"]+)" \S+ \S+$} \
            $l -> m x y dl dw b g t1 t2]} { lappend bad [string range $l 0 80]; continue }
    set dev($n) [list $m [expr {$x*$um}] [expr {$y*$um}] [expr {$dw*$um}] [expr {$dl*$um}] $b $g $t1 $t2]
    lappend sd($t1) $n
    if {$t2 ne $t1} { lappend sd($t2) $n }
    dict set rails $b 1
    incr n
}
if {[llength $bad]} { ix::die "[llength $bad] device line(s) of $extf not read as a MOS: [lindex $bad 0]" }
if {!$n} { ix::die "no devices in $extf" }
set ports [lmap {a p} [regexp -all -inline -line {^port "([^"]+)"} $ext] {set p}]
set nets [lmap {a p} [regexp -all -inline -line {^node "([^"]+)"} $ext] {set p}]
foreach l $lines {
    if {$l ni $nets} { ix::die "line $l is no net of $extf (shorted to another net, or its label lost: blocks/$ix::block/layout.tcl labels the lines)" }
}

# ---- the array: one unit-size device per cell of the map ----------------------
set model [dict get {p sky130_fd_pr__pfet_01v8 n sky130_fd_pr__nfet_01v8 plvt sky130_fd_pr__pfet_01v8_lvt} [ix::p unit type]]
set W [ix::p unit w]; set L [ix::p unit l]
set NR [ix::nrows]; set NC [ix::ncols]
proc near {a b} { return [expr {abs($a - $b) < 1e-4}] }
set arr {}
for {set i 0} {$i < $n} {incr i} {
    lassign $dev($i) m x y w l
    if {$m ne $model || ![near $w $W] || ![near $l $L]} continue
    set at {}
    for {set r 0} {$r < $NR} {incr r} { for {set c 0} {$c < $NC} {incr c} {
        lassign [ix::devxy $r $c] cx cy
        if {abs($x - $cx) <= $L/2.0 + 0.01 && abs($y - $cy) <= $W/2.0 + 0.01} { lappend at [list $r $c] }
    } }
    if {[llength $at] != 1} { ix::die [format "unit-size device at (%.3f, %.3f) um lies on %d cells of the map" $x $y [llength $at]] }
    set rc [lindex $at 0]
    if {[dict exists $arr $rc]} { ix::die "two unit-size devices on cell r[lindex $rc 0]c[lindex $rc 1]" }
    dict set arr $rc $i
}
for {set r 0} {$r < $NR} {incr r} { for {set c 0} {$c < $NC} {incr c} {
    if {![dict exists $arr [list $r $c]]} { ix::die "no $model W $W L $L on cell r${r}c$c of the map (the extraction has [dict size $arr] of [expr {$NR*$NC}])" }
} }

set isarr {}
dict for {rc i} $arr { dict set isarr $i $rc }

# ---- trace each array device -----------------------------------------------------
# returns X, R or the one line reached; dies on anything else
proc trace {r c} {
    global dev sd rails lines ports arr
    set i [dict get $arr [list $r $c]]
    lassign $dev($i) m x y w l b g t1 t2
    set at "cell r${r}c$c ([format %.3f,%.3f $x $y] um)"
    if {$t1 eq $b && $t2 eq $b} { return X }
    if {$t1 eq $b} { set d $t2 } elseif {$t2 eq $b} { set d $t1 } else { ix::die "$at: neither source nor drain on its body net $b" }
    set sw [lsearch -all -inline -exact -not $sd($d) $i]
    if {![llength $sw]} { ix::die "$at: its drain net $d reaches no switch" }
    set front {}
    foreach j $sw {
        lassign $dev($j) - - - - - - sg s1 s2
        # the reference: its replica switch leads back to its own gate
        if {$s1 eq $g || $s2 eq $g} { return R }
        lappend front $sg
    }
    # back from the switch gates through their drivers to a line (the
    # unit's inverters: 2 stages; a few more allowed)
    set seen {}; set found {}
    for {set k 0} {$k < 5 && [llength $front]} {incr k} {
        set next {}
        foreach net $front {
            if {[dict exists $seen $net]} continue
            dict set seen $net 1
            if {$net in $lines} { lappend found $net; continue }
            if {[dict exists $rails $net] || $net in $ports || ![info exists sd($net)]} continue
            foreach j $sd($net) {
                if {[dict exists $::isarr $j]} continue
                lappend next [lindex $dev($j) 6]
            }
        }
        set front $next
    }
    set found [lsort -unique $found]
    if {[llength $found] != 1} { ix::die "$at: its switches are driven from [expr {[llength $found] ? "lines [join $found {, }]" : "no line of [join $lines {, }]"}] (drain net $d)" }
    return [lindex $found 0]
}
# the map's code of a cell as the trace names it
proc want {r c} {
    set k [ix::cell $r $c]
    return [expr {$k in {X R} ? $k : [ix::line_of $k]}]
}
set got {}; set wrong {}
for {set r 0} {$r < $NR} {incr r} { for {set c 0} {$c < $NC} {incr c} {
    set t [trace $r $c]; set w [want $r $c]
    dict lappend got $t [list $r $c]
    if {$t ne $w} { lappend wrong "r${r}c$c drives [expr {$t eq "X" ? "nothing (dummy)" : $t}], map $w" }
} }

# ---- centroids ----------------------------------------------------------------------
proc centroid {cells} {
    set sx 0.0; set sy 0.0
    foreach rc $cells { lassign $::dev([dict get $::arr $rc]) - x y; set sx [expr {$sx+$x}]; set sy [expr {$sy+$y}] }
    return [list [expr {$sx/[llength $cells]}] [expr {$sy/[llength $cells]}]]
}
# the inner grid's centre (the ring of dummies around it)
lassign [centroid [list [list 1 1] [list [expr {$NR-2}] [expr {$NC-2}]]]] xc yc
# how the map names a line: ixsteer's codes are bit indices ("bit 3 (D3)")
set codeof {}
foreach row [ix::p map] { foreach k $row { if {$k ni {X R}} { dict set codeof [ix::line_of $k] $k } } }
proc name {line} {
    if {![dict exists $::codeof $line]} { return $line }
    set k [dict get $::codeof $line]
    return [expr {[string is integer -strict $k] ? "bit $k ($line)" : $line}]
}
set fails {}
puts [format "%-12s %5s %22s %22s %18s %18s" line units "traced centroid um" "map centroid um" "offset vs map" "from centre"]
foreach ln [concat $lines R] {
    set mine [expr {[dict exists $got $ln] ? [dict get $got $ln] : {}}]
    set mapc {}
    for {set r 0} {$r < $NR} {incr r} { for {set c 0} {$c < $NC} {incr c} { if {[want $r $c] eq $ln} { lappend mapc [list $r $c] } } }
    if {![llength $mine]} {
        if {[llength $mapc]} { lappend fails "[name $ln]: no unit traced to it (map: [llength $mapc])" }
        continue
    }
    lassign [centroid $mine] x y
    lassign [centroid $mapc] mx my
    set dx [expr {$x-$mx}]; set dy [expr {$y-$my}]
    set ox [expr {$x-$xc}]; set oy [expr {$y-$yc}]
    puts [format "%-12s %5d %22s %22s %18s %18s" [name $ln] [llength $mine] [format "(%.3f, %.3f)" $x $y] \
        [format "(%.3f, %.3f)" $mx $my] [format "(%+.3f, %+.3f)" $dx $dy] [format "(%+.3f, %+.3f)" $ox $oy]]
    set off [format "centroid (%.3f, %.3f) um, the map's (%.3f, %.3f): offset (%+.3f, %+.3f) um" $x $y $mx $my $dx $dy]
    if {[lsort $mine] ne [lsort $mapc]} {
        set extra [lmap rc $mine {expr {$rc in $mapc ? [continue] : "r[lindex $rc 0]c[lindex $rc 1]"}}]
        set miss [lmap rc $mapc {expr {$rc in $mine ? [continue] : "r[lindex $rc 0]c[lindex $rc 1]"}}]
        lappend fails "[name $ln]: [llength $mine] units, at [expr {[llength $extra] ? [join $extra ,] : "-"}] not the map's [expr {[llength $miss] ? [join $miss ,] : "-"}]; $off"
    } elseif {[llength $mine] >= 2 && $ln ne "R" && (abs($ox) > 1e-3 || abs($oy) > 1e-3)} {
        # the map's cells, off centre: the linear gradient does not cancel
        lappend fails [format "%s: centroid (%.3f, %.3f) um, %+.3f, %+.3f um from the array centre" [name $ln] $x $y $ox $oy]
    }
}
if {[llength $wrong]} { puts "cells off the map: [join $wrong {; }]" }
set count [lmap k {X R} {expr {[dict exists $got $k] ? [llength [dict get $got $k]] : 0}}]
set nu [expr {[dict size $arr] - [tcl::mathop::+ {*}$count]}]
if {[llength $fails]} { ix::die "$ix::block: [join $fails {; }]" }
puts [format "PASS placement %s: %d units traced in %s to their lines (%d lines), %d reference and %d dummy devices, each where the map puts it; every line of >= 2 units centred on the array centre (%.3f, %.3f) um" \
    $ix::block $nu [file tail $extf] [llength $lines] [lindex $count 1] [lindex $count 0] $xc $yc]
