# su.tcl -- switch/driver cell of one unit (MSP, MSN, MI1P/N, MI2P/N).
# One SU row per inner array row r = 1..N-2, one SU per inner array column
# (only where the array holds a unit): layout/block.tcl.  SU-local x is
# the array column's x (the lanes are kept free of metal2), y = 0 at the
# SU row bottom.  Parameters: sw {y0 rowh ...}: the SU row of array row r
# starts at y0 - rowh r; tracks: metal3 track centre lines inside a row
# (name -> y; 0.5 wide, 0.3 apart; shields are the tracks named SH*).
# Device sizes (sw keys wsw, wi1p, wi1n, wi2p, wi2n; defaults 1, 1, 0.5, 1,
# 0.5) come from the block's unit netlist (ix::su_netlist): nfets wider
# than 0.5 lift everything above them by ix::sulift, pfets up to 1 wide.
namespace eval ix {}
proc ix::subase {r} { return [expr {[ix::p sw y0] - [ix::p sw rowh] * $r}] }
# lift of everything above the cell's nfets: the wider of the two inverter
# nfets beyond the 0.5 the cell was drawn for (their diffusion starts at
# y 0.85; gate contacts, upper p-tap rail, drive wiring, pfets sit above)
proc ix::sulift {} { return [expr {max(0.0, max([ix::pd 0.5 sw wi1n], [ix::pd 0.5 sw wi2n]) - 0.5)}] }
# bottom of the lanes: just under the lane's via1 at y 4.9 in the SU
proc ix::sutap_y {r} { return [expr {[ix::subase $r] + 4.9 + [ix::pd 0 sw dy] + [ix::sulift] - 0.16}] }

# the cell's device sizes from the unit subcircuit CELL of the netlist
# SUBS (layout/spice.tcl): switch pair XMSP/XMSN, inverters XMI1P/N,
# XMI2P/N.  The drivers' L must be the drawn 0.15, the pair equal (its L
# 0.15..0.5, sw lsw), the pfets fit
# the cell's pfet row (W <= 1).  Wider nfets lift the cell: the row pitch
# (sw rowh) and the tracks above the drivers (every track of "tracks" that
# is not a data line: shields and outputs) grow by the lift, the straps'
# bottom (sw ybot) by NROWS lifts.  The block's own values are those of
# the cell with 0.5 nfets.  Returns the growth of the NROWS switch rows.
proc ix::su_netlist {subs cell nrows} {
    foreach {inst key} {XMSP wsw XMI1P wi1p XMI1N wi1n XMI2P wi2p XMI2N wi2n} {
        set l [ix::sp_devpar $subs $cell $inst l]
        if {$inst ne "XMSP" && $l != 0.15} { error "$cell $inst: L $l, the switch cell draws its drivers at L 0.15" }
        dict set ix::P sw $key [ix::sp_devpar $subs $cell $inst w]
    }
    # the switch pair's gate length (default 0.15); the pair's right half
    # moves right with it (ix::su)
    set lsw [ix::sp_devpar $subs $cell XMSP l]
    if {$lsw < 0.15 || $lsw > 0.5} { error "$cell XMSP: L $lsw outside the switch cell's 0.15..0.5" }
    dict set ix::P sw lsw $lsw
    if {[ix::sp_devpar $subs $cell XMSN w] != [ix::p sw wsw]} { error "$cell: XMSN and XMSP differ in W" }
    if {[ix::sp_devpar $subs $cell XMSN l] != $lsw} { error "$cell: XMSN and XMSP differ in L" }
    foreach k {wsw wi1p wi2p} {
        if {[ix::p sw $k] > 1.0} { error "$cell: pfet W [ix::p sw $k] ($k) over the cell's 1.0 pfet row" }
    }
    set dn [ix::sulift]
    dict set ix::P sw rowh [expr {[ix::p sw rowh] + $dn}]
    dict set ix::P sw ybot [expr {[ix::p sw ybot] - $nrows * $dn}]
    dict for {t y} [ix::p tracks] {
        if {$t ni [ix::p bits]} { dict set ix::P tracks $t [expr {$y + $dn}] }
    }
    return [expr {$nrows * $dn}]
}
# y of a track in array row r's switch row: the row's own track list
# (rowtracks r) if the block gives one, else the common "tracks"
proc ix::busy {name {r ""}} {
    if {$r ne "" && [dict exists $ix::P rowtracks $r $name]} { return [ix::p rowtracks $r $name] }
    return [ix::p tracks $name]
}
# the data lines that have a track in row r
proc ix::rowlines {r} {
    if {[dict exists $ix::P rowtracks $r]} { return [dict keys [ix::p rowtracks $r]] }
    return [ix::p bits]
}
# data tracks: layer (sw dlayer: metal3, default, or metal4 over the cell)
# and width; the via from a cell's metal2 stub up to its data track
proc ix::dlayer {} { return [ix::pd metal3 sw dlayer] }
proc ix::dwidth {} { return [expr {[ix::dlayer] eq "metal3" ? 0.5 : 0.33}] }
proc ix::dvia {x y} {
    if {[ix::dlayer] eq "metal3"} { ix::v2 $x $y; return }
    ix::v2s $x $y; ix::v3s $x $y
    # metal3 of the stack widened to the minimum area (met3.6, 0.24 um^2)
    ix::R metal3 [expr {$x-0.375}] [expr {$y-0.165}] [expr {$x+0.375}] [expr {$y+0.165}]
}
proc ix::shields {} { return [lsearch -all -inline -glob [dict keys [ix::p tracks]] SH*] }
# the highest shield track of a row (the replica's gate ties to it)
proc ix::topshield {} {
    set top ""
    foreach s [ix::shields] { if {$top eq "" || [ix::busy $s] > [ix::busy $top]} { set top $s } }
    return $top
}

