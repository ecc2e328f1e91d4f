# spice.tcl -- reading a block's hand-written SPICE netlist for the
# generator (plain Tcl): the digital cells are drawn from the netlist's own
# devices and connections, so a change of a device size or of a wire in the
# netlist reaches the layout, and a layout cell that does not match its
# subcircuit stops the generator (layout/dig.tcl checks every device).
namespace eval ix {}

# read FILE and the files it .includes: dict subckt -> {ports P body B},
# B = list of instance lines {name nodes model params}
proc ix::sp_read {file} {
    set subs [dict create]
    ix::sp_read1 $file subs
    return $subs
}
proc ix::sp_read1 {file subsvar} {
    upvar 1 $subsvar subs
    set f [open $file]; set t [read $f]; close $f
    regsub -all {\n\+} $t { } t
    set cur ""
    foreach line [split $t \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set w [regexp -all -inline {\S+} $line]
        set k [string tolower [lindex $w 0]]
        if {$k eq ".include"} {
            ix::sp_read1 [file join [file dirname $file] [string trim [lindex $w 1] {"'}]] subs
        } elseif {$k eq ".subckt"} {
            set cur [lindex $w 1]
            set ports {}; set defs {}
            foreach p [lrange $w 2 end] {
                if {[string match *=* $p]} { lassign [split $p =] a b; dict set defs [string tolower $a] $b } else { lappend ports $p }
            }
            dict set subs $cur [dict create ports $ports body {} defaults $defs]
        } elseif {$k eq ".ends"} {
            set cur ""
        } elseif {$cur ne "" && [string match -nocase x* $k]} {
            set nodes {}; set params {}; set model ""
            foreach p [lrange $w 1 end] {
                if {[string match *=* $p]} { lassign [split $p =] a b; dict set params [string tolower $a] $b } else { lappend nodes $p }
            }
            set model [lindex $nodes end]; set nodes [lrange $nodes 0 end-1]
            dict with subs $cur { lappend body [list [lindex $w 0] $nodes $model $params] }
        }
    }
}
# flatten instance path PATH (e.g. XDIG/XFT1) of subckt TOP down to the
# leaves (subckts named in LEAVES): list of {path cell netmap}, netmap =
# the leaf's ports and internal nets -> flat net names.  Top-level nets
# keep their names; internal nets are path/name.
proc ix::sp_flat {subs top path leaves} {
    set map [dict create]
    foreach p [dict get $subs $top ports] { dict set map $p $p }
    set cell $top; set cur ""
    foreach step [split $path /] {
        set inst [lsearch -inline -index 0 [dict get $subs $cell body] $step]
        if {$inst eq ""} { error "sp_flat: no instance $step in $cell" }
        lassign $inst name nodes model
        set ports [dict get $subs $model ports]
        if {[llength $ports] != [llength $nodes]} { error "sp_flat: $step ($model): [llength $nodes] nodes for [llength $ports] ports" }
        set m [dict create]
        foreach p $ports n $nodes {
            dict set m $p [expr {[dict exists $map $n] ? [dict get $map $n] : ($cur eq "" ? $n : "$cur/$n")}]
        }
        set map $m; set cell $model
        set cur [expr {$cur eq "" ? $step : "$cur/$step"}]
    }
    return [ix::sp_down $subs $cell $map $path $leaves]
}
proc ix::sp_down {subs cell map path leaves} {
    if {$cell in $leaves} {
        # internal nets of the leaf too
        foreach i [dict get $subs $cell body] {
            foreach n [lindex $i 1] { if {![dict exists $map $n]} { dict set map $n "$path/$n" } }
        }
        return [list [list $path $cell $map]]
    }
    set out {}
    foreach i [dict get $subs $cell body] {
        lassign $i name nodes model
        if {![dict exists $subs $model]} continue
        set m [dict create]
        set ports [dict get $subs $model ports]
        foreach p $ports n $nodes {
            dict set m $p [expr {[dict exists $map $n] ? [dict get $map $n] : "$path/$n"}]
        }
        lappend out {*}[ix::sp_down $subs $model $m $path/$name $leaves]
    }
    return $out
}

# a device parameter (w, l) of instance INST in subckt CELL, with a
# {name} reference resolved to the subckt's default
proc ix::sp_devpar {subs cell inst key} {
    set i [lsearch -inline -index 0 [dict get $subs $cell body] $inst]
    if {$i eq ""} { error "sp_devpar: no $inst in $cell" }
    set v [dict get [lindex $i 3] $key]
    if {[regexp {^\{(\w+)\}$} $v -> n]} { set v [dict get $subs $cell defaults [string tolower $n]] }
    return $v
}
