# flow/spec.tcl -- the specification table of the current block: the row
# format and helpers here, the rows in blocks/<block>/spec.tcl (loaded at
# the end of this file).
# Fields of a row:
#   metric   name in build/char/results.tsv
#   brief    the customer's figure, verbatim ("-" where the brief is silent)
#   min/max  our limit ({} = none); abs 1 = limit applies to |value|
#   unit     unit of value and limits
#   where    which views/corners hold it: all = every characterised corner,
#            typ = tt 27 C only, mc = the Monte Carlo study, layout = layout
#   cond     test conditions
#   bench    the bench (or flow step) that measures it
#   reason   why our limit differs from / adds to the brief
#   vdd      the supply limit a row is measured at (1.62, 1.98; "all"
#            for a row that needs the three supplies): in the short set
#            it is held at the block's supply corners only (flow/common.tcl
#            ix::ci supply_corners)
#   forms    the forms that hold it (default {full short}); a row of the
#            full form only (its bench's short form does not measure it,
#            flow/char/stimulus.tcl stim::plan) is printed by the CI check as
#            such, never counted as passed
namespace eval spec { variable rows {} }

# limit as text, e.g. "9..11", "|x|<=0.25"; sep goes around the operator
proc spec::fmt {v} { return [expr {$v eq {} ? "-" : [format %.4g $v]}] }
proc spec::limit_text {row {sep {}}} {
    set min [dict get $row min]; set max [dict get $row max]
    set a [expr {[dict get $row abs] ? "|x|" : "x"}]
    if {$min ne {} && $max ne {}} { return "[spec::fmt $min]$sep..$sep[spec::fmt $max]" }
    if {$min ne {}} { return "$a$sep>=$sep[spec::fmt $min]" }
    return "$a$sep<=$sep[spec::fmt $max]"
}

proc spec::row {args} {
    variable rows
    set r [dict merge {min {} max {} abs 0 where all brief - reason {} forms {full short} vdd {}} $args]
    lappend rows $r
}

source [file join $ix::root blocks $ix::block spec.tcl]