# poly gate with its contact pad: gate x [gx,gx+l], diff [dy0,dy1],
# contact centre (px,py)
proc ix::gate {gx dy0 dy1 px py {l 0.15}} {
    set gr [expr {$gx+$l}]
    ix::R poly $gx [expr {$dy0-0.13}] $gr $dy0
    ix::R poly $gx $dy1 $gr [expr {$dy1+0.13}]
    set lo [expr {min($gx, $px-0.135)}]; set hi [expr {max($gr, $px+0.135)}]
    ix::R poly $lo [expr {$py-0.165}] $hi [expr {$py+0.165}]
    if {$py > $dy1} {
        ix::R poly $gx $dy1 $gr $py
    } else {
        ix::R poly $gx $py $gr $dy0
    }
    ix::R polycont [expr {$px-0.085}] [expr {$py-0.085}] [expr {$px+0.085}] [expr {$py+0.085}]
    ix::R locali [expr {$px-0.085}] [expr {$py-0.165}] [expr {$px+0.085}] [expr {$py+0.165}]
}

# one switch/driver cell; bit = data line name, r = array row (lane index).
# Parameters sw {wsw dy wi1p wi1n wi2p wi2n}: switch pair width (default 1;
# its diffusion top stays at 4.5), a lift dy (default 0) of everything from
# the pfet well up (pfets, gate contacts below them, risers, NS and OUT
# levels): room for data tracks over the lower part of the cell
# (layout/block.tcl); the inverter widths (nfets from y 0.85 up, pfets
# down from the switch pair's top; ix::sulift lifts everything above the
# nfets when one is wider than 0.5).
proc ix::su {bit r} {
    set n [ix::sulift]; set dy [expr {[ix::pd 0 sw dy] + $n}]; set ws [ix::pd 1 sw wsw]
    set w1p [ix::pd 1 sw wi1p]; set w1n [ix::pd 0.5 sw wi1n]
    set w2p [ix::pd 1 sw wi2p]; set w2n [ix::pd 0.5 sw wi2n]
    set yt [expr {4.5 + $dy}]; set yc [expr {3.145 + $dy}]
    set ys [expr {$yt - $ws}]
    # switch pair gate length; everything of the pair right of its first
    # gate moves right by d1 = L - 0.15 (NS, its riser), right of the
    # second gate by 2 d1 (OUTN diffusion and riser); g1, g2: gate centres
    set L [ix::pd 0.15 sw lsw]; set d1 [expr {$L - 0.15}]
    set g1 [expr {2.69 + $L/2.0}]; set g2 [expr {3.29 + 1.5*$L}]
    set xns [expr {3.14 + $d1}]; set xon [expr {3.735 + 2*$d1}]
    # nfets (y 0.85 up): INV1 out DB | gate D | VSS ; INV2 VSS | gate DB | out DD
    ix::strip [list type n y0 0.85 w $w1n l 0.15 segs {{c -0.30} {g -0.01} {c 0.14}}]
    ix::strip [list type n y0 0.85 w $w2n l 0.15 segs {{c 1.0} {g 1.29} {c 1.44}}]
    # inverter pfets (top at 4.5 + dy, as the switch pair), same x as the nfets
    ix::strip [list type p y0 [expr {$yt-$w1p}] w $w1p l 0.15 segs {{c -0.30} {g -0.01} {c 0.14}}]
    ix::strip [list type p y0 [expr {$yt-$w2p}] w $w2p l 0.15 segs {{c 1.0} {g 1.29} {c 1.44}}]
    # switch pair: OUTP | gate DB | NS | gate DD | OUTN
    ix::strip [list type p y0 $ys w $ws l $L segs [list {c 2.4} {g 2.69} [list c [expr {2.69+$L}] 0.6] \
        [list g [expr {3.29+$L}]] [list c [expr {3.29+2*$L}]]]]
    # gate contacts: nfets' 0.335 above the nfet row's top (0.85 + 0.5 + n)
    set yg [expr {1.685 + $n}]
    ix::gate -0.01 0.85 [expr {0.85+$w1n}] 0.3 $yg
    ix::gate -0.01 [expr {$yt-$w1p}] $yt 0.3 $yc
    ix::gate 1.29 0.85 [expr {0.85+$w2n}] 0.95 $yg
    ix::gate 1.29 [expr {$yt-$w2p}] $yt 0.95 $yc
    ix::gate 2.69 $ys $yt $g1 $yc $L
    ix::gate [expr {3.29+$L}] $ys $yt $g2 $yc $L
    # rails: VSS li down from the nfet sources, VDD li up from the pfet sources
    ix::R locali 0.2 0.1 0.37 0.85
    ix::R locali 1.06 0.1 1.23 0.85
    ix::R locali 0.2 $yt 0.37 [expr {6.5+$dy}]
    ix::R locali 1.06 $yt 1.23 [expr {6.5+$dy}]
    # D: metal1 spine joining the two INV1 gate contacts, via1 to a metal2 stub
    ix::mcon 0.3 $yg; ix::mcon 0.3 $yc
    ix::R metal1 0.185 [expr {1.54+$n}] 0.415 [expr {3.29+$dy}]
    set yv [expr {2.6+$n}]
    ix::v1 0.3 $yv
    set yb [ix::busy $bit $r]
    set hw [expr {[ix::dlayer] eq "metal3" ? 0.15 : 0.16}]
    ix::R metal2 [expr {0.3-$hw}] [expr {min($yv,$yb)}] [expr {0.3+$hw}] [expr {max($yv,$yb)}]
    ix::dvia 0.3 $yb
    # DB: INV1 outputs joined on li, li to the INV2 gates, metal1 to switch gate
    ix::R locali -0.24 0.85 -0.07 $yt
    ix::R locali -0.24 [expr {2.2+$n}] 1.035 [expr {2.37+$n}]
    ix::R locali 0.865 [expr {1.52+$n}] 1.035 [expr {3.31+$dy}]
    ix::mcon 0.95 [expr {2.315+$n}]; ix::mcon $g1 [expr {2.315+$n}]
    ix::R metal1 0.835 [expr {2.2+$n}] [expr {$g1+0.115}] [expr {2.43+$n}]
    ix::R locali [expr {$g1-0.085}] [expr {2.23+$n}] [expr {$g1+0.085}] [expr {3.31+$dy}]
    # DD: INV2 outputs joined on li, metal1 to the switch gate
    ix::R locali 1.5 0.85 1.67 $yt
    ix::mcon 1.585 [expr {2.765+$n}]; ix::mcon $g2 [expr {2.765+$n}]
    ix::R metal1 1.47 [expr {2.65+$n}] [expr {$g2+0.115}] [expr {2.88+$n}]
    ix::R locali [expr {$g2-0.085}] [expr {2.68+$n}] [expr {$g2+0.085}] [expr {3.31+$dy}]
    # NS, OUTP, OUTN risers (li) and metal1 levels
    ix::R locali [expr {$xns-0.085}] $yt [expr {$xns+0.085}] [expr {4.985+$dy}]; ix::mcon $xns [expr {4.9+$dy}]
    ix::R locali 2.46 $yt 2.63 [expr {5.485+$dy}];   ix::mcon 2.545 [expr {5.4+$dy}]
    ix::R locali [expr {$xon-0.085}] $yt [expr {$xon+0.085}] [expr {5.985+$dy}]; ix::mcon $xon [expr {5.9+$dy}]
    set lx [ix::lane $r]
    ix::R metal1 [expr {min($xns,$lx)-0.16}] [expr {4.74+$dy}] [expr {max($xns,$lx)+0.16}] [expr {5.06+$dy}]
    ix::lanevia $lx [expr {4.9+$dy}]
    ix::R metal1 2.43 [expr {5.285+$dy}] 4.76 [expr {5.515+$dy}]; ix::v1 4.6 [expr {5.4+$dy}]
    ix::R metal2 4.45 [expr {5.4+$dy}] 4.75 [ix::busy OUTP]; ix::v2 4.6 [ix::busy OUTP]
    ix::R metal1 [expr {$xon-0.115}] [expr {5.785+$dy}] 5.36 [expr {6.015+$dy}]; ix::v1 5.2 [expr {5.9+$dy}]
    ix::R metal2 5.05 [ix::busy OUTN] 5.35 [expr {5.9+$dy}]; ix::v2 5.2 [ix::busy OUTN]
    # upper p-tap rail contact of the cell, tied to the lower rail on li
    ix::R psubdiffcont 4.4 [expr {2.215+$n}] 5.0 [expr {2.385+$n}]
    ix::R locali 4.3 [expr {2.215+$n}] 5.1 [expr {2.385+$n}]
    ix::R locali 4.93 0.115 5.1 [expr {2.385+$n}]
}
