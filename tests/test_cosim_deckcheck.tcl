#!/usr/bin/env tclsh
# tests/test_cosim_deckcheck.tcl -- flow/cosim/deckcheck.tcl on hand-made
# decks (tests/cases/cosim_decks/): exactly one d_cosim instance with
# delay=1p passes; two instances (one model or two), no delay, delay=1n
# and no d_cosim at all fail, each with its own reason. Then the check
# on the generated co-simulation decks in build/ when there are any.
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases cosim_decks]
proc check {deck} {
    global root
    set rc [catch {exec tclsh [file join $root flow cosim deckcheck.tcl] $deck 2>@1} out]
    return [list $rc [string trim $out]]
}
set err {}
foreach {name want pattern} {
    one_ok.spice     0 {^PASS deckcheck}
    two.spice        1 {2 d_cosim instances \(adig1, ADIG2\)}
    two_models.spice 1 {2 d_cosim instances}
    nodelay.spice    1 {sets no delay}
    delay1n.spice    1 {delay=1n, not 1p}
    none.spice       1 {no d_cosim model}
} {
    lassign [check [file join $cases $name]] rc out
    if {$rc != $want || ![regexp $pattern $out]} { lappend err "$name: exit $rc, '$out' (expected exit $want matching /$pattern/)" }
}
set gen [glob -nocomplain [file join $root build * cosim * * cosim_* deck.spice] [file join $root build * cosim decoder* deck.spice]]
foreach d $gen {
    lassign [check $d] rc out
    if {$rc} { lappend err "generated deck: $out" }
}
if {[llength $err]} { puts "FAIL test_cosim_deckcheck: [join $err {; }]"; exit 1 }
puts "PASS test_cosim_deckcheck: 6 hand-made decks judged right; [llength $gen] generated deck(s) in build/ hold one d_cosim with delay=1p"
