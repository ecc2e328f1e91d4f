# block.tcl -- rows of switch/driver cells below the array: rails, wells,
# p-tap rings around the nfet rows, metal3 buses and metal4/metal2 straps.
namespace eval ix {}
set ix::BXL 4.6
set ix::BXR 43.2
# strap x positions
proc ix::strapx {name} {
    return [dict get {D0 0.6 D1 1.5 D2 2.4 D3 3.3 D4 4.2 VSS 4.9
                      VDD 43.55 OUTN 44.5 OUTP 45.4} $name]
}

proc ix::block {fault ybot} {
    set xl $ix::BXL; set xr $ix::BXR
    for {set r 1} {$r <= 6} {incr r} {
        set yb [ix::subase $r]
        ix::at 0 $yb {
            # lower p-tap rail (VSS, metal1), upper p-tap rail, end closures
            ix::R psubdiff $xl 0 $xr 0.4
            ix::R psubdiffcont [expr {$xl+0.12}] 0.115 [expr {$xr-0.12}] 0.285
            ix::R locali [expr {$xl+0.04}] 0.115 [expr {$xr-0.04}] 0.285
            ix::R viali [expr {$xl+0.12}] 0.115 [expr {$xr-0.12}] 0.285
            ix::R metal1 [expr {$xl+0.06}] 0.055 [expr {$xr-0.06}] 0.345
            ix::R psubdiff $xl 2.1 $xr 2.5
            foreach x [list $xl [expr {$xr-0.4}]] {
                ix::R psubdiff $x 0 [expr {$x+0.4}] 2.5
                # 0.455 = rail contact top 0.285 + licon.2 spacing 0.17 (Magic checks
                # contact areas in the .mag, not only the cuts of the GDS)
                ix::R psubdiffcont [expr {$x+0.115}] 0.455 [expr {$x+0.285}] 2.2
                ix::R locali [expr {$x+0.115}] 0.115 [expr {$x+0.285}] 2.385
            }
            # n-well and VDD n-tap rail over the pfet rows
            ix::R nwell [expr {$xl-0.3}] 2.9 [expr {$xr+0.3}] 7.0
            ix::R nsubdiff $xl 6.3 $xr 6.7
            ix::R nsubdiffcont [expr {$xl+0.12}] 6.415 [expr {$xr-0.12}] 6.585
            ix::R locali [expr {$xl+0.04}] 6.415 [expr {$xr-0.04}] 6.585
            ix::R viali [expr {$xl+0.12}] 6.415 [expr {$xr-0.12}] 6.585
            ix::R metal1 [expr {$xl+0.06}] 6.355 [expr {$xr-0.06}] 6.645
            # rails to the vertical supply straps (metal2)
            ix::v1 [ix::strapx VSS] 0.2
            ix::v1 [ix::strapx VDD] 6.5
            ix::R metal1 [expr {$xr-0.1}] 6.355 [expr {[ix::strapx VDD]+0.16}] 6.645
            # metal3 buses and their straps
            # D buses run from their left straps only as far as the last
            # cell's D via, OUT buses from the first cell's OUT vias to
            # their right straps: no metal4 strap of one family crosses a
            # bus of the other.  The two VSS shield tracks span the whole
            # row and are tied to the VSS strap (metal2) at the left.
            foreach b {D0 D1 D2 D3 D4 OUTN OUTP} {
                set y [ix::busy $b]; set sx [ix::strapx $b]
                if {[string match D* $b]} {
                    set a $sx; set e [expr {[ix::colx 6] + 0.75}]
                } else {
                    set a [expr {[ix::colx 1] + 4.25}]; set e $sx
                }
                ix::R metal3 [expr {$a-0.25}] [expr {$y-0.25}] [expr {$e+0.25}] [expr {$y+0.25}]
                ix::v3 $sx $y
            }
            foreach s {SH1 SH2} {
                set y [ix::busy $s]
                ix::R metal3 [expr {[ix::strapx VSS]-0.25}] [expr {$y-0.25}] $xr [expr {$y+0.25}]
                ix::v2 [ix::strapx VSS] $y
            }
            if {$fault eq "gate_short_b34" && $r == 3} {
                ix::R metal3 20.0 [ix::busy D3] 20.5 [ix::busy D4]
            }
            if {$fault eq "short_d2d3" && $r == 4} {
                # metal3 bridge between the D2 and D3 buses
                ix::R metal3 26.0 [ix::busy D2] 26.5 [ix::busy D3]
            }
            for {set c 1} {$c <= 6} {incr c} {
                set k [ix::cell $r $c]
                if {$k eq "X" || $k eq "R"} continue
                ix::at [ix::colx $c] 0 { ix::su D$k $r }
                # upper-rail contact, tied to the lower rail on li
                set x0 [ix::colx $c]
                ix::R psubdiffcont [expr {$x0+4.4}] 2.215 [expr {$x0+5.0}] 2.385
                ix::R locali [expr {$x0+4.3}] 2.215 [expr {$x0+5.1}] 2.385
                ix::R locali [expr {$x0+4.93}] 0.115 [expr {$x0+5.1}] 2.385
            }
        }
    }
    # straps from the top SU row down to the pins at ybot
    set ytop [expr {[ix::subase 1] + 6.8}]
    foreach b {D0 D1 D2 D3 D4 OUTN OUTP} {
        set x [ix::strapx $b]
        ix::R metal4 [expr {$x-0.25}] $ybot [expr {$x+0.25}] $ytop
    }
    set x [ix::strapx VSS]
    ix::R metal2 [expr {$x-0.16}] $ybot [expr {$x+0.16}] $ytop
    # VDD strap continues up to the guard ring (bottom side, y -0.93)
    set x [ix::strapx VDD]
    ix::R metal2 [expr {$x-0.16}] $ybot [expr {$x+0.16}] -0.77
    ix::v1 $x -0.93
}
