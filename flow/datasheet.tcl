#!/usr/bin/env tclsh
# flow/datasheet.tcl -- generate docs/datasheet.md from the measured tables.
#   tclsh flow/datasheet.tcl [-set full|short] [-out docs/datasheet.md]
#                            [-img docs/img] [-char build/char]
#                            [-mc build/mc] [-mcext build/mc_ext]
#                            [-layout build/layout]
# Inputs: <char>/results.tsv (views sch, ext), <mc>/results.tsv and
# <mcext>/results.tsv (Monte Carlo of the schematic and extracted views),
# <layout>/results.tsv, the tt 27 C run dirs (plots), spec/spec.tcl, and the
# verdicts of flow/check.tcl (one source of truth for pass/fail).
# Nothing is invented: a missing input is printed as "missing" and its row
# is not a pass. Deterministic: the only varying line is the first one
# ("<!-- generated ... -->"), which comparisons ignore.
# Exit 0 when the document was written (its verdicts may still be FAIL;
# flow/check.tcl is the gate); exit 1 if it could not be written.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] plot.tcl]
source [file join $ix::root spec spec.tcl]

array set opt [ix::opts {-set full -out docs/datasheet.md -img docs/img -char build/char
               -mc build/mc -mcext build/mc_ext -layout build/layout -work build/datasheet} \
    "tclsh flow/datasheet.tcl ?-set full|short? ?-out FILE? ?-img DIR? ?-char DIR? ?-mc DIR? ?-mcext DIR? ?-layout DIR? ?-work DIR?"]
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
proc val {view ct m} {
    global res
    if {[dict exists $res $view $ct $m]} { return [dict get $res $view $ct $m] }
    return {}
}
proc ok_run {view ct} { expr {[val $view $ct run_ok] eq "1"} }
proc fmtv {v} { if {$v eq {}} { return missing }; return [format %.4g $v] }
set corners [expr {$opt(-set) eq "short" ? $ix::corners_short : $ix::corners_full}]

