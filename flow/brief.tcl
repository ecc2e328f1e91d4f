#!/usr/bin/env tclsh
# flow/brief.tcl -- does a block's specification table keep the brief's
# rows? Every row of the brief's table (flow/brief_rows.tsv, or -rows
# FILE) that names the block must be held by a row of the table
# (blocks/<block>/spec.tcl, or -table FILE) on the same side, in the same
# unit, with an equal or stricter limit (spec::against_brief); and the
# table's bench conditions must be the brief's (flow/brief_conditions.tsv);
# and each of those rows must be held where the brief's words put it
# (flow/brief_scope.tsv, or -scope FILE: the full form at every corner or
# at typical, the CI form at typical and two extreme corners;
# spec::scope_against_brief).
#   tclsh flow/brief.tcl ?-block NAME? ?-rows FILE? ?-table FILE? ?-scope FILE?
# One line per problem naming the brief's row; last line PASS/FAIL; exit 1
# on any problem. A rows file that cannot be read (emptied to its header
# comments, cut off, a row garbled) is a problem naming the file and line
# (spec::brief_rows), never a pass.
source [file join [file dirname [info script]] common.tcl]
array set opt [ix::opts [list -rows [file join $ix::root flow brief_rows.tsv] -table {} -scope [file join $ix::root flow brief_scope.tsv]] \
    "tclsh flow/brief.tcl ?-block NAME? ?-rows FILE? ?-table FILE? ?-scope FILE?"]
foreach k {-rows -table -scope} {
    if {$opt($k) ne "" && ![file exists $opt($k)]} { ix::die "no such file: $opt($k)" }
}
if {$opt(-table) ne ""} { namespace eval spec [list variable table [file normalize $opt(-table)]] }
source [ix::tool spec.tcl]
# the brief's conditions: flow/brief_conditions.tsv (the rows file of a
# case carries none)
set why [concat [spec::against_brief $opt(-rows)] \
    [spec::conditions_against_brief [file join $ix::root flow brief_conditions.tsv]] \
    [spec::scope_against_brief $opt(-scope)]]
foreach w $why { puts "FAIL brief: $ix::block: $w" }
# (an unreadable file is one of the problems above: 0 rows read)
set n [expr {[catch {spec::brief_rows $opt(-rows)} br] ? 0 : [llength [lsearch -all -index 0 -exact $br $ix::block]]}]
puts "[expr {[llength $why] ? "FAIL" : "PASS"}] brief: $ix::block's table ([file tail [file dirname $spec::table]]/[file tail $spec::table]) against $n rows of [file tail $opt(-rows)]: [llength $why] problem(s)"
exit [expr {[llength $why] ? 1 : 0}]
