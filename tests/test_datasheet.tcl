#!/usr/bin/env tclsh
# tests/test_datasheet.tcl -- flow/views/datasheet.tcl (issue M5).
# 1. the generator runs on the current results (into build/, docs/ is left
#    alone) and the document has every spec row, every contract pin, the
#    plot sections and exactly one generated-stamp line;
# 2. a second run gives the same document (stamp line aside) and the same
#    PNGs (deterministic);
# 3. with no characterisation results every measured row reads "missing"
#    and FAIL and no plot is linked: nothing invented;
# 4. the sch min and max columns on values unequal over the corners, in
#    both orders, with a nan figure at one corner (missing, counted).
# One PASS/FAIL line per check; exit 1 on any failure.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root flow common.tcl]
source [ix::tool spec.tcl]
set work [ix::bld tests datasheet]
file delete -force $work
file mkdir $work
set nfail 0
proc check {name ok {detail ""}} {
    global nfail
    puts "[expr {$ok ? {PASS} : {FAIL}}] $name$detail"
    if {!$ok} { incr nfail }
}
proc slurp {p} { set f [open $p]; set s [read $f]; close $f; return $s }
proc gen {dir args} {
    set rc [catch {exec tclsh flow/views/datasheet.tcl -set short -out [file join $dir datasheet.md] \
        -img [file join $dir img] -work [file join $dir work] {*}$args 2>@1} out]
    return [list $rc $out]
}
proc md5s {dir} {
    set out {}
    foreach f [lsort [glob -nocomplain -directory [file join $dir img] *.png]] {
        lappend out [file tail $f] [lindex [exec md5sum $f] 0]
    }
    return $out
}
# table row of a metric in the spec table: "| metric | ..."
proc row_of {doc m} {
    foreach l [split $doc \n] { if {[string match "| $m | *" $l] && [llength [split [string map {\\| \x01} $l] |]] == 14} { return $l } }
    return {}
}

# 1. runs, all rows present
set t0 [clock milliseconds]
lassign [gen [file join $work a]] rc out
puts $out
set doc [file join $work a datasheet.md]
check datasheet.runs [expr {$rc == 0 && [file exists $doc]}] \
    [format " (exit %d, %.1f s)" $rc [expr {([clock milliseconds] - $t0) / 1000.0}]]
if {![file exists $doc]} { puts "test_datasheet: FAIL"; exit 1 }
set text [slurp $doc]
set missing {}
foreach r $spec::rows {
    set l [row_of $text [dict get $r metric]]
    if {$l eq {} || [string first [string map {| \\|} [dict get $r brief]] $l] < 0} { lappend missing [dict get $r metric] }
}
check datasheet.spec_rows [expr {![llength $missing]}] \
    " ([llength $spec::rows] rows in blocks/<block>/spec.tcl; absent or without the brief's figure: [expr {[llength $missing] ? $missing : {none}}])"