# ---- verdicts from flow/check.tcl --------------------------------------------
set rep [file join $opt(-work) check.txt]
catch {exec tclsh [file join $ix::root flow check.tcl] -results \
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

# markdown table cell: escape the column bar
proc md {s} { string map {| \\|} $s }
# ---- spec table ----------------------------------------------------------------
proc limit_text {row} { spec::limit_text $row { } }
# min / typ / max of a metric over the expected corners of one view
proc stats {view m} {
    global corners
    set vals {}; set miss 0
    foreach ct $corners {
        set ct [join $ct " "]
        set v [val $view $ct $m]
        if {![ok_run $view $ct] || ![string is double -strict $v]} { incr miss; continue }
        lappend vals $v
    }
    set typ [expr {[ok_run $view {tt 27}] ? [val $view {tt 27} $m] : {}}]
    if {![llength $vals]} { return [list missing [fmtv $typ] missing] }
    set lo [fmtv [tcl::mathfunc::min {*}$vals]]; set hi [fmtv [tcl::mathfunc::max {*}$vals]]
    if {$miss} { append lo " ($miss missing)"; append hi " ($miss missing)" }
    return [list $lo [fmtv $typ] $hi]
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
        set band [expr {0.5 * ([lindex $trows 31 1] - [lindex $trows 0 1]) * $R / 31.0}]
        set why [plot::settling $png $series [expr {$idx * $stim::T}] $stim::T [list $vp $vn] $band "step $sname, $ct C"]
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
set mch [file join $ix::root docs img mc_hist.png]
set mctext [expr {[file exists $mch] ? "!\[MC histogram\]([rel $mch])\n\n*Monte Carlo: worst |DNL|, |INL| per run (flow/mismatch_doc.tcl)*" \
    : "**missing**: MC histogram docs/img/mc_hist.png (made by flow/mismatch_doc.tcl)"}]
set lay [file join $ix::root docs layout.png]
set laytext [expr {[file exists $lay] ? "!\[layout\]([rel $lay])\n\n*generated layout (flow/png.tcl); floorplan in docs/layout.md*" \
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
set pdesc {
    VDD  {supply} {1.8 V (1.62 .. 1.98 V)}
    VSS  {ground} {0 V}
    IREF {bias input} {10 uA drawn out of the pin by the user (LSB = IREF: the gain is IREF's); the pin sits at VDD - |Vgs| of a diode-connected low-Vt pfet, range below ("IREF interface")}
    D0   {digital in} {code bit 0 (LSB), CMOS 0 / VDD}
    D1   {digital in} {code bit 1}
    D2   {digital in} {code bit 2}
    D3   {digital in} {code bit 3}
    D4   {digital in} {code bit 4 (MSB)}
    OUTP {current out} {code x LSB into a load to ground (code 31: all 31 units)}
    OUTN {current out} {(31 - code) x LSB into a load to ground}
}
set pd [dict create]
foreach {p ty d} $pdesc { dict set pd $p [list $ty $d] }
set pdesc $pd
set npinbad 0
set pins {}
regsub -all {\n\+} [ix::slurp [file join $ix::root netlist ixsteer.spice]] { } ntext
foreach line [split $ntext \n] {
    set w [regexp -all -inline {\S+} $line]
    if {[string equal -nocase [lindex $w 0] .subckt] && [lindex $w 1] eq "ixsteer"} { set pins [lrange $w 2 end] }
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
if {![llength $pins]} { set P "**missing**: no .subckt ixsteer in netlist/ixsteer.spice\n"; incr npinbad }

# ---- IREF interface and the designer's rows (issue M6 items 4-5) -----------------
# every figure from results.tsv through stats (min / typ / max per view)
proc mmm {view m {scale 1}} {
    lassign [stats $view $m] lo typ hi
    return [lmap x [list $lo $typ $hi] { expr {[string is double -strict $x] ? [fmtv [expr {$x * $scale}]] : $x} }]
}
set I "The block draws its reference from the IREF pin: the user's sink pulls 10 uA out of it.\n"
append I "Every unit copies the reference, so **the gain is IREF's**: LSB = IREF x (1 + gain error),\n"
append I "full scale = 31 x LSB. Trim the gain by trimming IREF (sensitivity S = (dLSB/LSB)/(dIREF/IREF)\n"
append I "below, measured for IREF 9..11 uA). The gain error is the mirror's own (systematic + mismatch).\n\n"
append I "IREF pin voltage with 10 uA drawn (VDD - |Vgs| of the low-Vt reference), over the corner set and\n"
append I "VDD 1.62 / 1.8 / 1.98 V:\n\n| view | lowest (V) | at tt 27 C, lowest supply (V) | highest (V) |\n|---|---|---|---|\n"
foreach view {sch ext} {
    lassign [mmm $view iref_v] lo typ -
    lassign [mmm $view iref_v_hi] - - hi
    append I "| $view | $lo | $typ | $hi |\n"
}
append I "\nA sink must stay saturated down to the lowest value (the spec row iref_v holds >= 0.45 V:\n"
append I "an nfet_01v8 4/2 mirror at 10 uA leaves saturation at 0.38 V worst case). With such a sink\n"
append I "(its diode fed by an ideal 10 uA, bench/iref.spice), min / typ / max over corners:\n\n"
append I "| VDD | view | I(sink) (uA) | V(IREF) (V) | LSB (uA) | full scale (uA) |\n|---|---|---|---|---|---|\n"
foreach {v sfx} {1.62 _1v62 1.8 {} 1.98 _1v98} {
    foreach view {sch ext} {
        append I "| $v | $view | [join [mmm $view isink_ua$sfx] { / }] | [join [mmm $view iref_sink_v$sfx] { / }] | [join [mmm $view lsb_sink_ua$sfx] { / }] | [join [mmm $view fs_sink_ua$sfx] { / }] |\n"
    }
}
append I "\nThe sink's own output conductance moves its current with V(IREF) (an L = 2 nfet: ~5 %/V);\n"
append I "that error is the user's and enters the gain 1:1.\n"
set G "| figure | view | min | typ | max | note |\n|---|---|---|---|---|---|\n"
foreach {m note} {
    iref_sens {S = (dLSB/LSB)/(dIREF/IREF), IREF 9..11 uA; farthest from 1 over the supplies}
    psrr_dc_db {differential output, code 16, 10 Hz; worst supply}
    psrr_1m_db {as above, 1 MHz}
    rout_fs_mohm {OUTP small-signal output resistance at code 31 (into 2 kOhm); lowest supply}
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

# ---- the document ------------------------------------------------------------------------
set rev [expr {[catch {exec git -C $ix::root rev-parse --short HEAD} r] ? "unknown" : $r}]
set D "<!-- generated by flow/datasheet.tcl at [clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M UTC}], commit $rev; comparisons ignore this line -->\n"
append D "# ixsteer -- 5-bit current-steering DAC, SKY130 (datasheet)\n\n"
append D "Generated by `tclsh flow/datasheet.tcl -set $opt(-set)` from the measured tables; do not edit by hand.\n\n"
append D "## Description\n\n"
append D "ixsteer is a 5-bit binary-weighted current-steering DAC for bias trim and test\n"
append D "stimulus on SKY130 (1.8 V devices only). 31 unit cells, each a low-Vt pfet_01v8_lvt\n"
append D "current source (W/L 14/5) mirrored from a diode-connected reference (with a replica switch), steer\n"
append D "10 uA each to OUTP or OUTN through a pfet differential switch pair driven by\n"
append D "two local inverters. Bit k drives 2^k units. The unit sources sit in an 8 x 8\n"
append D "common-centroid array with a ring of dummies under one n-well and guard ring.\n"
append D "Netlist: `netlist/ixsteer.spice`; hand analysis: `docs/hand_analysis.md`; layout: `docs/layout.md`.\n\n"
append D "Hand-over views: symbol `views/ixsteer.sym` (test bench `views/ixsteer_tb.sch`), LEF `views/ixsteer.lef`,\n"
append D "behavioural Verilog `views/ixsteer.v` (real-valued currents and load voltages, parameters from\n"
append D "the tt 27 C characterisation; checked by `tclsh flow/views.tcl`).\n\n"
append D "## Pins (interface contract order)\n\n$P\n"
append D "## Specification and measured figures\n\n"
append D "Corner set: **$opt(-set)** ([llength $corners] corners: [join [lmap c $corners {join $c { }}] {, }] C).\n"
append D "min / max over those corners, typ = tt 27 C; sch = schematic, ext = extracted (Magic, extresist).\n"
append D "Verdicts are flow/check.tcl's; \"missing\" means no measured value and is never a pass.\n"
append D "**$nrow rows, [expr {$nrow - $nbad}] pass in every view, $nbad with a FAIL or missing value.**\n\n$T\n"
append D "### Conditions\n\n$C\n"
append D "## IREF interface\n\n$I\n"
append D "## Gain, supply rejection and output resistance\n\n$G\n"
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
