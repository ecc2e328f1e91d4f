# dig.tcl -- rows of digital cells drawn from the block's own netlist, and
# their routing (the flip-flops, decoder, clock buffer and load pads of a
# segmented DAC).  Plain Tcl except the final painting.
#
# Cells.  A leaf subcircuit (a static CMOS gate, a transmission gate) is
# drawn as one diffusion strip per type with its gates in a row, in the
# order its block description gives (an Euler path): parameter "leaves",
# cell -> {cols {G..} n {nets} p {nets}}: G = the gate net of a column
# (or {nG pG} when the nfet and pfet gates differ: split poly), n/p = the
# nets of the contacted diffusions between and around the gates, "-" =
# an uncontacted series node.  Widths, lengths and the series nodes are
# taken from the netlist: every column must match exactly one device of
# the subcircuit, every device must be used (else the generator stops).
#
# Row (local y): VSS p-tap rail 0..0.4, nfets with their diffusion top at
# 2.0, gate contacts in the band 2.0..3.3 (shared gate at 2.64, split: n at
# 2.335, p at 2.945), pfets from 3.3 up, VDD n-tap rail 6.2..6.6 in the
# row's n-well; row pitch 7.6.  Columns (gates and contacts) at 0.38 pitch:
# every column is a metal1 lane, so every terminal (a contact's li strap
# or a gate's poly pad) reaches a metal2 track over the row by a straight
# metal1 stub; 12 metal2 tracks (0.14 wide, 0.46 pitch, y 0.65..5.71).
#
# Routing.  Supplies by li straps to the rails.  Every other net gets, in
# each row where it has terminals, a metal2 track segment over the span of
# its terminals; rows are joined by metal3 verticals and metal4
# horizontals (a net leaves a row at a "port": via2 on its track, a
# metal3 vertical to the y of its track in the next row up, metal4 over to
# that row's port); nets named in "exits" leave to a strap on the left by
# metal4 (the retimed lines), pins leave down by metal3 to the bottom edge.
# Tracks are given greedily, each candidate checked against the spacing
# rules of every metal layer with all shapes already placed (other nets).
# A net that finds no track stops the generator with its name and row;
# IX_DGDEBUG=<net> in the environment prints every rejected shape of it.
namespace eval ix {}

# ---- constants ----------------------------------------------------------
proc ix::dgc {k} {
    return [dict get {q 0.40 g 0.57 rowh 7.6 yn1 2.0 yp0 3.3 yg 2.64 ygn 2.335 ygp 2.945
        t0 0.65 tp 0.46 nt 12 stub 0.26} $k]
}
# minimum spacing per layer (um)
proc ix::dgs {layer} { return [dict get {metal1 0.14 metal2 0.14 metal3 0.3 metal4 0.3} $layer] }

