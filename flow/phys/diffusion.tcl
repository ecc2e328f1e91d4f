#!/usr/bin/env tclsh
# flow/phys/diffusion.tcl -- the schematic's diffusion geometry (ad pd as
# ps on a device line) against the extracted netlist. A schematic that
# gives its devices' drain/source areas (so that the junction capacitance
# is simulated before layout) must give what the layout draws: for every
# device class (model, w, l) of the block's netlists that carries ad=, the
# extracted devices of that class must each show one of the schematic's
# {ad pd} / {as ps} pairs on each side (either side: Magic names drain and
# source by position), and every pair the schematic gives must be drawn
# somewhere. A side Magic merged with a neighbour (a shared rail: area 0
# or far larger) is not compared.
#   tclsh flow/phys/diffusion.tcl ?-sch DIR? EXTRACTED.spice
# (-sch: the folder of schematic netlists, default the block's netlist/)
source [file join [file dirname [info script]] .. common.tcl]
set usage "tclsh flow/phys/diffusion.tcl ?-sch DIR? EXTRACTED.spice"
lassign [ix::posargs $usage 1 1 {} [list -sch [ix::bpath netlist]]] o pos
set ext [lindex $pos 0]; set schdir [dict get $o -sch]
if {![file exists $ext]} { ix::die "no extracted netlist $ext" }

# device lines -> list of {model w l ad pd as ps}
proc devices {text} {
    regsub -all {\n\+} $text { } text
    set out {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^x\S*\s+(?:\S+\s+){4}(sky130_fd_pr__\S+)\s+(.*)$} $line -> model rest]} continue
        set p [dict create]
        foreach kv [regexp -all -inline {\S+=\S+} $rest] {
            lassign [split $kv =] k v
            dict set p [string tolower $k] $v
        }
        if {![dict exists $p w] || ![dict exists $p l]} continue
        set g {}
        foreach k {ad pd as ps} { lappend g [expr {[dict exists $p $k] ? [dict get $p $k] : ""}] }
        lappend out [list $model [dict get $p w] [dict get $p l] {*}$g]
    }
    return $out
}
proc near {a b} { expr {abs($a - $b) <= 0.005 * max(abs($a), abs($b), 1e-3)} }
set sch {}
foreach f [glob -nocomplain [file join $schdir *.spice]] { lappend sch {*}[devices [ix::slurp $f]] }
set extd [devices [ix::slurp $ext]]
# schematic variants of each class (model w l) -> list of {ad pd as ps}
set var [dict create]
foreach d $sch {
    lassign $d model w l ad pd as ps
    if {$ad eq ""} continue
    dict lappend var [list $model $w $l] [list $ad $pd $as $ps]
}
proc side_ok {a p v} {
    lassign $v ad pd as ps
    expr {([near $a $ad] && [near $p $pd]) || ([near $a $as] && [near $p $ps])}
}
set bad {}; set n 0
dict for {cls vs} $var {
    lassign $cls model w l
    set vs [lsort -unique $vs]
    incr n [llength $vs]
    set big 0; foreach v $vs { set big [expr {max($big, [lindex $v 0], [lindex $v 2])}] }
    set tot 0; set ok 0; set seen [dict create]
    foreach d $extd {
        lassign $d m W L a1 p1 a2 p2
        if {$m ne $model || ![near $W $w] || ![near $L $l]} continue
        # the sides that are the device's own (not merged with a rail)
        set sides {}
        foreach {a p} [list $a1 $p1 $a2 $p2] {
            if {$a ne "" && $a > 0 && $a < 3 * $big} { lappend sides [list $a $p] }
        }
        if {![llength $sides]} continue
        incr tot
        foreach v $vs {
            set hit 1
            foreach sd $sides { if {![side_ok {*}$sd $v]} { set hit 0 } }
            if {$hit} { incr ok; dict set seen $v 1; break }
        }
    }
    if {$tot == 0} {
        lappend bad "$model w=$w l=$l: no such device in the extracted netlist"
        continue
    }
    if {$ok < $tot} { lappend bad "$model w=$w l=$l: [expr {$tot - $ok}] of $tot extracted devices drawn otherwise than the schematic's [join $vs { or }]" }
    foreach v $vs {
        if {![dict exists $seen $v]} { lappend bad "$model w=$w l=$l: no extracted device drawn as the schematic's ad pd as ps = $v" }
    }
}
if {$n == 0} { puts "PASS diffusion: the schematic gives no diffusion geometry (nothing to compare)"; exit 0 }
if {[llength $bad]} { ix::die "diffusion geometry of the schematic is not the layout's: [join $bad {; }]" }
puts "PASS diffusion: $n diffusion geometries of the schematic ([dict size $var] device classes) are the drawn ones"
