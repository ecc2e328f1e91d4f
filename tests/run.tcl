#!/usr/bin/env tclsh
# tests/run.tcl -- the CI short form (make test). Runs every step, keeps
# going after a failure, and ends with the line "N passed, N failed".
#   tclsh tests/run.tcl ?-block NAME? ?-serial? ?PATTERN?
# Steps of the project (set-up, lint, unit tests) run once; the steps of a
# block run for every block in blocks/ (or the one named), as
# "<block>:<step>", with BLOCK set in their environment. PATTERN (glob)
# selects steps by name. Each step is a command that prints PASS/FAIL and
# exits 0/1; its full output goes to build/test/<name>.log.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root flow common.tcl]
set logdir [file join build test]
file mkdir $logdir

# project steps
set common {
    setup          {make setup}
    lint           {make lint}
    unit_lint      {tclsh tests/test_lint.tcl}
    unit_check     {tclsh tests/test_check.tcl}
    brief_rows     {tclsh tests/test_brief_rows.tcl}
    unit_metrics   {tclsh tests/test_metrics.tcl}
    unit_dynamic   {tclsh tests/test_dynamic.tcl}
    unit_pinorder  {tclsh tests/test_pinorder.tcl}
    unit_coupling  {tclsh tests/test_coupling.tcl}
    unit_replica   {tclsh tests/test_replica.tcl}
    unit_diffusion {tclsh tests/test_diffusion.tcl}
    unit_pexcmp    {tclsh tests/test_pexcompare.tcl}
    unit_mcstats   {tclsh tests/test_mc_stats.tcl}
    unit_cosim_deck {tclsh tests/test_cosim_deckcheck.tcl}
    unit_cosim_env {tclsh tests/test_cosim_env.tcl}
    broken_netlist {tclsh tests/test_broken_netlist.tcl}
    centroid       {tclsh tests/centroid.tcl}
}
# the Monte Carlo machinery's own tests (draws per device,
# reproducibility, trimmed models, a planted mismatch fault), once, on
# ixsteer, after its block steps (they read its extracted netlist and its
# short Monte Carlo)
set final {
    mc_repro       {tclsh tests/test_mc_repro.tcl -block ixsteer}
    mc_draws       {tclsh tests/test_mc_draws.tcl -block ixsteer}
    mc_models      {tclsh tests/test_mc_models.tcl -block ixsteer}
    mc_fault       {tclsh tests/test_mc_fault.tcl -block ixsteer}
}
# every block: its array's gradient errors, then its own tests
# (tests/test_<block>_*.tcl, e.g. ixsteer6's decoder checks), then the
# block steps (short set: tt 27, ss 125, ff -40); @B@ = build/<block>,
# @MCRUNS@ / @MCCORNERS@ the block's short Monte Carlo (descriptor key mc:
# ci_runs, ci_corners). The Monte Carlo machinery's own tests (draws per
# device, reproducibility, trimmed models, a planted mismatch fault) run
# once, on ixsteer (the final steps).
# Each names the stage (make target) it belongs to: a block whose
# descriptor does not take that stage (a block without a co-simulation;
# a "-ci" stage the block's ci key leaves to make signoff) skips it (ix::takes; printed as SKIP, counted neither as passed nor as
# failed).
set perblock {
    layout         layout          {make layout}
    drc            drc             {make drc}
    lvs            lvs             {make lvs}
    wellcheck      wellcheck       {make wellcheck}
    placement      placement       {make placement}
    extract        extract         {make extract}
    pinorder       pinorder        {make pinorder}
    coupling       coupling        {make coupling}
    lef            lef             {make lef}
    rcfull         rcfull-ci       {make rcfull}
    extraction_doc extraction-doc-ci {tclsh flow/phys/extraction_doc.tcl -check 1}
    kpex_quick     kpex-quick-ci   {make kpex-quick}
    char_sch       char-sch        {make char-sch SET=short}
    char_ext       char-ext        {make char-ext SET=short}
    mc_short       mc              {tclsh flow/mc/mc.tcl -runs @MCRUNS@ -seed 1 -short 1 -jobs 3 -yield_min 10 -corners @MCCORNERS@}
    mc_ext_short   mc-ext-ci       {tclsh flow/mc/mc.tcl -view ext -runs @MCEXTRUNS@ -seed 1 -short 1 -jobs 3 -corners @MCCORNERS@}
    spec_check     check           {make check SET=short}
    signoff_record extract         {tclsh flow/signoff.tcl -check 1}
    signoff_gate   layout          {tclsh tests/test_signoff.tcl}
    faults         faults          {make faults}
    views          views           {tclsh tests/test_views.tcl}
    datasheet      datasheet       {tclsh tests/test_datasheet.tcl}
    docs_current   views           {tclsh tests/test_docs_current.tcl}
    cosim_decoder  cosim           {tclsh flow/cosim/decoder_cosim.tcl}
    cosim_short    cosim           {tclsh flow/cosim/cosim.tcl -form short -jobs 3}
    cosim_fault    cosim           {tclsh tests/test_cosim_fault.tcl}
}
set blocks [ix::blocks]; set only ""; set chain 0; set serial 0
set usage "usage: tclsh tests/run.tcl ?-block NAME? ?-serial? ?PATTERN?"
while {[string match -* [lindex $argv 0]]} {
    switch -- [lindex $argv 0] {
        -block {
            set blocks [list [lindex $argv 1]]; set argv [lrange $argv 2 end]
            if {[lindex $blocks 0] ni [ix::blocks]} { puts "FAIL run: no block '[lindex $blocks 0]'"; exit 1 }
        }
        -chain  { set chain 1; set argv [lrange $argv 1 end] }
        -serial { set serial 1; set argv [lrange $argv 1 end] }
        default { puts "FAIL run: unknown option '[lindex $argv 0]'; $usage"; exit 1 }
    }
}
if {[llength $argv] > 1} { puts "FAIL run: $usage"; exit 1 }
set only [lindex $argv 0]
set steps {}
# -chain (internal): the steps of one block only (a child of the run below)
if {!$chain} { foreach {name cmd} $common { lappend steps $name $cmd {} } }
set skipped {}
foreach b $blocks {
    ix::use_block $b
    set own [list gradient {} [list tclsh tests/gradient.tcl $b]]
    foreach t [lsort [glob -nocomplain tests/test_${b}_*.tcl]] {
        lappend own [string range [file rootname [file tail $t]] [string length test_${b}_] end] {} [list tclsh $t]
    }
    foreach {name stage cmd} [concat $own $perblock] {
        set why [expr {$stage eq "" ? "" : [ix::takes $stage]}]
        if {$why ne ""} { lappend skipped $b:$name $why; continue }
        set mc [expr {[dict exists $ix::desc mc] ? [dict get $ix::desc mc] : {}}]
        set mcruns [expr {[dict exists $mc ci_runs] ? [dict get $mc ci_runs] : 10}]
        set mccorners [expr {[dict exists $mc ci_corners] ? [dict get $mc ci_corners] : "tt_mm:27 ss_mm:125 ff_mm:-40"}]
        set mcextruns [expr {[dict exists $mc ci_ext_runs] ? [dict get $mc ci_ext_runs] : $mcruns}]
        lappend steps $b:$name [string map [list @B@ build/$b @MCRUNS@ $mcruns @MCEXTRUNS@ $mcextruns @MCCORNERS@ [list $mccorners]] $cmd] $b
    }
    # the Monte Carlo machinery's tests at the end of ixsteer's own steps
    # (its chain ends well before ixsteer6's: they no longer wait for it)
    if {$b eq "ixsteer"} { foreach {name cmd} $final { lappend steps $name $cmd $b } }
}