# ---- leaves: description + netlist -> columns ---------------------------
# returns list of columns {ng pg wn wp l} and the contact nets n, p (with
# "-" resolved to the netlist's series node names)
proc ix::dg_leaf {subs cell desc} {
    set body [dict get $subs $cell body]
    set devs {}
    foreach i $body {
        lassign $i name nodes model params
        set t [expr {[string match *nfet* $model] ? "n" : ([string match *pfet* $model] ? "p" : "?")}]
        if {$t eq "?"} { error "dg_leaf $cell: $name is no MOS device" }
        lappend devs [list $name $t $nodes [dict get $params w] [dict get $params l]]
    }
    set cols [dict get $desc cols]
    set used {}
    foreach side {n p} {
        set cn [dict get $desc $side]
        if {[llength $cn] != [llength $cols] + 1} { error "dg_leaf $cell: $side has [llength $cn] contacts for [llength $cols] gates" }
        set other {}
        for {set k 0} {$k < [llength $cols]} {incr k} {
            set gnet [lindex $cols $k [expr {$side eq "n" ? 0 : "end"}]]
            set a [lindex $cn $k]; set b [lindex $cn [expr {$k+1}]]
            set hit ""
            foreach d $devs {
                lassign $d name t nodes w l
                if {$t ne $side || $name in $used} continue
                lassign $nodes dd gg ss
                if {$gg ne $gnet} continue
                set sd [list $dd $ss]
                if {$a ne "-" && $a ni $sd} continue
                if {$b ne "-" && $b ni $sd} continue
                if {$a ne "-" && $b ne "-" && [lsort $sd] ne [lsort [list $a $b]]} continue
                set hit $d; break
            }
            if {$hit eq ""} { error "dg_leaf $cell: no $side device with gate $gnet between $a and $b" }
            lappend used [lindex $hit 0]
            lassign $hit name t nodes w l
            if {abs($l - 0.15) > 1e-9} { error "dg_leaf $cell: $name has L $l (the rows are drawn for 0.15)" }
            dict set W $side $k $w
            lassign $nodes dd gg ss
            # orient the device: its left and right diffusion nodes
            if {$a ne "-"} {
                set left $a; set right [expr {$dd eq $a ? $ss : $dd}]
            } elseif {$b ne "-"} {
                set right $b; set left [expr {$dd eq $b ? $ss : $dd}]
            } elseif {[dict exists $other $k]} {
                set left [dict get $other $k]
                if {$left ni [list $dd $ss]} { error "dg_leaf $cell: series node $left does not reach $name" }
                set right [expr {$dd eq $left ? $ss : $dd}]
            } else { error "dg_leaf $cell: $name has no contacted side to orient it" }
            foreach {pos node known} [list $k $left $a [expr {$k+1}] $right $b] {
                if {$known ne "-"} continue
                if {[dict exists $other $pos] && [dict get $other $pos] ne $node} {
                    error "dg_leaf $cell: series node $pos of the $side side is [dict get $other $pos] and $node"
                }
                dict set other $pos $node
            }
        }
        set res {}
        for {set k 0} {$k <= [llength $cols]} {incr k} {
            set c [lindex $cn $k]
            lappend res [expr {$c eq "-" ? [list - [dict get $other $k]] : $c}]
        }
        dict set out $side $res
    }
    if {[llength $used] != [llength $devs]} {
        error "dg_leaf $cell: devices not drawn: [lmap d $devs {expr {[lindex $d 0] in $used ? [continue] : [lindex $d 0]}}]"
    }
    set cl {}
    for {set k 0} {$k < [llength $cols]} {incr k} {
        set g [lindex $cols $k]
        lappend cl [list [lindex $g 0] [lindex $g end] [dict get $W n $k] [dict get $W p $k]]
    }
    dict set out cols $cl
    return $out
}

# ---- shapes and the spacing check ---------------------------------------
# routing shapes: ix::DGR(layer) = list of {x1 y1 x2 y2 net}; binned by x
proc ix::dg_reset {} {
    ::array unset ::ix::DGB
    set ::ix::DGS {}
}
proc ix::dg_bins {x1 x2} {
    set out {}
    for {set b [expr {int(floor($x1/2.0))}]} {$b <= int(floor($x2/2.0))} {incr b} { lappend out $b }
    return $out
}
# would rect (layer, box) of net be too close to a shape of another net?
proc ix::dg_clash {layer x1 y1 x2 y2 net} {
    set s [ix::dgs $layer]
    foreach b [ix::dg_bins [expr {$x1-$s}] [expr {$x2+$s}]] {
        if {![info exists ::ix::DGB($layer,$b)]} continue
        foreach r $::ix::DGB($layer,$b) {
            lassign $r a b2 c d n
            if {$n eq $net} continue
            if {$a - $x2 >= $s - 1e-9 || $x1 - $c >= $s - 1e-9} continue
            if {$b2 - $y2 >= $s - 1e-9 || $y1 - $d >= $s - 1e-9} continue
            return 1
        }
    }
    return 0
}
proc ix::dg_add {layer x1 y1 x2 y2 net} {
    set r [list [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}] $net]
    foreach b [ix::dg_bins [lindex $r 0] [lindex $r 2]] { lappend ::ix::DGB($layer,$b) $r }
    lappend ::ix::DGS [list $layer {*}$r]
}
# a candidate set of shapes {layer x1 y1 x2 y2} for net: 1 if all fit
proc ix::dg_fits {shapes net} {
    foreach s $shapes {
        if {[ix::dg_clash {*}$s $net]} {
            if {[info exists ::env(IX_DGDEBUG)] && $::env(IX_DGDEBUG) eq $net} { puts "DGDEBUG $net clash $s" }
            return 0
        }
    }
    return 1
}
proc ix::dg_commit {shapes net} { foreach s $shapes { ix::dg_add {*}$s $net } }

