#!/usr/bin/env tclsh
# flow/flow_files.tcl -- the files that make (flow) or judge (check) a
# block's figures, as ix::fingerprints hashes them; the Makefile's
# characterisation and Monte Carlo stamps depend on the flow's, so a run is
# remade whenever its made_flow would change.
#   tclsh flow/flow_files.tcl -block NAME flow|check
source [file join [file dirname [info script]] common.tcl]
lassign [ix::posargs "tclsh flow/flow_files.tcl -block NAME flow|check" 1 1] f pos
set part [lindex $pos 0]
if {$part ni {flow check}} { ix::usage "tclsh flow/flow_files.tcl -block NAME flow|check" "'$part'" }
set n [string length $ix::root]
puts [join [lmap p [ix::flow_files $part] {string range $p [expr {$n + 1}] end}] " "]
