#!/usr/bin/env tclsh
# flow/char/run_corners.tcl -- characterise one view over a set of corners.
#   tclsh flow/char/run_corners.tcl -view sch|ext -dut NETLIST -set full|short \
#         [-form full|short] [-out build/char] [-jobs N]
#         [-benches {dc_transfer ...}] [-corners {{tt 27} ...}] [-benchdir DIR]
#         [-dcsup {1.8 ...}]  (supplies of the DC transfer; default all three)
#         [-collect 1]   (no simulation: recompute the metrics of the runs
#                         already in <out>/<view>, e.g. after a metric change)
# One ngspice process per corner and part (flow/char/deck.tcl, deck::parts:
# models loaded once per process), all of them in parallel up to -jobs.
# Appends rows "view corner temp metric value" to <out>/results.tsv for this
# view (replacing earlier rows of the same view), made_flow among them: the
# flow fingerprint the decks were written with (ix::fingerprints). A run that crashes, does
# not converge or does not reach its end marker gets the row run_ok 0 and
# the reason in <out>/<view>/<corner>_<temp>/FAIL; the checker fails it.
source [file join [file dirname [info script]] .. common.tcl]
source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] metrics.tcl]
source [file join [file dirname [info script]] audit.tcl]
source [file join [file dirname [info script]] .. jobs.tcl]

array set opt [ix::opts [list -view sch -dut {} -set full -form full -out [ix::bld char] -jobs 0 -benches {} -corners {} -benchdir {} -dcsup {} -collect 0] \
    "tclsh flow/char/run_corners.tcl ?-view sch|ext? ?-dut NETLIST? ?-set full|short? ?-form full|short? ?-out DIR? ?-jobs N? ?-benches LIST? ?-corners LIST? ?-benchdir DIR? ?-dcsup {1.8 ..}? ?-collect 0|1?"]
foreach k {-set -form} { if {$opt($k) ni {full short}} { ix::usage "tclsh flow/char/run_corners.tcl ... $k full|short" "$k '$opt($k)'" } }
if {![string is integer -strict $opt(-jobs)]} { ix::usage "tclsh flow/char/run_corners.tcl ... -jobs N" "-jobs '$opt(-jobs)'" }
ix::need ngspice
if {$opt(-dut) eq ""} { set opt(-dut) [ix::bnet] }
if {![file exists $opt(-dut)]} { ix::die "DUT netlist not found: $opt(-dut)" }
set corners [ix::set_corners $opt(-set) $opt(-view)]
if {$opt(-corners) ne ""} { set corners $opt(-corners) }
if {$opt(-benches) ne ""} { set deck::benches $opt(-benches) }
if {$opt(-dcsup) ne ""} { set deck::dc_supplies $opt(-dcsup) }
set dcsup $deck::dc_supplies
if {$opt(-benchdir) ne ""} { set deck::benchdir [file normalize $opt(-benchdir)] }
set jobs $opt(-jobs)
if {$jobs <= 0} { set jobs [expr {[catch {exec nproc} n] ? 2 : $n}] }

# name of a part directory of a corner's run ("" for a run of one part)
proc partname {dir pd} { return [expr {$pd eq $dir ? "" : [string range [file tail $pd] 5 end]}] }
set flowfp [ix::made_flow]
set queue {}
foreach ct $corners {
    lassign $ct c t
    set dir [file normalize [file join $opt(-out) $opt(-view) ${c}_$t]]
    set parts {}
    if {!$opt(-collect)} {
        file delete -force $dir
        # a short-form corner outside the block's supply corners (or
        # views): 1.8 V only, the DC transfer as the transient
        set form [ix::corner_form $opt(-form) $ct $opt(-view)]
        set deck::dc_supplies [expr {[stim::runs $form 1.62] || [stim::runs $form 1.98] ? $dcsup : {1.8}}]
        # the short set: the benches the block's ci key gives this view and
        # corner (unless -benches names them)
        if {$opt(-benches) eq "" && $opt(-set) eq "short"} { set deck::benches [ix::corner_benches $opt(-view) $ct] }
        set parts [deck::write $dir $opt(-dut) $c $t $form]
        # the flow these decks are written by (ix::fingerprints): the
        # sign-off record refuses figures of another flow
        ix::spit [file join $dir made_flow] "$flowfp\n"
    }
    lappend queue [list $c $t $dir $parts]
}

