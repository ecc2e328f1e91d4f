#!/usr/bin/env tclsh
# flow/cosim/deckcheck.tcl -- a co-simulation deck must hold exactly ONE
# d_cosim instance (d_cosim cannot run two in one deck: two Verilog modules
# are wrapped in one top instead), and its model must set delay=1p (the
# default, 1 ns, would put the Verilog 1 ns behind the analog part).
#   tclsh flow/cosim/deckcheck.tcl DECK...
# Reads the deck as ngspice does: "+" continuation lines joined, comments
# (* lines, ; and $ tails) and the .control block left out, case-folded.
# flow/cosim/cosim.tcl and decoder_cosim.tcl run the same check
# (cdeck::check) on every deck they write, before ngspice.
namespace eval cdeck {}

# "" when the deck is fine, else why not
proc cdeck::check {path} {
    set f [open $path]; set text [read $f]; close $f
    set lines {}; set ctl 0
    foreach l [split $text \n] {
        set l [string trim $l]
        if {[regexp -nocase {^\.control\M} $l]} { set ctl 1; continue }
        if {[regexp -nocase {^\.endc\M} $l]} { set ctl 0; continue }
        if {$ctl || $l eq "" || [string index $l 0] eq "*"} continue
        regsub {\s[;$].*$} $l "" l
        if {[string index $l 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else { lappend lines $l }
    }
    # d_cosim models: name -> its parameter text
    set models [dict create]
    foreach l $lines {
        if {[regexp -nocase {^\.model\s+(\S+)\s+d_cosim\M(.*)$} $l -> name rest]} {
            dict set models [string tolower $name] $rest
        }
    }
    if {![dict size $models]} { return "no d_cosim model in $path" }
    # instances: XSPICE "a" lines whose last field is a d_cosim model
    set inst {}
    foreach l $lines {
        if {![regexp -nocase {^a\S*\s} $l]} continue
        set m [string tolower [lindex [regexp -all -inline {\S+} $l] end]]
        if {[dict exists $models $m]} { lappend inst [list [lindex $l 0] $m] }
    }
    if {[llength $inst] != 1} {
        return "$path holds [llength $inst] d_cosim instances ([join [lmap i $inst {lindex $i 0}] {, }]), exactly one is allowed"
    }
    set m [lindex $inst 0 1]
    set p [string map {( " " ) " " , " "} [dict get $models $m]]
    if {![regexp -nocase {\mdelay\s*=\s*(\S+)} $p -> dl]} {
        return "$path: d_cosim model $m sets no delay (the default is 1 ns): delay=1p needed"
    }
    if {[string tolower $dl] ni {1p 1ps 1e-12 1.0e-12}} {
        return "$path: d_cosim model $m has delay=$dl, not 1p"
    }
    return ""
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join [file dirname [info script]] .. common.tcl]
    lassign [ix::posargs "tclsh flow/cosim/deckcheck.tcl DECK..." 1 -1] f decks
    foreach d $decks {
        if {![file exists $d]} { ix::die "no deck $d" }
        set why [cdeck::check $d]
        if {$why ne ""} { ix::die $why }
    }
    puts "PASS deckcheck: [llength $decks] deck(s), each with exactly one d_cosim instance, delay=1p"
}
