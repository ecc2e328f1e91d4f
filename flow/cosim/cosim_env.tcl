# flow/cosim/cosim_env.tcl -- what ngspice's vlnggen needs, and the one way
# the flow builds a Verilator model for d_cosim (library; sourced after
# flow/common.tcl).
#
# vlnggen is an ngspice script (share/ngspice/scripts/vlnggen) that runs
# Verilator twice: once to translate the Verilog (--cc), once to compile it
# with ngspice's shim (scripts/src/verilator_shim.cpp, verilator_main.cpp
# and the headers scripts/src/ngspice/cmtypes.h, cosim.h) into
# <first-file>.so for the d_cosim code model. It needs a C++ compiler
# (Verilator's makefile calls c++, vlnggen links with g++), make, and
# Verilator 5. flow/setup.tcl installs the Debian packages when one is
# missing; cosimenv::check fails with one line when something is still
# missing.
#
# Compiler flags (why we look at them at all: gcc 12.2 miscompiles under
# -march=native on some hosts, so no build of ours may use it).
# vlnggen adds only "--CFLAGS -fpic"; Verilator's verilated.mk adds -Os and
# its warning switches, and no -march. But make takes CXXFLAGS, CPPFLAGS,
# OPT_FAST etc. from the environment, so a host that exports
# CXXFLAGS=-march=native would slip it in: the build runs with those
# variables removed from its environment, and every compiler line of the
# build log is then checked for -march=native (a FAIL if one has it).
# Nothing else needs overriding. --no-timing: the Verilog has no delays,
# so the shim is compiled in its simple form (outputs evaluated on each
# input change, method After_input); d_cosim's own delay (1p) is set in
# the deck.
namespace eval cosimenv {
    # environment variables that make or Verilator would add to a compile
    variable scrub {CFLAGS CXXFLAGS CPPFLAGS LDFLAGS LDLIBS MAKEFLAGS MFLAGS
        CXX CC OPT OPT_FAST OPT_SLOW OPT_GLOBAL VERILATOR_CXXFLAGS}
}

# ngspice's scripts directory (vlnggen and its src/); "" when not found
proc cosimenv::scripts {} {
    if {[info exists ::env(IX_NGSPICE_SCRIPTS)]} { return $::env(IX_NGSPICE_SCRIPTS) }
    set ng [auto_execok ngspice]
    if {$ng eq ""} { return "" }
    set ng [file normalize [lindex $ng 0]]
    catch { set ng [file normalize [file readlink $ng]] }
    return [file normalize [file join [file dirname $ng] .. share ngspice scripts]]
}

# everything vlnggen needs; dies (one line) at the first thing missing.
# Returns a dict: vlnggen, verilator version, compiler version.
proc cosimenv::check {} {
    ix::need ngspice
    foreach {tool why} {c++ "the C++ compiler Verilator's build calls"
                        g++ "the compiler vlnggen links the shared object with"
                        make "Verilator --build runs make"
                        verilator "Verilator (Verilog to C++)"} {
        if {[auto_execok $tool] eq ""} {
            ix::die "$tool not on PATH: $why (run make setup: Debian packages g++, make, verilator)"
        }
    }
    if {[catch {exec verilator --version} v] || ![regexp {Verilator (\d+)\.(\d+)} $v -> maj min]} {
        ix::die "verilator --version does not run: [lindex [split $v \n] 0]"
    }
    if {$maj < 5} { ix::die "Verilator $maj.$min is too old: vlnggen's shim needs Verilator 5" }
    if {[catch {exec c++ --version} cv]} { ix::die "c++ --version does not run: [lindex [split $cv \n] 0]" }
    set dir [cosimenv::scripts]
    foreach f {vlnggen src/verilator_shim.cpp src/verilator_main.cpp src/ngspice/cmtypes.h src/ngspice/cosim.h} {
        if {$dir eq "" || ![file exists [file join $dir $f]]} {
            ix::die "ngspice's vlnggen set is incomplete: no [file join $dir $f] (ngspice built without --enable-xspice / cosim, or moved; set IX_NGSPICE_SCRIPTS)"
        }
    }
    return [dict create vlnggen [file join $dir vlnggen] verilator "$maj.$min" \
        compiler [lindex [split $cv \n] 0]]
}

