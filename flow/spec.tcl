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
# The bench conditions the rows state (spec::conditions, in the block's
# table) are held against what each run simulated (flow/char/audit.tcl):
#   vdd  the nominal supply (V)      supplies  every supply a bench may set
#   iref the reference current (A)   rload / cload  load of each output
#   period / edge  data update period and edge (s)
#   clk_period / clk_edge  the clock's (clocked blocks)
namespace eval spec { variable rows {}; variable conditions {} }

# limit as text, e.g. "9..11", "|x|<=0.25"; sep goes around the operator
proc spec::fmt {v} { return [expr {$v eq {} ? "-" : [format %.4g $v]}] }
proc spec::limit_text {row {sep {}}} {
    set min [dict get $row min]; set max [dict get $row max]
    set a [expr {[dict get $row abs] ? "|x|" : "x"}]
    if {$min ne {} && $max ne {}} { return "[spec::fmt $min]$sep..$sep[spec::fmt $max]" }
    if {$min ne {}} { return "$a$sep>=$sep[spec::fmt $min]" }
    return "$a$sep<=$sep[spec::fmt $max]"
}

# margin of value v against the row's limit: positive = inside, in the
# row's unit ({} for a row without limits)
proc spec::margin {row v} {
    set x [expr {[dict get $row abs] ? abs($v) : $v}]
    set min [dict get $row min]; set max [dict get $row max]
    set m {}
    if {$max ne {}} { set m [expr {$max - $x}] }
    if {$min ne {}} { set mm [expr {$x - $min}]; set m [expr {$m eq {} ? $mm : min($m, $mm)}] }
    return $m
}

# the supply-limit rows of a block (1.62 and 1.98 V): settling, SNDR, LSB,
# full scale, DNL and INL, each held to the limits of its 1.8 V row (which
# must come first in the table); settle_cond: the settling condition, @V@
# for the supply. The SNDR rows need the record at the supply limits,
# which only the full form runs (stim::plan)
proc spec::limit_rows {settle_cond} {
    variable rows
    set lims [dict create]
    foreach r $rows { dict set lims [dict get $r metric] [list [dict get $r min] [dict get $r max]] }
    foreach {sfx v} {_1v62 1.62 _1v98 1.98} {
        foreach {m unit abs cond} [list settle_ns ns 0 [string map [list @V@ $v] $settle_cond] \
                sndr_db dB 0 "as SNDR, VDD $v V" lsb_ua uA 0 "as LSB, VDD $v V" fs_ua uA 0 "as full scale, VDD $v V" \
                dnl_lsb LSB 1 "as DNL, VDD $v V" inl_lsb LSB 1 "as INL, VDD $v V"] {
            lassign [dict get $lims $m] min max
            set what [dict get {settle_ns settling sndr_db SNDR lsb_ua LSB fs_ua FS dnl_lsb DNL inl_lsb INL} $m]
            set r [list metric $m$sfx vdd $v unit $unit min $min max $max abs $abs cond $cond \
                bench [expr {$m in {settle_ns sndr_db} ? "transient" : "dc_transfer"}] \
                reason "supply-limit check of the $what row"]
            if {$m eq "sndr_db"} {
                lappend r forms full
                dict append r reason " (the CI form runs the record at 1.8 V only)"
            }
            spec::row {*}$r
        }
    }
}

proc spec::conditions {args} {
    variable conditions
    set conditions [dict merge $conditions $args]
}

proc spec::row {args} {
    variable rows
    set r [dict merge {min {} max {} abs 0 where all brief - reason {} forms {full short} vdd {}} $args]
    lappend rows $r
}

source [file join $ix::root blocks $ix::block spec.tcl]
