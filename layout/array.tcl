# array.tcl -- the array of unit source devices (parameter "unit": type,
# w, l; its size from the map), gate straps, drain lanes, n-well and n-tap
# guard ring, and the replica switch of each reference device above the
# array.  Local origin: gate of device (0,0) at (0,0).
# Parameters: array {px py gap ?taps? ?spines?}: column and row pitch; an
# n-tap strip lies in an extra gap between columns c and c+1 for every c
# in taps (latch-up rule LU.3: every pdiff within 15 um of an n-tap;
# default: one strip between the two centre columns); spines: the two
# columns whose metal2 spines join the IREF gate bars (default the two
# centre columns); lane {x0 dx ?w?}: drain lane (metal2, w wide, default
# 0.3) of array row r at x0 + dx (r-1) from its column's x; replica {w l}:
# the replica switch's width and length (default 1, 0.15); array join 0: no metal2 join of the two
# spines at the top (the gate bars join them; needed when a reference's
# lane comes up between the spines).
namespace eval ix {}
proc ix::taps {} {
    if {[dict exists $ix::P array taps]} { return [ix::p array taps] }
    return [list [expr {[ix::ncols]/2 - 1}]]
}
proc ix::colx {c} {
    set g 0
    foreach t [ix::taps] { if {$c > $t} { incr g } }
    return [expr {$c * [ix::p array px] + ($g ? $g * [ix::p array gap] : 0.0)}]
}
proc ix::lane {r} { return [expr {[ix::p lane x0] + [ix::p lane dx] * ($r - 1)}] }
# drain lane width, and the via1 at a lane's end: a lane narrower than the
# via's 0.32 pad gets a pad 0.26 wide across the lane (0.055 enclosure on
# its sides, 0.085 along it), so the lanes and their vias fit between the
# switch cell's D and OUT stubs at a wide pitch (docs/layout.md)
proc ix::lanew {} { return [ix::pd 0.3 lane w] }
proc ix::lanevia {x y} {
    if {[ix::lanew] >= 0.3} { ix::v1 $x $y; return }
    ix::sq via1 $x $y 0.26
    ix::R metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    ix::R metal2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
}
# the two spine columns (IREF)
proc ix::midcols {} {
    if {[dict exists $ix::P array spines]} { return [ix::p array spines] }
    set h [expr {[ix::ncols]/2}]
    return [list [expr {$h-1}] $h]
}
# top of the IREF spines / bottom of the replicas' region
proc ix::arraytop {} { return [expr {[ix::nrows] * [ix::p array py] + 1.6}] }
# physical centre of array device (r,c)'s gate (um)
proc ix::devxy {r c} {
    return [list [expr {[ix::colx $c] + [ix::p unit l]/2.0}] [expr {$r*[ix::p array py] + [ix::p unit w]/2.0}]]
}

# one source device with its gate at (x0,y0); W along y, L along x.
# w: drawn width (default the unit's; a knob may draw one narrower, the
# gate poly then runs on from the diffusion top to the contact bar);
# gcon 0: no gate contact (the gate floats)
proc ix::bigp {x0 y0 {w ""} {gcon 1}} {
    set W [ix::p unit w]; set L [ix::p unit l]; set t [ix::p unit type]
    if {$w eq ""} { set w $W }
    ix::at $x0 $y0 {
        ix::strip [list type $t y0 0 w $w l $L segs [list {c -0.29} {g 0} [list c $L]]]
        ix::R poly 0 -0.13 $L 0
        ix::R poly 0 $w $L [expr {$W + 0.485}]
        if {$gcon} {
            ix::R polycont 0.08 [expr {$W+0.235}] [expr {$L-0.08}] [expr {$W+0.405}]
            ix::R locali 0 [expr {$W+0.235}] $L [expr {$W+0.405}]
            ix::R viali 0.3 [expr {$W+0.235}] [expr {$L-0.3}] [expr {$W+0.405}]
        }
        ix::R metal1 0.24 [expr {$W+0.175}] [expr {$L-0.24}] [expr {$W+0.465}]
        foreach xs [list -0.145 [expr {$L+0.145}]] {
            ix::R viali [expr {$xs-0.085}] 0.06 [expr {$xs+0.085}] [expr {$w-0.06}]
            ix::R metal1 [expr {$xs-0.145}] 0 [expr {$xs+0.145}] $W
        }
        # source to the column VDD rail (metal2 over the source strip)
        for {set y 1.0} {$y < $W} {set y [expr {$y + 3.0}]} { ix::v1 -0.145 $y }
    }
}

