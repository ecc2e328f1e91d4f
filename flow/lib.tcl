# flow/lib.tcl -- helpers shared by the flow/ scripts (tclsh 8.6).
proc fail {msg} { puts "FAIL $msg"; exit 1 }
proc pdk {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { fail "PDK_ROOT is not set" }
    set p [file join $::env(PDK_ROOT) sky130A]
    if {![file isdirectory $p]} { fail "no sky130A under PDK_ROOT=$::env(PDK_ROOT)" }
    return $p
}
# run a Magic Tcl script headless; returns stdout+stderr, also saved to log
proc run_magic {script log} {
    set rc [file join [pdk] libs.tech magic sky130A.magicrc]
    set st [catch {exec magic -dnull -noconsole -rcfile $rc $script </dev/null 2>@1} out]
    set f [open $log w]; puts $f $out; close $f
    return $out
}