# via shapes (metal rects only; the cut layers are painted with them)
proc ix::dg_via1 {x y} { return [list [list metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]] \
                                      [list metal2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]]] }
proc ix::dg_via2 {x y} { return [list [list metal2 [expr {$x-0.16}] [expr {$y-0.185}] [expr {$x+0.16}] [expr {$y+0.185}]] \
                                      [list metal3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]]] }
proc ix::dg_via3 {x y} { return [list [list metal3 [expr {$x-0.16}] [expr {$y-0.19}] [expr {$x+0.16}] [expr {$y+0.19}]] \
                                      [list metal4 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]]] }

# ---- placing and painting the leaves ------------------------------------
proc ix::dg_net {map n} { return [expr {[dict exists $map $n] ? [dict get $map $n] : $n}] }
# y range of a device of width w on side n (top at yn1) or p (bottom at yp0)
proc ix::dg_span {side w} {
    if {$side eq "n"} { return [list [expr {[ix::dgc yn1]-$w}] [ix::dgc yn1]] }
    return [list [ix::dgc yp0] [expr {[ix::dgc yp0]+$w}]]
}
# paint one leaf with its first contact at x0 in the row whose origin is
# y0; returns its terminals {net x y} (absolute), supplies excluded
proc ix::dg_paint_leaf {x0 y0 leaf map} {
    set q [ix::dgc q]; set yn1 [ix::dgc yn1]; set yp0 [ix::dgc yp0]
    set cols [dict get $leaf cols]; set ng [llength $cols]
    set terms {}
    ix::at 0 $y0 {
        foreach side {n p} {
            set diff [expr {$side eq "n" ? "ndiff" : "pdiff"}]
            set fet  [expr {$side eq "n" ? "nfet" : "pfet"}]
            set dc   [expr {$side eq "n" ? "ndiffc" : "pdiffc"}]
            set wi   [expr {$side eq "n" ? 2 : 3}]
            set span [list ix::dg_span $side]
            for {set k 0} {$k < $ng} {incr k} {
                set xg [expr {$x0 + (2*$k+1)*$q}]
                lassign [{*}$span [lindex $cols $k $wi]] ya yb
                ix::R $fet [expr {$xg-0.075}] $ya [expr {$xg+0.075}] $yb
            }
            set cn [dict get $leaf $side]
            for {set k 0} {$k <= $ng} {incr k} {
                set xc [expr {$x0 + 2*$k*$q}]
                set wl [lindex $cols [expr {$k > 0 ? $k-1 : 0}] $wi]
                set wr [lindex $cols [expr {$k < $ng ? $k : $ng-1}] $wi]
                set xa [expr {$k > 0 ? $xc - $q + 0.075 : $xc - 0.145}]
                set xb [expr {$k < $ng ? $xc + $q - 0.075 : $xc + 0.145}]
                lassign [{*}$span $wl] ya yb; ix::R $diff $xa $ya $xc $yb
                lassign [{*}$span $wr] ya yb; ix::R $diff $xc $ya $xb $yb
                set c [lindex $cn $k]
                if {[lindex $c 0] eq "-"} continue
                lassign [{*}$span [expr {min($wl,$wr)}]] ya yb
                ix::R $dc [expr {$xc-0.085}] [expr {$ya+0.08}] [expr {$xc+0.085}] [expr {$yb-0.08}]
                ix::R locali [expr {$xc-0.085}] $ya [expr {$xc+0.085}] $yb
                set net [ix::dg_net $map $c]
                if {$net eq "VSS" && $side eq "n"} {
                    ix::R locali [expr {$xc-0.085}] 0.115 [expr {$xc+0.085}] $yb
                } elseif {$net eq "VDD" && $side eq "p"} {
                    ix::R locali [expr {$xc-0.085}] $ya [expr {$xc+0.085}] 6.485
                } elseif {$net in {VSS VDD}} {
                    error "dg_paint_leaf: $net on a $side contact"
                } else {
                    set yt [expr {$side eq "n" ? $yn1 - 0.21 : $yp0 + 0.21}]
                    ix::mcons $xc $yt
                    lappend terms [list $net $xc [expr {$y0+$yt}]]
                }
            }
        }
        # gates: poly end caps, band, contact pads
        for {set k 0} {$k < $ng} {incr k} {
            lassign [lindex $cols $k] gn gp wn wp
            set xg [expr {$x0 + (2*$k+1)*$q}]
            set x1 [expr {$xg-0.075}]; set x2 [expr {$xg+0.075}]
            ix::R poly $x1 [expr {$yn1-$wn-0.13}] $x2 [expr {$yn1-$wn}]
            ix::R poly $x1 [expr {$yp0+$wp}] $x2 [expr {$yp0+$wp+0.13}]
            if {$gn eq $gp} {
                ix::R poly $x1 $yn1 $x2 $yp0
                set pads [list [list $gn [ix::dgc yg]]]
            } else {
                ix::R poly $x1 $yn1 $x2 [expr {[ix::dgc ygn]+0.165}]
                ix::R poly $x1 [expr {[ix::dgc ygp]-0.165}] $x2 $yp0
                set pads [list [list $gn [ix::dgc ygn]] [list $gp [ix::dgc ygp]]]
            }
            foreach pd $pads {
                lassign $pd n yc
                ix::R poly [expr {$xg-0.135}] [expr {$yc-0.165}] [expr {$xg+0.135}] [expr {$yc+0.165}]
                ix::R polycont [expr {$xg-0.085}] [expr {$yc-0.085}] [expr {$xg+0.085}] [expr {$yc+0.085}]
                ix::R locali [expr {$xg-0.085}] [expr {$yc-0.165}] [expr {$xg+0.085}] [expr {$yc+0.165}]
                ix::mcons $xg $yc
                lappend terms [list [ix::dg_net $map $n] $xg [expr {$y0+$yc}]]
            }
        }
    }
    return $terms
}
# width of a leaf (first to last contact)
proc ix::dg_width {leaf} { return [expr {2 * [llength [dict get $leaf cols]] * [ix::dgc q]}] }

