#!/usr/bin/env tclsh
# tests/test_docs_current.tcl -- every committed document that the flow
# generates from measurements describes the committed design, and CI's own
# measurements of this run agree with it (issue: a mismatch study of an
# earlier design stood for months).
#   tclsh tests/test_docs_current.tcl ?-block NAME?
# For the block's generated documents (datasheet.md: make signoff;
# mismatch.md: make mismatch-doc; extraction_compare.md: make kpex):
#   design    the document's design line (ix::design_line) names the
#             fingerprints of the current schematic netlists and layout
#             (a generated document without one fails);
#   datasheet its typ (tt 27 C) column agrees with this run's tt 27 figures
#             of both views, and this run's other corners lie within its
#             min..max, within the tolerances below;
#   mismatch  its per-run table (section 6.3) agrees run for run with this
#             run's short Monte Carlo of the same seed (run r of a study is
#             run r of every longer study of that seed, flow/mc/mc.tcl), this
#             run's worst over its runs does not exceed the study's worst over
#             30, and the datasheet's Monte Carlo column is the study's;
#   readme    a block folder's own README names every file the folder
#             holds (img/ aside): a README that no longer describes its
#             folder fails;
#   iref      the README's IREF pin range of the block ("<block> lo..hi V")
#             is the datasheet's lowest and highest V(IREF) of both views
#             rounded to 3 decimals, and the README's floor
#             ("≥ x V") lies at or below it, within 0.01 V;
#   views     the README's hand-over table names, for every block, each of
#             the four views (symbol, LEF, Verilog, datasheet) as a file that
#             exists or as "missing: <why>" where it does not.
# Needs this run's results (make test: char_sch, char_ext, mc_short,
# mc_ext_short before it).
set check_prefix docs
source [file join [file dirname [info script]] check_lib.tcl]
set b $ix::block
# the cells of a markdown table row ("\|" inside a cell kept as "|")
proc cells {line} { lmap c [split [string map {\\| \x01} $line] |] {string trim [string map {\x01 |} $c]} }

# Tolerances between the sign-off's figure and this run's, by the bench
# that measures the row. DC rows come from the same operating points (or
# the same clocked staircase) in both forms: the datasheet prints 4
# significant digits (5e-4 relative), so 2e-3 relative plus an absolute
# floor in the row's unit for figures near zero. Transient rows differ by
# the form's maximum step (full 100 ps; short 200 ps, ixsteer6 1 ns):
# flow/char/deck.tcl measured the glitch within 1.0 pV.s of a 5 ps
# reference at 200 ps, ixsteer6's descriptor within 0.06 pV.s at 1 ns;
# settling and the record's figures move by less than 0.05 ns / 0.1 dB.
set tol_abs {LSB 2e-4 uA 0.02 % 0.01 mA 5e-4 V 2e-3 dB 0.1 MOhm 1e-3 - 1e-3 ns 0.1 pV.s 1.5 ps 3.0}
proc tol {row v} {
    set u [dict get $row unit]
    return [expr {([dict exists $::tol_abs $u] ? [dict get $::tol_abs $u] : 0) + 2e-3 * abs($v)}]
}

# ---- design lines -------------------------------------------------------------
set want [lindex [regexp -inline {sch \S+ gds \S+} [ix::design_line]] 0]
set docs {}
foreach {f cmd} {datasheet.md "make signoff" mismatch.md "make mismatch-doc" extraction_compare.md "make kpex"} {
    set p [ix::bpath $f]
    if {![file exists $p]} continue
    lappend docs $f
    set have [regexp -inline -line {^<!-- design: (sch \S+ gds \S+)} [ix::slurp $p]]
    if {![llength $have]} {
        check design.$f 0 "blocks/$b/$f carries no design line: it cannot say which design it describes (regenerate: $cmd BLOCK=$b)"
    } else {
        check design.$f [expr {[lindex $have 1] eq $want}] \
            "blocks/$b/$f describes [lindex $have 1]; the committed design is $want[expr {[lindex $have 1] eq $want ? {} : " (regenerate: $cmd BLOCK=$b)"}]"
    }
}

# ---- this run's results ----------------------------------------------------------
set res [dict create]
set tsv [ix::bld char results.tsv]
if {[file exists $tsv]} {
    foreach line [split [ix::slurp $tsv] \n] {
        set f [split $line \t]
        if {[llength $f] == 5} { dict set res [lindex $f 0] "[lindex $f 1] [lindex $f 2]" [lindex $f 3] [lindex $f 4] }
    }
}

