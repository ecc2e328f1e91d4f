# flow/common.tcl -- the one library of the flow/ scripts (tclsh 8.6):
# paths, corner lists, prerequisites, option parsing, the failure format,
# Magic batch runs and the ngspice log check.
#
# One failure format everywhere: a line "FAIL <script>: <reason>" on stdout
# and exit 1 (ix::die). Verdict lines of a check start with "PASS " or
# "FAIL "; flow/faults.tcl and tests/run.tcl read them.
namespace eval ix {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # the 15 sign-off corners and the CI subset (typical + two extremes)
    variable corners_full {}
    foreach c {tt ss ff sf fs} { foreach t {-40 27 125} { lappend corners_full [list $c $t] } }
    variable corners_short {{tt 27} {ss 125} {ff -40}}
}

# ---- blocks -------------------------------------------------------------------
# A block is a folder blocks/<name>/ holding what is its own (block.tcl: the
# descriptor below; spec.tcl: its specification table; netlist/; layout
# parameters; faults.tcl; views/; its generated datasheet and reports).
# The flow is shared. Every script works on one block: "-block NAME" on its
# command line, else $BLOCK, else the first block (ixsteer). The block is
# loaded when this library is sourced, so defaults can name its paths.
#   descriptor keys (blocks/<name>/block.tcl sets ix::desc):
#     subckt  name of the top .subckt      pins   its pin order (the contract)
#     bits    resolution                   unary  MSBs thermometer-decoded
#     clock   clock pin ("" = unclocked)    lsb    nominal LSB current (A)
#     netlist top netlist (under netlist/)  iref   reference current (A)
#     benches the benches of bench/ its characterisation runs, in order
#     lines   the nets that drive the unit cells (coupling check)
#   optional keys:
#     cosim   its co-simulation description (flow/cosim/); absent = the
#             block has no co-simulation (ix::takes)
#     mc      its mismatch-study description (flow/mc/mc_block.tcl)
#     tr_max_short  the transient bench's maximum step in the short form
#             (default 200p; flow/char/deck.tcl)
#     ci      what the CI short form (make test) runs of the block: the
#             corners of the extracted view (ext_corners), the corners
#             that run the supply limits 1.62/1.98 V (supply_corners) and
#             the views that run them there (supply_views); the others
#             run 1.8 V only (defaults: the CI corners, both views), and
#             those outside record_corners without the transient's record
#             (its rows, stim::record_rows, held at the record corners);
#             corner_benches {{VIEW C T} {BENCH ..} ..}: a view and corner
#             that runs only those benches (the rows of the others are
#             held at the block's other CI corners); signoff_only: stages
#             of make test that only make signoff runs for the block
proc ix::blocks {} {
    variable root
    set l {}
    foreach f [lsort [glob -nocomplain [file join $root blocks * block.tcl]]] {
        lappend l [file tail [file dirname $f]]
    }
    # ixsteer first: it is the default block
    return [concat [lsearch -all -inline -exact $l ixsteer] [lsearch -all -inline -not -exact $l ixsteer]]
}
proc ix::use_block {name} {
    variable root; variable block; variable desc
    set f [file join $root blocks $name block.tcl]
    if {![file exists $f]} { ix::die "no block '$name' (blocks: [join [ix::blocks] {, }])" }
    set desc {}
    source $f
    foreach k {subckt pins bits unary clock lsb iref netlist benches lines} {
        if {![dict exists $desc $k]} { ix::die "blocks/$name/block.tcl: no '$k'" }
    }
    set block $name
    # child processes (flow scripts run by this one) work on the same block
    set ::env(BLOCK) $name
}
# a key of the block's descriptor, and what follows from it
proc ix::b {key} {
    variable desc
    switch -- $key {
        ncodes { return [expr {1 << [dict get $desc bits]}] }
        fscode { return [expr {(1 << [dict get $desc bits]) - 1}] }
        data   { set l {}; for {set i 0} {$i < [dict get $desc bits]} {incr i} { lappend l D$i }; return $l }
        default { return [dict get $desc $key] }
    }
}
# a bench's ideal IREF sink (the block's IREF drawn out of NODE) and its
# floor. The reference closes its diode through the replica switch (IREF =
# XMRS drain): Newton's method can settle on a non-physical operating point
# with IREF tens of volts negative, where the replica's reverse-biased
# drain junction breaks down and carries the ideal source's 10 uA (seen
# with the replica at L 0.2: ss -40 C, 1.62 V, IREF -43 V instead of
# 0.62 V; the transient then stops at node NSR, 'Timestep too small'). A
# real sink cannot pull the pin below ground: a bench diode from ground to
# the pin (off, reverse-biased by the pin's 0.57..1.36 V: ~1e-14 A) takes
# that branch away. Bench only, never in the block.
proc ix::iref_sink {name node} {
    return "$name $node 0 [ix::b iref]\nd${name}_floor 0 $node dfloor\n.model dfloor d\n"
}
# an optional key of the descriptor, or its default
proc ix::bd {key default} {
    variable desc
    return [expr {[dict exists $desc $key] ? [dict get $desc $key] : $default}]
}
# the corners a view is characterised at in a set (full: the 15; short:
# the CI corners, or for the extracted view the block's ci ext_corners)
proc ix::set_corners {set view} {
    variable corners_full; variable corners_short
    if {$set eq "full"} { return $corners_full }
    if {$view eq "ext"} { return [ix::ci ext_corners] }
    return $corners_short
}
# the block's CI choice (ci key) or its default, the CI corners
proc ix::ci {key} {
    variable corners_short
    return [dict get [dict merge [list ext_corners $corners_short supply_corners $corners_short \
        supply_views {sch ext} record_corners $corners_short corner_benches {} signoff_only {}] [ix::bd ci {}]] $key]
}
# the form a corner of a characterisation runs in: full and short as
# asked, except that a short-form corner outside the block's
# supply_corners, or of a view outside its supply_views, runs 1.8 V only
# (form "nominal": flow/char/stimulus.tcl)
proc ix::corner_form {form ct {view {}}} {
    if {$form ne "short"} { return $form }
    if {[ix::ci_has supply_corners $ct] && ($view eq "" || $view in [ix::ci supply_views])} { return short }
    return [expr {[ix::ci_has record_corners $ct] ? "nominal" : "spec"}]
}
# is corner ct ({c t}) in the ci key's corner list
proc ix::ci_has {key ct} {
    return [expr {[lsearch -exact [lmap c [ix::ci $key] {join $c " "}] [join $ct " "]] >= 0}]
}
# the benches a view runs at a corner in the short form: the block's, or
# those the ci key's corner_benches names for that view and corner
proc ix::corner_benches {view ct} {
    foreach {k b} [ix::ci corner_benches] {
        if {[lindex $k 0] eq $view && [join [lrange $k 1 2] " "] eq [join $ct " "]} { return $b }
    }
    return [ix::b benches]
}
# does the block take a per-block stage (make target)? Returns "" when it
# does, else the reason why not (printed by flow/stage.tcl and tests/run.tcl)
proc ix::takes {stage} {
    variable desc; variable block
    if {$stage eq "cosim" && ![dict exists $desc cosim]} {
        return "blocks/$block/block.tcl has no co-simulation description ('cosim')"
    }
    # the extracted view's Monte Carlo in the CI form (mc ci_ext_runs 0: in
    # make signoff only)
    if {$stage eq "mc-ext-ci" && [dict exists $desc mc ci_ext_runs] && [dict get $desc mc ci_ext_runs] == 0} {
        return "blocks/$block/block.tcl: mc ci_ext_runs 0 (the extracted view's Monte Carlo runs in make signoff)"
    }
    # a make test step the block leaves to make signoff (ci signoff_only)
    if {[string match *-ci $stage] && [string range $stage 0 end-3] in [ix::ci signoff_only]} {
        return "blocks/$block/block.tcl: ci signoff_only (make test leaves it to make [string range $stage 0 end-3])"
    }
    return ""
}
# paths: the block's own folder, its top netlist, its build folder
proc ix::bpath {args} { variable root; variable block; return [file join $root blocks $block {*}$args] }
proc ix::bnet {} { return [ix::bpath netlist [ix::b netlist]] }
proc ix::bld {args} { variable root; variable block; return [file join $root build $block {*}$args] }

