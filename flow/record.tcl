# flow/record.tcl -- reading the sign-off record (docs/unmet.tsv; written
# by flow/signoff.tcl): the list of rows each block's last full sign-off did
# not meet or did not measure. flow/signoff.tcl writes and holds it;
# flow/check.tcl holds a recorded miss in the CI form (record::miss).
namespace eval record { variable cols {block metric view corner supply value limit margin best status} }

# dict block -> {head {key value ..} rows {{col value ..} ..}}
proc record::read {path} {
    set d [dict create]
    if {![file exists $path]} { return $d }
    foreach l [split [ix::slurp $path] \n] {
        set f [split $l \t]
        if {[lindex $f 0] eq "#signoff"} {
            dict set d [lindex $f 1] head [lrange $f 2 end]
            if {![dict exists $d [lindex $f 1] rows]} { dict set d [lindex $f 1] rows {} }
        } elseif {$l ne "" && ![string match #* $l]} {
            set r {}; foreach c $record::cols v $f { lappend r $c $v }
            dict update d [dict get $r block] b { dict lappend b rows $r }
        }
    }
    return $d
}
# a field of a record's #signoff line ("" when it has none)
proc record::head_get {head k} {
    foreach f $head { if {[string match "$k *" $f]} { return [string range $f [string length $k]+1 end] } }
    return ""
}

# the misses a block's record lists (status unmet, a value), as a dict
# {metric view corner supply} -> recorded value; {} when the record is not
# of this design and flow (its fingerprints: flow/signoff.tcl -check fails
# then, and the CI form holds every row to its limit)
proc record::misses {block {path {}}} {
    if {$path eq ""} { set path [file join $ix::root docs unmet.tsv] }
    set d [record::read $path]
    if {![dict exists $d $block]} { return {} }
    set fp [ix::fingerprints]
    foreach k {sch gds flow check} {
        if {[record::head_get [dict get $d $block head] $k] ne [dict get $fp $k]} { return {} }
    }
    set out [dict create]
    foreach r [dict get $d $block rows] {
        if {[dict get $r status] ne "unmet" || ![string is double -strict [dict get $r value]]} continue
        dict set out [list [dict get $r metric] [dict get $r view] [dict get $r corner] [dict get $r supply]] [dict get $r value]
    }
    return $out
}

# how much worse than its recorded value a miss may read in the CI form:
# the record comes from the full form (transient step 100 ps), CI's figure
# from the short form (200 ps; ixsteer6 1 ns) at the same corner, with the
# same extraction (ix::run_magic_repro). Measured, ixsteer6 extracted at ff
# 125 C, 1.8 V, full form against CI's: the average supply current 0.401092
# against 0.401090 mA (2 nA), the glitch impulses within 0.72 pV.s, SNDR
# within 0.01 dB. The allowance is that difference with a margin (the
# supply current's 0.05 uA is 1/20 of ixsteer6's miss), by unit, else 0.
proc record::tol {row rv} {
    set t {mA 5e-5 pV.s 1.0 ns 0.05 dB 0.1 ps 3.0}
    set u [dict get $row unit]
    return [expr {[dict exists $t $u] ? [dict get $t $u] : 0.0}]
}
