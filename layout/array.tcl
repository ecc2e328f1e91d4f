# array.tcl -- 8x8 array of low-Vt pfet (pfet_01v8_lvt) W14 L5 sources,
# gate straps, drain lanes, n-well and n-tap guard ring, and the replica
# switch of the reference branch above the array.  Local origin: gate of device (0,0) at (0,0).
namespace eval ix {}
set ix::PX 6.0
set ix::PY 15.0
# drain lane (metal2, 0.3 wide) of the device in array row r, centre x
# column x; a 1.0 um gap between columns 3 and 4 holds an n-tap strip
# (latch-up rule LU.3: every pdiff within 15 um of an n-tap)
proc ix::colx {c} { return [expr {$c * $ix::PX + ($c >= 4 ? 1.0 : 0.0)}] }
proc ix::lane {r} { return [expr {1.05 + 0.6 * ($r - 1)}] }

# one source device with its gate at (x0,y0); W along y, L along x.
# w: drawn width (14; fault knob dummy_w12 draws one dummy at 12, the
# gate poly then runs on from the diffusion top to the contact bar);
# gcon 0: no gate contact (fault knob gate_open_msb: the gate floats)
proc ix::bigp {x0 y0 {w 14} {gcon 1}} {
    ix::at $x0 $y0 {
        ix::strip [list type plvt y0 0 w $w l 5 segs {{c -0.29} {g 0} {c 5}}]
        ix::R poly 0 -0.13 5 0
        ix::R poly 0 $w 5 14.485
        if {$gcon} {
            ix::R polycont 0.08 14.235 4.92 14.405
            ix::R locali 0 14.235 5 14.405
            ix::R viali 0.3 14.235 4.7 14.405
        }
        ix::R metal1 0.24 14.175 4.76 14.465
        foreach xs {-0.145 5.145} {
            ix::R viali [expr {$xs-0.085}] 0.06 [expr {$xs+0.085}] [expr {$w-0.06}]
            ix::R metal1 [expr {$xs-0.145}] 0 [expr {$xs+0.145}] 14
        }
        # source to the column VDD rail (metal2 over the source strip)
        foreach y {1.0 4.0 7.0 10.0 13.0} { ix::v1 -0.145 $y }
    }
}

# the array; opts: fault name.  Returns nothing.
proc ix::array {fault} {
    for {set r 0} {$r < 8} {incr r} {
        for {set c 0} {$c < 8} {incr c} {
            set x0 [ix::colx $c]; set y0 [expr {$r * $ix::PY}]
            set k [ix::cell $r $c]
            # fault knobs: dummy (0,0) drawn W 12; MSB unit (1,2) without
            # its gate contact (open gate)
            set w [expr {$fault eq "dummy_w12" && $r == 0 && $c == 0 ? 12 : 14}]
            set gcon [expr {!($fault eq "gate_open_msb" && $r == 1 && $c == 2)}]
            ix::bigp $x0 $y0 $w $gcon
            ix::at $x0 $y0 {
                if {$k eq "X" && $fault eq "dummy_gate_bias" && $r == 1 && $c == 1} {
                    # fault: dummy (1,1) with its gate bar run on to the
                    # row-1 IREF bar; drain tied down to the VDD tie of the
                    # dummy (0,1) below instead of to its own gate
                    ix::R metal1 4.7 14.175 5.8 14.465
                    ix::R metal1 5.0 -0.6 5.29 0
                } elseif {$k eq "X"} {
                    # dummy: drain, gate, source tied together (VDD)
                    ix::R metal1 -0.29 14 5.29 14.465
                } else {
                    # unit, and the reference (its drain NSR goes up to the
                    # replica switch): drain jog on metal1 to its lane, via1
                    set lx [ix::lane $r]
                    ix::R metal1 [expr {$lx - 0.16}] 6.85 5.29 7.15
                    if {!($fault eq "drain_open" && $r == 1 && $c == 2)} {
                        ix::v1 $lx 7.0
                    }
                }
            }
        }
    }
    # IREF gate bars (metal1) of rows 1..6, joined by two metal2 spines
    for {set r 1} {$r <= 6} {incr r} {
        set c0 [expr {($r == 1 || $r == 6) ? 2 : 1}]
        set c1 [expr {7 - $c0}]
        set y [expr {$r * $ix::PY}]
        ix::R metal1 [expr {[ix::colx $c0] - 0.29}] [expr {$y+14.175}] \
            [expr {[ix::colx $c1] + 5.29}] [expr {$y+14.465}]
        foreach c {3 4} { ix::v1 [expr {[ix::colx $c] + 0.35}] [expr {$y+14.32}] }
    }
    set ytop [expr {8*$ix::PY + 1.6}]
    foreach c {3 4} {
        set x [expr {[ix::colx $c] + 0.35}]
        ix::R metal2 [expr {$x-0.15}] [expr {$ix::PY+14.2}] [expr {$x+0.15}] $ytop
    }
    ix::R metal2 [expr {[ix::colx 3]+0.2}] [expr {$ytop-0.4}] [expr {[ix::colx 4]+0.5}] $ytop
    ix::replica $fault $ytop
    # lanes (metal2) from each unit's drain jog down below the array
    for {set r 1} {$r <= 6} {incr r} {
        for {set c 1} {$c <= 6} {incr c} {
            set k [ix::cell $r $c]
            if {$k eq "X" || $k eq "R"} continue
            set x [expr {[ix::colx $c] + [ix::lane $r]}]
            ix::R metal2 [expr {$x-0.15}] [ix::sutap_y $r] [expr {$x+0.15}] \
                [expr {$r*$ix::PY + 7.0}]
        }
    }
    ix::ring $fault
}