# fingerprints of the block's design: md5 of the schematic netlists
# (blocks/<block>/netlist/*.spice, without comment and blank lines: a
# comment is not a new design, a device or net is) and of the generated
# layout (build/<block>/layout/<block>.gds, every record but the dates
# of BGNLIB and BGNSTR). The layout and not its extraction: the
# extraction follows from the layout and the extraction scripts (in the
# flow's fingerprint; ix::run_magic_repro makes it the same on every
# run). A sign-off
# record and every document generated from measurements carry them
# (flow/signoff.tcl, tests/test_docs_current.tcl); gds is "none" before
# the layout is generated.
# flow: md5 of what else makes the block's figures (ix::flow_files: the
# benches, the characterisation, Monte Carlo and extraction scripts, the
# block's descriptor and table); check: of what judges them (the checker,
# the margin rules, the brief's rows). Comments aside both. A figure is
# made by the netlists, the layout and the flow together: a record of the
# same design measured by another bench or judged by another check is not
# what the committed flow makes (flow/signoff.tcl). Every characterisation
# and Monte Carlo run writes the flow it ran with into its results
# (made_flow), so a list checked from results of another flow is refused.
proc ix::fingerprints {} {
    set sch [ix::content_md5 [lsort [glob [ix::bpath netlist *.spice]]]]
    set gds [ix::bld layout [ix::b subckt].gds]
    return [list sch $sch gds [expr {[file exists $gds] ? [ix::gds_md5 $gds] : "none"}] \
        flow [ix::made_flow] check [ix::content_md5 [ix::flow_files check]]]
}
# the flow fingerprint alone (the runs' made_flow)
proc ix::made_flow {} { return [ix::content_md5 [ix::flow_files flow]] }
proc ix::flow_files {part} {
    variable root
    set g [dict get {
        flow  {bench/*.spice netlist/*.spice flow/common.tcl flow/jobs.tcl flow/char/*.tcl flow/mc/*.tcl
               flow/phys/extract.tcl flow/phys/magic_rc.tcl flow/phys/magic_ext.tcl}
        check {flow/spec.tcl flow/check.tcl flow/record.tcl flow/brief_rows.tsv flow/brief_conditions.tsv flow/brief_scope.tsv}
    } $part]
    set l {}
    foreach p $g { lappend l {*}[lsort [glob -nocomplain -directory $root $p]] }
    # the Monte Carlo's document and histogram writers make no figure
    set l [lmap p $l {expr {[file tail $p] in {mismatch_doc.tcl mc_hist.tcl} ? [continue] : $p}}]
    # the block's table is both: the check holds it, and the glitch bench
    # reads its limit (flow/char/dynamic.tcl)
    return [concat $l [expr {$part eq "flow" ? [list [ix::bpath block.tcl] [ix::bpath spec.tcl]] : [list [ix::bpath spec.tcl]]}]]
}
# md5 of files' contents without blank and comment lines (SPICE "*", Tcl
# and TSV "#": a comment is not a new design or flow, a line of code is)
proc ix::content_md5 {files} {
    set t ""
    foreach f $files {
        set cm [expr {[file extension $f] eq ".spice" ? {\**} : {#*}}]
        append t "== [file tail $f]\n"
        foreach l [split [ix::slurp $f] \n] {
            set l [string trim $l]
            if {$l eq "" || [string match $cm $l]} continue
            append t $l \n
        }
    }
    return [lindex [exec md5sum << $t] 0]
}
# md5 of a GDS stream with the modification/access dates of the library
# (BGNLIB, record type 0x01) and of every structure (BGNSTR, 0x05) left out
proc ix::gds_md5 {path} {
    set f [open $path rb]; set d [read $f]; close $f
    set out [file join [file dirname $path] .fingerprint.[pid].gds]
    set o [open $out wb]
    set i 0; set n [string length $d]
    while {$i + 4 <= $n} {
        binary scan $d @${i}Sucu len rt
        if {$len < 4} break
        if {$rt == 1 || $rt == 5} {
            puts -nonewline $o [string range $d $i [expr {$i + 3}]]
        } else {
            puts -nonewline $o [string range $d $i [expr {$i + $len - 1}]]
        }
        incr i $len
    }
    close $o
    set h [lindex [exec md5sum $out] 0]
    file delete $out
    return $h
}
# the line a generated document carries to say which design it describes
proc ix::design_line {} {
    set fp [ix::fingerprints]
    return "<!-- design: sch [dict get $fp sch] gds [dict get $fp gds] (ix::fingerprints; tests/test_docs_current.tcl) -->"
}

# a folder outside the repository for run-time copies of the kit's files
# (the kit's text stays where it lies; no copy of it inside the checkout):
# $IX_CACHE, else ~/.cache/ixsteer, one subfolder per checkout and name
proc ix::outside {name} {
    variable root
    set base [expr {[info exists ::env(IX_CACHE)] && $::env(IX_CACHE) ne "" ? $::env(IX_CACHE) :
                    [file join [expr {[info exists ::env(HOME)] ? $::env(HOME) : "/tmp"}] .cache ixsteer]}]
    set rel [string map {/ _} [string trimleft [string range [file normalize $name] [string length $root] end] /]]
    set d [file join $base [string map {/ _} [string trimleft $root /]] $rel]
    file mkdir $d
    return $d
}

# path of a flow script by its file name (flow/ is grouped by stage:
# char/, mc/, phys/, kpex/, views/; the library and drivers sit at the top)
proc ix::tool {name} {
    variable root
    if {[file extension $name] eq ""} { append name .tcl }
    foreach d {. char mc phys kpex views} {
        set p [file join $root flow $d $name]
        if {[file exists $p]} { return [file normalize $p] }
    }
    error "no flow script $name"
}

# name of the running script (flow/phys/lvs.tcl -> lvs), for the failure line
proc ix::me {} {
    set s [expr {[info exists ::argv0] ? $::argv0 : [info script]}]
    return [file rootname [file tail $s]]
}
proc ix::die {msg} { puts "FAIL [ix::me]: $msg"; flush stdout; exit 1 }

# ---- options ----------------------------------------------------------------
# Every script checks its whole command line before it touches anything: an
# unknown option, a missing value or a stray word prints one usage line and
# exits 1. "-h", "-help" and "--help" print the usage and exit 0.
proc ix::usage {usage {why ""}} {
    puts "FAIL [ix::me]: [expr {$why eq "" ? "" : "$why; "}]usage: $usage"
    flush stdout; exit 1
}
proc ix::helpreq {usage} {
    if {[lsearch -exact -nocase {-h -help --help} [lindex $::argv 0]] >= 0} {
        puts "usage: $usage"; exit 0
    }
}
# "-key value" options: returns the defaults dict overridden by argv
proc ix::opts {defaults usage} {
    ix::helpreq $usage
    # every script takes -block (read at load time, see ix::use_block):
    # its default is the block loaded, whatever the script's table says
    set defaults [dict merge $defaults [list -block $ix::block]]
    if {[llength $::argv] % 2} {
        ix::usage $usage "option '[lindex $::argv end]' has no value"
    }
    foreach {k v} $::argv {
        if {![dict exists $defaults $k]} { ix::usage $usage "unknown option '$k'" }
    }
    return [dict merge $defaults $::argv]
}
# positional arguments plus value-less flags (e.g. --full): returns
# {flags positional}; flags is a dict flag -> 0/1. min/max: positional count.
proc ix::posargs {usage min max {flags {}} {valopts {}}} {
    ix::helpreq $usage
    set valopts [dict merge [list -block $ix::block] $valopts]
    set f [dict create]; foreach k $flags { dict set f $k 0 }
    set f [dict merge $f $valopts]
    set pos {}
    for {set i 0} {$i < [llength $::argv]} {incr i} {
        set a [lindex $::argv $i]
        if {[string match -* $a]} {
            if {[dict exists $valopts $a]} {
                if {$i + 1 >= [llength $::argv]} { ix::usage $usage "option '$a' needs a value" }
                dict set f $a [lindex $::argv [incr i]]
                continue
            }
            if {$a ni $flags} { ix::usage $usage "unknown option '$a'" }
            dict set f $a 1
        } else { lappend pos $a }
    }
    if {[llength $pos] < $min || ($max >= 0 && [llength $pos] > $max)} {
        ix::usage $usage "[llength $pos] argument(s) given"
    }
    return [list $f $pos]
}

# ---- prerequisites ----------------------------------------------------------
# PDK_ROOT must be set and hold sky130A: returns PDK_ROOT.
proc ix::pdk {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        ix::die "PDK_ROOT is not set (expected e.g. /opt/pdk holding sky130A)"
    }
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file exists $lib]} { ix::die "model library not found: $lib" }
    return $::env(PDK_ROOT)
}
# the kit directory $PDK_ROOT/sky130A
proc ix::kit {} { return [file join [ix::pdk] sky130A] }
proc ix::models {} { return [file join [ix::kit] libs.tech combined sky130.lib.spice] }

proc ix::need {args} {
    foreach t $args {
        if {[auto_execok $t] eq ""} { ix::die "required tool '$t' not on PATH" }
    }
}

# run a Magic Tcl script headless; returns stdout+stderr, also saved to log
proc ix::run_magic {script log} {
    ix::need magic
    set rc [file join [ix::kit] libs.tech magic sky130A.magicrc]
    catch {exec magic -dnull -noconsole -rcfile $rc $script </dev/null 2>@1} out
    ix::spit $log "$out\n"
    return $out
}
# ix::run_magic_repro SCRIPT LOG GDS ENV OUTDIR: a Magic run whose output
# is the same on every run and every checkout. Magic's extraction keys some
# tables by address, so the order of the parasitics, the numbering of
# extresist's taps and the last digit of some couplings follow the heap
# layout: the environment's size, the script's and the GDS's paths, address
# randomisation. Run to run the extracted netlist was another matrix for
# ngspice, and a marginal transient could converge on one and stop on
# another. Here Magic runs with randomisation off (setarch -R), an
# environment of its own (ENV: a dict of IX_* variables, plus the kit and a
# fixed PATH), and the script and the GDS copied into a temporary folder
# whose path has a fixed length; every file it writes is moved to OUTDIR.
# ENV's values must not hold paths (their lengths would differ).
proc ix::run_magic_repro {script log gds envd outdir} {
    ix::need magic
    ix::need setarch
    set tmp [exec mktemp -d /tmp/ixmagic.XXXXXXXX]
    file copy $gds [file join $tmp in.gds]
    file copy $script [file join $tmp run.tcl]
    set e [list HOME=/tmp PDK_ROOT=$::env(PDK_ROOT) PATH=[file dirname [auto_execok magic]]:/usr/bin:/bin IX_GDS=[file join $tmp in.gds]]
    dict for {k v} $envd { lappend e $k=$v }
    set rc [file join [ix::kit] libs.tech magic sky130A.magicrc]
    set cwd [pwd]; cd $tmp
    catch {exec env -i {*}$e setarch [exec uname -m] -R magic -dnull -noconsole -rcfile $rc [file join $tmp run.tcl] </dev/null 2>@1} out
    cd $cwd
    foreach f [glob -nocomplain -directory $tmp *] {
        if {[file tail $f] ni {in.gds run.tcl}} { file rename -force $f [file join $outdir [file tail $f]] }
    }
    file delete -force $tmp
    ix::spit $log "$out\n"
    return $out
}

# why an ngspice log is not a complete run (empty list = fine): non-zero
# exit, no "@@end" marker (when asked for), or a convergence/error message
proc ix::log_problems {log rc {endmark 1}} {
    set why {}
    if {$rc} { lappend why "ngspice exited with error" }
    if {$endmark && ![string match *@@end* $log]} { lappend why "run did not reach its end marker" }
    foreach pat {{*no convergence*} {*Timestep too small*} {*singular matrix*} {*Error:*} {*timed out after*}} {
        if {[string match -nocase $pat $log]} { lappend why "log contains '[string trim $pat *]'" }
    }
    return $why
}

# a figure that can be judged: a finite number. Tcl reads "nan", "inf",
# "-inf" and 1e999 as doubles (string is double), but arithmetic on them
# stops with a domain error and comparisons with NaN are silently false
proc ix::finite {v} {
    expr {[string is double -strict $v] && ![catch {expr {$v - $v}}]}
}

proc ix::slurp {path} { set f [open $path]; set s [read $f]; close $f; return $s }
proc ix::spit {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]; puts -nonewline $f $text; close $f
}

# load the block named on the command line (-block NAME), else $BLOCK, else
# the default; an unknown block fails before the script touches anything
apply {{} {
    set name [expr {[info exists ::env(BLOCK)] && $::env(BLOCK) ne "" ? $::env(BLOCK) : "ixsteer"}]
    if {[info exists ::argv]} {
        set i [lsearch -exact $::argv -block]
        if {$i >= 0 && $i + 1 < [llength $::argv]} { set name [lindex $::argv [expr {$i + 1}]] }
    }
    ix::use_block $name
}}
