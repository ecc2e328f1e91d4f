#!/usr/bin/env tclsh
# flow/cosim/vlnggen.tcl -- build the block's Verilator model for d_cosim
# with ngspice's vlnggen (flow/cosim/cosim_env.tcl: what it needs, the
# flags, the -march=native guard), into build/<block>/cosim/model/<name>/.
# cosim.tcl and decoder_cosim.tcl build their models the same way; this
# script builds one alone and prints how.
#   tclsh flow/cosim/vlnggen.tcl ?-block NAME? ?-model digital|decoder?
#         ?-extra "VERILATOR OPTIONS"? ?-name DIR?
#   -extra  more Verilator options (tests/test_cosim_env.tcl plants
#           "--CFLAGS -march=native" and expects the FAIL)
source [file join [file dirname [info script]] .. common.tcl]
source [file join [file dirname [info script]] cosim_env.tcl]
set usage "tclsh flow/cosim/vlnggen.tcl ?-block NAME? ?-model digital|decoder? ?-extra OPTIONS? ?-name DIR?"
set o [ix::opts {-model digital -extra "" -name ""} $usage]
set why [ix::takes cosim]
if {$why ne ""} { ix::die "block $ix::block has no co-simulation: $why" }
set cs [ix::b cosim]
switch -- [dict get $o -model] {
    digital { set top [dict get $cs top]; set srcs [lmap f [dict get $cs verilog] {ix::bpath $f}]; set name design }
    decoder { lassign [dict get $cs decoder] f top; set srcs [list [ix::bpath $f]]; set name decoder }
    default { ix::usage $usage "no model '[dict get $o -model]'" }
}
if {[dict get $o -name] ne ""} { set name [dict get $o -name] }
set cenv [cosimenv::check]
set t0 [clock seconds]
set m [cosimenv::build [ix::bld cosim model $name] $top $srcs [dict get $o -extra]]
puts "vlnggen: [dict get $cenv vlnggen]; Verilator [dict get $cenv verilator]; [dict get $cenv compiler]"
puts "compile lines (from [dict get $m log]):"
foreach l [dict get $m flags] { puts "  [string trim $l]" }
puts "PASS vlnggen: $top -> [dict get $m so] (inputs [dict get $m inputs]; outputs [dict get $m outputs]) ([expr {[clock seconds] - $t0}] s)"
