#!/usr/bin/env tclsh
# tests/centroid.tcl -- centroid of each bit in ixsteer's map (blocks/ixsteer/layout.tcl; array pitch
# units, centre (3.5,3.5)); bits 1..4 must sit exactly on the centre, bit0
# and the reference are single devices next to it (offset reported).
# The map only (the intended placement); the generated layout is held to
# the map by flow/phys/placement.tcl (make placement).
set root [file join [file dirname [info script]] ..]
# (the block file reads its switch cell sizes from its netlist: spice.tcl, su.tcl)
foreach f {layout/param.tcl layout/map.tcl layout/spice.tcl layout/su.tcl blocks/ixsteer/layout.tcl} { source [file join $root $f] }
set bad 0
foreach k {0 1 2 3 4 R X} {
    set n 0; set sr 0; set sc 0
    for {set r 0} {$r < 8} {incr r} { for {set c 0} {$c < 8} {incr c} {
        if {[ix::cell $r $c] eq $k} { incr n; incr sr $r; incr sc $c }
    } }
    set cr [expr {double($sr)/$n}]; set cc [expr {double($sc)/$n}]
    set want [dict get {0 1 1 2 2 4 3 8 4 16 R 1 X 32} $k]
    puts [format "%-2s n=%-2d centroid row %.2f col %.2f  offset (%+.2f,%+.2f)" $k $n $cr $cc [expr {$cr-3.5}] [expr {$cc-3.5}]]
    if {$n != $want} { puts "FAIL bit $k has $n devices, want $want"; set bad 1 }
    if {$k in {1 2 3 4 X} && ($cr != 3.5 || $cc != 3.5)} { puts "FAIL bit $k centroid off centre"; set bad 1 }
}
if {$bad} { exit 1 }
puts "PASS centroids"