# the array with its straps, lanes, replica and ring
proc ix::array {} {
    set nr [ix::nrows]; set nc [ix::ncols]; set PY [ix::p array py]; set PX [ix::p array px]
    set W [ix::p unit w]; set L [ix::p unit l]
    for {set r 0} {$r < $nr} {incr r} {
        for {set c 0} {$c < $nc} {incr c} {
            set x0 [ix::colx $c]; set y0 [expr {$r * $PY}]
            set k [ix::cell $r $c]
            ix::bigp $x0 $y0 [ix::devmod $r $c w $W] [ix::devmod $r $c gcon 1]
            ix::at $x0 $y0 {
                if {$k eq "X" && [ix::devmod $r $c dummybias 0]} {
                    # knob: a dummy's gate bar run on to the IREF bar of its
                    # row; its drain tied down to the VDD tie of the dummy below
                    ix::R metal1 [expr {$L-0.3}] [expr {$W+0.175}] [expr {$PX-0.2}] [expr {$W+0.465}]
                    ix::R metal1 $L -0.6 [expr {$L+0.29}] 0
                } elseif {$k eq "X"} {
                    # dummy: drain, gate, source tied together (VDD)
                    ix::R metal1 -0.29 $W [expr {$L+0.29}] [expr {$W+0.465}]
                } else {
                    # unit, and the reference (its drain NSR goes up to the
                    # replica switch): drain jog on metal1 to its lane, via1
                    set lx [ix::lane $r]
                    ix::R metal1 [expr {$lx - 0.16}] [expr {$W/2.0-0.15}] [expr {$L+0.29}] [expr {$W/2.0+0.15}]
                    if {[ix::devmod $r $c drainvia 1]} { ix::lanevia $lx [expr {$W/2.0}] }
                }
            }
        }
    }
    # IREF gate bars (metal1) of the inner rows, each over the span of its
    # row's units, joined by two metal2 spines on the centre columns
    for {set r 1} {$r <= $nr-2} {incr r} {
        set cs {}
        for {set c 0} {$c < $nc} {incr c} { if {[ix::cell $r $c] ne "X"} { lappend cs $c } }
        set y [expr {$r * $PY}]
        ix::R metal1 [expr {[ix::colx [lindex $cs 0]] - 0.29}] [expr {$y+$W+0.175}] \
            [expr {[ix::colx [lindex $cs end]] + $L + 0.29}] [expr {$y+$W+0.465}]
        foreach c [ix::midcols] { ix::v1 [expr {[ix::colx $c] + 0.35}] [expr {$y+$W+0.32}] }
    }
    set ytop [ix::arraytop]
    lassign [ix::midcols] ca cb
    foreach c [list $ca $cb] {
        set x [expr {[ix::colx $c] + 0.35}]
        ix::R metal2 [expr {$x-0.15}] [expr {$PY+$W+0.2}] [expr {$x+0.15}] $ytop
    }
    if {[ix::pd 1 array join]} {
        ix::R metal2 [expr {[ix::colx $ca]+0.2}] [expr {$ytop-0.4}] [expr {[ix::colx $cb]+0.5}] $ytop
    }
    foreach rc [ix::cells_of R] { ix::replica $ytop {*}$rc }
    # lanes (metal2) from each unit's drain jog down below the array
    for {set r 1} {$r <= $nr-2} {incr r} {
        for {set c 1} {$c <= $nc-2} {incr c} {
            if {![ix::is_unit $r $c]} continue
            set x [expr {[ix::colx $c] + [ix::lane $r]}]; set h [expr {[ix::lanew]/2.0}]
            ix::R metal2 [expr {$x-$h}] [ix::sutap_y $r] [expr {$x+$h}] \
                [expr {$r*$PY + $W/2.0}]
        }
    }
    ix::ring
}