# rails and well of one row (origin y0, x extent xl..xr); the rails run on
# metal1 to the VSS strap (left) and the VDD strap (right)
proc ix::dg_row_rails {y0 xl xr xvss xvdd} {
    ix::at 0 $y0 {
        ix::R psubdiff $xl 0 $xr 0.4
        ix::R psubdiffcont [expr {$xl+0.12}] 0.115 [expr {$xr-0.12}] 0.285
        ix::R locali [expr {$xl+0.04}] 0.115 [expr {$xr-0.04}] 0.285
        ix::R viali [expr {$xl+0.12}] 0.115 [expr {$xr-0.12}] 0.285
        ix::R metal1 [expr {$xvss-0.16}] 0.055 [expr {$xr-0.06}] 0.345
        ix::v1 $xvss 0.2
        ix::R nwell [expr {$xl-0.4}] 2.7 [expr {$xr+0.4}] 6.95
        ix::R nsubdiff $xl 6.2 $xr 6.6
        ix::R nsubdiffcont [expr {$xl+0.12}] 6.315 [expr {$xr-0.12}] 6.485
        ix::R locali [expr {$xl+0.04}] 6.315 [expr {$xr-0.04}] 6.485
        ix::R viali [expr {$xl+0.12}] 6.315 [expr {$xr-0.12}] 6.485
        ix::R metal1 [expr {$xl+0.06}] 6.255 [expr {$xvdd+0.16}] 6.545
        ix::v1 $xvdd 6.4
    }
    ix::dg_add metal1 [expr {$xvss-0.16}] [expr {$y0+0.055}] [expr {$xr-0.06}] [expr {$y0+0.345}] VSS
    ix::dg_add metal1 [expr {$xl+0.06}] [expr {$y0+6.255}] [expr {$xvdd+0.16}] [expr {$y0+6.545}] VDD
}

