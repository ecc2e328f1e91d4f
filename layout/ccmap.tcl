# ccmap.tcl -- common-centroid map generator for a segmented array: binary
# LSB bits and unary (thermometer) elements on a C x R inner grid (either
# size odd or even), with a ring of dummies around it (plain Tcl: also
# sourced by the tests).
#
# Placement (Q^2 style, Van der Plas et al., JSSC 1999): the inner grid is
# cut into symmetric "atoms": a quad = the four positions (+-a, +-b)
# mirrored about both array axes; on an odd grid also the pairs (+-a, 0)
# and (0, +-b) on the axes and the centre itself.  Every unary element and
# every bit of two units or more is made of whole atoms, so its centroid is
# the array centre: a linear gradient in any direction and the cross term
# xy cancel in it exactly.  What is left is the quadratic error of x^2 and
# y^2: an atom far out carries more of it than one near the centre.
#
# Grouping: the atoms left after the fixed ones (centre singleton, the
# reference's pair) are grouped into the binary bits and the unary
# elements so that the worst error of a binary bit or of an element is
# smallest (exhaustive search with bounding).  Switching sequence: the
# order in which the thermometer code turns the elements on is chosen, as
# in hierarchical symmetric switching (Cong and Geiger, TCAS-II 2003), so
# that elements of opposite residual error alternate and the running sum
# - the INL of the thermometer segment against its end-point line - stays
# smallest: exhaustive over the orders (up to 8 elements; a greedy walk
# beyond, the Q^2 random walk's rule: next = the element that keeps the
# running sum nearest zero).
#
# Error units: a unit current times a gradient normalised to 1 at the
# outermost inner column (x^2) or row (y^2), less the mean over the grid
# (the end-point line absorbs a uniform error).
namespace eval ix {}

