# block.tcl -- rows of switch/driver cells below the array: rails, wells,
# p-tap rings around the nfet rows, metal3 buses and metal4/metal2 straps.
# Parameters: bits (the data line names; bit k = map code k), tracks (see
# su.tcl), straps (name -> x of its vertical strap: metal4 for the outputs,
# metal4 for the data lines on metal3 tracks or metal3 for data lines on
# metal4 tracks, metal2 for VDD/VSS), sw {xl xr ybot ?dy? ?dlayer?}: row
# extent, the bottom of the straps, the cell's lift and the data tracks'
# layer (su.tcl); dplane 1: a VSS plane on metal3 under metal4 data tracks.
namespace eval ix {}
proc ix::strapx {name} { return [ix::p straps $name] }

proc ix::block {} {
    set xl [ix::p sw xl]; set xr [ix::p sw xr]; set ybot [ix::p sw ybot]
    set nr [ix::nrows]; set nc [ix::ncols]
    set bits [ix::p bits]
    # the cell's lift above its nfets (su.tcl): upper p-tap rail, end
    # closures, n-well and everything of the cell above them move up by n
    set n [ix::sulift]
    set dy [expr {[ix::pd 0 sw dy] + $n}]
    set dl [ix::dlayer]; set dw2 [expr {[ix::dwidth]/2.0}]
    for {set r 1} {$r <= $nr-2} {incr r} {
        set yb [ix::subase $r]
        ix::at 0 $yb {
            # lower p-tap rail (VSS, metal1), upper p-tap rail, end closures
            ix::R psubdiff $xl 0 $xr 0.4
            ix::R psubdiffcont [expr {$xl+0.12}] 0.115 [expr {$xr-0.12}] 0.285
            ix::R locali [expr {$xl+0.04}] 0.115 [expr {$xr-0.04}] 0.285
            ix::R viali [expr {$xl+0.12}] 0.115 [expr {$xr-0.12}] 0.285
            ix::R metal1 [expr {$xl+0.06}] 0.055 [expr {$xr-0.06}] 0.345
            ix::R psubdiff $xl [expr {2.1+$n}] $xr [expr {2.5+$n}]
            foreach x [list $xl [expr {$xr-0.4}]] {
                ix::R psubdiff $x 0 [expr {$x+0.4}] [expr {2.5+$n}]
                # 0.455 = rail contact top 0.285 + licon.2 spacing 0.17 (Magic checks
                # contact areas in the .mag, not only the cuts of the GDS)
                ix::R psubdiffcont [expr {$x+0.115}] 0.455 [expr {$x+0.285}] [expr {2.2+$n}]
                ix::R locali [expr {$x+0.115}] 0.115 [expr {$x+0.285}] [expr {2.385+$n}]
            }
            # n-well and VDD n-tap rail over the pfet rows
            ix::at 0 $dy {
                ix::R nwell [expr {$xl-0.3}] 2.9 [expr {$xr+0.3}] 7.0
                ix::R nsubdiff $xl 6.3 $xr 6.7
                ix::R nsubdiffcont [expr {$xl+0.12}] 6.415 [expr {$xr-0.12}] 6.585
                ix::R locali [expr {$xl+0.04}] 6.415 [expr {$xr-0.04}] 6.585
                ix::R viali [expr {$xl+0.12}] 6.415 [expr {$xr-0.12}] 6.585
                ix::R metal1 [expr {$xl+0.06}] 6.355 [expr {$xr-0.06}] 6.645
                ix::v1 [ix::strapx VDD] 6.5
                ix::R metal1 [expr {$xr-0.1}] 6.355 [expr {[ix::strapx VDD]+0.16}] 6.645
            }
            # rails to the vertical supply straps (metal2)
            ix::v1 [ix::strapx VSS] 0.2
            # metal3 buses and their straps
            # D buses run from their left straps only as far as the last
            # cell's D via, OUT buses from the first cell's OUT vias to
            # their right straps: no metal4 strap of one family crosses a
            # bus of the other.  The VSS shield tracks span the whole
            # row and are tied to the VSS strap (metal2) at the left.
            foreach b [concat [ix::rowlines $r] {OUTN OUTP}] {
                set y [ix::busy $b $r]; set sx [ix::strapx $b]
                if {$b in $bits} {
                    set a $sx; set e [expr {[ix::colx [expr {$nc-2}]] + 0.75}]
                    # sw dtrim 1: the track ends at this line's last cell in
                    # the row. Neighbouring data tracks couple (0.3 apart on
                    # metal4); a line that switches alone charges that
                    # coupling and lags the lines that switch with their
                    # neighbours (docs/ixsteer6_hand_analysis.md 7.2)
                    if {[ix::pd 0 sw dtrim]} {
                        set cl 0
                        for {set c 1} {$c <= $nc-2} {incr c} {
                            if {[ix::is_unit $r $c] && [ix::line_of [ix::cell $r $c]] eq $b} { set cl $c }
                        }
                        if {$cl > 0} { set e [expr {[ix::colx $cl] + 0.75}] }
                    }
                } else {
                    set a [expr {[ix::colx 1] + 4.25}]; set e $sx
                }
                if {$b in $bits} {
                    ix::R $dl [expr {$a-0.25}] [expr {$y-$dw2}] [expr {$e+0.25}] [expr {$y+$dw2}]
                    if {$dl eq "metal3"} { ix::v3 $sx $y } else { ix::v3s $sx $y }
                } else {
                    ix::R metal3 [expr {$a-0.25}] [expr {$y-0.25}] [expr {$e+0.25}] [expr {$y+0.25}]
                    ix::v3 $sx $y
                }
            }
            foreach s [ix::shields] {
                set y [ix::busy $s]
                ix::R metal3 [expr {[ix::strapx VSS]-0.25}] [expr {$y-0.25}] $xr [expr {$y+0.25}]
                ix::v2 [ix::strapx VSS] $y
            }
            # sw dplane 1 (data tracks on metal4): a VSS plane on metal3
            # under the row's data tracks, tied to the VSS strap, with a
            # hole around each cell's data via.  The drain lanes (metal2)
            # cross the data tracks of every row above their own; the plane
            # between them takes the data edges' charge that would land on
            # the lanes (the switch pair's source, NS) and leave through
            # the on switch to the outputs (docs/hand_analysis.md 13.7)
            if {[ix::pd 0 sw dplane]} {
                if {$dl ne "metal4"} { error "sw dplane needs the data tracks on metal4 (sw dlayer)" }
                set ys [lmap b [ix::rowlines $r] {ix::busy $b $r}]
                # (the plane is wide metal3: 0.4 from other metal3, met3.3d)
                set ymax [tcl::mathfunc::max {*}$ys]
                set p0 [expr {[tcl::mathfunc::min {*}$ys] - $dw2 - 0.15}]
                set p1 [expr {$ymax + $dw2 + 0.25}]
                # 0.4 below the metal3 tracks above the data band (SH1,
                # OUTN, OUTP: a shield 0.1 above the plane is a met3.3d
                # error, merging the two makes OUTN's neighbour wide metal)
                foreach t [concat [ix::shields] {OUTN OUTP}] {
                    set yt [expr {[ix::busy $t] - 0.25}]
                    if {$yt > $ymax} { set p1 [expr {min($p1, $yt - 0.4)}] }
                }
                ix::R metal3 [expr {[ix::strapx VSS]-0.25}] $p0 $xr $p1
                ix::v2 [ix::strapx VSS] [expr {($p0+$p1)/2.0}]
                for {set c 1} {$c <= $nc-2} {incr c} {
                    if {![ix::is_unit $r $c]} continue
                    # the cell's via pad (su.tcl, ix::dvia: 0.75 x 0.38 at
                    # x 0.3) plus 0.4
                    set y [ix::busy [ix::line_of [ix::cell $r $c]] $r]
                    set x [expr {[ix::colx $c] + 0.3}]
                    set h0 [expr {$y-0.59}]; set h1 [expr {$y+0.59}]
                    # a hole closer than the width rule (0.3) to the plane's
                    # edge opens through it (no sliver)
                    if {$h1 > $p1 - 0.3} { set h1 [expr {$p1 + 0.1}] }
                    if {$h0 < $p0 + 0.3} { set h0 [expr {$p0 - 0.1}] }
                    ix::E metal3 [expr {$x-0.775}] $h0 [expr {$x+0.775}] $h1
                }
            }
            # knob: metal3 bridge between two bus tracks of this row
            foreach s [ix::f short] {
                lassign $s sr sx ta tb
                if {$sr == $r} { ix::R [expr {[string match SH* $ta] || $ta in {OUTP OUTN} ? "metal3" : $dl}] $sx [ix::busy $ta $r] [expr {$sx+0.5}] [ix::busy $tb $r] }
            }
            for {set c 1} {$c <= $nc-2} {incr c} {
                if {![ix::is_unit $r $c]} continue
                ix::at [ix::colx $c] 0 { ix::su [ix::line_of [ix::cell $r $c]] $r }
            }
        }
    }
    # straps from the top SU row down to the pins at ybot
    set ytop [expr {[ix::subase 1] + 6.8 + $dy}]
    foreach b [concat $bits {OUTN OUTP}] {
        set x [ix::strapx $b]
        if {$b in $bits && $dl eq "metal4"} {
            ix::R metal3 [expr {$x-0.15}] $ybot [expr {$x+0.15}] $ytop
        } else {
            ix::R metal4 [expr {$x-0.25}] $ybot [expr {$x+0.25}] $ytop
        }
    }
    set x [ix::strapx VSS]
    ix::R metal2 [expr {$x-0.16}] $ybot [expr {$x+0.16}] $ytop
    # VDD strap continues up to the guard ring's bottom side
    set yr [lindex [ix::ringbox] 1]
    set x [ix::strapx VDD]
    ix::R metal2 [expr {$x-0.16}] $ybot [expr {$x+0.16}] [expr {$yr+0.41}]
    ix::v1 $x [expr {$yr+0.25}]
}
