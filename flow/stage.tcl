#!/usr/bin/env tclsh
# flow/stage.tcl -- does a block take a per-block stage (make target)?
#   tclsh flow/stage.tcl -block NAME STAGE
# Exit 0 when it does; otherwise one line "SKIP <stage> BLOCK=<name>: why"
# and exit 3 (the Makefile's loop over all blocks then leaves the block
# out; asked for by name, the stage's own script fails instead).
source [file join [file dirname [info script]] common.tcl]
lassign [ix::posargs "tclsh flow/stage.tcl -block NAME STAGE" 1 1] f pos
set why [ix::takes [lindex $pos 0]]
if {$why eq ""} { exit 0 }
puts "SKIP [lindex $pos 0] BLOCK=$ix::block: $why"
exit 3
