#!/usr/bin/env tclsh
# flow/lint.tcl -- netlist lint: every W or L must be a plain number of
# microns (the kit's .option scale=1e-6); a unit suffix such as "3.5u"
# would be scaled a second time. Reports file:line for every offence.
#   tclsh flow/lint.tcl FILE...
source [file join [file dirname [info script]] common.tcl]
set files [lindex [ix::posargs "tclsh flow/lint.tcl FILE..." 1 -1] 1]
foreach path $files { if {![file exists $path]} { ix::die "no file $path" } }
set offences {}
foreach path $files {
    set f [open $path]; set n 0
    while {[gets $f line] >= 0} {
        incr n
        if {[regexp {^\s*\*} $line]} continue
        foreach {all key val} [regexp -all -inline -nocase {\m(w|l)\s*=\s*([^\s]+)} $line] {
            if {[regexp -nocase {^[0-9.e+-]+[a-z]} $val] || [regexp -nocase {[0-9.]u} $val]} {
                set msg "$path:$n: $key=$val carries a unit suffix (write microns without suffix)"
                puts "  $msg"
                lappend offences $msg
            }
        }
    }
    close $f
}
if {[llength $offences]} { ix::die "[llength $offences] W/L value(s) with a unit suffix: [join $offences {; }]" }
puts "PASS lint: [llength $files] file(s), no W/L with a unit suffix"
