#!/usr/bin/env tclsh
# flow/cosim/cosim.tcl -- mixed-signal co-simulation of a block against its
# all-transistor view (issue M9), code by code and corner by corner.
#   tclsh flow/cosim/cosim.tcl ?-block NAME? ?-form full|short?
#         ?-corners {{tt 27} ...}? ?-plant LINE:CODE|retime:LINE? ?-jobs N?
#   full  (make cosim): tt 27, ss 125, ff -40; the DC staircase through all
#         codes, then every step of the descriptor (major carry, segment
#         boundaries, full scale)
#   short (make test): tt 27; the staircase and the descriptor's one short
#         step (the major carry)
#   -plant LINE:CODE  the Verilog decoder with output LINE inverted at CODE
#         (a patched copy in build/): the comparison must fail naming CODE
#   -plant retime:LINE  the Verilog top with LINE taken out of its
#         flip-flop (a timing fault: the DC comparison cannot see it, the
#         step comparison must) (both: tests/test_cosim_fault.tcl)
#
# Per corner five decks (flow/cosim/bench.tcl): the flip-flop edge deck
# first (the dac_bridges take its edge), then the all-transistor block and
# the co-simulated block (Verilog digital part in d_cosim, built by
# vlnggen, driving the transistor core of the same netlist), each as a
# staircase deck (DC) and a step deck (settling, glitch). At most -jobs
# ngspice at once, .spiceinit num_threads=1 in every run dir
# (flow/jobs.tcl). Every cosim deck is checked for exactly one d_cosim
# instance with delay=1p before it runs (flow/cosim/deckcheck.tcl).
#
# Figures and tolerances: flow/cosim/compare.tcl; reasons and measured
# numbers: docs/cosim.md.
# A crashed or non-converged run, a missing waveform or a figure that
# cannot be measured is a FAIL naming corner and view. Results:
# build/<block>/cosim/<form>/report_<model>.txt (model: design or the
# planted variant).
source [file join [file dirname [info script]] .. jobs.tcl]
source [file join [file dirname [info script]] cosim_env.tcl]
source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] deckcheck.tcl]
source [file join [file dirname [info script]] compare.tcl]
set usage "tclsh flow/cosim/cosim.tcl ?-block NAME? ?-form full|short? ?-corners {{tt 27} ...}? ?-plant LINE:CODE|retime:LINE? ?-jobs N?"
set o [ix::opts {-form full -corners "" -plant "" -jobs 3} $usage]
set form [dict get $o -form]
if {$form ni {full short}} { ix::usage $usage "no form '$form'" }
set corners [dict get $o -corners]
if {$corners eq ""} { set corners [expr {$form eq "short" ? {{tt 27}} : $ix::corners_short}] }
foreach c $corners {
    if {[llength $c] != 2 || [lindex $c 0] ni {tt ss ff sf fs} || ![string is integer -strict [lindex $c 1]]} {
        ix::usage $usage "bad corner '$c'"
    }
}
set jobs [dict get $o -jobs]
if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 3} { ix::usage $usage "-jobs must be 1..3 (the machine is shared)" }
set why [ix::takes cosim]
if {$why ne ""} { ix::die "block $ix::block has no co-simulation: $why" }
set plant [dict get $o -plant]
if {$plant ne "" && ![regexp {^(\w+):(\w+)$} $plant -> pline pcode]} { ix::usage $usage "bad -plant '$plant' (e.g. T5:37 or retime:T4)" }
ix::pdk; ix::need ngspice
# what vlnggen needs, before any ngspice starts (one FAIL line)
cosimenv::check
set t00 [clock seconds]

# ---- decks and runs ----------------------------------------------------------------
# Per corner: the edge deck and the all-transistor deck start at once; the
# Verilator model is built while they run; each corner's cosim deck is
# written (with that corner's flip-flop edge) and queued when its edge
# deck has finished. At most -jobs ngspice at once.
# the sequences: "dc" (staircase) and "step" decks, per view
set seq [dict create]
foreach kind {dc step} { dict set seq $kind [cbench::sequence $kind $form] }
set steps [lindex [dict get $seq step] 1]
set out [ix::bld cosim $form]
proc cname {c} { return "[lindex $c 0]_[lindex $c 1]" }

# the all-transistor view is rerun only when its deck or the netlist
# changed (key.txt: the deck, every netlist file of the block, the model
# library's date): the planted-fault test compares against the same run
proc netkey {deck} {
    set k $deck
    foreach f [lsort [glob -nocomplain [ix::bpath netlist *.spice]]] { append k "== $f\n[ix::slurp $f]" }
    append k "models [file mtime [ix::models]]\n"
    return $k
}
proc runlog {name dir rc} {
    set log [file join $dir ngspice.log]
    set text [expr {[file exists $log] ? [ix::slurp $log] : ""}]
    set why [ix::log_problems $text $rc]
    if {[llength $why]} { ix::die "$name: [join $why {; }] (see $log)" }
    return $text
}
set queue {}; set reused {}
foreach c $corners {
    set dir [file join $out [cname $c] edge]
    file delete -force $dir; file mkdir $dir
    ix::spit [file join $dir deck.spice] [cbench::deck_edge {*}$c]
    lappend queue [list [cname $c]:edge $dir]
}
foreach kind {dc step} {
    foreach c $corners {
        set dir [file join $out [cname $c] tran_$kind]
        set deck [cbench::deck_tran {*}$c $kind {*}[dict get $seq $kind]]
        set kf [file join $dir key.txt]
        if {[file exists $kf] && [ix::slurp $kf] eq [netkey $deck] && [file exists [file join $dir wave.txt]]} {
            lappend reused [cname $c]:tran_$kind
            continue
        }
        file delete -force $dir; file mkdir $dir
        ix::spit [file join $dir deck.spice] $deck
        lappend queue [list [cname $c]:tran_$kind $dir]
    }
}
if {[llength $reused]} { puts "reused (deck and netlist unchanged): [join $reused {, }]" }
puts "[llength $corners] corner(s); per view a staircase deck of [llength [lindex [dict get $seq dc] 0]] periods of [format %g [expr {[dict get $cbench::periods dc] * 1e9}]] ns and a step deck of [llength [lindex [dict get $seq step] 0]] of [format %g [expr {[dict get $cbench::periods step] * 1e9}]] ns ([llength $steps] step(s) evaluated); at most $jobs ngspice at once"
set active [dict create]; set timing [dict create]
proc startjobs {} {
    global queue active jobs
    while {[llength $queue] && [dict size $active] < $jobs} {
        lassign [lindex $queue 0] name dir
        set queue [lrange $queue 1 end]
        dict set active $name [list $dir [mcjobs::start $name $dir]]
    }
}
startjobs

