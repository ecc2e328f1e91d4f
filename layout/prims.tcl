# prims.tcl -- painting primitives for the ixsteer generator (Magic Tcl).
# All coordinates are microns; converted to internal units (snap internal,
# magscale 1 2 -> 1 unit = 0.005 um).  ::OX/::OY is the current origin.
namespace eval ix {}
set ::OX 0.0
set ::OY 0.0

proc ix::u {v} { return [expr {int(round($v * 200.0))}] }

# paint one rectangle of layer (x1,y1)-(x2,y2)
proc ix::R {layer x1 y1 x2 y2} {
    set a [ix::u [expr {$::OX + min($x1,$x2)}]]
    set b [ix::u [expr {$::OY + min($y1,$y2)}]]
    set c [ix::u [expr {$::OX + max($x1,$x2)}]]
    set d [ix::u [expr {$::OY + max($y1,$y2)}]]
    box values $a $b $c $d
    paint $layer
}
proc ix::E {layer x1 y1 x2 y2} {
    box values [ix::u [expr {$::OX+$x1}]] [ix::u [expr {$::OY+$y1}]] \
               [ix::u [expr {$::OX+$x2}]] [ix::u [expr {$::OY+$y2}]]
    erase $layer
}
# run body with origin shifted by (dx,dy)
proc ix::at {dx dy body} {
    set ox $::OX; set oy $::OY
    set ::OX [expr {$ox + $dx}]; set ::OY [expr {$oy + $dy}]
    uplevel 1 $body
    set ::OX $ox; set ::OY $oy
}
# square contact of size s centred on (x,y) with metal pads of half-size p
proc ix::sq {layer x y s} {
    set h [expr {$s/2.0}]
    ix::R $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}
proc ix::mcon {x y} { ix::sq locali $x $y 0.17; ix::sq metal1 $x $y 0.29; ix::sq viali $x $y 0.17 }
proc ix::v1   {x y} { ix::sq metal1 $x $y 0.32; ix::sq metal2 $x $y 0.32; ix::sq via1 $x $y 0.26 }
proc ix::v2   {x y} { ix::sq metal2 $x $y 0.38; ix::sq metal3 $x $y 0.5; ix::sq via2 $x $y 0.28 }
proc ix::v3   {x y} { ix::sq metal3 $x $y 0.5;  ix::sq metal4 $x $y 0.5; ix::sq via3 $x $y 0.32 }
proc ix::v12  {x y} { ix::v1 $x $y; ix::v2 $x $y }
# small contacts for lanes at 0.40 pitch: mcon with metal1 0.23 x 0.29
# (mcon.1, 0.06 beyond the cut in y only), via1 with metal1 0.26 x 0.32
# and metal2 0.32 x 0.26 (0.03 beyond the 0.26 via in one direction each)
proc ix::mcons {x y} { ix::sq locali $x $y 0.17; ix::sq viali $x $y 0.17
                       ix::R metal1 [expr {$x-0.115}] [expr {$y-0.145}] [expr {$x+0.115}] [expr {$y+0.145}] }
proc ix::v1s  {x y} { ix::sq via1 $x $y 0.26
                      ix::R metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
                      ix::R metal2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}] }
# small via2/via3 (minimum metal pads: for 0.33-wide tracks at 0.63 pitch)
proc ix::v2s  {x y} { ix::sq metal2 $x $y 0.32; ix::R metal2 [expr {$x-0.16}] [expr {$y-0.185}] [expr {$x+0.16}] [expr {$y+0.185}]
                      ix::sq metal3 $x $y 0.33; ix::sq via2 $x $y 0.28 }
proc ix::v3s  {x y} { ix::R metal3 [expr {$x-0.16}] [expr {$y-0.19}] [expr {$x+0.16}] [expr {$y+0.19}]
                      ix::sq metal4 $x $y 0.33; ix::sq via3 $x $y 0.32 }

# MOS strip along x with gates.  dict keys:
#   type p|n|plvt (plvt = low-Vt pfet, pfet_01v8_lvt), y0 (diff bottom), w (diff height), l (gate length),
#   segs: segments left to right; {c x ?w?} = contacted diffusion of width w
#   (default 0.29) starting at x, contact centred; {g x} = gate starting at x
# Returns nothing; paints diff, gate type, contacts (li only).
proc ix::strip {d} {
    set t [dict get $d type]; set y0 [dict get $d y0]; set w [dict get $d w]
    set l [dict get $d l]
    set y1 [expr {$y0 + $w}]
    set diff [expr {$t eq "n" ? "ndiff" : "pdiff"}]
    set dc   [expr {$t eq "n" ? "ndiffc" : "pdiffc"}]
    set fet  [dict get {p pfet n nfet plvt pfetlvt} $t]
    foreach seg [dict get $d segs] {
        lassign $seg k x cw
        if {$k eq "c"} {
            if {$cw eq ""} { set cw 0.29 }
            set xc [expr {$x + $cw/2.0}]
            ix::R $diff $x $y0 [expr {$x+$cw}] $y1
            ix::R $dc [expr {$xc-0.085}] [expr {$y0+0.08}] [expr {$xc+0.085}] [expr {$y1-0.08}]
            ix::R locali [expr {$xc-0.085}] $y0 [expr {$xc+0.085}] $y1
        } else {
            ix::R $fet $x $y0 [expr {$x+$l}] $y1
        }
    }
}
