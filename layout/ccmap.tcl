# ccmap.tcl -- common-centroid map generator for a segmented array: binary
# LSB bits and unary (thermometer) elements on an M x M inner grid, with a
# ring of dummies around it (plain Tcl: also sourced by the tests).
#
# Placement (Q^2 style, Van der Plas et al., JSSC 1999): the inner grid is
# cut into quads, a quad = the four positions (+-a, +-b) mirrored about
# both array axes.  Every unary element and every binary bit of 4 units or
# more is made of whole quads, so its centroid is the array centre and a
# linear gradient (any direction) and the cross term xy cancel in it
# exactly.  What is left is the quadratic error of x^2 and y^2: a quad far
# out carries more of it than one near the centre.  The centre quad holds
# the bits of fewer than 4 units and the reference (as in ixsteer: bit1 on
# one diagonal, bit0 and R on the other).
#
# Elements: the remaining quads are grouped into elements (units/4 quads
# each) so that the worst element's x^2 and y^2 errors are smallest
# (exhaustive over the groupings).  Switching sequence: the order in which
# the thermometer code turns the elements on is chosen, as in hierarchical
# symmetric switching (Cong and Geiger, TCAS-II 2003), so that elements
# with opposite residual errors alternate and the running sum - the INL
# of the thermometer segment - stays smallest: exhaustive over the orders
# for up to 8 elements, a greedy walk (next element = the one that keeps
# the running sum nearest zero) beyond.
#
# Errors are in "unit-current x gradient" terms: for x^2 the gradient is
# normalised to 1 at the outermost inner column (|x| = xmax), for y^2 at
# the outermost inner row, so the numbers are comparable between blocks.
namespace eval ix {}

# physical position (um from the array centre) of inner column i / row j
# (0..M-1); px/py pitches, gap the extra space between the centre columns
proc ix::cc_xy {M i j px py gap} {
    set x [expr {($i - ($M-1)/2.0) * $px}]
    set x [expr {$x + ($x < 0 ? -$gap/2.0 : $gap/2.0)}]
    return [list $x [expr {($j - ($M-1)/2.0) * $py}]]
}
# quadratic error vector {ex ey} of a set of inner positions {i j}:
# sum of x^2 (y^2) less its share of the grid mean, normalised to xmax^2
# (ymax^2)
proc ix::cc_err {M pos px py gap} {
    set sx 0.0; set sy 0.0; set n 0
    for {set i 0} {$i < $M} {incr i} { for {set j 0} {$j < $M} {incr j} {
        lassign [ix::cc_xy $M $i $j $px $py $gap] x y
        set sx [expr {$sx + $x*$x}]; set sy [expr {$sy + $y*$y}]; incr n
    } }
    lassign [ix::cc_xy $M [expr {$M-1}] [expr {$M-1}] $px $py $gap] xm ym
    set mx [expr {$sx/$n}]; set my [expr {$sy/$n}]
    set ex 0.0; set ey 0.0
    foreach p $pos {
        lassign [ix::cc_xy $M {*}$p $px $py $gap] x y
        set ex [expr {$ex + $x*$x - $mx}]; set ey [expr {$ey + $y*$y - $my}]
    }
    return [list [expr {$ex/($xm*$xm)}] [expr {$ey/($ym*$ym)}]]
}
# the four positions of quad (a,b), a,b = 0..M/2-1 from the centre
proc ix::cc_quad {M a b} {
    set h [expr {$M/2}]
    set out {}
    foreach i [list [expr {$h-1-$a}] [expr {$h+$a}]] {
        foreach j [list [expr {$h-1-$b}] [expr {$h+$b}]] { lappend out [list $i $j] }
    }
    return $out
}
proc ix::cc_norm {e} { return [expr {max(abs([lindex $e 0]), abs([lindex $e 1]))}] }
proc ix::cc_add {a b} { return [list [expr {[lindex $a 0]+[lindex $b 0]}] [expr {[lindex $a 1]+[lindex $b 1]}]] }

