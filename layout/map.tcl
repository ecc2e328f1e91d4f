# map.tcl -- reading the block's array map (parameter "map": one list per
# row, top row first; codes: a bit index into "bits" or a line name, R =
# reference, X = dummy).  Row r = 0 (bottom) .. nrows-1 (top), column
# c = 0 (left) .. ncols-1.
namespace eval ix {}
proc ix::nrows {} { return [llength [ix::p map]] }
proc ix::ncols {} { return [llength [lindex [ix::p map] 0]] }
proc ix::cell {r c} { return [lindex [ix::p map] [expr {[ix::nrows] - 1 - $r}] $c] }
# the data line of a map code: bit k -> the k-th of "bits", else the code
proc ix::line_of {code} {
    if {[string is integer -strict $code]} { return [lindex [ix::p bits] $code] }
    return $code
}
# devices of code k: list of {r c}
proc ix::cells_of {k} {
    set out {}
    for {set r 0} {$r < [ix::nrows]} {incr r} {
        for {set c 0} {$c < [ix::ncols]} {incr c} {
            if {[ix::cell $r $c] eq $k} { lappend out [list $r $c] }
        }
    }
    return $out
}
# a unit of the block (not a dummy, not the reference)
proc ix::is_unit {r c} { return [expr {[ix::cell $r $c] ni {X R}}] }
