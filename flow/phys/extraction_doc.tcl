#!/usr/bin/env tclsh
# flow/phys/extraction_doc.tcl -- write blocks/<block>/extraction.md from what
# the extracted netlists hold, never by hand (<cell> = the block's subckt):
#   build/<block>/layout/rc/<cell>_rc.spice      the sign-off view (flow/phys/extract.tcl)
#   build/<block>/layout/rcfull/<cell>_rc.spice  the full-R view  (flow/phys/rcfull_compare.tcl)
#   build/<block>/layout/rcfull/compare.log      their DC comparison (same script)
# For each port net, and for the unnamed internal nets by role (drain lanes,
# switch-drive nets, other), it counts resistors, capacitors and subnodes
# and says which nets keep a resistance network.
#   tclsh flow/phys/extraction_doc.tcl ?-out FILE? ?-check 0|1?
# -check 1: write to build/<block>/layout/extraction.md and FAIL if it differs from
# the committed document (the document no longer says what the netlist
# holds: rerun without -check and commit).
source [file join [file dirname [info script]] .. common.tcl]
set o [ix::opts [list -out [ix::bpath extraction.md] -check 0 \
    -rc [ix::bld layout rc [ix::b subckt]_rc.spice] \
    -rcfull [ix::bld layout rcfull]] \
    "tclsh flow/phys/extraction_doc.tcl ?-out FILE? ?-check 0|1? ?-rc RC.spice? ?-rcfull DIR?"]
set cell [ix::b subckt]
set rc [dict get $o -rc]; set full [file join [dict get $o -rcfull] ${cell}_rc.spice]
set cmp [file join [dict get $o -rcfull] compare.log]
# the codes flow/phys/rcfull_compare.tcl compares
set half [expr {[ix::b ncodes] / 2}]
set codes [list 0 [expr {$half - 1}] $half [ix::b fscode]]
foreach f [list $rc $full $cmp] {
    if {![file exists $f]} { ix::die "missing $f (make extract rcfull)" }
}
set ports [ix::b pins]

# base net of a node: extresist names subnodes NET.nK / NET.tK
proc base {n} { regsub {\.[nt]\d+$} $n {} n; return $n }

# per net: resistors, capacitors (a coupling cap counts for both of its
# nets), total C in fF, subnodes; device connections for the role of the
# unnamed nets
# add v to the number at st(k1 k2)
proc dadd {var k1 k2 v} {
    upvar 1 $var st
    set old [expr {[dict exists $st $k1 $k2] ? [dict get $st $k1 $k2] : 0}]
    dict set st $k1 $k2 [expr {$old + $v}]
}
proc census {path} {
    set txt [ix::slurp $path]
    regsub -all {\n\+} $txt { } txt
    set st [dict create]
    set devs {}
    foreach line [split $txt \n] {
        set w [regexp -all -inline {\S+} $line]
        set k [string toupper [string index [lindex $w 0] 0]]
        if {$k eq "R" && [llength $w] >= 4} {
            foreach n [lrange $w 1 2] { dict set st sub [base $n] $n 1 }
            set b [base [lindex $w 1]]
            dadd st r $b 1
        } elseif {$k eq "C" && [llength $w] >= 4} {
            set v [lindex $w 3]
            set f [expr {[regexp {^([-0-9.eE+]+)([fp]?)$} $v -> x u] ? ($u eq "p" ? $x*1e3 : ($u eq "f" ? $x : $x*1e15)) : 0}]
            foreach n [lsort -unique [list [base [lindex $w 1]] [base [lindex $w 2]]]] {
                dadd st c $n 1
                dadd st cf $n $f
            }
        } elseif {$k eq "X"} {
            lappend devs [lrange $w 1 end]
        }
    }
    dict set st devs $devs
    return $st
}
proc get {d args} { expr {[dict exists $d {*}$args] ? [dict get $d {*}$args] : 0} }

# role of an unnamed net from the devices on it: a drain lane joins a
# source transistor's drain (L 5) to the switch pair; a switch-drive net is
# the gate of a switch (a pfet with OUTP or OUTN on its drain/source)
proc roles {st ports} {
    set role [dict create]
    foreach d [dict get $st devs] {
        lassign $d dn g s b ty
        set dn [base $dn]; set g [base $g]; set s [base $s]
        set l [expr {[regexp {\ml=(\S+)} $d -> x] ? $x : 0}]
        if {$l == 5} {
            foreach n [list $dn $s] { if {$n ni $ports} { dict set role $n "drain lane" } }
        }
        if {[string match *pfet* $ty] && ($dn in {OUTP OUTN} || $s in {OUTP OUTN}) && $g ni $ports} {
            dict set role $g "switch drive (DB/DD)"
        }
    }
    return $role
}