# Replica switch XMRS (pfet_01v8 W 1 L 0.15, gate VSS) above the array,
# in series between the reference's drain (NSR) and IREF. NSR comes up on
# the reference's lane (metal2, from the drain jog to the top); the
# replica's drain joins the IREF metal2 at the pin; its gate goes to VSS by
# a metal3 line down the reference's column (over the device's drain side,
# away from the lanes) to the top VSS shield track of the switch block.
# The replica sits in an n-well of its own (body = VDD through its own
# n-tap, tied on metal1 to the guard ring's top edge), 1.37 um above the
# array well (nwell.2a 1.27): the array well holds only the array, all
# inside the guard ring (flow/wellcheck.py).
proc ix::replica {ytop rr rc} {
    set W [ix::p unit w]; set L [ix::p unit l]
    set w [ix::pd 1 replica w]; set lr [ix::pd 0.15 replica l]
    set xc [ix::colx $rc]
    set xl [expr {$xc + [ix::lane $rr]}]
    # device: drain contact | gate | source contact
    set x0 [expr {$xl - 1.0}]
    set wb [expr {$ytop + 0.7}]
    set y0 [expr {$wb + 0.4}]; set y1 [expr {$y0 + $w}]
    # drain contact low, source contact high on their li strips (extended
    # past a narrow diffusion); the gate contact 0.7 above the source's
    set ydr [expr {$y0 + $w/2.0 - 0.25}]; set ysr [expr {$y0 + $w/2.0 + 0.25}]
    set yg [expr {max($y1 + 0.45, $ysr + 0.7)}]
    # drain contact | gate (length lr) | source contact: the source side
    # moves right with a longer gate
    ix::strip [list type p y0 $y0 w $w l $lr segs [list [list c $x0] [list g [expr {$x0+0.29}]] [list c [expr {$x0+0.29+$lr}]]]]
    set xd [expr {$x0 + 0.145}]; set xs [expr {$x0 + 0.435 + $lr}]; set xg [expr {$x0 + 0.29 + $lr/2.0}]
    ix::gate [expr {$x0+0.29}] $y0 $y1 $xg $yg $lr
    ix::R nwell [expr {$x0-0.9}] $wb [expr {$xl+0.6}] [expr {$yg+0.45}]
    # n-tap of the replica well (difftap.3: 0.27 from the p-diffusion),
    # metal1 down to the guard ring's top edge (VDD)
    set xt [expr {$x0 - 0.475}]
    set yt1 [expr {$y0 + max($w, 1.0)}]
    ix::R nsubdiff [expr {$xt-0.205}] $y0 [expr {$xt+0.205}] $yt1
    ix::R nsubdiffcont [expr {$xt-0.085}] [expr {$y0+0.2}] [expr {$xt+0.085}] [expr {$yt1-0.2}]
    ix::R locali [expr {$xt-0.085}] [expr {$y0+0.12}] [expr {$xt+0.085}] [expr {$yt1-0.12}]
    ix::R viali [expr {$xt-0.085}] [expr {$y0+0.2}] [expr {$xt+0.085}] [expr {$yt1-0.2}]
    ix::R metal1 [expr {$xt-0.145}] [expr {$ytop-1.3}] [expr {$xt+0.145}] [expr {$yt1-0.14}]
    # drain (IREF): mcon, via1, metal2 down to the IREF join at the pin
    ix::mcon $xd $ydr
    ix::v1 $xd $ydr
    ix::R metal2 [expr {$xd-0.16}] [expr {$ytop-0.4}] [expr {$xd+0.16}] $ydr
    ix::R metal2 [expr {$xc+0.4}] [expr {$ytop-0.4}] [expr {$xd+0.16}] $ytop
    # source (NSR): mcon, metal1 to the lane's via1
    ix::mcon $xs $ysr
    ix::R metal1 [expr {$xs-0.145}] [expr {$ysr-0.16}] [expr {$xl+0.16}] [expr {$ysr+0.16}]
    ix::lanevia $xl $ysr
    set h [expr {[ix::lanew]/2.0}]
    ix::R metal2 [expr {$xl-$h}] [expr {$rr*[ix::p array py] + $W/2.0}] [expr {$xl+$h}] [expr {$ysr+0.16}]
    # gate (VSS): poly contact, mcon, via1, via2 to metal3
    ix::mcon $xg $yg; ix::v12 $xg $yg
    set xv [expr {$xc + $L - 0.35}]
    ix::R metal3 [expr {$xg-0.25}] [expr {$yg-0.25}] [expr {$xv+0.25}] [expr {$yg+0.25}]
    ix::R metal3 [expr {$xv-0.25}] [expr {[ix::subase 1] + [ix::busy [ix::topshield]]}] [expr {$xv+0.25}] [expr {$yg+0.25}]
}