# Replica switch XMRS (pfet_01v8 W 1 L 0.15, gate VSS) above the array,
# in series between the reference's drain (NSR) and IREF. NSR comes up on
# the reference's lane (metal2, column 4, lane of row 3, from the drain jog
# to the top); the replica's drain joins the IREF metal2 at the pin; its
# gate goes to VSS by a metal3 line down column 4 (over the device's drain
# side, away from the lanes) to the top shield track SH2 of the switch
# block. The replica sits in an n-well of its own (body = VDD through its
# own n-tap, tied on metal1 to the guard ring's top edge), 1.37 um above
# the array well (nwell.2a 1.27): the array well holds only the array, all
# inside the guard ring (flow/wellcheck.py).
proc ix::replica {fault ytop} {
    set rr -1; set rc -1
    for {set r 0} {$r < 8} {incr r} { for {set c 0} {$c < 8} {incr c} {
        if {[ix::cell $r $c] eq "R"} { set rr $r; set rc $c } } }
    set xc [ix::colx $rc]
    set xl [expr {$xc + [ix::lane $rr]}]
    # device: drain contact | gate | source contact, diff y 122..123
    set x0 [expr {$xl - 1.0}]
    set wb [expr {$ytop + 0.7}]
    set y0 [expr {$wb + 0.4}]; set y1 [expr {$y0 + 1.0}]
    ix::strip [list type p y0 $y0 w 1 l 0.15 segs [list [list c $x0] [list g [expr {$x0+0.29}]] [list c [expr {$x0+0.44}]]]]
    set xd [expr {$x0 + 0.145}]; set xs [expr {$x0 + 0.585}]; set xg [expr {$x0 + 0.365}]
    ix::gate [expr {$x0+0.29}] $y0 $y1 $xg [expr {$y1 + 0.45}]
    ix::R nwell [expr {$x0-0.9}] $wb [expr {$xl+0.6}] [expr {$y1+0.9}]
    # n-tap of the replica well (difftap.3: 0.27 from the p-diffusion),
    # metal1 down to the guard ring's top edge (VDD)
    set xt [expr {$x0 - 0.475}]
    ix::R nsubdiff [expr {$xt-0.205}] $y0 [expr {$xt+0.205}] $y1
    ix::R nsubdiffcont [expr {$xt-0.085}] [expr {$y0+0.2}] [expr {$xt+0.085}] [expr {$y1-0.2}]
    ix::R locali [expr {$xt-0.085}] [expr {$y0+0.12}] [expr {$xt+0.085}] [expr {$y1-0.12}]
    ix::R viali [expr {$xt-0.085}] [expr {$y0+0.2}] [expr {$xt+0.085}] [expr {$y1-0.2}]
    ix::R metal1 [expr {$xt-0.145}] [expr {$ytop-1.3}] [expr {$xt+0.145}] [expr {$y1-0.14}]
    # drain (IREF): mcon low, via1, metal2 down to the IREF join at the pin
    ix::mcon $xd [expr {$y0+0.25}]
    ix::v1 $xd [expr {$y0+0.25}]
    ix::R metal2 [expr {$xd-0.16}] [expr {$ytop-0.4}] [expr {$xd+0.16}] [expr {$y0+0.25}]
    ix::R metal2 [expr {$xc+0.4}] [expr {$ytop-0.4}] [expr {$xd+0.16}] $ytop
    # source (NSR): mcon high, metal1 to the lane's via1
    ix::mcon $xs [expr {$y0+0.75}]
    ix::R metal1 [expr {$xs-0.145}] [expr {$y0+0.59}] [expr {$xl+0.16}] [expr {$y0+0.91}]
    ix::v1 $xl [expr {$y0+0.75}]
    ix::R metal2 [expr {$xl-0.15}] [expr {$rr*$ix::PY + 7.0}] [expr {$xl+0.15}] [expr {$y0+0.91}]
    # gate (VSS): poly contact, mcon, via1, via2 to metal3
    set yg [expr {$y1 + 0.45}]
    ix::mcon $xg $yg; ix::v12 $xg $yg
    set xv [expr {$xc + 4.65}]
    ix::R metal3 [expr {$xg-0.25}] [expr {$yg-0.25}] [expr {$xv+0.25}] [expr {$yg+0.25}]
    ix::R metal3 [expr {$xv-0.25}] [expr {[ix::subase 1] + [ix::busy SH2]}] [expr {$xv+0.25}] [expr {$yg+0.25}]
}