# quads {id err} by error norm, then by id (deterministic)
proc ix::cc_bynorm {a b} {
    set d [expr {[ix::cc_norm [lindex $a 1]] - [ix::cc_norm [lindex $b 1]]}]
    if {abs($d) > 1e-12} { return [expr {$d < 0 ? -1 : 1}] }
    return [string compare [lindex $a 0] [lindex $b 0]]
}
# best grouping of quads (list of {id err}) into groups of k: returns
# {cost groups}, cost = worst group norm; exhaustive, first quad fixed
proc ix::cc_group {quads k} {
    if {![llength $quads]} { return [list 0.0 {}] }
    set best [list 1e99 {}]
    set first [lindex $quads 0]
    set rest [lrange $quads 1 end]
    foreach combo [ix::cc_combos $rest [expr {$k-1}]] {
        set g [list $first {*}$combo]
        set e {0.0 0.0}
        foreach q $g { set e [ix::cc_add $e [lindex $q 1]] }
        set c [ix::cc_norm $e]
        if {$c >= [lindex $best 0]} continue
        set left [lmap q $rest {expr {$q in $combo ? [continue] : $q}}]
        lassign [ix::cc_group $left $k] c2 gs
        set c [expr {max($c, $c2)}]
        if {$c < [lindex $best 0]} { set best [list $c [list $g {*}$gs]] }
    }
    return $best
}
proc ix::cc_combos {l k} {
    if {$k == 0} { return [list {}] }
    set out {}
    for {set i 0} {$i <= [llength $l] - $k} {incr i} {
        foreach c [ix::cc_combos [lrange $l [expr {$i+1}] end] [expr {$k-1}]] {
            lappend out [list [lindex $l $i] {*}$c]
        }
    }
    return $out
}
# order of elements (list of err vectors): returns {cost order}, cost =
# worst running-sum norm (the thermometer segment's INL in these units)
proc ix::cc_order {errs} {
    set n [llength $errs]
    if {$n <= 8} {
        set best [list 1e99 {}]
        ix::cc_perm {} [lsearch -all $errs *] {0.0 0.0} 0.0 $errs best
        return $best
    }
    set left [lsearch -all $errs *]; set s {0.0 0.0}; set order {}; set worst 0.0
    while {[llength $left]} {
        set bi -1; set bc 1e99
        foreach i $left {
            set c [ix::cc_norm [ix::cc_add $s [lindex $errs $i]]]
            if {$c < $bc} { set bc $c; set bi $i }
        }
        lappend order $bi; set s [ix::cc_add $s [lindex $errs $bi]]
        set worst [expr {max($worst, $bc)}]
        set left [lmap i $left {expr {$i == $bi ? [continue] : $i}}]
    }
    return [list $worst $order]
}
proc ix::cc_perm {done left s worst errs bestvar} {
    upvar 1 $bestvar best
    if {$worst >= [lindex $best 0]} return
    if {![llength $left]} { set best [list $worst $done]; return }
    foreach i $left {
        set s2 [ix::cc_add $s [lindex $errs $i]]
        ix::cc_perm [list {*}$done $i] [lmap j $left {expr {$j == $i ? [continue] : $j}}] $s2 \
            [expr {max($worst, [ix::cc_norm $s2])}] $errs best
    }
}

# the map.  spec dict:
#   M        inner grid size (even); the map is (M+2) x (M+2) with dummies X
#   small    codes of the centre quad, in the order {bit0 R bit1 bit1}
#            positions: bit0 top-left, R bottom-right, bit1 the diagonal
#   binary   {code units ...}: binary bits of 4 units or more (multiples of 4)
#   elements list of unary element codes in switching order (T1 first)
#   eunits   units per unary element (multiple of 4)
#   px py gap  physical pitches (um) for the errors
# Returns dict: map (top row first), order (element -> its quads),
# cost_group, cost_seq.
proc ix::ccmap {spec} {
    dict with spec {}
    set h [expr {$M/2}]
    set grid [lrepeat $M [lrepeat $M X]]
    # centre quad: bit0 (top-left), R (bottom-right), bit1 on the other diagonal
    lassign $small c0 cr c1
    lset grid [expr {$h-1}] $h $cr
    lset grid $h [expr {$h-1}] $c0
    lset grid [expr {$h-1}] [expr {$h-1}] $c1
    lset grid $h $h $c1
    # quads other than the centre, with their error vectors
    set quads {}
    for {set a 0} {$a < $h} {incr a} { for {set b 0} {$b < $h} {incr b} {
        if {$a == 0 && $b == 0} continue
        lappend quads [list [list $a $b] [ix::cc_err $M [ix::cc_quad $M $a $b] $px $py $gap]]
    } }
    # binary bits of >= 4 units: the quads of smallest error, in turn
    foreach {code units} $binary {
        set k [expr {$units/4}]
        set sorted [lsort -command ix::cc_bynorm $quads]
        foreach q [lrange $sorted 0 [expr {$k-1}]] {
            foreach p [ix::cc_quad $M {*}[lindex $q 0]] { lset grid [lindex $p 1] [lindex $p 0] $code }
            set quads [lmap x $quads {expr {$x eq $q ? [continue] : $x}}]
        }
    }
    set k [expr {$eunits/4}]
    set need [expr {$k * [llength $elements]}]
    if {[llength $quads] < $need} { error "ccmap: $need quads needed, [llength $quads] left" }
    # spare quads (more than the elements need): the worst stay dummies
    set quads [lrange [lsort -command ix::cc_bynorm $quads] 0 [expr {$need-1}]]
    lassign [ix::cc_group $quads $k] cg groups
    set errs [lmap g $groups {
        set e {0.0 0.0}; foreach q $g { set e [ix::cc_add $e [lindex $q 1]] }; set e }]
    lassign [ix::cc_order $errs] cs order
    set placed {}
    foreach code $elements gi $order {
        set g [lindex $groups $gi]
        dict set placed $code [lmap q $g {lindex $q 0}]
        foreach q $g { foreach p [ix::cc_quad $M {*}[lindex $q 0]] { lset grid [lindex $p 1] [lindex $p 0] $code } }
    }
    # grid[j][i] has row j from the bottom: add the dummy ring, top row first
    set map [list [lrepeat [expr {$M+2}] X]]
    for {set j [expr {$M-1}]} {$j >= 0} {incr j -1} { lappend map [list X {*}[lindex $grid $j] X] }
    lappend map [lrepeat [expr {$M+2}] X]
    return [dict create map $map order $placed cost_group $cg cost_seq $cs]
}
