# tests/ixsteer6_decoder_check.tcl -- the checks shared by the two decoder
# tests (Icarus: test_ixsteer6_decoder.tcl, transistor level:
# test_ixsteer6_decoder_spice.tcl). A result is a dict code -> list of the
# ten outputs B0 B1 B2 T1..T7 as strings ("0", "1", or whatever the
# simulator gave: "x", "z", "?").
namespace eval dec {
    variable cols {B0 B1 B2 T1 T2 T3 T4 T5 T6 T7}
    variable expfile [file join [file dirname [file normalize [info script]]] cases ixsteer6_decoder_expected.txt]
}

# the expected file: 64 rows "code B0 B1 B2 T1..T7"; errors are fatal
proc dec::expected {{path ""}} {
    variable expfile
    if {$path eq ""} { set path $expfile }
    set f [open $path]; set n 0; set e [dict create]
    while {[gets $f line] >= 0} {
        incr n
        if {[regexp {^\s*(#|$)} $line]} continue
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] != 11} { error "$path:$n: [llength $w] fields, expected 11" }
        dict set e [lindex $w 0] [lrange $w 1 end]
    }
    close $f
    for {set c 0} {$c < 64} {incr c} {
        if {![dict exists $e $c]} { error "$path: no row for code $c" }
    }
    return $e
}

# comparison with the expected file: one message per differing line
proc dec::compare {res exp {what "output"}} {
    variable cols
    set err {}
    for {set c 0} {$c < 64} {incr c} {
        if {![dict exists $res $c]} { lappend err "code $c: no $what"; continue }
        foreach name $cols got [dict get $res $c] want [dict get $exp $c] {
            if {$got ne $want} { lappend err "code $c: line $name = $got, expected $want ($what)" }
        }
    }
    return $err
}

# properties from the specification, independent of the expected file
proc dec::properties {res} {
    set err {}
    for {set c 0} {$c < 64} {incr c} {
        if {![dict exists $res $c]} { lappend err "code $c: no output"; continue }
        set r [dict get $res $c]
        foreach v $r { if {$v ni {0 1}} { lappend err "code $c: output '$v' is not a logic level"; break } }
        # binary bits pass through
        foreach k {0 1 2} {
            if {[lindex $r $k] ne [expr {($c >> $k) & 1}]} { lappend err "code $c: B$k = [lindex $r $k] is not bit $k of the code" }
        }
        # thermometer: T1 >= T2 >= ... >= T7, and as many ones as c = code >> 3
        set t [lrange $r 3 end]; set ones 0
        for {set k 0} {$k < 7} {incr k} {
            if {[lindex $t $k] eq "1"} { incr ones }
            if {$k > 0 && [lindex $t $k] eq "1" && [lindex $t [expr {$k - 1}]] ne "1"} {
                lappend err "code $c: T[expr {$k + 1}] is on while T$k is off (not a thermometer)"
            }
        }
        if {$ones != ($c >> 3)} { lappend err "code $c: $ones thermometer lines on, MSB segment is [expr {$c >> 3}]" }
        if {$c == 0} continue
        if {![dict exists $res [expr {$c - 1}]]} continue
        set p [lrange [dict get $res [expr {$c - 1}]] 3 end]
        # monotonic in the code, and exactly one unary line per MSB step
        set changed 0
        for {set k 0} {$k < 7} {incr k} {
            if {[lindex $p $k] eq "1" && [lindex $t $k] eq "0"} { lappend err "code $c: T[expr {$k + 1}] turns off from code [expr {$c - 1}] (not monotonic)" }
            if {[lindex $p $k] ne [lindex $t $k]} { incr changed }
        }
        set want [expr {($c & 7) == 0 ? 1 : 0}]
        if {$changed != $want} { lappend err "code $c: $changed unary lines change from code [expr {$c - 1}], expected $want" }
    }
    return $err
}

# first few messages, and how many more
proc dec::summary {err {n 6}} {
    set s [join [lrange $err 0 [expr {$n - 1}]] "; "]
    if {[llength $err] > $n} { append s "; ... [expr {[llength $err] - $n}] more" }
    return $s
}
