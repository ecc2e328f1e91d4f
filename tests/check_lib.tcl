# tests/check_lib.tcl -- the prelude of a test: the checkout's root as
# working folder, the flow's library and the block's table loaded, one
# PASS/FAIL line per check and the count of failures (set check_prefix
# first: the lines read "PASS <prefix>.<name>: <detail>")
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root flow common.tcl]
source [ix::tool spec.tcl]
set nfail 0
proc check {name ok detail} {
    global nfail check_prefix
    puts "[expr {$ok ? {PASS} : {FAIL}}] $check_prefix.$name: $detail"
    if {!$ok} { incr nfail }
}
