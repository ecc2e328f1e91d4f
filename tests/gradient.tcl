#!/usr/bin/env tclsh
# tests/gradient.tcl ?BLOCK? -- gradient errors of a block's array map
# (blocks/<BLOCK>/layout.tcl, default ixsteer), in physical coordinates (um
# from the array centre, the block's pitches and centre gap).
# For every bit and every unary element (codes of the map other than X, R):
#   lin x, lin y  sum over its units of x (y) / (xmax, ymax): the error under
#                 a linear gradient that is 1 at the outermost inner column
#                 (row), in units of one unit current
#   xy            same for the cross term x y / (xmax ymax)
#   x2, y2        same for x^2 / xmax^2 and y^2 / ymax^2, less the element's
#                 share of the mean over all units (the endpoint line)
# For the unary elements also the running sums in switching order (T1, T2,
# ..): the thermometer segment's INL under each gradient, same units.
# Checks (exit 1 on failure): every unary element and every bit of 2 or
# more units has zero linear error in x and y; every unary element also
# zero xy; the unary elements are all of one size.
# The map only: that the generated layout's units are where the map puts
# them is checked by flow/phys/placement.tcl (make placement).
set root [file normalize [file join [file dirname [info script]] ..]]
set block [expr {[llength $argv] ? [lindex $argv 0] : "ixsteer"}]
foreach f {param map ccmap array su spice} { source [file join $root layout $f.tcl] }
source [file join $root blocks $block layout.tcl]