# physical position (um from the centre) of inner column i, row j: xs, ys
# are the lists of inner column / row centres (um, any origin)
proc ix::cc_pos {xs ys i j} {
    set n [llength $xs]; set m [llength $ys]
    set x0 [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
    set y0 [expr {([lindex $ys 0] + [lindex $ys end]) / 2.0}]
    return [list [expr {[lindex $xs $i] - $x0}] [expr {[lindex $ys $j] - $y0}]]
}
# quadratic error {ex ey} of a list of inner positions {i j}
proc ix::cc_err {xs ys pos} {
    set sx 0.0; set sy 0.0; set n 0
    for {set i 0} {$i < [llength $xs]} {incr i} { for {set j 0} {$j < [llength $ys]} {incr j} {
        lassign [ix::cc_pos $xs $ys $i $j] x y
        set sx [expr {$sx + $x*$x}]; set sy [expr {$sy + $y*$y}]; incr n
    } }
    lassign [ix::cc_pos $xs $ys [expr {[llength $xs]-1}] [expr {[llength $ys]-1}]] xm ym
    set mx [expr {$sx/$n}]; set my [expr {$sy/$n}]
    set ex 0.0; set ey 0.0
    foreach p $pos {
        lassign [ix::cc_pos $xs $ys {*}$p] x y
        set ex [expr {$ex + $x*$x - $mx}]; set ey [expr {$ey + $y*$y - $my}]
    }
    return [list [expr {$ex/($xm*$xm)}] [expr {$ey/($ym*$ym)}]]
}
# the symmetric atoms of a C x R grid: list of {name size positions}
proc ix::cc_atoms {C R} {
    set out {}
    set hc [expr {$C/2}]; set hr [expr {$R/2}]
    set oc [expr {$C % 2}]; set or [expr {$R % 2}]
    # column index of offset a (a = 1.. from the centre; even grid: the
    # two columns of offset a are hc-a and hc+a-1)
    proc ::ix::cc_ci {h o a s} { return [expr {$o ? $h + $s*$a : ($s < 0 ? $h - $a : $h + $a - 1)}] }
    for {set a 1} {$a <= $hc} {incr a} { for {set b 1} {$b <= $hr} {incr b} {
        set p {}
        foreach s {-1 1} { foreach t {-1 1} {
            lappend p [list [ix::cc_ci $hc $oc $a $s] [ix::cc_ci $hr $or $b $t]]
        } }
        lappend out [list q$a.$b 4 $p]
    } }
    if {$or} {
        for {set a 1} {$a <= $hc} {incr a} {
            lappend out [list h$a 2 [list [list [ix::cc_ci $hc $oc $a -1] $hr] [list [ix::cc_ci $hc $oc $a 1] $hr]]]
        }
    }
    if {$oc} {
        for {set b 1} {$b <= $hr} {incr b} {
            lappend out [list v$b 2 [list [list $hc [ix::cc_ci $hr $or $b -1]] [list $hc [ix::cc_ci $hr $or $b 1]]]]
        }
    }
    if {$oc && $or} { lappend out [list c 1 [list [list $hc $hr]]] }
    return $out
}
proc ix::cc_norm {e} { return [expr {max(abs([lindex $e 0]), abs([lindex $e 1]))}] }
proc ix::cc_add {a b} { return [list [expr {[lindex $a 0]+[lindex $b 0]}] [expr {[lindex $a 1]+[lindex $b 1]}]] }

# best partition of atoms (list of {name size err}) into groups of the
# given sizes (list of {code size}): returns {cost groups}; cost = worst
# group norm; exhaustive, bounded by the best found so far.  The first atom
# still free opens a group of each kind still wanted in turn (the unary
# elements are one kind, "_E": their order is chosen later).
proc ix::cc_part {atoms sizes bound} {
    if {![llength $sizes]} { return [list 0.0 {}] }
    set best [list $bound {}]
    set first [lindex $atoms 0]
    set tried {}
    foreach sz $sizes {
        if {$sz in $tried} continue
        lappend tried $sz
        lassign $sz code size
        set rest [lreplace $sizes [lsearch -exact $sizes $sz] [lsearch -exact $sizes $sz]]
        foreach g [ix::cc_fill [lrange $atoms 1 end] [expr {$size - [lindex $first 1]}] [list $first]] {
            set e {0.0 0.0}
            foreach a $g { set e [ix::cc_add $e [lindex $a 2]] }
            set c [ix::cc_norm $e]
            if {$c >= [lindex $best 0]} continue
            set left [lmap a $atoms {expr {$a in $g ? [continue] : $a}}]
            lassign [ix::cc_part $left $rest [lindex $best 0]] c2 gs
            if {$c2 >= [lindex $best 0]} continue
            set best [list [expr {max($c, $c2)}] [list [list $code $g] {*}$gs]]
        }
    }
    return $best
}
# subsets of atoms (in order) adding up to size, each prefixed by pre
proc ix::cc_fill {atoms size pre} {
    if {$size == 0} { return [list $pre] }
    if {$size < 0} { return {} }
    set out {}
    for {set i 0} {$i < [llength $atoms]} {incr i} {
        set a [lindex $atoms $i]
        foreach g [ix::cc_fill [lrange $atoms [expr {$i+1}] end] [expr {$size - [lindex $a 1]}] [list {*}$pre $a]] {
            lappend out $g
        }
    }
    return $out
}
# order of elements (list of err vectors): {cost order}, cost = worst
# running-sum norm against the end-point line of the segment
proc ix::cc_order {errs} {
    set n [llength $errs]
    set tot {0.0 0.0}; foreach e $errs { set tot [ix::cc_add $tot $e] }
    set step [lmap v $tot {expr {-$v / $n}}]
    # remove the end-point line: each element's error less the mean
    set errs [lmap e $errs {ix::cc_add $e $step}]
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
#   xs ys     inner column / row centres (um): the grid size and pitches
#   fixed     {code atom ...}: atoms given to a code by the block (e.g. the
#             centre to the LSB, a pair next to it to the reference)
#   binary    {code units ...}: the other binary bits (made of atoms)
#   elements  unary element codes in switching order (first turned on first)
#   eunits    units per unary element
# Returns dict: map (rows top first, with the dummy ring), atoms (code ->
# atom names), cost_part, cost_seq.
proc ix::ccmap {spec} {
    dict with spec {}
    set C [llength $xs]; set R [llength $ys]
    set atoms {}
    foreach a [ix::cc_atoms $C $R] {
        lassign $a name size pos
        dict set A $name [list $size $pos]
        lappend atoms [list $name $size [ix::cc_err $xs $ys $pos]]
    }
    set grid [lrepeat $R [lrepeat $C X]]
    set placed {}
    foreach {code name} $fixed {
        if {![dict exists $A $name]} { error "ccmap: no atom $name" }
        dict lappend placed $code $name
        set atoms [lmap a $atoms {expr {[lindex $a 0] eq $name ? [continue] : $a}}]
    }
    # groups: binary bits, then the elements (biggest sizes first)
    set sizes {}
    foreach {code units} $binary { lappend sizes [list $code $units] }
    foreach e $elements { lappend sizes [list _E $eunits] }
    set sizes [lsort -integer -decreasing -index 1 $sizes]
    set need 0; foreach s $sizes { incr need [lindex $s 1] }
    set have 0; foreach a $atoms { incr have [lindex $a 1] }
    if {$need != $have} { error "ccmap: groups need $need units, the free atoms hold $have" }
    # atoms biggest first (the first free atom opens the next group)
    set atoms [lsort -integer -decreasing -index 1 $atoms]
    lassign [ix::cc_part $atoms $sizes 1e99] cp groups
    if {![llength $groups]} { error "ccmap: no partition found" }
    set egroups {}
    foreach g $groups {
        lassign $g code members
        if {$code eq "_E"} { lappend egroups $members; continue }
        dict set placed $code [lmap a $members {lindex $a 0}]
    }
    set errs [lmap g $egroups {
        set e {0.0 0.0}; foreach a $g { set e [ix::cc_add $e [lindex $a 2]] }; set e }]
    lassign [ix::cc_order $errs] cs order
    foreach code $elements gi $order {
        dict set placed $code [lmap a [lindex $egroups $gi] {lindex $a 0}]
    }
    dict for {code names} $placed {
        foreach name $names { foreach p [lindex [dict get $A $name] 1] {
            lset grid [lindex $p 1] [lindex $p 0] $code
        } }
    }
    # grid row j counts from the bottom: add the dummy ring, top row first
    set map [list [lrepeat [expr {$C+2}] X]]
    for {set j [expr {$R-1}]} {$j >= 0} {incr j -1} { lappend map [list X {*}[lindex $grid $j] X] }
    lappend map [lrepeat [expr {$C+2}] X]
    return [dict create map $map atoms $placed cost_part $cp cost_seq $cs]
}