# a metal3 jog at x between y a and b, at least 0.75 long (met3.6: 0.24 um^2)
proc ix::dg_m3jog {x a b} {
    set lo [expr {min($a,$b)}]; set hi [expr {max($a,$b)}]
    if {$hi - $lo < 0.75} { set m [expr {($lo+$hi)/2.0}]; set lo [expr {$m-0.375}]; set hi [expr {$m+0.375}] }
    return [list metal3 [expr {$x-0.165}] $lo [expr {$x+0.165}] $hi]
}
# ---- routing ------------------------------------------------------------
# shapes of a net's connection in one row: Tys = one track y, or two
# {lo hi} (a net whose stubs cannot all reach one track: e.g. a clock that
# is the lower gate of one transmission gate and the upper of the next);
# lanes: dict x -> terminal ys; px: x the first track must reach (a port)
# or "".  Each lane's metal1 stub goes to its track (with a pair: to both
# if it can, else to the one it reaches; one lane at least must join
# both).  Returns {shapes vias} or {} when no assignment fits.
proc ix::dg_config {lanes Tys px net} {
    set h [expr {[ix::dgc stub]/2.0}]
    set sh {}; set vias {}
    set on [dict create]
    dict for {x ys} $lanes {
        set ylo [tcl::mathfunc::min {*}$ys]; set yhi [tcl::mathfunc::max {*}$ys]
        set opts {}
        if {[llength $Tys] == 2} {
            lassign $Tys lo hi
            lappend opts [list $lo $hi] [list $lo] [list $hi]
        } else { lappend opts $Tys }
        set ok 0
        foreach o $opts {
            set a [expr {min($ylo, [tcl::mathfunc::min {*}$o])}]
            set b [expr {max($yhi, [tcl::mathfunc::max {*}$o])}]
            set ls [list [list metal1 [expr {$x-$h}] $a [expr {$x+$h}] $b]]
            foreach T $o { lappend ls {*}[ix::dg_via1 $x $T] }
            if {[llength $opts] > 1 && ![ix::dg_fits $ls $net]} continue
            lappend sh {*}$ls
            foreach T $o { lappend vias [list v1 $x $T]; dict lappend on $T $x }
            set ok 1; break
        }
        if {!$ok} { return {} }
    }
    if {[llength $Tys] == 2} {
        # a lane on both tracks joins them
        if {![dict exists $on [lindex $Tys 0]] || ![dict exists $on [lindex $Tys 1]]} { return {} }
        set both [lmap x [dict get $on [lindex $Tys 0]] {expr {$x in [dict get $on [lindex $Tys 1]] ? $x : [continue]}}]
        if {![llength $both]} { return {} }
    }
    set first 1
    foreach T $Tys {
        if {![dict exists $on $T]} continue
        set xs [dict get $on $T]
        if {$first && $px ne ""} { lappend xs $px }
        set first 0
        lappend sh [list metal2 [expr {[tcl::mathfunc::min {*}$xs]-0.16}] [expr {$T-0.07}] \
                               [expr {[tcl::mathfunc::max {*}$xs]+0.16}] [expr {$T+0.07}]]
    }
    return [list $sh $vias]
}
# the routing: terms = list of {net row x y}; rows = list of row origins
# (index 0 = top row); exits = dict net -> strap x (metal4 to it, metal3
# strap extended from ytop down); pins = nets leaving down to ybot.
# Returns the vias to paint {type x y} (shapes are in ::ix::DGS).
proc ix::dg_route {terms rows exits pins ybot ytop} {
    set t0 [ix::dgc t0]; set tp [ix::dgc tp]; set nt [ix::dgc nt]
    set vias {}
    # terminals per net and row
    set N [dict create]
    foreach t $terms {
        lassign $t net r x y
        dict lappend N $net [list $r $x $y]
    }
    # one-lane nets (all terminals in one lane of one row): a stub only
    dict for {net ts} $N {
        set rs [lsort -unique [lmap t $ts {lindex $t 0}]]
        set xs [lsort -unique -real [lmap t $ts {lindex $t 1}]]
        if {[llength $rs] == 1 && [llength $xs] == 1 && ![dict exists $exits $net] && $net ni $pins} {
            if {[llength $ts] > 1} {
                set ys [lmap t $ts {lindex $t 2}]
                set h [expr {[ix::dgc stub]/2.0}]
                set s [list [list metal1 [expr {[lindex $xs 0]-$h}] [tcl::mathfunc::min {*}$ys] [expr {[lindex $xs 0]+$h}] [tcl::mathfunc::max {*}$ys]]]
                if {![ix::dg_fits $s $net]} { error "dg_route: stub of $net clashes" }
                ix::dg_commit $s $net
            }
            dict unset N $net
        }
    }
    # per row, bottom row first; the port (metal3 vertical) of a multi-row
    # net is placed in its lowest row: PORT(net) = {x yT}
    set nrow [llength $rows]
    set T [dict create]
    for {set r [expr {$nrow-1}]} {$r >= 0} {incr r -1} {
        set y0 [lindex $rows $r]
        # nets with terminals in this row, widest span first
        set here {}
        dict for {net ts} $N {
            set xs [lmap t $ts {expr {[lindex $t 0] == $r ? [lindex $t 1] : [continue]}}]
            if {![llength $xs]} continue
            lappend here [list $net [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]]
        }
        foreach nw [lsort -real -decreasing -index 1 $here] {
            set net [lindex $nw 0]
            set ts [dict get $N $net]
            set lanes [dict create]
            foreach t $ts { lassign $t rr x y; if {$rr == $r} { dict lappend lanes $x $y } }
            set lx [lsort -real [dict keys $lanes]]
            set xmin [lindex $lx 0]; set xmax [lindex $lx end]
            set rs [lsort -integer -unique [lmap t $ts {lindex $t 0}]]
            set lowest [expr {$r == [lindex $rs end]}]
            set multi [expr {[llength $rs] > 1}]
            set ymean 0.0; foreach t $ts { if {[lindex $t 0] == $r} { set ymean [expr {$ymean + [lindex $t 2]}] } }
            set ymean [expr {$ymean / [llength [lmap t $ts {expr {[lindex $t 0] == $r ? 1 : [continue]}}]]}]
            # track configurations: single tracks nearest the terminals
            # first, then pairs
            set cfgs {}
            for {set k 0} {$k < $nt} {incr k} {
                set Ty [expr {$y0 + $t0 + $k*$tp}]
                lappend cfgs [list [list $Ty] [expr {abs($Ty - $ymean)}]]
            }
            set cfgs [lmap c [lsort -real -index 1 $cfgs] {lindex $c 0}]
            set pairs {}
            for {set a 0} {$a < $nt} {incr a} { for {set b [expr {$a+1}]} {$b < $nt} {incr b} {
                set ya [expr {$y0 + $t0 + $a*$tp}]; set yb2 [expr {$y0 + $t0 + $b*$tp}]
                lappend pairs [list [list $ya $yb2] [expr {abs($ya - $ymean) + abs($yb2 - $ymean)}]]
            } }
            lappend cfgs {*}[lmap c [lsort -real -index 1 $pairs] {lindex $c 0}]
            # port x candidates: beside the terminals (not on a lane's via1)
            set pxs {}
            foreach x [concat [list $xmin $xmax] $lx] { foreach d {-0.55 0.55 -1.1 1.1} { lappend pxs [expr {$x+$d}] } }
            set pxs [lsort -unique -real $pxs]
            set opts {}
            if {$multi && $lowest || (!$multi && ($net in $pins || [dict exists $exits $net]))} {
                foreach px $pxs { lappend opts [list port $px] }
            } elseif {$multi} {
                # join the vertical of the lower rows: by metal4 from it, or
                # by running this row's track to it
                lassign [dict get $T $net] ppx pTy
                foreach px $pxs { lappend opts [list hop $px] }
                lappend opts [list ext $ppx]
            } else {
                lappend opts [list none ""]
            }
            set done 0
            foreach cfg $cfgs {
                set Ty [lindex $cfg 0]
                foreach o $opts {
                    lassign $o kind px
                    if {$kind eq "hop" && abs($px - $ppx) < 0.8} continue
                    set cs [ix::dg_config $lanes $cfg [expr {$kind eq "none" ? "" : $px}] $net]
                    if {![llength $cs]} continue
                    lassign $cs sh0 vv0
                    # metal4 levels of this row (0.63 pitch), nearest the track first
                    set y4s {}
                    if {$kind eq "hop" || ($kind eq "port" && [dict exists $exits $net])} {
                        for {set m 0} {$m < 11} {incr m} {
                            set y4 [expr {$y0 + 0.55 + 0.63*$m}]
                            lappend y4s [list $y4 [expr {abs($y4 - $Ty)}]]
                        }
                        set y4s [lmap c [lsort -real -index 1 $y4s] {lindex $c 0}]
                    } else { set y4s [list ""] }
                    foreach y4 $y4s {
                        set sh $sh0; set vv $vv0
                        switch $kind {
                            port {
                                lappend sh {*}[ix::dg_via2 $px $Ty]; lappend vv [list v2 $px $Ty]
                                if {$multi} {
                                    # the vertical up to the top of the net's highest row
                                    set ytopr [expr {[lindex $rows [lindex $rs 0]] + $t0 + ($nt-1)*$tp}]
                                    lappend sh [list metal3 [expr {$px-0.165}] $Ty [expr {$px+0.165}] $ytopr]
                                }
                                if {$net in $pins} {
                                    lappend sh [list metal3 [expr {$px-0.165}] $ybot [expr {$px+0.165}] $Ty]
                                }
                                if {[dict exists $exits $net]} {
                                    set sx [dict get $exits $net]
                                    lappend sh [ix::dg_m3jog $px $Ty $y4]
                                    lappend sh {*}[ix::dg_via3 $px $y4] [list metal4 $sx [expr {$y4-0.165}] $px [expr {$y4+0.165}]]
                                    lappend sh {*}[ix::dg_via3 $sx $y4]
                                    lappend sh [list metal3 [expr {$sx-0.15}] $y4 [expr {$sx+0.15}] $ytop]
                                    lappend vv [list v3 $px $y4] [list v3 $sx $y4]
                                }
                            }
                            hop {
                                # metal4 from the vertical over to px, metal3 down to the track
                                lappend sh {*}[ix::dg_via3 $ppx $y4] {*}[ix::dg_via3 $px $y4] {*}[ix::dg_via2 $px $Ty]
                                lappend sh [list metal4 [expr {min($px,$ppx)}] [expr {$y4-0.165}] [expr {max($px,$ppx)}] [expr {$y4+0.165}]]
                                lappend sh [ix::dg_m3jog $px $Ty $y4]
                                lappend vv [list v3 $ppx $y4] [list v3 $px $y4] [list v2 $px $Ty]
                            }
                            ext {
                                lappend sh {*}[ix::dg_via2 $ppx $Ty]
                                lappend vv [list v2 $ppx $Ty]
                            }
                        }
                        if {![ix::dg_fits $sh $net]} continue
                        ix::dg_commit $sh $net
                        lappend vias {*}$vv
                        if {$kind eq "port" && $multi} { dict set T $net [list $px $Ty] }
                        if {$kind eq "hop" || $kind eq "ext"} { dict set T $net [list $ppx $Ty] }
                        set done 1; break
                    }
                    if {$done} break
                }
                if {$done} break
            }
            if {!$done} { error "dg_route: no track for net $net in digital row $r ([llength $lx] lanes, x $xmin..$xmax)" }
        }
    }
    return $vias
}