set st [census $rc]
set fst [census $full]
set role [roles $st $ports]
set nets [lsort -unique [concat [dict keys [get $st r]] [dict keys [get $st c]] [dict keys [get $st sub]]]]
foreach d [dict get $st devs] { foreach n [lrange $d 0 3] { lappend nets [base $n] } }
set nets [lsort -unique $nets]

set rows {}
set totr 0; set totc 0
foreach n $ports {
    lappend rows [list $n 1 [get $st r $n] [get $st c $n] [get $st cf $n] [expr {[dict exists $st sub $n] ? [dict size [dict get $st sub $n]] : 0}]]
}
foreach cls {"drain lane" "switch drive (DB/DD)" "other internal"} {
    set nn 0; set r 0; set c 0; set cf 0.0; set sb 0; set withr 0
    foreach n $nets {
        if {$n in $ports} continue
        set rl [expr {[dict exists $role $n] ? [dict get $role $n] : "other internal"}]
        if {$rl ne $cls} continue
        incr nn; incr r [get $st r $n]; incr c [get $st c $n]
        set cf [expr {$cf + [get $st cf $n]}]
        if {[dict exists $st sub $n]} { incr sb [dict size [dict get $st sub $n]] }
        if {[get $st r $n]} { incr withr }
    }
    lappend rows [list "$cls nets" $nn $r $c $cf $sb]
}
foreach n [dict keys [get $st r]] { incr totr [get $st r $n] }
set nc 0; foreach line [split [ix::slurp $rc] \n] { if {[regexp {^C\S*\s} $line]} { incr nc } }
set withr [lsort [lmap n [dict keys [get $st r]] {expr {[get $st r $n] ? $n : [continue]}}]]
set withr_ports [lmap n $ports {expr {$n in $withr ? $n : [continue]}}]
set withr_other [lmap n $withr {expr {$n ni $ports ? $n : [continue]}}]
set nor_ports [lmap n $ports {expr {$n ni $withr ? $n : [continue]}}]
set fr 0; foreach n [dict keys [get $fst r]] { incr fr [get $fst r $n] }

# ---- the document -------------------------------------------------------
proc tbl_row {r} {
    lassign $r n k nr nc cf sb
    return [format "| %s | %s | %d | %d | %.1f | %d |" $n $k $nr $nc $cf $sb]
}
set t "<!-- generated by flow/phys/extraction_doc.tcl from build/$ix::block/layout/rc/${cell}_rc.spice and build/$ix::block/layout/rcfull: do not edit -->\n"
append t "# $cell -- extraction and post-layout view

## Flow (`make extract`, `flow/phys/extract.tcl` + `flow/phys/magic_rc.tcl`)
The cell is read back from the written GDS, flattened (extresist is wrong on
hierarchy), and extracted with

```
extract do resistance ; extract all
ext2sim labels on ; ext2sim
extresist tolerance 10 ; extresist ignore VDD ; extresist ignore VSS ; extresist
ext2spice lvs ; ext2spice cthresh 0.1 ; ext2spice extresist on   (lvs resets cthresh)
ext2spice -o ${cell}_rc.spice
```

Magic adds no substrate port: the extracted `.subckt $cell` has the
[llength $ports] contract pins, and `flow/phys/pinorder.tcl` stops the flow before any bench runs
if their order differs from `blocks/$ix::block/netlist/[ix::b netlist]`. The p-substrate is the
VSS net through the drivers' p-tap rings.

## What the sign-off netlist holds
Counted in the netlist by this script. `extresist` keeps a resistor network
only on the nets where it judges the resistance significant at
`tolerance 10`; every other net is one node with its capacitances. A
coupling capacitor is counted on both of its nets.

The sign-off netlist has **$totr resistors and $nc capacitors**.
Nets that keep resistance: **[join $withr_ports {, }]**[expr {[llength $withr_other] ? " and [llength $withr_other] unnamed net(s)" : ""}].
Port nets without resistance: [join $nor_ports {, }]
(VDD and VSS on purpose, see below; the others because extresist found their
resistance below its threshold).

| net | nets | resistors | capacitors | C total (fF) | subnodes |
|---|---|---|---|---|---|
"
foreach r $rows { append t "[tbl_row $r]\n" }
append t "
Drain lanes (source drain to switch pair) and switch-drive nets are found
from the devices on them (a net on the drain of an L 5 source; the gate of a
switch pfet that has OUTP or OUTN on its drain or source).

