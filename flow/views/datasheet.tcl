#!/usr/bin/env tclsh
# flow/views/datasheet.tcl -- generate docs/datasheet.md from the measured tables.
#   tclsh flow/views/datasheet.tcl [-set full|short] [-out docs/datasheet.md]
#                            [-img docs/img] [-char build/char]
#                            [-mc build/mc] [-mcext build/mc_ext]
#                            [-layout build/layout]   (defaults: the block's build/<block>/...)
# Inputs: <char>/results.tsv (views sch, ext), <mc>/results.tsv and
# <mcext>/results.tsv (Monte Carlo of the schematic and extracted views),
# <layout>/results.tsv, the tt 27 C run dirs (plots), blocks/<block>/spec.tcl, and the
# verdicts of flow/check.tcl (one source of truth for pass/fail).
# Nothing is invented: a missing input is printed as "missing" and its row
# is not a pass. Deterministic: the only varying line is the first one
# ("<!-- generated ... -->"), which comparisons ignore.
# Exit 0 when the document was written (its verdicts may still be FAIL;
# flow/check.tcl is the gate); exit 1 if it could not be written.
source [file join [file dirname [info script]] .. common.tcl]
source [file join [file dirname [info script]] plot.tcl]
source [ix::tool spec.tcl]
source [file join [file dirname [info script]] datasheet_dyn.tcl]

array set opt [ix::opts [list -set full -out [ix::bpath datasheet.md] -img [ix::bpath img] -char [ix::bld char] \
               -mc [ix::bld mc] -mcext [ix::bld mc_ext] -layout [ix::bld layout] -work [ix::bld datasheet]] \
    "tclsh flow/views/datasheet.tcl ?-set full|short? ?-out FILE? ?-img DIR? ?-char DIR? ?-mc DIR? ?-mcext DIR? ?-layout DIR? ?-work DIR?"]
if {$opt(-set) ni {full short}} { ix::die "-set must be full or short" }
set plot::work $opt(-work)
file mkdir $opt(-work) $opt(-img)
set docdir [file dirname [file normalize $opt(-out)]]
# path of a file relative to the document's directory (for markdown links)
proc rel {path} {
    global docdir
    set a [file split $docdir]; set b [file split [file normalize $path]]
    set i 0
    while {$i < [llength $a] && $i < [llength $b] && [lindex $a $i] eq [lindex $b $i]} { incr i }
    set up [lrepeat [expr {[llength $a] - $i}] ..]
    return [join [concat $up [lrange $b $i end]] /]
}

# ---- results: dict view -> "corner temp" -> metric -> value ----------------
set res [dict create]
set inputs {}
foreach path [list [file join $opt(-char) results.tsv] [file join $opt(-mc) results.tsv] \
                   [file join $opt(-mcext) results.tsv] [file join $opt(-layout) results.tsv]] {
    if {![file exists $path]} { lappend inputs "$path: **missing**"; continue }
    set n 0
    foreach line [split [ix::slurp $path] \n] {
        set f [split $line \t]
        if {[llength $f] != 5} continue
        lassign $f view c t m v
        dict set res $view "$c $t" $m $v; incr n
    }
    lappend inputs "$path: $n rows"
}
# a figure that is not a finite number (nan, inf, a garbled value) reads
# as missing: it cannot be printed or ranked (flow/check.tcl fails it as
# unparsable)
proc val {view ct m} {
    global res
    if {[dict exists $res $view $ct $m] && [ix::finite [dict get $res $view $ct $m]]} { return [dict get $res $view $ct $m] }
    return {}
}
proc ok_run {view ct} { expr {[val $view $ct run_ok] eq "1"} }
proc fmtv {v} { if {$v eq {}} { return missing }; return [format %.4g $v] }
proc volt {v} { if {$v eq {}} { return missing }; return [format %.4f $v] }
set corners [expr {$opt(-set) eq "short" ? $ix::corners_short : $ix::corners_full}]