# ---- datasheet against this run ------------------------------------------------------
set ds [ix::bpath datasheet.md]
if {[file exists $ds]} {
    set text [ix::slurp $ds]
    set bad {}; set n 0
    foreach row $spec::rows {
        set m [dict get $row metric]
        if {[dict get $row where] ne "all"} continue
        set line [lsearch -inline -regexp [split $text \n] "^\\| [string map {. \\.} $m] \\|"]
        if {$line eq ""} { lappend bad "$m: no row"; continue }
        set c [cells $line]
        foreach {view i} {sch 5 ext 8} {
            if {![dict exists $res $view]} continue
            lassign [lrange $c $i [expr {$i + 2}]] lo typ hi
            dict for {ct vals} [dict get $res $view] {
                if {![dict exists $vals $m]} continue
                set v [dict get $vals $m]
                if {![string is double -strict $v]} continue
                incr n
                set t [tol $row $v]
                if {$ct eq "tt 27"} {
                    if {![string is double -strict $typ] || abs($typ - $v) > $t} { lappend bad "$m $view tt 27: datasheet $typ, this run [format %.4g $v] (tolerance [format %.2g $t])" }
                } elseif {![string is double -strict $lo] || $v < $lo - $t || $v > $hi + $t} {
                    lappend bad "$m $view $ct: this run [format %.4g $v] outside the datasheet's $lo..$hi (tolerance [format %.2g $t])"
                }
            }
        }
    }
    check datasheet.values [expr {$n > 0 && ![llength $bad]}] \
        "$n figures of this run against blocks/$b/datasheet.md; [expr {[llength $bad] ? "[llength $bad] disagree: [join [lrange $bad 0 5] {; }][expr {[llength $bad] > 6 ? {; ...} : {}}]" : "all agree"}]"
}