# one ngspice process per corner and part, polled through its exit-code file
proc rc_of {pd} {
    set rcf [file join $pd ngspice.rc]
    set rc [expr {[file exists $rcf] ? [string trim [ix::slurp $rcf]] : 255}]
    return [expr {[string is integer -strict $rc] ? $rc : 255}]
}
set t0 [clock seconds]
if {$opt(-collect)} {
    puts "collecting view '$opt(-view)' at [llength $queue] corners (no simulation)"
    foreach job $queue { file delete [file join [lindex $job 2] FAIL] }
} else {
    # every part of every corner is a job; the long ones first (the 1.8 V
    # transient with its record, then the supply limits' staircase and
    # transient), so that the short ones fill the other cores at the end
    set jl {}
    foreach rank {tr_1v8 s_* *} {
        foreach job $queue {
            lassign $job c t dir parts
            foreach pd $parts {
                set pn [partname $dir $pd]
                if {[string match $rank $pn] && [lsearch -exact -index 1 $jl $pd] < 0} { lappend jl [list [string trim "$c $t $pn"] $pd] }
            }
        }
    }
    puts "characterising view '$opt(-view)' ($opt(-form) form) at [llength $queue] corners ([llength $jl] runs), $jobs in parallel"
    mcjobs::run $jl $jobs
    # a corner run in parts: its logs joined (part by part) into the
    # corner's ngspice.log, its waveform files moved up beside it, its exit
    # code the worst of its parts'
    foreach job $queue {
        lassign $job c t dir parts
        if {[llength $parts] < 2} continue
        set log ""; set rc 0
        foreach pd $parts {
            set rc [expr {max($rc, [rc_of $pd])}]
            set pn [partname $dir $pd]
            set lf [file join $pd ngspice.log]
            append log "* ==== part $pn ====\n" [expr {[file exists $lf] ? [ix::slurp $lf] : ""}] "\n"
            foreach w [glob -nocomplain -directory $pd tr_wave*.txt] { file rename -force $w [file join $dir [file tail $w]] }
        }
        ix::spit [file join $dir ngspice.log] $log
        ix::spit [file join $dir ngspice.rc] "$rc\n"
    }
}
foreach job $queue {
    lassign $job c t dir parts
    if {$opt(-collect)} { set parts [audit::part_dirs $dir] }
    # each part's log held on its own (a part that stopped must not hide
    # behind another part's end marker)
    set why {}
    foreach pd [expr {[llength $parts] > 1 ? $parts : [list $dir]}] {
        set lf [file join $pd ngspice.log]
        set log [expr {[file exists $lf] ? [ix::slurp $lf] : ""}]
        set rc [rc_of $pd]
        set pn [expr {$pd eq $dir ? "" : "part [partname $dir $pd]: "}]
        foreach w [ix::log_problems $log $rc] { lappend why "$pn$w" }
    }
    if {[llength $why]} {
        ix::spit [file join $dir FAIL] "[join $why {; }]\n"
        puts "  FAIL $c $t: [join $why {; }]"
    }
}

# collect metrics
set tsv [file join $opt(-out) results.tsv]
set keep {}
if {[file exists $tsv]} {
    foreach line [split [string trim [ix::slurp $tsv]] \n] {
        if {$line ne "" && [lindex [split $line \t] 0] ne $opt(-view)} { lappend keep $line }
    }
}
foreach ct $corners {
    lassign $ct c t
    set dir [file join $opt(-out) $opt(-view) ${c}_$t]
    set ok [expr {![file exists [file join $dir FAIL]]}]
    lappend keep [join [list $opt(-view) $c $t run_ok $ok] \t]
    set mf [file join $dir made_flow]
    lappend keep [join [list $opt(-view) $c $t made_flow [expr {[file exists $mf] ? [string trim [ix::slurp $mf]] : "unknown"}]] \t]
    # metrics of a failed run are still collected (so the checker can name
    # what is missing), but run_ok 0 fails every row of that corner anyway
    if {!$ok} {
        lappend keep [join [list $opt(-view) $c $t run_error [string trim [ix::slurp [file join $dir FAIL]]]] \t]
    }
    dict for {m v} [metrics::of_run $dir] { lappend keep [join [list $opt(-view) $c $t $m $v] \t] }
    # what the run simulated: models, DUT, fixture (flow/char/audit.tcl)
    dict for {m v} [audit::of_run $dir] { lappend keep [join [list $opt(-view) $c $t $m $v] \t] }
}
ix::spit $tsv "[join $keep \n]\n"
puts "results: $tsv ([expr {[clock seconds] - $t0}] s)"
