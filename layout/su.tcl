# su.tcl -- switch/driver cell of one unit (MSP, MSN, MI1P/N, MI2P/N).
# One SU row per inner array row r = 1..N-2, one SU per inner array column
# (only where the array holds a unit): layout/block.tcl.  SU-local x is
# the array column's x (the lanes are kept free of metal2), y = 0 at the
# SU row bottom.  Parameters: sw {y0 rowh ...}: the SU row of array row r
# starts at y0 - rowh r; tracks: metal3 track centre lines inside a row
# (name -> y; 0.5 wide, 0.3 apart; shields are the tracks named SH*).
namespace eval ix {}
proc ix::subase {r} { return [expr {[ix::p sw y0] - [ix::p sw rowh] * $r}] }
# bottom of the lanes: just under the lane's via1 at y 4.9 in the SU
proc ix::sutap_y {r} { return [expr {[ix::subase $r] + 4.9 - 0.16}] }
proc ix::busy {name} { return [ix::p tracks $name] }
proc ix::shields {} { return [lsearch -all -inline -glob [dict keys [ix::p tracks]] SH*] }
# the highest shield track of a row (the replica's gate ties to it)
proc ix::topshield {} {
    set top ""
    foreach s [ix::shields] { if {$top eq "" || [ix::busy $s] > [ix::busy $top]} { set top $s } }
    return $top
}

# poly gate with its contact pad: gate x [gx,gx+0.15], diff [dy0,dy1],
# contact centre (px,py)
proc ix::gate {gx dy0 dy1 px py} {
    ix::R poly $gx [expr {$dy0-0.13}] [expr {$gx+0.15}] $dy0
    ix::R poly $gx $dy1 [expr {$gx+0.15}] [expr {$dy1+0.13}]
    set lo [expr {min($gx, $px-0.135)}]; set hi [expr {max($gx+0.15, $px+0.135)}]
    ix::R poly $lo [expr {$py-0.165}] $hi [expr {$py+0.165}]
    if {$py > $dy1} {
        ix::R poly $gx $dy1 [expr {$gx+0.15}] $py
    } else {
        ix::R poly $gx $py [expr {$gx+0.15}] $dy0
    }
    ix::R polycont [expr {$px-0.085}] [expr {$py-0.085}] [expr {$px+0.085}] [expr {$py+0.085}]
    ix::R locali [expr {$px-0.085}] [expr {$py-0.165}] [expr {$px+0.085}] [expr {$py+0.165}]
}

# one switch/driver cell; bit = D bus name, r = array row (lane index)
proc ix::su {bit r} {
    # nfets (y 0.85..1.35): INV1 out DB | gate D | VSS ; INV2 VSS | gate DB | out DD
    ix::strip {type n y0 0.85 w 0.5 l 0.15 segs {{c -0.30} {g -0.01} {c 0.14}}}
    ix::strip {type n y0 0.85 w 0.5 l 0.15 segs {{c 1.0} {g 1.29} {c 1.44}}}
    # inverter pfets (y 3.5..4.5), same x as the nfets
    ix::strip {type p y0 3.5 w 1 l 0.15 segs {{c -0.30} {g -0.01} {c 0.14}}}
    ix::strip {type p y0 3.5 w 1 l 0.15 segs {{c 1.0} {g 1.29} {c 1.44}}}
    # switch pair: OUTP | gate DB | NS | gate DD | OUTN
    ix::strip {type p y0 3.5 w 1 l 0.15 segs {{c 2.4} {g 2.69} {c 2.84 0.6} {g 3.44} {c 3.59}}}
    ix::gate -0.01 0.85 1.35 0.3 1.685
    ix::gate -0.01 3.5 4.5 0.3 3.145
    ix::gate 1.29 0.85 1.35 0.95 1.685
    ix::gate 1.29 3.5 4.5 0.95 3.145
    ix::gate 2.69 3.5 4.5 2.765 3.145
    ix::gate 3.44 3.5 4.5 3.515 3.145
    # rails: VSS li down from the nfet sources, VDD li up from the pfet sources
    ix::R locali 0.2 0.1 0.37 0.85
    ix::R locali 1.06 0.1 1.23 0.85
    ix::R locali 0.2 4.5 0.37 6.5
    ix::R locali 1.06 4.5 1.23 6.5
    # D: metal1 spine joining the two INV1 gate contacts, via1 to a metal2 stub
    ix::mcon 0.3 1.685; ix::mcon 0.3 3.145
    ix::R metal1 0.185 1.54 0.415 3.29
    ix::v1 0.3 2.6
    set yb [ix::busy $bit]
    ix::R metal2 0.15 [expr {min(2.6,$yb)}] 0.45 [expr {max(2.6,$yb)}]
    ix::v2 0.3 $yb
    # DB: INV1 outputs joined on li, li to the INV2 gates, metal1 to switch gate
    ix::R locali -0.24 0.85 -0.07 4.5
    ix::R locali -0.24 2.2 1.035 2.37
    ix::R locali 0.865 1.52 1.035 3.31
    ix::mcon 0.95 2.315; ix::mcon 2.765 2.315
    ix::R metal1 0.835 2.2 2.88 2.43
    ix::R locali 2.68 2.23 2.85 3.31
    # DD: INV2 outputs joined on li, metal1 to the switch gate
    ix::R locali 1.5 0.85 1.67 4.5
    ix::mcon 1.585 2.765; ix::mcon 3.515 2.765
    ix::R metal1 1.47 2.65 3.63 2.88
    ix::R locali 3.43 2.68 3.6 3.31
    # NS, OUTP, OUTN risers (li) and metal1 levels
    ix::R locali 3.055 4.5 3.225 4.985; ix::mcon 3.14 4.9
    ix::R locali 2.46 4.5 2.63 5.485;   ix::mcon 2.545 5.4
    ix::R locali 3.65 4.5 3.82 5.985;   ix::mcon 3.735 5.9
    set lx [ix::lane $r]
    ix::R metal1 [expr {min(3.14,$lx)-0.16}] 4.74 [expr {max(3.14,$lx)+0.16}] 5.06
    ix::v1 $lx 4.9
    ix::R metal1 2.43 5.285 4.76 5.515; ix::v1 4.6 5.4
    ix::R metal2 4.45 5.4 4.75 [ix::busy OUTP]; ix::v2 4.6 [ix::busy OUTP]
    ix::R metal1 3.62 5.785 5.36 6.015; ix::v1 5.2 5.9
    ix::R metal2 5.05 [ix::busy OUTN] 5.35 5.9; ix::v2 5.2 [ix::busy OUTN]
    # upper p-tap rail contact of the cell, tied to the lower rail on li
    ix::R psubdiffcont 4.4 2.215 5.0 2.385
    ix::R locali 4.3 2.215 5.1 2.385
    ix::R locali 4.93 0.115 5.1 2.385
}
