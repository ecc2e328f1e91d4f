#!/usr/bin/env tclsh
# tests/layout_xor.tcl ?-ref COMMIT? -- ixsteer's GDS from the generator at
# COMMIT (default 06f1889, the last hard-wired generator before layout/
# became a library) against the GDS of the working tree, for the default
# layout and every fault knob of that commit: layer-by-layer XOR and
# label comparison with KLayout (tests/gds_xor.py). PASS only with zero
# differences everywhere. The old tree is taken with `git archive` into
# build/xor/ref/ (never checked out over the working tree).
source [file join [file dirname [info script]] .. flow common.tcl]
set o [ix::opts {-ref 06f1889} "tclsh tests/layout_xor.tcl ?-ref COMMIT?"]
set R $ix::root
set ref [dict get $o -ref]
set B [file join $R build xor]
file delete -force $B; file mkdir [file join $B ref]
if {[catch {exec sh -c "cd [list $R] && git archive $ref layout flow | tar -x -C [list [file join $B ref]]"} err]} {
    ix::die "git archive $ref: $err"
}
# the knobs of the old generator (its own list)
set old [ix::slurp [file join $B ref layout ixsteer.tcl]]
if {![regexp {set knobs \{([^\}]*)\}} $old -> knobs]} { ix::die "no knob list in the old layout/ixsteer.tcl" }
set bad 0
foreach k [regexp -all -inline {\S+} $knobs] {
    foreach {tree dir} [list [file join $B ref] [file join $B old $k] $R [file join $B new $k]] {
        if {[catch {exec tclsh [file join $tree flow layout.tcl] --fault $k --out $dir 2>@1} out]} {
            ix::die "generator ($tree) failed for $k: [lindex [split $out \n] end]"
        }
    }
    catch {exec klayout -b -rd a=[file join $B old $k ixsteer.gds] -rd b=[file join $B new $k ixsteer.gds] \
        -rd cell=ixsteer -r [file join $R tests gds_xor.py] 2>@1} x
    if {![regexp -line {^XOR_TOTAL (\d+)} $x -> n]} { ix::die "XOR did not run for $k: $x" }
    regexp -line {^XOR_LAYERS (\d+)} $x -> nl
    puts [format "%-17s %s layers, %s differences" $k $nl $n]
    if {$n != 0} { puts $x; incr bad }
}
if {$bad} { ix::die "$bad layout(s) differ from $ref" }
puts "PASS layout_xor: ixsteer identical to $ref for the default layout and all knobs"
