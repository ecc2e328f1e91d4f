# pins.tcl -- labels and ports of a block.  ix::ports ORDER RECTS: RECTS is
# a dict name -> {layer x1 y1 x2 y2} (microns); the ports are made in ORDER
# (`port make` 1..n sets the extracted .subckt order).  Knob swap {A B}:
# the labels and ports of A and B sit on each other's shape.
namespace eval ix {}
# a strap pin at the bottom edge (y ybot .. ybot+0.5) on the strap's layer
proc ix::strap_pin {name layer hw} {
    set x [ix::strapx $name]; set y [ix::p sw ybot]
    return [list $layer [expr {$x-$hw}] $y [expr {$x+$hw}] [expr {$y+0.5}]]
}
# the IREF pin: the metal2 join of the two spines at the top of the array
# (without the join: the top of the right spine)
proc ix::iref_pin {} {
    lassign [ix::midcols] ca cb
    set yt [ix::arraytop]
    if {![ix::pd 1 array join]} { set ca $cb }
    return [list metal2 [expr {[ix::colx $ca]+0.2}] [expr {$yt-0.4}] [expr {[ix::colx $cb]+0.5}] $yt]
}
proc ix::ports {order rects} {
    set sw [ix::f swap]
    if {[llength $sw] == 2} {
        lassign $sw a b
        set t [dict get $rects $a]
        dict set rects $a [dict get $rects $b]
        dict set rects $b $t
    }
    set i 0
    foreach n $order {
        incr i
        lassign [dict get $rects $n] l a b c d
        box values [ix::u $a] [ix::u $b] [ix::u $c] [ix::u $d]
        label $n c $l
        port make $i
        if {$n eq "VDD" || $n eq "VSS"} {
            port use [expr {$n eq "VDD" ? "power" : "ground"}]
            port class inout
        } elseif {$n in [ix::p inputs]} {
            port class input; port use signal
        } else {
            port class inout; port use analog
        }
    }
}
