# flow/kpex/pexnet.tcl -- read an extracted (flat) SPICE netlist of one cell and
# reduce it to what two extractors can be compared on: nets and devices.
# Used by flow/kpex/pexcompare.tcl (Magic against klayout-pex). Block-generic:
# nothing here knows the number of bits or the names of the pins.
#
#   pexnet::load FILE CELL ?SUBST?  -> dict
#       ports   the .subckt port list
#       devs    list of {name model d g s b w l as ad ps pd}
#       caps    list of {nodeA nodeB fF}
#       nres    number of resistors
#       label   array-like dict node -> net label (see below)
#   SUBST: the name the substrate net is merged into (e.g. VSS); nodes named
#   in pexnet::subst_names (sky130_gnd, VSUBS) become that net.
#
# Net labels. A net is what the resistors of the extraction join (Magic
# splits a net into sub-nodes OUTP.t3, a_1_2#.n1, ...). A joined net that
# holds a port is named by the port. An internal net gets a name from its
# topology, so that both extractors, which number internal nets differently,
# give it the same name:
#   ~G         output of an inverter (an nfet and a pfet with source/drain on
#              the net and the same gate net G), G being a label itself;
#   [a|b|..]   any other internal net: the sorted labels of the gates of the
#              devices whose source or drain sit on it.
# Equal labels form a class (e.g. the 16 "~D4" nets of the 16 bit-4 units);
# the comparison is made per class.
namespace eval pexnet {
    variable subst_names {sky130_gnd VSUBS}
}

# SPICE number with an engineering suffix -> plain number (fF for caps: the
# caller scales)
proc pexnet::num {s} {
    set s [string tolower $s]
    if {[regexp {^([-+0-9.eE]+)(meg|[afpnumkg])?$} $s -> m sfx]} {
        set k [dict get {{} 1 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9} $sfx]
        return [expr {$m * $k}]
    }
    error "not a SPICE number: '$s'"
}

proc pexnet::find {n} {
    upvar 1 P P
    while {[info exists P($n)] && $P($n) ne $n} { set n $P($n) }
    return $n
}

proc pexnet::load {file cell {subst {}}} {
    variable subst_names
    if {![file exists $file]} { error "missing netlist $file" }
    set f [open $file]; set txt [read $f]; close $f
    regsub -all {\n\+} $txt { } txt
    set in 0; set ports {}; set devs {}; set caps {}; set res {}; set found 0
    foreach line [split $txt \n] {
        set w [regexp -all -inline {\S+} $line]
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt" && [lindex $w 1] eq $cell} {
            set in 1; set found 1
            foreach t [lrange $w 2 end] { if {[string match *=* $t]} break; lappend ports $t }
            continue
        }
        if {!$in} continue
        if {$k eq ".ends"} { set in 0; continue }
        switch -glob -- $k {
            x* {
                # X name d g s b model key=value...
                set pos {}; set par [dict create]
                foreach t [lrange $w 1 end] {
                    if {[regexp {^([^=]+)=(.*)$} $t -> pk pv]} { dict set par [string tolower $pk] $pv } else { lappend pos $t }
                }
                if {[llength $pos] != 5} { error "device line with [llength $pos] positional fields: $line" }
                lassign $pos d g s b model
                set dv [list [lindex $w 0] $model $d $g $s $b]
                foreach p {w l as ad ps pd} {
                    lappend dv [expr {[dict exists $par $p] ? [pexnet::num [dict get $par $p]] : {}}]
                }
                lappend devs $dv
            }
            c* { lappend caps [list [lindex $w 1] [lindex $w 2] [expr {[pexnet::num [lindex $w 3]] * 1e15}]] }
            r* { lappend res [list [lindex $w 1] [lindex $w 2]] }
            m* { error "MOSFET as M-card not expected in an extracted sky130 netlist: $line" }
        }
    }
    if {!$found} { error "no .subckt $cell in $file" }
    # join nodes through resistors; the substrate joins SUBST
    array set P {}
    foreach r $res {
        lassign $r a b
        set a [pexnet::find $a]; set b [pexnet::find $b]
        if {$a ne $b} { set P($a) $b }
    }
    set nodes [dict create]
    foreach c $caps { dict set nodes [lindex $c 0] 1; dict set nodes [lindex $c 1] 1 }
    foreach d $devs { foreach n [lrange $d 2 5] { dict set nodes $n 1 } }
    foreach r $res { dict set nodes [lindex $r 0] 1; dict set nodes [lindex $r 1] 1 }
    foreach p $ports { dict set nodes $p 1 }
    # name of each joined net: a port it holds (the base name before '.',
    # Magic's sub-node suffix), else empty for now
    set gname [dict create]
    foreach n [dict keys $nodes] {
        set base [lindex [split $n .] 0]
        if {$subst ne {} && $base in $subst_names} { set base $subst }
        if {$base in $ports || ($subst ne {} && $base eq $subst)} {
            set r [pexnet::find $n]
            if {[dict exists $gname $r] && [dict get $gname $r] ne $base} {
                error "ports [dict get $gname $r] and $base are joined by resistors in $file"
            }
            dict set gname $r $base
        }
    }
    # root -> label; internal roots are labelled by topology (fixpoint)
    set lab [dict create]
    foreach n [dict keys $nodes] {
        set r [pexnet::find $n]
        if {[dict exists $gname $r]} { dict set lab $r [dict get $gname $r] } else { dict set lab $r {} }
    }
    # rewrite devices on roots
    set rd {}
    foreach d $devs {
        set d2 [lrange $d 0 1]
        foreach n [lrange $d 2 5] { lappend d2 [pexnet::find $n] }
        lappend rd [concat $d2 [lrange $d 6 end]]
    }
    # inverter outputs first (repeat: chains), then the remaining nets
    for {set pass 0} {$pass < 20} {incr pass} {
        set changed 0
        set seen [dict create]
        foreach d $rd {
            lassign $d name model dn gn sn bn
            set type [expr {[string match *nfet* $model] ? "n" : ([string match *pfet* $model] ? "p" : "")}]
            if {$type eq "" || [dict get $lab $gn] eq ""} continue
            foreach x [list $dn $sn] { dict lappend seen $x,[dict get $lab $gn] $type }
        }
        dict for {key types} $seen {
            set x [lindex [split $key ,] 0]; set g [join [lrange [split $key ,] 1 end] ,]
            if {[dict get $lab $x] eq "" && "n" in $types && "p" in $types} {
                dict set lab $x "~$g"; set changed 1
            }
        }
        if {!$changed} break
    }
    set gates [dict create]
    foreach d $rd {
        lassign $d name model dn gn sn bn
        foreach x [list $dn $sn] {
            if {[dict get $lab $x] eq ""} { dict lappend gates $x [expr {[dict get $lab $gn] eq "" ? "?" : [dict get $lab $gn]}] }
        }
    }
    dict for {x gl} $gates { dict set lab $x "\[[join [lsort -unique $gl] |]\]" }
    dict for {x l} $lab { if {$l eq ""} { dict set lab $x "\[float\]" } }
    # node -> label
    set label [dict create]
    foreach n [dict keys $nodes] { dict set label $n [dict get $lab [pexnet::find $n]] }
    # number of distinct nets per label (class size)
    set csize [dict create]
    dict for {r l} $lab { dict incr csize $l }
    return [dict create ports $ports devs $devs rdevs $rd caps $caps nres [llength $res] \
        label $label csize $csize]
}

