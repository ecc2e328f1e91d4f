# flow/common.tcl -- paths, prerequisites and corner lists shared by the flow.
namespace eval ix {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # the 15 sign-off corners and the CI subset (typical + two extremes)
    variable corners_full {}
    foreach c {tt ss ff sf fs} { foreach t {-40 27 125} { lappend corners_full [list $c $t] } }
    variable corners_short {{tt 27} {ss 125} {ff -40}}
}

proc ix::die {msg} { puts stderr "FAIL: $msg"; exit 1 }

# PDK_ROOT must be set and hold sky130A: every script calls this first.
proc ix::pdk {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        ix::die "PDK_ROOT is not set (expected e.g. /opt/pdk holding sky130A)"
    }
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file exists $lib]} { ix::die "model library not found: $lib" }
    return $::env(PDK_ROOT)
}

proc ix::models {} { return [file join [ix::pdk] sky130A libs.tech combined sky130.lib.spice] }

proc ix::need {args} {
    foreach t $args {
        if {[auto_execok $t] eq ""} { ix::die "required tool '$t' not on PATH" }
    }
}

# why an ngspice log is not a complete run (empty list = fine): non-zero
# exit, no "@@end" marker (when asked for), or a convergence/error message
proc ix::log_problems {log rc {endmark 1}} {
    set why {}
    if {$rc} { lappend why "ngspice exited with error" }
    if {$endmark && ![string match *@@end* $log]} { lappend why "run did not reach its end marker" }
    foreach pat {{*no convergence*} {*Timestep too small*} {*singular matrix*} {*Error:*}} {
        if {[string match -nocase $pat $log]} { lappend why "log contains '[string trim $pat *]'" }
    }
    return $why
}

proc ix::slurp {path} { set f [open $path]; set s [read $f]; close $f; return $s }
proc ix::spit {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]; puts -nonewline $f $text; close $f
}