set NR [expr {[ix::nrows] - 2}]; set NC [expr {[ix::ncols] - 2}]
# physical position of array device (r,c) relative to the centre of the
# inner grid (the block's pitches and tap gaps: layout/array.tcl)
lassign [ix::devxy 1 1] x1 y1; lassign [ix::devxy $NR $NC] x2 y2
set xc [expr {($x1+$x2)/2.0}]; set yc [expr {($y1+$y2)/2.0}]
proc xy {r c} { lassign [ix::devxy $r $c] x y; return [list [expr {$x-$::xc}] [expr {$y-$::yc}]] }
lassign [xy $NR $NC] xm ym
# the units (all codes but X and R) and the means over them
set codes {}; set nu 0; set mx2 0.0; set my2 0.0
for {set r 1} {$r <= $NR} {incr r} { for {set c 1} {$c <= $NC} {incr c} {
    set k [ix::cell $r $c]
    if {$k in {X R}} continue
    if {$k ni $codes} { lappend codes $k }
    lassign [xy $r $c] x y
    set mx2 [expr {$mx2 + ($x/$xm)**2}]; set my2 [expr {$my2 + ($y/$ym)**2}]; incr nu
} }
set mx2 [expr {$mx2/$nu}]; set my2 [expr {$my2/$nu}]
proc errs {k} {
    set lx 0.0; set ly 0.0; set xy 0.0; set x2 0.0; set y2 0.0; set cnt 0
    foreach p [ix::cells_of $k] {
        lassign [xy {*}$p] x y
        set x [expr {$x/$::xm}]; set y [expr {$y/$::ym}]
        set lx [expr {$lx+$x}]; set ly [expr {$ly+$y}]; set xy [expr {$xy+$x*$y}]
        set x2 [expr {$x2+$x*$x-$::mx2}]; set y2 [expr {$y2+$y*$y-$::my2}]; incr cnt
    }
    return [list $cnt $lx $ly $xy $x2 $y2]
}
set bad 0
proc z {v} { return [expr {abs($v) < 1e-9}] }
puts [format "%-5s %5s %8s %8s %8s %8s %8s" code units "lin x" "lin y" xy x2 y2]
set unary [lsort -dictionary [lsearch -all -inline -glob $codes T*]]
set binary [lsort -dictionary [lsearch -all -inline -not -glob $codes T*]]
set usize {}
foreach k [concat $binary $unary] {
    lassign [errs $k] cnt lx ly xy x2 y2
    puts [format "%-5s %5d %8.3f %8.3f %8.3f %8.3f %8.3f" $k $cnt $lx $ly $xy $x2 $y2]
    if {$cnt >= 2 && !([z $lx] && [z $ly])} { puts "FAIL $k: linear gradient not cancelled"; set bad 1 }
    if {$k in $unary} {
        lappend usize $cnt
        if {![z $xy]} { puts "FAIL $k: cross term xy not cancelled"; set bad 1 }
    }
}
if {[llength $unary]} {
    if {[llength [lsort -unique $usize]] != 1} { puts "FAIL unary elements of unequal size: $usize"; set bad 1 }
    puts "thermometer segment in switching order: running sums (INL in unit currents per unit gradient)"
    puts [format "%-5s %8s %8s %8s %8s %8s" "code" "lin x" "lin y" xy x2 y2]
    set s {0 0 0 0 0}; set worst {0 0 0 0 0}
    # the endpoint line of the segment: running sum less its share of the total
    set tot {0 0 0 0 0}
    foreach k $unary { set tot [lmap a $tot b [lrange [errs $k] 1 end] {expr {$a+$b}}] }
    set i 0
    foreach k $unary {
        incr i
        set s [lmap a $s b [lrange [errs $k] 1 end] {expr {$a+$b}}]
        set inl [lmap a $s t $tot {expr {$a - $t*$i/double([llength $unary])}}]
        set worst [lmap w $worst v $inl {expr {max($w, abs($v))}}]
        puts [format "%-5s %8.3f %8.3f %8.3f %8.3f %8.3f" $k {*}$inl]
    }
    puts [format "%-5s %8.3f %8.3f %8.3f %8.3f %8.3f" worst {*}$worst]
    # the switching order against every other order of the same elements
    # (quadratic terms; norm = max(|x2|, |y2|) of the running sum)
    if {[llength $unary] <= 8} {
        set E [lmap k $unary {lrange [errs $k] 4 5}]
        set n [llength $E]
        set mean [list [expr {[tcl::mathop::+ {*}[lmap e $E {lindex $e 0}]]/$n}] [expr {[tcl::mathop::+ {*}[lmap e $E {lindex $e 1}]]/$n}]]
        set E [lmap e $E {list [expr {[lindex $e 0]-[lindex $mean 0]}] [expr {[lindex $e 1]-[lindex $mean 1]}]}]
        proc worst_of {order E} {
            set s {0 0}; set w 0
            foreach i $order {
                set s [list [expr {[lindex $s 0]+[lindex $E $i 0]}] [expr {[lindex $s 1]+[lindex $E $i 1]}]]
                set w [expr {max($w, abs([lindex $s 0]), abs([lindex $s 1]))}]
            }
            return $w
        }
        proc perms {l} {
            if {[llength $l] <= 1} { return [list $l] }
            set out {}
            foreach x $l { foreach p [perms [lsearch -all -inline -exact -not $l $x]] { lappend out [list $x {*}$p] } }
            return $out
        }
        set ws [lsort -real [lmap o [perms [lsearch -all $E *]] {worst_of $o $E}]]
        set ours [worst_of [lsearch -all $E *] $E]
        puts [format "quadratic INL of the thermometer segment, worst over the codes: this order %.3f; all %d orders: best %.3f, median %.3f, worst %.3f" \
            $ours [llength $ws] [lindex $ws 0] [lindex $ws [expr {[llength $ws]/2}]] [lindex $ws end]]
        if {$ours > [lindex $ws 0] + 1e-9} { puts "FAIL switching order is not the best order ($ours > [lindex $ws 0])"; set bad 1 }
    }
}
if {$bad} { exit 1 }
puts "PASS gradient $block: linear gradients cancel in every bit of >= 2 units[expr {[llength $unary] ? " and every unary element (xy too)" : ""}]"