# ---- mismatch study against this run's Monte Carlo ----------------------------------------
set mm [ix::bpath mismatch.md]
if {[file exists $mm]} {
    set text [ix::slurp $mm]
    # 6.3: | run | dnl sch | dnl ext | inl sch | inl ext | gain sch | gain ext |
    set doc [dict create]
    set in 0
    foreach l [split $text \n] {
        if {[string match "### 6.3 *" $l]} { set in 1; continue }
        if {$in && [string match "#*" $l]} break
        if {$in && [regexp {^\| (\d+) \|} $l]} { dict set doc [lindex [cells $l] 1] [lrange [cells $l] 2 7] }
    }
    set ct0 [lindex [regexp -inline -line {^### 6.3 Per run at (\S+ -?\d+) C} $text] 1]
    set bad {}; set n 0
    foreach {view dir di ii gi} {sch mc 0 2 4 ext mc_ext 1 3 5} {
        set rf [ix::bld $dir [string map {" " _} $ct0] runs.tsv]
        if {![file exists $rf]} continue
        foreach l [lrange [split [string trim [ix::slurp $rf]] \n] 1 end] {
            set f [split $l \t]
            set r [lindex $f 0]
            if {![dict exists $doc $r]} { lappend bad "run $r $view: not in the study's table"; continue }
            set d [dict get $doc $r]
            foreach {what col k t} [list |DNL| $di 2 6e-4 |INL| $ii 3 6e-4 gain $gi 8 6e-3] {
                set dv [lindex $d $col]; set cv [lindex $f $k]
                incr n
                if {![string is double -strict $dv] || abs($dv - abs($cv)) > $t && $what ne "gain" || $what eq "gain" && abs($dv - $cv) > $t} {
                    lappend bad "run $r $view $what: study $dv, this run [format %.4f $cv]"
                }
            }
        }
    }
    check mismatch.runs [expr {$n > 0 && ![llength $bad]}] \
        "$n per-run figures at $ct0 against blocks/$b/mismatch.md 6.3; [expr {[llength $bad] ? "[llength $bad] disagree: [join [lrange $bad 0 5] {; }][expr {[llength $bad] > 6 ? {; ...} : {}}]" : "all agree"}]"
    # 6.2: | corner | view | worst dnl | worst inl | mc_worst | ...
    set worst [dict create]
    foreach l [split $text \n] {
        if {[regexp {^\| (\S+ -?\d+) C \| (sch|ext) \|} $l -> ct view]} { dict set worst "$view $ct" [lindex [cells $l] 5] }
    }
    set bad {}; set n 0
    foreach {view dir} {sch mc ext mc_ext} {
        set rf [ix::bld $dir results.tsv]
        if {![file exists $rf]} continue
        foreach l [split [ix::slurp $rf] \n] {
            lassign [split $l \t] - c t m v
            if {$m ne "mc_worst_lsb"} continue
            incr n
            if {![dict exists $worst "$view $c $t"]} { lappend bad "$view $c $t: not in the study"; continue }
            set w [dict get $worst "$view $c $t"]
            if {$v > $w + 1e-4} { lappend bad "$view $c $t: this run's worst [format %.4f $v] above the study's worst $w" }
        }
    }
    check mismatch.worst [expr {$n > 0 && ![llength $bad]}] "$n corners: [expr {[llength $bad] ? [join $bad {; }] : "this run's worst within the study's"}]"
    # the datasheet's Monte Carlo column is the study's worst
    if {[file exists $ds]} {
        set line [lsearch -inline -regexp [split [ix::slurp $ds] \n] {^\| mc_worst_lsb \|}]
        set bad {}; set n 0
        # "sch tt_mm 27: 0.0596; ss_mm 125: ...; ext tt_mm 27: ..."
        set view ""
        foreach tok [split [string map {"; " ";"} [lindex [cells $line] 11]] ";"] {
            if {[regexp {^(?:(sch|ext) )?(\S+ -?\d+): ([0-9.]+)$} [string trim $tok] -> vw ct v]} {
                if {$vw ne ""} { set view $vw }
                incr n
                if {![dict exists $worst "$view $ct"] || abs([dict get $worst "$view $ct"] - $v) > 1e-4} {
                    lappend bad "$view $ct: datasheet $v, study [expr {[dict exists $worst "$view $ct"] ? [dict get $worst "$view $ct"] : "none"}]"
                }
            }
        }
        check mismatch.datasheet [expr {$n > 0 && ![llength $bad]}] "$n Monte Carlo figures of the datasheet: [expr {[llength $bad] ? [join $bad {; }] : "equal to the study's"}]"
    }
}

# ---- the README's IREF figures against the datasheet ----------------------------------------
set readme [ix::slurp README.md]
if {[file exists $ds]} {
    set lo {}; set hi {}
    foreach l [split [ix::slurp $ds] \n] {
        if {[regexp {^\| (sch|ext) \| ([0-9.]+) \| [0-9.]+ \| ([0-9.]+) \|$} $l -> - a z]} {
            lappend lo $a; lappend hi $z
        }
    }
    set para [lindex [regexp -inline {IREF: 10 µA drawn[^\n]*(?:\n[^\n]+)*} $readme] 0]
    if {![llength $lo]} {
        check readme.iref 0 "blocks/$b/datasheet.md has no IREF pin table"
    } elseif {![regexp "\\m$b (\\d\\.\\d+)\\.\\.(\\d\\.\\d+) V" $para -> rlo rhi] || ![regexp {≥ (\d\.\d+) V} $para -> floor]} {
        check readme.iref 0 "README.md's IREF paragraph gives no '$b lo..hi V' range or no '≥ x V' floor"
    } else {
        set dlo [tcl::mathfunc::min {*}$lo]; set dhi [tcl::mathfunc::max {*}$hi]
        set ok [expr {[format %.3f $dlo] eq $rlo && [format %.3f $dhi] eq $rhi && $floor <= $dlo && $floor > $dlo - 0.01}]
        check readme.iref $ok "README: $b $rlo..$rhi V, floor ≥ $floor V; datasheet: $dlo..$dhi V"
    }
}

# ---- the block folder's README names its files -------------------------------------------------
set br [ix::bpath README.md]
if {[file exists $br] && ![catch {exec git -C $root ls-files blocks/$b} files]} {
    set text [ix::slurp $br]
    set absent {}
    foreach f [split $files \n] {
        set rel [string range $f [string length blocks/$b/] end]
        if {$rel eq "README.md" || [string match img/* $rel]} continue
        if {[string first "`$rel`" $text] < 0} { lappend absent $rel }
    }
    check readme.files [expr {![llength $absent]}] "blocks/$b/README.md names [expr {[llength $absent] ? "not: [join $absent {, }]" : "every file of the folder"}]"
}

# ---- hand-over views named in the README ----------------------------------------------------
set line [lsearch -inline -regexp [split [ix::slurp README.md] \n] "^\\| `$b` \\| .*(\\.sym|missing)"]
if {$line eq ""} {
    check views.readme 0 "README.md's hand-over table has no row for $b"
} else {
    set c [lrange [cells $line] 2 5]
    set bad {}
    foreach cell $c what {symbol LEF Verilog datasheet} {
        if {[regexp {^`([^`]+)`} $cell -> p]} {
            if {![file exists $p]} { lappend bad "$what: README names $p, which does not exist" }
        } elseif {[regexp {^missing: (.+)} $cell -> why]} {
            set f [dict get {symbol views/@.sym LEF views/@.lef Verilog views/@.v datasheet datasheet.md} $what]
            set p [ix::bpath [string map [list @ [ix::b subckt]] $f]]
            if {[file exists $p]} { lappend bad "$what: README says missing, but [file tail $p] exists" }
        } else { lappend bad "$what: '$cell' is neither a file nor 'missing: <why>'" }
    }
    check views.readme [expr {![llength $bad]}] "$b: [expr {[llength $bad] ? [join $bad {; }] : [join $c { / }]}]"
}

puts "test_docs_current: [expr {$nfail ? "FAIL ($nfail)" : "PASS"}] ([join $docs {, }])"
exit [expr {$nfail ? 1 : 0}]