# Blocks in parallel: with more than one block, each block's steps run as
# one chain (a child "tests/run.tcl -block B -chain"), the chains at the
# same time, after the project steps (ixsteer's chain ends with the Monte
# Carlo machinery's tests). A chain
# is a sequence of steps that mostly keep one core busy (DRC, extraction,
# one ngspice process); two chains keep a 2-core machine busy. -serial
# runs everything in one sequence.
set pass 0; set fail 0; set t00 [clock seconds]
proc run_chains {blocks only} {
    global pass fail
    set open {}
    foreach b $blocks {
        set cmd [list tclsh [file join $::root tests run.tcl] -block $b -chain]
        if {$only ne ""} { lappend cmd $only }
        set fh [open "|$cmd 2>@1" r]
        fconfigure $fh -blocking 0 -buffering none
        dict set open $fh $b
        set ::partial($fh) ""
        fileevent $fh readable [list chain_read $fh]
    }
    set ::chains_left [dict size $open]
    while {$::chains_left > 0} { vwait ::chains_left }
}
# print a chain's complete lines as they come; count its summary line
proc chain_read {fh} {
    global pass fail
    append ::partial($fh) [read $fh]
    set lines [split $::partial($fh) \n]
    set ::partial($fh) [lindex $lines end]
    foreach l [lrange $lines 0 end-1] {
        if {[regexp {^(\d+) passed, (\d+) failed$} $l -> p f]} { incr pass $p; incr fail $f; set ::summarised($fh) 1; continue }
        if {[regexp {^total \d+ s$} $l]} continue
        puts $l
    }
    flush stdout
    if {[eof $fh]} {
        fconfigure $fh -blocking 1
        if {[catch {close $fh} err]} {
            # a chain that ends without its summary line counts as a failure
            if {![info exists ::summarised($fh)]} { puts "FAIL chain: $err"; incr fail }
        }
        incr ::chains_left -1
    }
}
set chained [expr {!$chain && !$serial && [llength $blocks] > 1}]
set done_chains 0
foreach {name cmd blk} $steps {
    if {$chained && $blk ne ""} {
        if {!$done_chains} { run_chains $blocks $only; set done_chains 1 }
        continue
    }
    if {$only ne "" && ![string match $only $name] && ![string match $only [lindex [split $name :] end]]} continue
    set t0 [clock seconds]
    set first [lindex $cmd 1]
    if {$blk ne ""} { set ::env(BLOCK) $blk } else { unset -nocomplain ::env(BLOCK) }
    if {[lindex $cmd 0] eq "tclsh" && ![file exists $first]} {
        set rc 1; set out "test script $first does not exist"
    } else {
        set rc [catch {exec {*}$cmd 2>@1} out]
    }
    set f [open [file join $logdir [string map {: _} $name].log] w]; puts $f $out; close $f
    set dt [expr {[clock seconds] - $t0}]
    if {$rc} {
        incr fail
        set why [lrange [lsearch -all -inline -regexp [split $out \n] {FAIL|rror}] end-2 end]
        if {$why eq ""} { set why [lrange [split $out \n] end-2 end] }
        puts [format "FAIL %-24s %4d s  %s" $name $dt [join $why " | "]]
    } else {
        incr pass
        puts [format "PASS %-24s %4d s" $name $dt]
    }
    if {[string match *spec_check $name] || [string match *signoff_record $name]} { puts $out }
}
set nskip 0
# (chained blocks print their own skipped steps)
if {$chained} { set skipped {} }
foreach {name why} $skipped {
    if {$only ne "" && ![string match $only $name] && ![string match $only [lindex [split $name :] end]]} continue
    puts [format "SKIP %-24s %s" $name $why]; incr nskip
}
if {$nskip} { puts "$nskip step(s) skipped: their block does not take the stage (not counted as passed)" }
# the rows the last full sign-offs left unmet or unmeasured, on every run
if {!$chain} { catch {exec tclsh flow/signoff.tcl -print 1 2>@1} list; puts $list }
puts "total [expr {[clock seconds] - $t00}] s"
set f [open [file join $logdir summary.txt] w]; puts $f "$pass passed, $fail failed"; close $f
puts "$pass passed, $fail failed"
exit [expr {$fail ? 1 : 0}]