# per class: total capacitance (every capacitor with one end on the class,
# counted once; a capacitor between two nets of the same class counts for
# the class once) and the coupling to every other class
#   -> dict class -> {total T couple {other fF ...}}
proc pexnet::caps {net} {
    set label [dict get $net label]
    set out [dict create]
    foreach c [dict get $net caps] {
        lassign $c a b v
        set la [dict get $label $a]; set lb [dict get $label $b]
        if {![dict exists $out $la]} { dict set out $la [dict create total 0.0 couple {}] }
        if {![dict exists $out $lb]} { dict set out $lb [dict create total 0.0 couple {}] }
        pexnet::acc out $la $lb $v
        if {$la ne $lb} { pexnet::acc out $lb $la $v }
    }
    return $out
}

proc pexnet::acc {var from to v} {
    upvar 1 $var out
    dict set out $from total [expr {[dict get $out $from total] + $v}]
    set c [dict get $out $from couple]
    dict set c $to [expr {([dict exists $c $to] ? [dict get $c $to] : 0.0) + $v}]
    dict set out $from couple $c
}

# device signatures: model, W, L and the labels of the terminals (source and
# drain sorted: they are interchangeable) -> dict signature -> count
proc pexnet::devsig {net} {
    set label [dict get $net label]
    set out [dict create]
    foreach d [dict get $net devs] {
        lassign $d name model dn gn sn bn w l
        set sd [lsort [list [dict get $label $dn] [dict get $label $sn]]]
        set sig [format "%s W=%s L=%s g=%s sd=%s b=%s" $model [pexnet::fmtnum $w] [pexnet::fmtnum $l] \
            [dict get $label $gn] [join $sd ,] [dict get $label $bn]]
        dict incr out $sig
    }
    return $out
}

# summed diffusion geometry per device signature (see devsig)
#   -> dict signature -> {n as ad ps pd}
proc pexnet::diffsum {net} {
    set label [dict get $net label]
    set out [dict create]
    foreach d [dict get $net devs] {
        lassign $d name model dn gn sn bn w l as ad ps pd
        set sd [lsort [list [dict get $label $dn] [dict get $label $sn]]]
        set key [format "%s W=%s L=%s g=%s sd=%s b=%s" $model [pexnet::fmtnum $w] [pexnet::fmtnum $l] \
            [dict get $label $gn] [join $sd ,] [dict get $label $bn]]
        if {![dict exists $out $key]} { dict set out $key {0 0.0 0.0 0.0 0.0} }
        lassign [dict get $out $key] n sa sd2 sp sq
        foreach v {as ad ps pd} { if {[set $v] eq ""} { set $v 0 } }
        dict set out $key [list [incr n] [expr {$sa+$as}] [expr {$sd2+$ad}] [expr {$sp+$ps}] [expr {$sq+$pd}]]
    }
    return $out
}

proc pexnet::fmtnum {v} {
    if {$v eq ""} { return "-" }
    return [string trimright [string trimright [format %.4f $v] 0] .]
}