# the Verilator model (built while the first decks run)
set cs [ix::b cosim]
set srcs [lmap f [dict get $cs verilog] {ix::bpath $f}]
set vname design
if {$plant ne ""} {
    set pdir [ix::bld cosim plant_src ${pline}_$pcode]
    file mkdir $pdir
    if {$pline eq "retime"} {
        # the digital top (first Verilog file) with line pcode unclocked
        set dsrc [lindex $srcs 0]
        set patched [cosimenv::plant_retime $dsrc $pdir $pcode]
    } else {
        # the decoder with output pline inverted at code pcode
        lassign [dict get $cs decoder] dfile dmod
        set dsrc [ix::bpath $dfile]
        if {![string is integer -strict $pcode]} { ix::usage $usage "bad -plant '$plant' (e.g. T5:37 or retime:T4)" }
        set patched [cosimenv::plant $dsrc $pdir $pline $pcode [ix::b bits]]
    }
    set srcs [lmap f $srcs {expr {$f eq $dsrc ? $patched : $f}}]
    set vname plant_${pline}_$pcode
}
set t0 [clock seconds]
set model [cosimenv::build [ix::bld cosim model $vname] [dict get $cs top] $srcs]
puts [format "  Verilator model %s: %s (%d s)" $vname [dict get $model so] [expr {[clock seconds] - $t0}]]

set edges [dict create]
while {[llength $queue] || [dict size $active]} {
    startjobs
    after 500
    dict for {name v} $active {
        lassign $v dir t0
        set rcf [file join $dir ngspice.rc]
        if {![file exists $rcf]} continue
        set rc [string trim [ix::slurp $rcf]]
        if {![string is integer -strict $rc]} { set rc 255 }
        dict unset active $name
        set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
        dict set timing $name $dt
        puts [format "  %-16s %s (%.0f s)" $name [expr {$rc ? "ngspice exit $rc" : "finished"}] $dt]
        flush stdout
        set text [runlog $name $dir $rc]
        lassign [split $name :] cn view
        switch $view {
            edge {
                if {![regexp {@@edge (\S+) (\S+)} $text -> r f] || ![string is double -strict $r]
                    || ![string is double -strict $f] || $r <= 0 || $f <= 0} {
                    ix::die "$name: no flip-flop edge measured (see [file join $dir ngspice.log])"
                }
                dict set edges $cn [dict create rise $r fall $f]
                set c [string map {_ " "} $cn]
                foreach kind {dc step} {
                    set cdir [file join $out $cn cosim_${kind}_$vname]
                    file delete -force $cdir; file mkdir $cdir
                    set dk [file join $cdir deck.spice]
                    ix::spit $dk [cbench::deck_cosim {*}$c $kind {*}[dict get $seq $kind] $model [dict get $edges $cn]]
                    set why [cdeck::check $dk]
                    if {$why ne ""} { ix::die "generated deck: $why" }
                    lappend queue [list $cn:cosim_$kind $cdir]
                }
            }
            tran_dc - tran_step { ix::spit [file join $dir key.txt] [netkey [ix::slurp [file join $dir deck.spice]]] }
        }
    }
}

# ---- comparison (flow/cosim/compare.tcl) ------------------------------------------
set fails {}; set sum {}
set rep "co-simulation of $ix::block ($form form, model $vname): [dict get $cs top].v in d_cosim + [dict get $cs core] vs all-transistor [ix::b subckt]\n"
foreach c $corners {
    set cn [cname $c]
    set r [ccompare::corner [file join $out $cn] $cn $vname [lindex [dict get $seq dc] 0] {*}[dict get $seq step] [dict get $edges $cn]]
    append rep [dict get $r rep]
    set fails [concat $fails [dict get $r fails]]
    lappend sum "$cn [format %.1e [dict get $r worst]] LSB (code [dict get $r wcode])"
}
append rep "\nrun times (s):"
dict for {k v} $timing { append rep [format " %s %.0f" $k $v] }
append rep "\n"
set dt [expr {[clock seconds] - $t00}]
append rep "\nrun time $dt s\n"
file mkdir $out
set rf [file join $out report_$vname.txt]
ix::spit $rf $rep
puts -nonewline $rep
if {[llength $fails]} {
    foreach f $fails { puts "  $f" }
    ix::die "[llength $fails] disagreement(s) between co-simulation and transistor level: [lindex $fails 0] (report $rf)"
}
puts "PASS cosim: $ix::block ($form, [llength $corners] corner(s), [llength $steps] step(s)): DC per code within $ccompare::tol_dc_lsb LSB (worst [join $sum {, }]), settling and glitch within their limits; report $rf ($dt s)"