# ---- verdicts from flow/check.tcl --------------------------------------------
set rep [file join $opt(-work) check.txt]
catch {exec tclsh [ix::tool check.tcl] -results \
    [list [file join $opt(-char) results.tsv] [file join $opt(-mc) results.tsv] [file join $opt(-mcext) results.tsv] \
    [file join $opt(-layout) results.tsv]] \
    -views {sch ext} -set $opt(-set) -require {mc layout} -mcviews {mc mc_ext} -report $rep 2>@1} chk
set verdict [dict create]
foreach line [split $chk \n] {
    if {[regexp {^(\S+)\s+(\S+)\s.*\s(pass|FAIL(?: \(.*\))?)\s*$} $line -> m v vd]} {
        dict set verdict $m $v $vd
    }
}
if {![dict size $verdict]} { puts "datasheet: flow/check.tcl gave no verdicts:\n$chk" }
# the runs' set-up (flow/char/audit.tcl) and the table against the brief
set setup_ok [expr {[regexp {set-up of (\d+) runs: (\d+) as named, (\d+) not} $chk -> sn sok sbad] && $sbad == 0}]
set setup_text [expr {[info exists sbad]
    ? "Bench set-up (models, temperature, netlist, fixture; flow/char/audit.tcl): $sok of $sn runs as named[expr {$sbad ? ", **$sbad not** (flow/check.tcl lists them)" : ""}]." : "Bench set-up: **not checked** (no verdict from flow/check.tcl)."}]