# ---- the digital block ---------------------------------------------------
# spec (block parameter "digital"):
#   netlist top  the netlist file (relative to the block folder) and its top
#   rows         one list of instance paths per row, top row first (a path
#                names a leaf or a subcircuit whose leaves are placed in
#                netlist order)
#   cover        paths whose leaves must all be placed, each once
#   y0           origin of the top row (rows below at rowh pitch)
#   xl xr xs     row extent, x of the first leaf's first contact
#   xvss xvdd    x of the VSS and VDD straps (metal2) the rails join
#   exits        net -> x of its strap (metal3, reached by metal4)
#   ytop         y where the exit straps end above (switch rows' bottom)
#   ybot         bottom edge: pins (the block's inputs) end there
# Returns the pins' metal3 x: dict net -> x.
proc ix::digital {bdir} {
    set sp [ix::p digital]
    set subs [ix::sp_read [file join $bdir [dict get $sp netlist]]]
    set top [dict get $sp top]
    set descs [ix::p leaves]
    set lnames [dict keys $descs]
    set L [dict create]
    dict for {cell d} $descs { dict set L $cell [ix::dg_leaf $subs $cell $d] }
    ix::dg_reset
    set q [ix::dgc q]; set g [ix::dgc g]
    set xl [dict get $sp xl]; set xr [dict get $sp xr]
    set rows {}; set terms {}; set placed {}
    set r 0
    foreach row [dict get $sp rows] {
        set y0 [expr {[dict get $sp y0] - $r * [ix::dgc rowh]}]
        lappend rows $y0
        ix::dg_row_rails $y0 $xl $xr [dict get $sp xvss] [dict get $sp xvdd]
        set x [dict get $sp xs]
        foreach path $row {
            foreach inst [ix::sp_flat $subs $top $path $lnames] {
                lassign $inst ipath cell map
                if {$ipath in $placed} { error "digital: $ipath placed twice" }
                lappend placed $ipath
                set leaf [dict get $L $cell]
                foreach t [ix::dg_paint_leaf $x $y0 $leaf $map] {
                    lassign $t net tx ty
                    lappend terms [list $net $r $tx $ty]
                    ix::dg_add metal1 [expr {$tx-0.115}] [expr {$ty-0.145}] [expr {$tx+0.115}] [expr {$ty+0.145}] $net
                }
                set x [expr {$x + [ix::dg_width $leaf] + $g}]
            }
        }
        if {$x - $g + 0.145 > $xr - 0.2} { error "digital: row $r ends at [expr {$x-$g}], beyond xr $xr" }
        puts "DIGITAL_ROW $r leaves end at x [format %.2f [expr {$x - $g}]]"
        incr r
    }
    foreach path [dict get $sp cover] {
        foreach inst [ix::sp_flat $subs $top $path $lnames] {
            if {[lindex $inst 0] ni $placed} { error "digital: [lindex $inst 0] not placed" }
        }
    }
    # obstacles: supply straps, the exit straps' column
    set yb [dict get $sp ybot]; set yt [dict get $sp ytop]
    ix::dg_add metal2 [expr {[dict get $sp xvss]-0.16}] $yb [expr {[dict get $sp xvss]+0.16}] $yt VSS
    ix::dg_add metal2 [expr {[dict get $sp xvdd]-0.16}] $yb [expr {[dict get $sp xvdd]+0.16}] $yt VDD
    dict for {net x} [dict get $sp exits] {
        ix::dg_add metal3 [expr {$x-0.15}] [expr {$yt-0.1}] [expr {$x+0.15}] $yt $net
    }
    # knob tie {NET RAIL ...}: the net's first n-contact (VSS) or p-contact
    # (VDD) tied to the rail by li (a stuck output)
    foreach {net rail} [ix::f tie] {
        set yl [expr {$rail eq "VSS" ? [ix::dgc yn1] - 0.21 : [ix::dgc yp0] + 0.21}]
        set hit ""
        foreach t $terms {
            lassign $t n r x y
            if {$n eq $net && abs($y - [lindex $rows $r] - $yl) < 1e-6} { set hit $t; break }
        }
        if {$hit eq ""} { error "digital: knob tie: no [expr {$rail eq "VSS" ? "n" : "p"}]-contact of $net" }
        lassign $hit n r x y
        set y0 [lindex $rows $r]
        if {$rail eq "VSS"} {
            ix::R locali [expr {$x-0.085}] [expr {$y0+0.115}] [expr {$x+0.085}] $y
        } else {
            ix::R locali [expr {$x-0.085}] $y [expr {$x+0.085}] [expr {$y0+6.485}]
        }
    }
    set pins [lmap p [ix::p inputs] {expr {$p}}]
    set vias [ix::dg_route $terms $rows [dict get $sp exits] $pins $yb $yt]
    # paint the routing
    set px [dict create]
    foreach s $::ix::DGS {
        lassign $s layer x1 y1 x2 y2 net
        ix::R $layer $x1 $y1 $x2 $y2
        if {$layer eq "metal3" && $net in $pins && abs($y1 - $yb) < 1e-6} { dict set px $net [expr {($x1+$x2)/2.0}] }
    }
    foreach v $vias {
        lassign $v t x y
        switch $t { v1 { ix::v1s $x $y } v2 { ix::v2s $x $y } v3 { ix::v3s $x $y } }
    }
    return $px
}