## Why the VDD/VSS meshes carry no resistance in the sign-off view
The full-R extraction (`make rcfull`, all nets) has **$fr resistors**:
"
set fl {}
foreach n [lsort -command {apply {{a b} {upvar fst f; expr {[dict get $f r $b] - [dict get $f r $a]}}}} [dict keys [get $fst r]]] {
    lappend fl "$n [get $fst r $n]"
}
append t "[join [lrange $fl 0 5] {, }][expr {[llength $fl] > 6 ? ", others [expr {$fr - [tcl::mathop::+ 0 {*}[lmap x [lrange $fl 0 5] {lindex $x end}]]}]" : ""}].
With them every transient would take hours per corner (ngspice with KLU);
the meshes carry only the DC supply current, so their effect is a small,
nearly code-independent drop. Instead of assuming that, `make rcfull`
(`flow/phys/rcfull_compare.tcl`) simulates both netlists at codes [join $codes {, }]
(tt, 27 °C, 2 kΩ loads[expr {[ix::b clock] ne {} ? {; a clocked staircase through these codes} : {}}]). Measured:

| code | I(OUTP) | full-R − reduced, OUTP | full-R − reduced, OUTN |
|---|---|---|---|
"
set rowsc [regexp -all -inline -line {^@@cmp (\S+) (\S+) (\S+) (\S+)} [ix::slurp $cmp]]
if {[llength $rowsc] != 5 * [llength $codes]} { ix::die "rcfull comparison incomplete in $cmp" }
array set dp {}
foreach {- code ip p n} $rowsc {
    set dp($code) $p; set ipc($code) $ip
    set ipt [expr {abs($ip) < 1e3 ? [format "%.1f nA" $ip] : [format "%.2f µA" [expr {$ip/1e3}]]}]
    append t [format "| %s | %s | %+.3f nA | %+.3f nA |\n" $code $ipt [expr {-$p}] [expr {-$n}]]
}
append t [format "
The %d→%d step changes by %.4f LSB of DNL and the gain by %.3f %%.
`flow/phys/rcfull_compare.tcl` fails when the INL of these codes (against
the endpoint line) or the major-carry DNL moves by more than 0.05 LSB (a
fifth of the 0.25 LSB DNL/INL limit), or the gain by more than 0.5 %% (a
twentieth of the ±10 %% LSB limit): the reduced view cannot hide a DNL/INL
failure, and the gain it leaves out is stated here. It runs in `make test`
and `make signoff`.
" [expr {$half - 1}] $half [expr {abs($dp($half) - $dp([expr {$half - 1}]) - ($dp([ix::b fscode]) - $dp(0)) / [ix::b fscode]) / ([ix::b lsb] * 1e9)}] [expr {abs(($dp([ix::b fscode]) - $dp(0)) / ($ipc([ix::b fscode]) - $ipc(0))) * 100}]]
append t "
## Planted faults with shorted ports
For faults that short two data ports, Magic 8.3 segfaults in `extresist` on
the shorted ports; those fault netlists are extracted with capacitance only
(`flow/phys/extract.tcl --nores`) and the merged port is driven by both bench
drivers through 100 Ω each (flow/faults.tcl).
"

# the document's simulated figures (the rcfull table and the sentence
# under it): numbers of a transient, which move in the last printed digit
# between machines and runs. The check holds them within a tolerance of
# the committed ones; every other word and number (from the netlists)
# must match exactly.
proc sim_parts {text} {
    set nums {}; set masked {}
    foreach line [split $text \n] {
        # tolerance: 1 nA on the table's currents (2e-4 of ixsteer6's
        # LSB; the largest machine-to-machine step seen is 0.05 nA), 1e-3
        # on the sentence's LSB and % figures
        set tol [expr {[regexp {^\| \d+ \| [^|]+ \| [-+][0-9.]+ nA \| [-+][0-9.]+ nA \|$} $line] ? 1.0 :
                       ([regexp {^The \d+→\d+ step changes by } $line] ? 1e-3 : 0)}]
        if {$tol > 0} {
            foreach x [regexp -all -inline {[-+]?\d+\.\d+} $line] { lappend nums [list $x $tol] }
            regsub -all {[-+]?\d+\.\d+} $line # line
        }
        lappend masked $line
    }
    return [list [join $masked \n] $nums]
}
proc same_doc {a b} {
    lassign [sim_parts $a] ma na
    lassign [sim_parts $b] mb nb
    if {$ma ne $mb || [llength $na] != [llength $nb]} { return 0 }
    foreach x $na y $nb { if {abs([lindex $x 0] - [lindex $y 0]) > [lindex $x 1]} { return 0 } }
    return 1
}
set out [dict get $o -out]
if {[dict get $o -check]} {
    set gen [ix::bld layout extraction.md]
    ix::spit $gen $t
    if {![file exists $out] || ![same_doc [ix::slurp $out] $t]} {
        catch {exec diff $out $gen} d
        ix::die "$out does not say what the extracted netlist holds (regenerate: tclsh flow/phys/extraction_doc.tcl):\n[join [lrange [split $d \n] 0 12] \n]"
    }
    puts "PASS extraction_doc: $out matches the extracted netlists ($totr R, $nc C; R on [join $withr_ports { }])"
} else {
    ix::spit $out $t
    puts "PASS extraction_doc: wrote $out ($totr R, $nc C; R on [join $withr_ports { }])"
}