# guard ring outline: {xl yb xr yt}; 1.05 from the outer devices' contacts
# and poly (1.07 at the top)
proc ix::ringbox {} {
    set W [ix::p unit w]; set L [ix::p unit l]
    return [list -1.34 -1.18 [expr {[ix::colx [expr {[ix::ncols]-1}]] + $L + 0.29 + 1.05}] \
                [expr {([ix::nrows]-1) * [ix::p array py] + $W + 0.465 + 1.07}]]
}
# n-tap guard ring around the array and the n-well (knobs guard, wellover)
proc ix::ring {} {
    lassign [ix::ringbox] xl yb xr yt
    set t 0.5; set L [ix::p unit l]
    if {[ix::f guard 1]} {
        foreach {a b c d} [list $xl $yb $xr [expr {$yb+$t}] \
                                $xl [expr {$yt-$t}] $xr $yt \
                                $xl $yb [expr {$xl+$t}] $yt \
                                [expr {$xr-$t}] $yb $xr $yt] {
            ix::R nsubdiff $a $b $c $d
            set h [expr {($t - 0.17)/2}]
            # contact kept 0.4 short of the corners (li.5 end enclosure)
            if {$c - $a > $d - $b} { set ex 0.4; set ey 0 } else { set ex 0; set ey 0.4 }
            ix::R nsubdiffcont [expr {$a+$h+$ex}] [expr {$b+$h+$ey}] [expr {$c-$h-$ex}] [expr {$d-$h-$ey}]
            ix::R locali [expr {$a+$h}] [expr {$b+$h}] [expr {$c-$h}] [expr {$d-$h}]
            ix::R viali [expr {$a+$h}] [expr {$b+$h}] [expr {$c-$h}] [expr {$d-$h}]
            ix::R metal1 [expr {$a+0.08}] [expr {$b+0.08}] [expr {$c-0.08}] [expr {$d-0.08}]
        }
        # n-tap strips in the tap gaps, joined to the ring
        foreach ca [ix::taps] {
            set cb [expr {$ca + 1}]
            set xm [expr {([ix::colx $ca] + $L + 0.29 + [ix::colx $cb] - 0.29) / 2.0}]
            ix::R nsubdiff [expr {$xm-0.205}] $yb [expr {$xm+0.205}] $yt
            ix::R nsubdiffcont [expr {$xm-0.085}] [expr {$yb+0.75}] [expr {$xm+0.085}] [expr {$yt-0.75}]
            ix::R locali [expr {$xm-0.085}] [expr {$yb+0.1}] [expr {$xm+0.085}] [expr {$yt-0.1}]
        }
    }
    # column VDD rails (metal2 over the source strips) tied to the ring
    for {set c 0} {$c < [ix::ncols]} {incr c} {
        set x [expr {[ix::colx $c] - 0.145}]
        ix::R metal2 [expr {$x-0.16}] [expr {$yb+0.09}] [expr {$x+0.16}] [expr {$yt-0.09}]
        ix::v1 $x [expr {$yb+0.25}]
        ix::v1 $x [expr {$yt-0.25}]
    }
    if {![ix::f wellover 1]} {
        # well stops inside the ring: the ring's nsdm is no longer covered
        ix::R nwell [expr {$xl+0.5}] [expr {$yb+0.5}] [expr {$xr-0.5}] [expr {$yt-0.5}]
    } else {
        ix::R nwell [expr {$xl-0.4}] [expr {$yb-0.4}] [expr {$xr+0.4}] [expr {$yt+0.4}]
    }
}
