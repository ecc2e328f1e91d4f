# map.tcl -- reading the block's array map (parameter "map": one list per
# row, top row first; codes: a bit or element name, R = reference, X = dummy).
# Row r = 0 (bottom) .. N-1 (top), column c = 0 (left) .. N-1.
namespace eval ix {}
proc ix::N {} { return [llength [ix::p map]] }
proc ix::cell {r c} { return [lindex [ix::p map] [expr {[ix::N] - 1 - $r}] $c] }
# devices of code k: list of {r c}
proc ix::cells_of {k} {
    set out {}
    for {set r 0} {$r < [ix::N]} {incr r} {
        for {set c 0} {$c < [ix::N]} {incr c} {
            if {[ix::cell $r $c] eq $k} { lappend out [list $r $c] }
        }
    }
    return $out
}
# a unit of the block (not a dummy, not the reference)
proc ix::is_unit {r c} { return [expr {[ix::cell $r $c] ni {X R}}] }