set nope {}
foreach p {VDD VSS IREF D0 D1 D2 D3 D4 OUTP OUTN} {
    if {![regexp -line "^\\| \\d+ \\| $p \\| " $text]} { lappend nope $p }
}
check datasheet.pins [expr {![llength $nope]}] " (absent: [expr {[llength $nope] ? $nope : {none}}])"
set nosec {}
foreach s {{## Description} {## Pins} {## Specification} {## Area and power} {### Transfer curve}
           {### DNL and INL} {### Settling of the worst step} {### Output spectrum}
           {### Mismatch (Monte Carlo)} {### Layout} {## Dynamic performance}
           {### Glitch impulse versus data skew} {### Dynamic rows at the three supplies}} {
    if {[string first $s $text] < 0} { lappend nosec $s }
}
check datasheet.sections [expr {![llength $nosec]}] " (absent: [expr {[llength $nosec] ? $nosec : {none}}])"
set stamps [llength [regexp -all -inline -line {^<!-- generated .*-->$} $text]]
set dated [llength [regexp -all -inline {\d{4}-\d\d-\d\d \d\d:\d\d} $text]]
check datasheet.one_stamp [expr {$stamps == 1 && $dated == 1 && [string match "<!-- generated*" $text]}] \
    " ($stamps stamp lines, $dated timestamps; the stamp must be the first line)"
# every linked image exists
set bad {}
foreach {- f} [regexp -all -inline {!\[[^]]*\]\(([^)]+)\)} $text] {
    if {![file exists [file join $work a $f]]} { lappend bad $f }
}
check datasheet.links [expr {![llength $bad]}] " (broken: [expr {[llength $bad] ? $bad : {none}}])"

# the typ column is the tt 27 C value of results.tsv (schematic view)
set tsv [ix::bld char results.tsv]
set wrong {}; set n 0
if {[file exists $tsv]} {
    foreach line [split [slurp $tsv] \n] {
        lassign [split $line \t] v c t m val
        if {$v ne "sch" || "$c $t" ne "tt 27"} continue
        set l [row_of $text $m]
        if {$l eq {}} continue
        set cells [lmap x [split [string map {\\| \x01} $l] |] {string trim $x}]
        incr n
        if {[lindex $cells 6] ne [format %.4g $val]} { lappend wrong "$m: [lindex $cells 6] vs $val" }
    }
}
check datasheet.typ_column [expr {$n > 0 && ![llength $wrong]}] \
    " ($n rows compared with $tsv; wrong: [expr {[llength $wrong] ? $wrong : {none}}])"

# 2. deterministic
lassign [gen [file join $work b]] rc2 out2
set t2 [slurp [file join $work b datasheet.md]]
set same [expr {[join [lrange [split $text \n] 1 end] \n] eq [join [lrange [split $t2 \n] 1 end] \n]}]
check datasheet.deterministic [expr {$rc2 == 0 && $same && [md5s [file join $work a]] eq [md5s [file join $work b]]}] \
    " (document [expr {$same ? {same} : {differs}}], [llength [md5s [file join $work a]]] PNG entries)"

# 3. no inputs: missing and FAIL, never a number
set empty [file join $work nochar]; file mkdir $empty
lassign [gen [file join $work c] -char $empty -mc $empty -mcext $empty -layout $empty] rc3 out3
set t3 [slurp [file join $work c datasheet.md]]
set leak {}
foreach r $spec::rows {
    set l [row_of $t3 [dict get $r metric]]
    set cells [lmap c [split [string map {\\| \x01} $l] |] {string trim $c}]
    # cells: "" metric brief limit unit schmin typ max extmin typ max mc/layout verdict ""
    set meas [lrange $cells 5 11]
    if {[regexp {\d} [join $meas]] || [string first FAIL [lindex $cells 12]] < 0} { lappend leak [dict get $r metric] }
}
set imgs [llength [regexp -all -inline {!\[[^]]*\]\(img/} $t3]]
check datasheet.missing_inputs [expr {$rc3 == 0 && ![llength $leak] && $imgs == 0}] \
    " (rows with a number or without FAIL: [expr {[llength $leak] ? $leak : {none}}]; $imgs plots linked)"

# 4. min and max columns: unequal values at the corners, in both orders
#    (the smaller at one corner, then at another), and a figure written
#    nan at a third corner (read as missing, counted, never printed)
set wrong {}
foreach {order vals} {0 {tt 10.0 ss 9.5 ff 10.5} 1 {tt 10.0 ss 10.5 ff 9.5}} {
    set d [file join $work minmax$order]; file mkdir $d
    set l {}
    foreach ct $ix::corners_short {
        lassign $ct c t
        lappend l [join [list sch $c $t run_ok 1] \t] [join [list sch $c $t lsb_ua [dict get $vals $c]] \t]
        lappend l [join [list sch $c $t offset_lsb [expr {[dict get $vals $c] - 10.0}]] \t]
        lappend l [join [list sch $c $t fs_ua [expr {$c eq "ff" ? "nan" : 31 * [dict get $vals $c]}]] \t]
    }
    ix::spit $d/results.tsv "[join $l \n]\n"
    lassign [gen [file join $work minmax_out$order] -char $d -mc $empty -mcext $empty -layout $empty] rc4 out4
    set t4 [expr {$rc4 == 0 ? [slurp [file join $work minmax_out$order datasheet.md]] : ""}]
    set fs [expr {$order ? {{310 (1 missing)} 310 {325.5 (1 missing)}} : {{294.5 (1 missing)} 310 {310 (1 missing)}}}]
    foreach {m want} [list lsb_ua {9.5 10 10.5} offset_lsb {-0.5 0 0.5} fs_ua $fs] {
        set cells [lmap c [split [string map {\\| \x01} [row_of $t4 $m]] |] {string trim $c}]
        if {[lrange $cells 5 7] ne $want} { lappend wrong "order $order $m: sch min/typ/max '[join [lrange $cells 5 7] { / }]', want '[join $want { / }]'" }
    }
}
check datasheet.min_max [expr {![llength $wrong]}] " (wrong: [expr {[llength $wrong] ? [join $wrong {; }] : {none}}])"

puts "test_datasheet: [expr {$nfail ? "FAIL ($nfail)" : "PASS"}]"
exit [expr {$nfail ? 1 : 0}]