# n-tap guard ring around the array and the n-well (fault knobs applied)
proc ix::ring {fault} {
    set xl -1.34; set xr [expr {[ix::colx 7] + 5.29 + 1.05}]; set yb -1.18; set yt 120.535; set t 0.5
    if {$fault ne "no_guardring"} {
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
    }
    if {$fault ne "no_guardring"} {
        # n-tap strip in the centre gap, joined to the ring
        set xm [expr {[ix::colx 4] - 1.0}]
        ix::R nsubdiff [expr {$xm-0.205}] $yb [expr {$xm+0.205}] $yt
        ix::R nsubdiffcont [expr {$xm-0.085}] [expr {$yb+0.75}] [expr {$xm+0.085}] [expr {$yt-0.75}]
        ix::R locali [expr {$xm-0.085}] [expr {$yb+0.1}] [expr {$xm+0.085}] [expr {$yt-0.1}]
    }
    # column VDD rails (metal2 over the source strips) tied to the ring
    for {set c 0} {$c < 8} {incr c} {
        set x [expr {[ix::colx $c] - 0.145}]
        ix::R metal2 [expr {$x-0.16}] [expr {$yb+0.09}] [expr {$x+0.16}] [expr {$yt-0.09}]
        ix::v1 $x [expr {$yb+0.25}]
        ix::v1 $x [expr {$yt-0.25}]
    }
    if {$fault eq "no_nwell_overlap"} {
        # well stops inside the ring: the ring's nsdm is no longer covered
        ix::R nwell [expr {$xl+0.5}] [expr {$yb+0.5}] [expr {$xr-0.5}] [expr {$yt-0.5}]
    } else {
        ix::R nwell [expr {$xl-0.4}] [expr {$yb-0.4}] [expr {$xr+0.4}] [expr {$yt+0.4}]
    }
}