# Build a Verilator model for d_cosim with vlnggen.
#   out      build directory (the model is <out>/<first file's root>.so)
#   top      the top module
#   sources  Verilog files, the top's first
#   extra    more Verilator options (tests only: tests/test_cosim_env.tcl
#            plants "--CFLAGS -march=native" and expects the FAIL)
# Rebuilt only when the sources, the top, Verilator or vlnggen changed
# (<out>/stamp.txt holds what the last build was made from). Returns a
# dict: so, inputs, outputs (port names in d_cosim's order), flags (the
# compiler lines of the build), log.
proc cosimenv::build {out top sources {extra {}}} {
    variable scrub
    set cenv [cosimenv::check]
    set vl [dict get $cenv vlnggen]
    set key "top $top\nextra $extra\nverilator [dict get $cenv verilator]\ncompiler [dict get $cenv compiler]\nvlnggen [ix::slurp $vl]\n"
    foreach s $sources {
        if {![file exists $s]} { ix::die "Verilog source $s not found" }
        append key "== [file tail $s]\n[ix::slurp $s]\n"
    }
    set base [file rootname [file tail [lindex $sources 0]]]
    set so [file join $out $base.so]
    set stamp [file join $out stamp.txt]
    set log [file join $out vlnggen.log]
    if {!([file exists $so] && [file exists $stamp] && [ix::slurp $stamp] eq $key)} {
        file delete -force $out
        file mkdir $out
        # copies of the sources beside the build: what was compiled stays
        # readable in build/ (and a patched copy is built the same way)
        set srcs {}
        foreach s $sources {
            set c [file join $out src [file tail $s]]
            file mkdir [file dirname $c]; file copy -force $s $c
            lappend srcs $c
        }
        set unset {}; foreach v $scrub { lappend unset -u $v }
        # "--" keeps Verilator's options away from ngspice's own parser
        set cmd [list env {*}$unset ngspice -b $vl -- --no-timing {*}$extra --top-module $top {*}$srcs]
        set here [pwd]; cd $out
        set rc [catch {exec {*}$cmd < /dev/null >& vlnggen.log} e]
        cd $here
        set text [expr {[file exists $log] ? [ix::slurp $log] : $e}]
        # vlnggen "quit"s with status 0 on a failure: the .so is the verdict
        if {![file exists $so]} {
            set why [lsearch -all -inline -regexp [split $text \n] {%Error|error:|Can not find|not found}]
            ix::die "vlnggen did not build $so: [string trim [lindex [concat $why [list [lindex [split [string trim $text] \n] end]]] 0]] (see $log)"
        }
        ix::spit $stamp $key
    }
    set text [ix::slurp $log]
    set flags [lsearch -all -inline -regexp [split $text \n] {^\s*(c\+\+|g\+\+|cc|gcc|clang\S*) }]
    foreach l $flags {
        if {[string match *-march=native* $l]} {
            file delete $so
            ix::die "a compile line of the Verilator build carries -march=native (gcc 12 miscompiles under it): $l"
        }
    }
    if {![llength $flags]} { ix::die "no compiler line in $log: cannot check the build's flags" }
    # d_cosim's port order: inputs.h / outputs.h written by vlnggen
    set ports {}
    foreach kind {inputs outputs} {
        set h [file join $out ${base}_obj_dir $kind.h]
        if {![file exists $h]} { ix::die "vlnggen left no $h" }
        set l {}
        foreach {- name msb lsb} [regexp -all -inline {VL_DATA\(\d+,(\w+),(\d+),(\d+)\)} [ix::slurp $h]] {
            if {$msb != 0 || $lsb != 0} { ix::die "port $name of $top is a bus: the bench wires one bit per port" }
            lappend l $name
        }
        dict set ports $kind $l
    }
    return [dict create so $so inputs [dict get $ports inputs] outputs [dict get $ports outputs] flags $flags log $log]
}

# a copy of a Verilog decoder with output LINE inverted at one CODE (the
# planted fault of the co-simulation tests): "assign LINE = e;" becomes
# "assign LINE = (e) ^ ({D5..D0} == CODE);". Returns the copy's path.
proc cosimenv::plant {src dir line code nbits} {
    set text [ix::slurp $src]
    if {![regexp "assign $line = (\[^;\]+);" $text -> rhs]} {
        ix::die "planted fault: no 'assign $line = ...;' in $src"
    }
    set bus {}; for {set b [expr {$nbits - 1}]} {$b >= 0} {incr b -1} { lappend bus D$b }
    set new "assign $line = ($rhs) ^ ({[join $bus {, }]} == $nbits'd$code);  // PLANTED FAULT"
    set path [file join $dir [file tail $src]]
    ix::spit $path [string map [list "assign $line = $rhs;" $new] $text]
    return $path
}

# a copy of the Verilog digital top with one retimed LINE taken out of its
# flip-flop (it follows the decoder at once, half a period before the
# clock edge): the planted timing fault, which the DC comparison cannot
# see and the step comparison must. "LINE <= x;" in the clocked block
# becomes a combinational "always @* LINE = x;". Returns the copy's path.
proc cosimenv::plant_retime {src dir line} {
    set text [ix::slurp $src]
    if {![regexp "(\\m$line <= (\\w+);)" $text -> stmt rhs]} {
        ix::die "planted fault: no '$line <= ...;' in $src"
    }
    set text [string map [list $stmt "/* $line taken out of its flip-flop: PLANTED FAULT */"] $text]
    set i [string last "endmodule" $text]
    set text "[string range $text 0 [expr {$i - 1}]]    always @* $line = $rhs;  // PLANTED FAULT\n[string range $text $i end]"
    set path [file join $dir [file tail $src]]
    ix::spit $path $text
    return $path
}