set brief_text [expr {[regexp -line {^the table against the brief's rows \(\S+\): (\S+)} $chk -> bv]
    ? "The table against the brief's rows (flow/brief_rows.tsv): $bv." : "The table against the brief's rows: **not checked**."}]

# markdown table cell: escape the column bar
proc md {s} { string map {| \\|} $s }
# ---- spec table ----------------------------------------------------------------
proc limit_text {row} { spec::limit_text $row { } }
# min / typ / max of a metric over the expected corners of one view
proc stats {view m {fmt fmtv}} {
    global corners
    set vals {}; set miss 0
    foreach ct $corners {
        set ct [join $ct " "]
        set v [val $view $ct $m]
        if {![ok_run $view $ct] || ![string is double -strict $v]} { incr miss; continue }
        lappend vals $v
    }
    set typ [expr {[ok_run $view {tt 27}] ? [val $view {tt 27} $m] : {}}]
    if {![llength $vals]} { return [list missing [$fmt $typ] missing] }
    set lo [$fmt [tcl::mathfunc::min {*}$vals]]; set hi [$fmt [tcl::mathfunc::max {*}$vals]]
    if {$miss} { append lo " ($miss missing)"; append hi " ($miss missing)" }
    return [list $lo [$fmt $typ] $hi]
}
# values of a single-view study (mc, layout): "corner: value" list
proc study {view m} {
    global res
    if {![dict exists $res $view]} { return missing }
    set out {}
    foreach ct [lsort [dict keys [dict get $res $view]]] {
        set v [val $view $ct $m]
        lappend out "[expr {$view eq {layout} ? {} : "$ct: "}][fmtv $v]"
    }
    expr {[llength $out] ? [join $out {; }] : "missing"}
}
proc vtext {m views} {
    global verdict
    set t {}
    foreach v $views {
        set x [expr {[dict exists $verdict $m $v] ? [dict get $verdict $m $v] : "FAIL (no verdict)"}]
        lappend t [expr {[llength $views] > 1 ? "$v $x" : $x}]
    }
    return [join $t {; }]
}

set nrow 0; set nbad 0
set T "| metric | brief | our limit | unit | sch min | sch typ | sch max | ext min | ext typ | ext max | MC / layout | verdict |\n"
append T "|---|---|---|---|---|---|---|---|---|---|---|---|\n"
set C "| metric | conditions | bench | why our limit |\n|---|---|---|---|\n"
foreach row $spec::rows {
    set m [dict get $row metric]; set w [dict get $row where]
    set cells [list $m [dict get $row brief] [limit_text $row] [dict get $row unit]]
    if {$w eq "mc"} {
        # Monte Carlo of both views: schematic (mc) and extracted (mc_ext)
        lappend cells - - - - - - "sch [study mc $m]; ext [study mc_ext $m]"
        set vt [vtext $m {mc mc_ext}]
    } elseif {$w eq "layout"} {
        lappend cells - - - - - - [study $w $m]
        set vt [vtext $m $w]
    } else {
        lappend cells {*}[stats sch $m] {*}[stats ext $m] -
        set vt [vtext $m {sch ext}]
    }
    lappend cells $vt
    incr nrow
    if {[string first FAIL $vt] >= 0} { incr nbad }
    append T "| [join [lmap c $cells {md $c}] { | }] |\n"
    append C "| $m | [md [dict get $row cond]] | [dict get $row bench] | [md [expr {[dict get $row reason] eq {} ? {-} : [dict get $row reason]}]] |\n"
}

# ---- plots ---------------------------------------------------------------------------
set figs [dict create]
proc fig {name png why caption} {
    global figs
    if {$why eq ""} {
        dict set figs $name "!\[$caption\]([rel $png])\n\n*$caption*"
    } else {
        file delete -force $png
        dict set figs $name "**missing**: $caption -- $why"
    }
}
# per view, the tt 27 run if it ran ok: {label raw}
set tt {}
foreach view {sch ext} {
    set dir [file join $opt(-char) $view tt_27]
    if {![ok_run $view {tt 27}] || ![file exists [file join $dir ngspice.log]]} continue
    lassign [metrics::parse_log [ix::slurp [file join $dir ngspice.log]]] raw
    set rows [metrics::codes_of $raw 1.8]
    if {$rows ne {}} { lappend tt [list $view $rows $dir] }
}
set tser {}; set lser {}
foreach s $tt {
    lassign $s view rows
    set ip {}; set in {}
    foreach r $rows { lappend ip [lindex $r 1]; lappend in [lindex $r 2] }
    lappend tser [list "$view tt 27C" $ip $in]
    set lin [metrics::linearity $ip]
    lappend lser [list "$view tt 27C" [dict get $lin dnl] [dict get $lin inl]]
}
foreach {name proc series cap} [list \
        transfer plot::transfer $tser "DC transfer, tt 27 C, VDD 1.8 V, 2 kOhm loads" \
        dnl_inl plot::dnl_inl $lser "DNL and INL per code (OUTP, endpoint fit), tt 27 C, VDD 1.8 V"] {
    set png [file join $opt(-img) $name.png]
    set why [expr {[llength $series] ? [$proc $png $series] : "no tt 27 C DC transfer (build/char/<view>/tt_27/ngspice.log)"}]
    fig $name $png $why $cap
}

# settling: the corner and step with the longest settling (schematic view)
set best {}
foreach ct $corners {
    set ct [join $ct " "]
    if {![ok_run sch $ct]} continue
    foreach s $stim::settle_steps {
        lassign $s idx sname
        set v [val sch $ct settle_${sname}_ns]
        if {[string is double -strict $v] && ($best eq {} || $v > [lindex $best 0])} { set best [list $v $ct $idx $sname] }
    }
}
set png [file join $opt(-img) settling.png]
if {$best eq {}} {
    fig settling $png "no settling figures in the results" "settling of the worst step"
} else {
    lassign $best ts ct idx sname
    set series {}; set why ""
    set dirn "[join $ct _]"
    foreach view {sch ext} {
        set dir [file join $opt(-char) $view $dirn]
        if {![ok_run $view $ct] || ![file exists [file join $dir tr_wave.txt]]} continue
        lassign [metrics::read_wave [file join $dir tr_wave.txt]] t p n
        lassign [metrics::parse_log [ix::slurp [file join $dir ngspice.log]]] raw
        set rows [metrics::codes_of $raw 1.8]
        if {$rows eq {} || [llength $t] < 100} continue
        lappend series [list $view $t $p $n]
        if {$view eq "sch"} { set trows $rows }
    }
    set cap "settling of the worst step $sname at [lindex $ct 0] [lindex $ct 1] C (sch [format %.3g $ts] ns; limit 15 ns); dashed: final value +-0.5 LSB"
    if {![llength $series] || ![info exists trows]} {
        fig settling $png "no waveform at $ct" $cap
    } else {
        set cnew [lindex [stim::codes] $idx]
        set R $metrics::Rload
        set vp [expr {[lindex $trows $cnew 1] * $R}]; set vn [expr {[lindex $trows $cnew 2] * $R}]
        set fs [ix::b fscode]
        set band [expr {0.5 * ([lindex $trows $fs 1] - [lindex $trows 0 1]) * $R / double($fs)}]
        set why [plot::settling $png $series [stim::tu $idx] $stim::T [list $vp $vn] $band "step $sname, $ct C"]
        fig settling $png $why $cap
    }
}

# spectrum of the 64-point record, tt 27 C
set sser {}
foreach s $tt {
    lassign $s view rows dir
    set wf [file join $dir tr_wave.txt]
    if {![file exists $wf]} continue
    lassign [metrics::read_wave $wf] t p n
    if {[llength $t] < 100} continue
    set x [metrics::record $t $p $n]
    set sn [val $view {tt 27} sndr_db]
    lappend sser [list "$view tt 27C (SNDR [fmtv $sn] dB)" [metrics::power_spectrum $x]]
}
set png [file join $opt(-img) spectrum.png]
fig spectrum $png [expr {[llength $sser] ? [plot::spectrum $png $sser $stim::M] : "no tt 27 C transient record"}] \
    "output spectrum, 64-point coherent record, fin = 3/64 x 50 MS/s, differential, no window"

# ---- figures of other flows (linked, not made here) ------------------------------------
set mch [ix::bpath img mc_hist.png]
set mctext [expr {[file exists $mch] ? "!\[MC histogram\]([rel $mch])\n\n*Monte Carlo: worst |DNL|, |INL| per run (flow/mc/mismatch_doc.tcl)*" \
    : "**missing**: MC histogram docs/img/mc_hist.png (made by flow/mc/mismatch_doc.tcl)"}]
set lay [ix::bpath img layout.png]
set laytext [expr {[file exists $lay] ? "!\[layout\]([rel $lay])\n\n*generated layout (flow/phys/png.tcl); floorplan in docs/layout.md*" \
    : "**missing**: layout picture docs/layout.png"}]

# ---- area and power -----------------------------------------------------------------------
set area [study layout area_mm2]
set pw {}
foreach view {sch ext} {
    lassign [stats $view idd_ma] lo typ hi
    set p missing
    if {[string is double -strict $typ]} { set p [fmtv [expr {1.8 * $typ}]] }
    lappend pw "| $view | $typ | $hi | $p | [lindex [stats $view idd_tran_avg_ma] 1] |"
}

# ---- pins: description per contract pin; every .subckt pin must have one ----------------
# (the block's words: blocks/<block>/datasheet.tcl)
source [ix::bpath datasheet.tcl]
set cell [ix::b subckt]
set pdesc $ds::pins
set pd [dict create]
foreach {p ty d} $pdesc { dict set pd $p [list $ty $d] }
set pdesc $pd
set npinbad 0
set pins {}
regsub -all {\n\+} [ix::slurp [ix::bnet]] { } ntext
foreach line [split $ntext \n] {
    set w [regexp -all -inline {\S+} $line]
    if {[string equal -nocase [lindex $w 0] .subckt] && [lindex $w 1] eq $cell} { set pins [lrange $w 2 end] }
}
set P "| # | pin | type | description |\n|---|---|---|---|\n"
set i 0
foreach p $pins {
    incr i
    set k [lsearch -exact [dict keys $pdesc] $p]
    if {$k >= 0} {
        lassign [dict get $pdesc $p] ty d
    } else { set ty "**missing**"; set d "**missing**: no description for this pin"; incr npinbad }
    append P "| $i | $p | $ty | $d |\n"
}
if {![llength $pins]} { set P "**missing**: no .subckt $cell in [ix::bnet]\n"; incr npinbad }

# ---- IREF interface and the designer's rows (issue M6 items 4-5) -----------------
# every figure from results.tsv through stats (min / typ / max per view)
proc mmm {view m {scale 1}} {
    lassign [stats $view $m] lo typ hi
    return [lmap x [list $lo $typ $hi] { expr {[string is double -strict $x] ? [fmtv [expr {$x * $scale}]] : $x} }]
}
set iratio [expr {[ix::b lsb] / [ix::b iref]}]
set I "The block draws its reference from the IREF pin: the user's sink pulls [fmtv [expr {[ix::b iref] * 1e6}]] uA out of it.\n"
append I "Every unit copies the reference, so **the gain is IREF's**: LSB = [expr {$iratio == 1 ? {IREF} : "IREF x [fmtv $iratio]"}] x (1 + gain error),\n"
append I "full scale = [ix::b fscode] x LSB. Trim the gain by trimming IREF[expr {[lsearch $ds::sections gain_psrr] >= 0 ? { (sensitivity S = (dLSB/LSB)/(dIREF/IREF) below, measured for IREF 9..11 uA)} : {}}]. The gain error is the mirror's own (systematic + mismatch).\n\n"
append I "IREF pin voltage with 10 uA drawn (VDD - |Vgs| of the low-Vt reference), over the corner set and\n"
append I "VDD 1.62 / 1.8 / 1.98 V:\n\n| view | lowest (V) | at tt 27 C, lowest supply (V) | highest (V) |\n|---|---|---|---|\n"
foreach view {sch ext} {
    # the pin's range to 0.1 mV (a user sizes his sink for the floor)
    lassign [stats $view iref_v volt] lo typ -
    lassign [stats $view iref_v_hi volt] - - hi
    append I "| $view | $lo | $typ | $hi |\n"
}
append I "\nA sink must stay saturated down to the lowest value (the spec row iref_v holds >= 0.45 V:\n"
append I "an nfet_01v8 4/2 mirror at 10 uA leaves saturation at 0.38 V worst case).\n"
if {[lsearch $ds::sections iref_sink] >= 0} {
append I "With such a sink (its diode fed by an ideal 10 uA, bench/iref_sink.spice), min / typ / max over corners:\n\n"
append I "| VDD | view | I(sink) (uA) | V(IREF) (V) | LSB (uA) | full scale (uA) |\n|---|---|---|---|---|---|\n"
foreach {v sfx} {1.62 _1v62 1.8 {} 1.98 _1v98} {
    foreach view {sch ext} {
        append I "| $v | $view | [join [mmm $view isink_ua$sfx] { / }] | [join [mmm $view iref_sink_v$sfx] { / }] | [join [mmm $view lsb_sink_ua$sfx] { / }] | [join [mmm $view fs_sink_ua$sfx] { / }] |\n"
    }
}
append I "\nThe sink's own output conductance moves its current with V(IREF) (an L = 2 nfet: ~5 %/V);\n"
append I "that error is the user's and enters the gain 1:1.\n"
}
set G "| figure | view | min | typ | max | note |\n|---|---|---|---|---|---|\n"
foreach {m note} {
    iref_sens {S = (dLSB/LSB)/(dIREF/IREF), IREF 9..11 uA; farthest from 1 over the supplies}
    psrr_dc_db {differential output, mid-scale (the MSB on), 10 Hz; worst supply}
    psrr_1m_db {as above, 1 MHz}
    rout_fs_mohm {OUTP small-signal output resistance at full scale (into 2 kOhm); lowest supply}
    inl_10k_lsb {INL that Rout(code) causes into 10 kOhm (linear model; 10 kOhm x FS exceeds the compliance)}
    gain_err_pct_1v62 {gain error at VDD 1.62 V}
    gain_err_pct {gain error at VDD 1.8 V}
    gain_err_pct_1v98 {gain error at VDD 1.98 V}
    gain_sys_pct {worst gain error over the three supplies}} {
    foreach view {sch ext} {
        lassign [mmm $view $m] lo typ hi
        append G "| $m | $view | $lo | $typ | $hi | $note |\n"
    }
}
append G "\nThe reference runs through a replica of the unit's on-switch (always on), so its drain sits\n"
append G "where each unit's drain sits and the mirror ratio hardly moves with VDD (docs/hand_analysis.md, section 12).\n"

# ---- timing of a clocked block (bench/setup_hold.spice) ------------------------------------
set TM "D0..D5 are sampled on the rising CLK edge; the output follows that edge one clock-to-Q later\n"
append TM "(settling is counted from the CLK edge). Set-up and hold of D0 (the shortest path) and the MSB\n"
append TM "(through the decoder) against the CLK edge, 50 % points, 300 ps edges; set-up at VDD 1.62 V,\n"
append TM "hold at 1.98 V; the worst bit, min / typ / max over the corner set:\n\n"
append TM "| figure | view | min | typ | max |\n|---|---|---|---|---|\n"
foreach m {setup_ns hold_ns} {
    foreach view {sch ext} {
        lassign [mmm $view $m] lo typ hi
        append TM "| $m | $view | $lo | $typ | $hi |\n"
    }
}
append TM "\nA negative figure means the data may arrive (set-up) or leave (hold) that much after the edge.\n"

# ---- the document ------------------------------------------------------------------------
set rev [expr {[catch {exec git -C $ix::root rev-parse --short HEAD} r] ? "unknown" : $r}]
set D "<!-- generated by flow/views/datasheet.tcl at [clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M UTC}], commit $rev; comparisons ignore this line -->\n"
append D "[ix::design_line]\n# $ds::title\n\n"
append D "Generated by `tclsh flow/views/datasheet.tcl -set $opt(-set)` from the measured tables; do not edit by hand.\n\n"
append D "## Description\n\n$ds::description\n\n"
append D "Netlist: `blocks/$ix::block/netlist/[ix::b netlist]`; $ds::docs.\n\n"
append D "Hand-over views: symbol `blocks/$ix::block/views/$cell.sym` (test bench `${cell}_tb.sch`), LEF `$cell.lef`,\n"
append D "behavioural Verilog `$cell.v` (real-valued currents and load voltages, parameters from\n"
append D "the tt 27 C characterisation; checked by `tclsh flow/views/views.tcl`).\n\n"
append D "## Pins (interface contract order)\n\n$P\n"
append D "## Specification and measured figures\n\n"
append D "Corner set: **$opt(-set)** ([llength $corners] corners: [join [lmap c $corners {join $c { }}] {, }] C).\n"
append D "min / max over those corners, typ = tt 27 C; sch = schematic, ext = extracted (Magic, extresist).\n"
append D "Verdicts are flow/check.tcl's; \"missing\" means no measured value and is never a pass.\n"
append D "**$nrow rows, [expr {$nrow - $nbad}] pass in every view, $nbad with a FAIL or missing value.**\n"
append D "$setup_text $brief_text\n"
if {$nbad || !$setup_ok} {
    append D "**Not signed off**: a block is signed off only when every row passes at every corner in both views\n"
    append D "(`docs/unmet.tsv` lists each row, view, corner and supply its last full sign-off did not meet or measure).\n"
}
append D "\n$T\n"
append D "### Conditions\n\n$C\n"
append D "## IREF interface\n\n$I\n"
if {[lsearch $ds::sections gain_psrr] >= 0} { append D "## Gain, supply rejection and output resistance\n\n$G\n" }
if {[lsearch $ds::sections timing] >= 0} { append D "## Timing\n\n$TM\n" }
append D "## Dynamic performance\n\n[dsdyn::section $opt(-img)]\n"
append D "## Area and power\n\nArea (layout bounding box): $area mm^2 (limit 0.015 mm^2).\n\n"
append D "| view | IDD typ (mA) | IDD max over corners (mA) | power typ at 1.8 V (mW) | IDD avg, 50 MS/s record, typ (mA) |\n|---|---|---|---|---|\n[join $pw \n]\n\n"
append D "## Plots\n\n### Transfer curve\n\n[dict get $figs transfer]\n\n"
append D "### DNL and INL\n\n[dict get $figs dnl_inl]\n\n"
append D "### Settling of the worst step\n\n[dict get $figs settling]\n\n"
append D "### Output spectrum\n\n[dict get $figs spectrum]\n\n"
append D "### Mismatch (Monte Carlo)\n\n$mctext\n\n"
append D "### Layout\n\n$laytext\n\n"
append D "## Inputs\n\n[join [lmap x $inputs {string cat "- " $x}] \n]\n"
ix::spit $opt(-out) $D
puts "datasheet: $opt(-out) written, $nrow spec rows, $nbad with a FAIL or missing value, $npinbad pin problems"
exit 0
